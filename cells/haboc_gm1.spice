* ============================================================================
* haboc_gm1.spice
* Preamplifier pair with diode and cross-coupled loads
* ============================================================================

.subckt haboc_gm1 g1 g2 a b nbias vdda vss

* input pair
XM1 a  g1 t1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u $ 16 uA, gm/ID 17, 280 uS; six tail units leave M3 M4 the current that regeneration needs
XM2 b  g2 t1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u $ as M1

* diode loads and cross-coupled loads, all at the L of lowest VSG
XM5  a a vdda vdda sg13_lv_pmos w=10u l=0.25u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u $ 16 uA, gm/ID 15, 245 uS
XM6  b b vdda vdda sg13_lv_pmos w=10u l=0.25u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u $ as M5
XM5X a b vdda vdda sg13_lv_pmos w=7u  l=0.25u ng=2 ad=1.0p  as=2.0p pd=7.6u  ps=15.2u $ 0.7 of M5: A and B see gm5 - gm5x (70 uS) differentially and gm5 + gm5x (420 uS) in common mode
XM6X b a vdda vdda sg13_lv_pmos w=7u  l=0.25u ng=2 ad=1.0p  as=2.0p pd=7.6u  ps=15.2u $ as M5X

* tail, six units (30 uA fast, 4 uA low-power)
XMT1 t1 nbias vss vss sg13_lv_nmos w=24u l=1u ng=6 ad=1.74p as=2.32p pd=15u ps=20u $ unit density, 2ID/gm 0.10 V slow_cold against 0.23 V of room

.ends haboc_gm1
