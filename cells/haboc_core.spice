* ============================================================================
* haboc_core.spice
* Auto-zeroed preamplifier and regenerative storage loop
* ============================================================================

.include haboc_gm1.spice
.include haboc_gm2.spice
.include haboc_follower.spice
.include haboc_switch.spice

.subckt haboc_core vin tap a b sa sb a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vdda vss

* ----------------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------------

* S1 ties M1 to the tap, S2 to vin
XS1 tap g1 s1 s1b vdda vss haboc_switch
XS2 vin g1 s2 s2b vdda vss haboc_switch

* Half-size dummy on the tap side of S1, clocked in antiphase, so S1's channel charge
* goes into the dummy rather than onto the hold capacitor.
XD1N tap s1b tap vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ half of S1's NMOS
XD1P tap s1  tap vdda sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ half of S1's PMOS

* tap hold
XCT tap vss cap_cmim w=31.6u l=31.6u $ 1.5 pF, 600 times Cgd of M2, and R_tap Ctap under 6 ns

* ----------------------------------------------------------------------------
* Gm1, Gm2 and the followers
* ----------------------------------------------------------------------------

XG1 g1 tap a b nbias vdda vss haboc_gm1
XG2 e f a b nbias vdda vss haboc_gm2
XFA a a1 nbias vdda vss haboc_follower
XFB b b1 nbias vdda vss haboc_follower

* ----------------------------------------------------------------------------
* Storage loop
* ----------------------------------------------------------------------------

* S5 S6 close Gm2 on itself in auto-zero. E and F sit near 0.55 V at slow_cold, where
* both halves are close to threshold, so the NMOS use L = 0.5 um for its lower threshold.
* Their A and B sides are the ports sa and sb, which the channel ties to A and B and the
* loop testbench opens.
XS5N e azs  sa vss  sg13_lv_nmos w=4u l=0.5u  ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ settles E on about 0.4 pF within auto-zero at slow_cold
XS5P e azsb sa vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ as the NMOS half
XS6N f azs  sb vss  sg13_lv_nmos w=4u l=0.5u  ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ as S5
XS6P f azsb sb vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ as S5

* S7 S8 direct, S9 S10 cross, NMOS alone at plates of 0.3 to 0.46 V
XS7  p azs a1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ about 1 kohm at 0.2 V, 1 fC of channel charge
XS8  q azs b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ as S7
XS9  p x   b1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ twice S7: the plates swing by twice the stored state in slot 11
XS10 q x   a1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ as S9

* equaliser
XEQN e eqs  f vss  sg13_lv_nmos w=8u l=0.5u  ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u $ wide for the slot-11 bound; one finger, so E and F see equal junctions
XEQP e eqsb f vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.6u ps=24.6u $ half again the NMOS: E and F sit near threshold at slow_cold, where the PMOS carries slot 11

* storage, top plate on the gate side
XC1A e p cap_cmim w=9.15u l=9.15u $ half of C1, 0.25 pF in all, so slot 11 settles through the followers within the fast slot
XC1B e p cap_cmim w=9.15u l=9.15u $ C1 in two units for the common-centroid array
XC2A f q cap_cmim w=9.15u l=9.15u $ as C1A
XC2B f q cap_cmim w=9.15u l=9.15u $ as C1B

* plate hold
XCP p vss cap_cmim w=10u l=10u $ 0.15 pF holds P while S9 S10 are open against their charge; more slows slot 11
XCQ q vss cap_cmim w=10u l=10u $ as XCP

.ends haboc_core
