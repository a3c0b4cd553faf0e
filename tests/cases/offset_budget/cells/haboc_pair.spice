* ============================================================================
* haboc_pair.spice
* Input pair with a split tail, for the offset budget's tests
* ============================================================================

.subckt haboc_pair g1 g2 a b nbias vdda vss
XM1 a g1 t1 vss sg13_lv_nmos w=8u l=0.5u ng=2
+ ad=1.16p as=2.32p
XM2 b g2 t2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p
XM5 a a vdda vdda sg13_lv_pmos w=8u l=0.25u ng=2
XM6 b b vdda vdda sg13_lv_pmos w=8u l=0.25u ng=2
XR1 t1 t2 vss rppd w=1u l=2u
XMTA t1 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 m=2
XMTB t2 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 m=2
.ends haboc_pair
