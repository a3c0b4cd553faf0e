* ============================================================================
* haboc_drivers.spice
* Switch phase drivers with break-before-make interlocks
* ============================================================================

.subckt haboc_drivers az eq cross tap sample ren valid fast q5 q4 q3 q2 q1 q0 vddd vss
+ s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 validout

* An interlock waits for the complement output of the switch that must open
* first. The complement lags the plain output by one stage, so the next switch
* moves only once both halves of the transmission gate are off.

* ----------------------------------------------------------------------------
* Equaliser EQ
* ----------------------------------------------------------------------------
Xeq_in       eq_n       eq         vddd vss  sg13g2_inv_1          $ 4 fF of gates, 30 ps
Xeq_drive    eqs        eq_n       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps
Xeq_split    eq_p       eq_n       vddd vss  sg13g2_inv_1          $ complement one stage later
Xeq_comp     eqsb       eq_p       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps

* The S9 S10 hold after EQ opens is the one gap with a maximum. It runs from
* the eq input beside the two eqs stages, so that only the delay chain and one
* gate stage are left in it. The chain is a kit sd3 delay cell with 0.45 um in
* place of 0.5 um in its two slow stages, which centres the gap between 200
* and 600 ps over process, supply and temperature.
XMeq_p0      eq_d1    eq       vddd   vddd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.42u ps=1.42u  $ small input load
XMeq_n0      eq_d1    eq       vss    vss   sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.42u ps=1.42u  $ small input load
XMeq_p1      eq_d2    eq_d1    vddd   vddd  sg13_lv_pmos w=1u    l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ long L, about 130 ps a stage
XMeq_n1      eq_d2    eq_d1    vss    vss   sg13_lv_nmos w=0.42u l=0.45u ng=1 ad=0.12p as=0.12p pd=1.42u ps=1.42u  $ long L, about 130 ps a stage
XMeq_p2      eq_d3    eq_d2    vddd   vddd  sg13_lv_pmos w=1u    l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ long L, about 130 ps a stage
XMeq_n2      eq_d3    eq_d2    vss    vss   sg13_lv_nmos w=0.42u l=0.45u ng=1 ad=0.12p as=0.12p pd=1.42u ps=1.42u  $ long L, about 130 ps a stage
XMeq_p3      eq_late  eq_d3    vddd   vddd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.32p as=0.32p pd=2.82u ps=2.82u  $ squares the slow edge
XMeq_n3      eq_late  eq_d3    vss    vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.21p as=0.21p pd=2.06u ps=2.06u  $ squares the slow edge

* ----------------------------------------------------------------------------
* Cross switches S9 S10
* ----------------------------------------------------------------------------
* x = az_clear and (cross or eq_late), an OAI of its own so that the strobe
* edge passes two stages only
XMx_cross    x_n   cross     x_mid  vss   sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ strobe pull-down, 60 ps into 10 fF
XMx_hold     x_n   eq_late   x_mid  vss   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ holds x through the EQ gap, no edge
XMx_enable   x_mid az_clear  vss    vss   sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ in series with the strobe pull-down
XMx_release  x_n   az_clear  vddd   vddd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ holds x low while azs is high
XMx_open     x_top cross     vddd   vddd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ series pull-up, 70 ps into 10 fF
XMx_close    x_n   eq_late   x_top  vddd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ series pull-up, 70 ps into 10 fF

Xx_drive     x          x_n        vddd vss  sg13g2_inv_4          $ 30 fF in 35 ps
Xx_split     x_p        x_n        vddd vss  sg13g2_inv_1          $ complement one stage later
Xx_comp      xb         x_p        vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps

* azs low to x high, 100 ps at least
Xaz_wait     az_clear   azsb       vddd vss  sg13g2_dlygate4sd1_1  $ about 120 ps

* ----------------------------------------------------------------------------
* Storage switches S5 to S8
* ----------------------------------------------------------------------------
* azs = az and x_clear and ren_clear, so the storage loop closes only after
* S9 S10 have opened and the restorer is off
Xaz_gate     az_n       az         x_clear    ren_clear  vddd vss  sg13g2_nand3_1  $ slot-11 fall in two stages
Xaz_drive    azs        az_n       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps
Xaz_split    az_p       az_n       vddd vss  sg13g2_inv_1          $ complement one stage later
Xaz_comp     azsb       az_p       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps

* x low to azs high, 100 ps at least
Xx_wait      x_clear    xb         vddd vss  sg13g2_dlygate4sd1_1  $ about 120 ps

* rens low to azs high, 200 ps at least
Xren_low     ren_low    rens       vddd vss  sg13g2_inv_1          $ rens has no complement
Xren_wait    ren_clear  ren_low    vddd vss  sg13g2_dlygate4sd3_1  $ about 360 ps

* ----------------------------------------------------------------------------
* Tap switch S1 and input switch S2
* ----------------------------------------------------------------------------
* s1 = (tap or x) and s2_clear, s2 = sample and s1_clear
Xs1_gate     s1_n       tap        x          s2_clear   vddd vss  sg13g2_o21ai_1  $ its series pull-up sets the x-to-s1 gap
Xs1_drive    s1         s1_n       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps
Xs1_split    s1_p       s1_n       vddd vss  sg13g2_inv_1          $ complement one stage later
Xs1_comp     s1b        s1_p       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps

Xs2_gate     s2_n       sample     s1_clear   vddd vss  sg13g2_nand2_1  $ slot-0 fall in two stages
Xs2_drive    s2         s2_n       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps
Xs2_split    s2_p       s2_n       vddd vss  sg13g2_inv_1          $ complement one stage later
Xs2_comp     s2b        s2_p       vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps

* s1 low to s2 high and s2 low to s1 high, 200 ps at least
Xs1_wait     s1_clear   s1b        vddd vss  sg13g2_dlygate4sd2_1  $ about 180 ps, slot 12 is on the fast path
Xs2_wait     s2_clear   s2b        vddd vss  sg13g2_dlygate4sd3_1  $ about 360 ps

* ----------------------------------------------------------------------------
* Restorer enable, range and valid
* ----------------------------------------------------------------------------
Xren_in      ren_n      ren        vddd vss  sg13g2_inv_1          $ 4 fF of gates, 30 ps
Xren_drive   rens       ren_n      vddd vss  sg13g2_inv_4          $ 25 fF in 35 ps

Xfast_in     fast_n     fast       vddd vss  sg13g2_inv_1          $ static within a decision
Xfast_drive  fasts      fast_n     vddd vss  sg13g2_inv_2          $ bank select, 25 fF
Xfast_split  fast_p     fast_n     vddd vss  sg13g2_inv_1          $ static within a decision
Xfast_comp   fastsb     fast_p     vddd vss  sg13g2_inv_2          $ bank select, 25 fF

Xvalid       validout   valid      vddd vss  sg13g2_buf_2          $ pin and latch load

* ----------------------------------------------------------------------------
* Threshold code to the string selectors
* ----------------------------------------------------------------------------
Xcode5       c5         q5         vddd vss  sg13g2_buf_1          $ static within a decision
Xcode4       c4         q4         vddd vss  sg13g2_buf_1          $ static within a decision
Xcode3       c3         q3         vddd vss  sg13g2_buf_1          $ static within a decision
Xcode2       c2         q2         vddd vss  sg13g2_buf_1          $ static within a decision
Xcode1       c1         q1         vddd vss  sg13g2_buf_1          $ static within a decision
Xcode0       c0         q0         vddd vss  sg13g2_buf_1          $ static within a decision

* ----------------------------------------------------------------------------
* Wire loads (estimates, never drawn)
* ----------------------------------------------------------------------------
Cw_s1        s1         vss  5f
Cw_s1b       s1b        vss  5f
Cw_s2        s2         vss  5f
Cw_s2b       s2b        vss  5f
Cw_azs       azs        vss  5f
Cw_azsb      azsb       vss  5f
Cw_x         x          vss  5f
Cw_xb        xb         vss  5f
Cw_eqs       eqs        vss  5f
Cw_eqsb      eqsb       vss  5f
Cw_rens      rens       vss  5f
Cw_fasts     fasts      vss  5f
Cw_fastsb    fastsb     vss  5f
Cw_valid     validout   vss  5f
Cw_c5        c5         vss  5f
Cw_c4        c4         vss  5f
Cw_c3        c3         vss  5f
Cw_c2        c2         vss  5f
Cw_c1        c1         vss  5f
Cw_c0        c0         vss  5f

.ends haboc_drivers
