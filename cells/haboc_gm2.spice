* ============================================================================
* haboc_gm2.spice
* Regenerative pair with push-pull injection
* ============================================================================

.subckt haboc_gm2 e f a b nbias vdda vss

* regenerative pair
XM3 a e t2 vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ 16 uA, gm/ID 23, 370 uS, VGS of 0.35 V at slow_cold fits the stack
XM4 b f t2 vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ as M3

* push-pull injection, small so that a common-mode step on E and F moves little current into A and B
XM7 a e vdda vdda sg13_lv_pmos w=2.5u l=0.25u ng=1 ad=0.73p as=0.73p pd=5.6u ps=5.6u $ 5 uA, 70 uS, 0.15 of the loads' common-mode conductance
XM8 b f vdda vdda sg13_lv_pmos w=2.5u l=0.25u ng=1 ad=0.73p as=0.73p pd=5.6u ps=5.6u $ as M7

* tail, six units (30 uA fast, 4 uA low-power)
XMT2 t2 nbias vss vss sg13_lv_nmos w=24u l=1u ng=6 ad=1.74p as=2.32p pd=15u ps=20u $ unit density, M3 M4 carry the regeneration gain that M7 M8 no longer give

.ends haboc_gm2
