* ============================================================================
* haboc_follower.spice
* Source follower buffer for one storage plate
* ============================================================================

.subckt haboc_follower in out nbias vdda vss

* follower and its four-unit sink
XM9  vdda in out vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u $ 20 uA, gm/ID 22, 440 uS against 0.5 pF of plate, 0.2 V left on the sink at slow_cold
XMS  out nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=1.16p as=1.74p pd=10u ps=14.6u $ four units, 20 uA, so the plate follows A1 within slot 11

.ends haboc_follower
