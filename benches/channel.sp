HABOC channel with its sequencer over a swept input
* ============================================================================
* channel.sp
* Whole channel: triangle input, four codes, range change
* ============================================================================

.include $ROOT/cells/haboc.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdda  vdda_src 0 {vdd}
Rdda  vdda_src vdda 0.5
Cdda  vdda 0 100p
Vddd  vddd_src 0 {vdd}
Rddd  vddd_src vddd 0.5
Cddd  vddd 0 100p
Vrlo  vrlo_src 0 {vref_lo}
Rrlo  vrlo_src vref_lo 10
Vrhi  vrhi_src 0 {vref_hi}
Rrhi  vrhi_src vref_hi 10

* ----------------------------------------------------------------------------
* Clock, reset, range and code pins
* ----------------------------------------------------------------------------

Vclk  clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclk  clk_src clk 50
Vrst  rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
Rrst  rst_src rst_n 50
* fast range, then low-power from 2.45 us
Vrng  rng_src 0 pwl(0 {vdd} 2450n {vdd} 2450.1n 0)
Rrng  rng_src range 50

* codes 0, 21, 42, 63 for 600 ns each, then 63 and 0 in the low-power range
Vc5 c5_src 0 pwl(0 0 1250n 0 1250.1n {vdd} 4450n {vdd} 4450.1n 0)
Vc4 c4_src 0 pwl(0 0 650n 0 650.1n {vdd} 1250n {vdd} 1250.1n 0 1850n 0 1850.1n {vdd} 4450n {vdd} 4450.1n 0)
Vc3 c3_src 0 pwl(0 0 1250n 0 1250.1n {vdd} 4450n {vdd} 4450.1n 0)
Vc2 c2_src 0 pwl(0 0 650n 0 650.1n {vdd} 1250n {vdd} 1250.1n 0 1850n 0 1850.1n {vdd} 4450n {vdd} 4450.1n 0)
Vc1 c1_src 0 pwl(0 0 1250n 0 1250.1n {vdd} 4450n {vdd} 4450.1n 0)
Vc0 c0_src 0 pwl(0 0 650n 0 650.1n {vdd} 1250n {vdd} 1250.1n 0 1850n 0 1850.1n {vdd} 4450n {vdd} 4450.1n 0)
Rc5 c5_src code5 50
Rc4 c4_src code4 50
Rc3 c3_src code3 50
Rc2 c2_src code2 50
Rc1 c1_src code1 50
Rc0 c0_src code0 50

* ----------------------------------------------------------------------------
* Input: a triangle about the threshold of the current code
* ----------------------------------------------------------------------------

* threshold steps of 21 codes, 82 mV, with the code pins
Vthr  thr_src 0 pwl(0 {vref_lo} 650n {vref_lo} 650.1n {vref_lo+21*(vref_hi-vref_lo)/64}
+ 1250n {vref_lo+21*(vref_hi-vref_lo)/64} 1250.1n {vref_lo+42*(vref_hi-vref_lo)/64}
+ 1850n {vref_lo+42*(vref_hi-vref_lo)/64} 1850.1n {vref_lo+63*(vref_hi-vref_lo)/64}
+ 4450n {vref_lo+63*(vref_hi-vref_lo)/64} 4450.1n {vref_lo})
* 730 ns period, so that successive decisions see other overdrives
Vtri  vin_src thr_src pwl(0 -25m 365n 25m 730n -25m) r=0
Rin   vin_src vin 1k

* ----------------------------------------------------------------------------
* Channel and pin loads
* ----------------------------------------------------------------------------

XDUT vdda vddd 0 vin vref_lo vref_hi code5 code4 code3 code2 code1 code0 range clk rst_n dout valid haboc
Cdout  dout  0 50f
Cvalid valid 0 50f

* 100 pA/V from every node: at -40 C the operating point holds nodes that only
* leakage defines (E, F and M1's gate before the sequencer's first event, the
* restorer's detector nodes), and with 1 pA/V it did not converge at ff.
.options method=gear reltol=1e-4 rshunt=1e10

.control
save v(dout) v(valid) v(vin) v(vref_lo) v(vref_hi) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.x) v(xdut.seqvalid)
tran 1n 6525n
let strobe = v(xdut.x)
let slot15 = v(xdut.seqvalid)
set wr_singlescale
set wr_vecnames
wrdata channel.txt strobe slot15 v(valid) v(dout) v(vin) v(vref_lo) v(vref_hi) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
