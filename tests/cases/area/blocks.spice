* ============================================================================
* blocks.spice
* Small blocks with known device areas
* ============================================================================

.subckt unit a b vss wp=2u
XP a b vss vss sg13_lv_pmos w={wp*2} l=0.5u
XR a b vss rppd w=1u l=10u b=0
.ends unit

.subckt pair a b vss
X1 a b vss unit wp=4u
X2 a b vss unit
XC a vss cap_cmim w=10u l=10u
XI a b vss vss sg13g2_inv_1
.ends pair

.subckt broken a vss
XN a a vss vss sg13_lv_nmos w=2u
.ends broken

.subckt stranger a vss
XQ a vss mystery_device
.ends stranger
