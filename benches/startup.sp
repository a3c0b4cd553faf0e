HABOC bias start-up testbench
* ============================================================================
* startup.sp
* Bias start-up from supply ramps, both ranges
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and range pins
* ----------------------------------------------------------------------------

* The DC value serves the operating point, the ramp from 0 V the transient.
Vquick quick 0 dc {vdd} pwl(0 0 10n {vdd})
Vslow  slow  0 dc {vdd} pwl(0 0 10u {vdd})

* Range pins stay low during the ramp, as from drivers held in reset, and are
* asserted 100 ps after it ends.
Vquick_high quick_high 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Vslow_high  slow_high  0 dc {vdd} pwl(0 0 10u 0 10.0001u {vdd})
Vlow        low        0 0

* ----------------------------------------------------------------------------
* Four copies: ramp 10 ns or 10 us, fast or low-power range
* ----------------------------------------------------------------------------

* Each load stands for the 18 unit mirrors of the core, drains on the supply.

Rsupply_quick_fast quick      vdda_quick_fast  10
Rfast_quick_fast   quick_high fast_quick_fast  50
Rfastb_quick_fast  low        fastb_quick_fast 50
Xquick_fast vdda_quick_fast 0 fast_quick_fast fastb_quick_fast nbias_quick_fast haboc_bias
Xload_quick_fast vdda_quick_fast nbias_quick_fast 0 0 sg13_lv_nmos w=72u l=1u ng=18 ad=20.9p as=20.9p pd=180u ps=180u

Rsupply_quick_low quick      vdda_quick_low  10
Rfast_quick_low   low        fast_quick_low  50
Rfastb_quick_low  quick_high fastb_quick_low 50
Xquick_low vdda_quick_low 0 fast_quick_low fastb_quick_low nbias_quick_low haboc_bias
Xload_quick_low vdda_quick_low nbias_quick_low 0 0 sg13_lv_nmos w=72u l=1u ng=18 ad=20.9p as=20.9p pd=180u ps=180u

Rsupply_slow_fast slow      vdda_slow_fast  10
Rfast_slow_fast   slow_high fast_slow_fast  50
Rfastb_slow_fast  low       fastb_slow_fast 50
Xslow_fast vdda_slow_fast 0 fast_slow_fast fastb_slow_fast nbias_slow_fast haboc_bias
Xload_slow_fast vdda_slow_fast nbias_slow_fast 0 0 sg13_lv_nmos w=72u l=1u ng=18 ad=20.9p as=20.9p pd=180u ps=180u

Rsupply_slow_low slow      vdda_slow_low  10
Rfast_slow_low   low       fast_slow_low  50
Rfastb_slow_low  slow_high fastb_slow_low 50
Xslow_low vdda_slow_low 0 fast_slow_low fastb_slow_low nbias_slow_low haboc_bias
Xload_slow_low vdda_slow_low nbias_slow_low 0 0 sg13_lv_nmos w=72u l=1u ng=18 ad=20.9p as=20.9p pd=180u ps=180u

* ----------------------------------------------------------------------------
* Live state
* ----------------------------------------------------------------------------

* Every node is set, because Newton from a partial nodeset runs into NaN in
* the PSP model. The values lie between those of typical and slow_cold, since
* Newton from typical values ran into NaN at ss, 1.08 V, -40 C with bcs passives.
.nodeset v(vdda_quick_fast)={vdd} v(nbias_quick_fast)=0.34 v(xquick_fast.kick)=0.01
.nodeset v(xquick_fast.ngate)=0.29 v(xquick_fast.pgate)={vdd-0.47}
.nodeset v(xquick_fast.source)=0.07 v(xquick_fast.pull)={vdd-0.1}
.nodeset v(xquick_fast.pull2)=0.975 v(xquick_fast.fastdrain)=0.36 v(xquick_fast.slowdrain)={vdd}

.nodeset v(vdda_quick_low)={vdd} v(nbias_quick_low)=0.26 v(xquick_low.kick)=0.01
.nodeset v(xquick_low.ngate)=0.29 v(xquick_low.pgate)={vdd-0.47}
.nodeset v(xquick_low.source)=0.07 v(xquick_low.pull)={vdd-0.1}
.nodeset v(xquick_low.pull2)=0.975 v(xquick_low.fastdrain)={vdd} v(xquick_low.slowdrain)=0.26

.nodeset v(vdda_slow_fast)={vdd} v(nbias_slow_fast)=0.34 v(xslow_fast.kick)=0.01
.nodeset v(xslow_fast.ngate)=0.29 v(xslow_fast.pgate)={vdd-0.47}
.nodeset v(xslow_fast.source)=0.07 v(xslow_fast.pull)={vdd-0.1}
.nodeset v(xslow_fast.pull2)=0.975 v(xslow_fast.fastdrain)=0.36 v(xslow_fast.slowdrain)={vdd}

.nodeset v(vdda_slow_low)={vdd} v(nbias_slow_low)=0.26 v(xslow_low.kick)=0.01
.nodeset v(xslow_low.ngate)=0.29 v(xslow_low.pgate)={vdd-0.47}
.nodeset v(xslow_low.source)=0.07 v(xslow_low.pull)={vdd-0.1}
.nodeset v(xslow_low.pull2)=0.975 v(xslow_low.fastdrain)={vdd} v(xslow_low.slowdrain)=0.26

.control

* ----------------------------------------------------------------------------
* Live point
* ----------------------------------------------------------------------------

* Newton from the nodeset alone, so that a point that does not converge stops
* the run instead of falling back to stepping or a transient, either of which
* can land on the dead state.
optran 1 0 0 0 0 0
option itl1=500
op

* reference current, resistor branch (Xmn2)
let live_quick_fast = @n.xquick_fast.xmn2.nsg13_lv_nmos[ids]
let live_quick_low = @n.xquick_low.xmn2.nsg13_lv_nmos[ids]
let live_slow_fast = @n.xslow_fast.xmn2.nsg13_lv_nmos[ids]
let live_slow_low = @n.xslow_low.xmn2.nsg13_lv_nmos[ids]
let start_fast = abs(@n.xquick_fast.xms.nsg13_lv_nmos[ids]) * 1e9
let start_lp = abs(@n.xquick_low.xms.nsg13_lv_nmos[ids]) * 1e9

* ----------------------------------------------------------------------------
* Ramps
* ----------------------------------------------------------------------------

* The ramps start from the all-zero point, which is the only solution with the
* supplies at 0 V, so stepping is allowed there.
save @n.xquick_fast.xmn2.nsg13_lv_nmos[ids] @n.xquick_low.xmn2.nsg13_lv_nmos[ids]
save @n.xslow_fast.xmn2.nsg13_lv_nmos[ids] @n.xslow_low.xmn2.nsg13_lv_nmos[ids]
optran 1 1 1 0 0 0
tran 1n 20u 0 50n

* 10 us after the end of each ramp
meas tran ramp_quick_fast find @n.xquick_fast.xmn2.nsg13_lv_nmos[ids] at=10u
meas tran ramp_quick_low find @n.xquick_low.xmn2.nsg13_lv_nmos[ids] at=10u
meas tran ramp_slow_fast find @n.xslow_fast.xmn2.nsg13_lv_nmos[ids] at=20u
meas tran ramp_slow_low find @n.xslow_low.xmn2.nsg13_lv_nmos[ids] at=20u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let ratio_quick_fast = ramp_quick_fast / op1.live_quick_fast
let ratio_quick_low = ramp_quick_low / op1.live_quick_low
let ratio_slow_fast = ramp_slow_fast / op1.live_slow_fast
let ratio_slow_low = ramp_slow_low / op1.live_slow_low
let iref_quick_fast = ramp_quick_fast * 1e6
let iref_quick_low = ramp_quick_low * 1e6
let iref_slow_fast = ramp_slow_fast * 1e6
let iref_slow_low = ramp_slow_low * 1e6

echo "ratio = $&ratio_quick_fast"
echo "iref_ua = $&iref_quick_fast"
echo "ratio = $&ratio_quick_low"
echo "iref_ua = $&iref_quick_low"
echo "ratio = $&ratio_slow_fast"
echo "iref_ua = $&iref_slow_fast"
echo "ratio = $&ratio_slow_low"
echo "iref_ua = $&iref_slow_low"
echo "start_fast_na = $&op1.start_fast"
echo "start_lp_na = $&op1.start_lp"

.endc
.end
