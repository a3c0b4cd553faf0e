* ============================================================================
* haboc_core.spice
* Reduced core for the offset budget's tests
* ============================================================================

.include haboc_pair.spice

.subckt haboc_follower in out nbias vdda vss
XM9 vdda in out vss sg13_lv_nmos w=24u l=0.5u ng=4 $ follower
XMS out nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 $ sink
.ends haboc_follower

.subckt haboc_core vin tap a b a1 b1 e f p q nbias azs azsb x eqs eqsb vdda vss
XG1 vin tap a b nbias vdda vss haboc_pair
XFA a a1 nbias vdda vss haboc_follower
XFB b b1 nbias vdda vss haboc_follower
XS5N e azs  a vss  sg13_lv_nmos w=4u l=0.5u  ng=1 $ auto-zero, NMOS half
XS5P e azsb a vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ auto-zero, PMOS half
XS6N f azs  b vss  sg13_lv_nmos w=4u l=0.5u  ng=1
XS6P f azsb b vdda sg13_lv_pmos w=4u l=0.13u ng=1
* four alike switches: S7 S8 on azs, S9 S10 on x
XS7  p azs a1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS8  q azs b1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS9  p x   b1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS10 q x   a1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XEQN e eqs  f vss  sg13_lv_nmos w=8u l=0.5u  ng=1
XEQP e eqsb f vdda sg13_lv_pmos w=8u l=0.13u ng=1
XC1 e p cap_cmim w=12.94u l=12.94u
XC2 f q cap_cmim w=12.94u l=12.94u
XCT tap vss cap_cmim w=31.6u l=31.6u
.ends haboc_core
