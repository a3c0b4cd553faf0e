* ============================================================================
* haboc_bias.spice
* Beta-multiplier reference with range banks
* ============================================================================

.subckt haboc_bias vdda vss fast fastb nbias

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

Xmp1 ngate pgate vdda   vdda sg13_lv_pmos w=2u  l=2u ng=2 ad=0.58p as=0.58p pd=6.58u ps=6.58u $ 0.25 uA a finger, gm/ID 15
Xmp2 pgate pgate vdda   vdda sg13_lv_pmos w=2u  l=2u ng=2 ad=0.58p as=0.58p pd=6.58u ps=6.58u $ 0.25 uA a finger, gm/ID 15
Xmn1 ngate ngate vss    vss  sg13_lv_nmos w=2u  l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ weak inversion, gm/ID 22
Xmn2 pgate ngate source vss  sg13_lv_nmos w=16u l=2u ng=8 ad=4.64p as=4.64p pd=36.6u ps=36.6u $ 8 times Xmn1, gm/ID 30
Xrs  source vss vss rppd w=0.5u l=325u b=0                                                    $ 167 kohm, 81 mV at 0.49 uA

* A fast ramp couples ngate up through the gates of the start-up pull-up.
* Xcn holds it down, so that the start-up and not the ramp brings the core up.
Xcn ngate vss cap_cmim w=13u l=13u                                                             $ 0.25 pF, about 5 times the pull-up gates

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

Xmsp1 pull  ngate vdda  vdda sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u $ stack of 3, 0.1 uA
Xmsp2 pull2 ngate pull  vdda sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u $ stack of 3, 0.1 uA
Xmsp3 kick  ngate pull2 vdda sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u $ stack of 3, 0.1 uA
Xmsn  kick  ngate vss   vss  sg13_lv_nmos w=2u    l=2u  ng=1 ad=0.58p  as=0.58p  pd=4.58u ps=4.58u $ copy of Xmn1, sinks 5 times the pull-up

* The source sits on ngate, so VGS is -0.17 to -0.31 V once the core runs.
Xms   pgate kick  ngate vss  sg13_lv_nmos w=0.5u  l=1u  ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ on while dead, 84 pA live at fast_hot

* ----------------------------------------------------------------------------
* Range banks
* ----------------------------------------------------------------------------

Xmpf fastdrain pgate vdda      vdda sg13_lv_pmos w=20u l=2u    ng=20 ad=5.8p  as=5.8p  pd=60.6u ps=60.6u $ 10 times Xmp2, 5 uA
Xswf fastdrain fast  nbias     vss  sg13_lv_nmos w=1u  l=0.13u ng=1  ad=0.29p as=0.29p pd=2.58u ps=2.58u $ VGS near 0.9 V, 20 mV at 5 uA
Xmpl slowdrain pgate vdda      vdda sg13_lv_pmos w=2u   l=2u   ng=2  ad=0.58p as=0.58p pd=6.58u ps=6.58u $ as Xmp2, 0.49 uA, which the tails copy as 0.66 uA
Xswl slowdrain fastb nbias     vss  sg13_lv_nmos w=1u  l=0.13u ng=1  ad=0.29p as=0.29p pd=2.58u ps=2.58u $ VGS near 1 V, 5 mV at 0.6 uA

* ----------------------------------------------------------------------------
* Unit diode
* ----------------------------------------------------------------------------

Xmu nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2ID/gm 0.097 V at 5 uA, slow_cold
Xcd nbias vss cap_cmim w=18u l=18u                                                      $ 0.49 pF, settles into the low-power range in 80 ns

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwnbias nbias vss 20f
Cwpgate pgate vss 5f
Cwngate ngate vss 3f
Cwkick  kick  vss 1f

.ends haboc_bias
