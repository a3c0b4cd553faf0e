HABOC storage loop gain in auto-zero, both ranges
* ============================================================================
* loop.sp
* Storage loop gain at S5 S6 by Tian's probe
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and phases held in auto-zero
* ----------------------------------------------------------------------------

Vdda  vdda_src 0 {vdd}
Rdda  vdda_src vdda 0.5
Cdda  vdda 0 100p
Vddd  vddd_src 0 {vdd}
Rddd  vddd_src vddd 0.5
Cddd  vddd 0 100p
.param lowpower=0
Vfast fast_src 0 {vdd*(1-lowpower)}
Rfast fast_src fast 50
Vfastb fastb_src 0 {vdd*lowpower}
Rfastb fastb_src fastb 50

* S1 S5 S6 S7 S8 closed, S2 S9 S10 EQ open, restorer disabled
Von   on_src 0 {vdd}
Ron   on_src on 50
Voff  off_src 0 0
Roff  off_src off 50

* threshold at code 32 through the string's own source resistance
Vthr  thr_src 0 {(vref_lo+vref_hi)/2}
Rthr  thr_src thr 1k
Vin   vin_src 0 {(vref_lo+vref_hi)/2}
Rin   vin_src vin 1k

XBIAS vdda 0 fast fastb nbias haboc_bias
XCORE vin thr a b sa sb a1 b1 e f p q nbias on off off on on off off on off on vdda 0 haboc_core
XREST a b off sn rn vdda 0 haboc_restorer
XDEC  vdda vddd 0 haboc_decap

* ----------------------------------------------------------------------------
* Loop break at S5 and S6
* ----------------------------------------------------------------------------

* Tian's probe on each side, driven in antiphase so that the runs see the
* differential half circuit: first the series voltages, then the shunt currents.
Vpa a sa dc 0 ac 1
Ipa 0 a  dc 0 ac 0
Vpb b sb dc 0 ac 1 180
Ipb 0 b  dc 0 ac 0 180

.options method=gear reltol=1e-4

.control
save v(a) i(vpa)
ac dec 40 1k 10g
alter vpa acmag=0
alter vpb acmag=0
alter ipa acmag=1
alter ipb acmag=1
ac dec 40 1k 10g

alterparam lowpower=1
reset
ac dec 40 1k 10g
alter vpa acmag=0
alter vpb acmag=0
alter ipa acmag=1
alter ipb acmag=1
ac dec 40 1k 10g

set wr_singlescale
set wr_vecnames
let fast_v1 = ac1.v(a)
let fast_i1 = ac1.i(vpa)
let fast_v2 = ac2.v(a)
let fast_i2 = ac2.i(vpa)
let lp_v1 = ac3.v(a)
let lp_i1 = ac3.i(vpa)
let lp_v2 = ac4.v(a)
let lp_i2 = ac4.i(vpa)
wrdata loop.txt real(fast_v1) imag(fast_v1) real(fast_i1) imag(fast_i1) real(fast_v2) imag(fast_v2) real(fast_i2) imag(fast_i2) real(lp_v1) imag(lp_v1) real(lp_i1) imag(lp_i1) real(lp_v2) imag(lp_v2) real(lp_i2) imag(lp_i2)
.endc
.end
