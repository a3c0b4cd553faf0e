* ============================================================================
* haboc_gm2.spice
* Regenerative pair with push-pull injection
* ============================================================================

.subckt haboc_gm2 e f a b nbias vdda vss

* regenerative pair
XM3 a e t2 vss sg13_lv_nmos w=24u l=0.35u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ 18.5 uA, gm/ID 24, 440 uS; L = 0.35 um for less gate load on E
XM4 b f t2 vss sg13_lv_nmos w=24u l=0.35u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ as M3

* push-pull injection, small so that a common-mode step on E and F moves little current into A and B
XM7 a e vdda vdda sg13_lv_pmos w=4u   l=0.25u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u $ 7 uA, 100 uS, 0.25 of the loads' common-mode conductance
XM8 b f vdda vdda sg13_lv_pmos w=4u   l=0.25u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u $ as M7

* tail, seven units (35 uA fast, 4.6 uA low-power)
XMT2 t2 nbias vss vss sg13_lv_nmos w=28u l=1u ng=7 ad=2.0p as=2.6p pd=17.5u ps=23u $ unit density, M3 M4 carry the regeneration gain that M7 M8 no longer give

.ends haboc_gm2
