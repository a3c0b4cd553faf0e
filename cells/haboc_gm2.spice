* ============================================================================
* haboc_gm2.spice
* Regenerative pair with push-pull injection
* ============================================================================

.subckt haboc_gm2 e f a b nbias vdda vss

* regenerative pair
XM3 a e t2 vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ 10 uA, gm/ID 26, 260 uS, VGS of 0.35 V at slow_cold fits the stack
XM4 b f t2 vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ as M3

* push-pull injection, three times the diode load width
XM7 a e vdda vdda sg13_lv_pmos w=24u l=0.25u ng=8 ad=3.5p as=4.1p pd=31u ps=36u $ 22.5 uA, gm/ID 18, 400 uS, K near 4 with M3
XM8 b f vdda vdda sg13_lv_pmos w=24u l=0.25u ng=8 ad=3.5p as=4.1p pd=31u ps=36u $ as M7

* tail, four units (20 uA fast, 3 uA low-power)
XMT2 t2 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=1.16p as=1.74p pd=10u ps=14.6u $ unit density, 2ID/gm 0.10 V slow_cold against 0.20 V of room

.ends haboc_gm2
