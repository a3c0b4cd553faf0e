HABOC strobe to decision at 10 mV overdrive
* ============================================================================
* delay.sp
* Strobe to dout at 10 mV, fast range
* ============================================================================
* Written by benches/gen_benches.py; edit the script, not this file.

.include $ROOT/cells/haboc.spice

* ----------------------------------------------------------------------------
* Supplies, references, clock and reset
* ----------------------------------------------------------------------------

Vdda  vdda_src 0 {vdd}
Rdda  vdda_src vdda 0.5
Cdda  vdda 0 100p
Vddd  vddd_src 0 {vdd}
Rddd  vddd_src vddd 0.5
Cddd  vddd 0 100p
Rrlo  vrlo_src vref_lo 10
Rrhi  vrhi_src vref_hi 10
Vclk  clk_src 0 pulse(0 {vdd} 0 100p 100p 3.0250n 6.2500n)
Rclk  clk_src clk 50
Vrst  rst_src 0 pwl(0 0 5.10n 0 5.20n {vdd})
Rrst  rst_src rst_n 50
Rrng  rng_src range 50
Rc5   c5_src code5 50
Rc4   c4_src code4 50
Rc3   c3_src code3 50
Rc2   c2_src code2 50
Rc1   c1_src code1 50
Rc0   c0_src code0 50
Rin   vin_src vin 1k

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------

Vkcode kcode_src 0 pwl(0 {32})
Vdrive drive_src 0 pwl(0 {0.25} 131.250n {0.25} 131.350n {-0.25} 231.250n {-0.25} 231.350n {0.01} 
+ 331.250n {0.01} 331.350n {-0.25} 431.250n {-0.25} 431.350n {0.25} 531.250n {0.25} 531.350n {-0.01} 
+ 631.250n {-0.01} 631.350n {0.25})
Vvrlo vrlo_src 0 pwl(0 {vref_lo})
Vvrhi vrhi_src 0 pwl(0 {vref_hi})
Vrng rng_src 0 pwl(0 {vdd})
Vc5 c5_src 0 pwl(0 {vdd})
Vc4 c4_src 0 pwl(0 {0})
Vc3 c3_src 0 pwl(0 {0})
Vc2 c2_src 0 pwl(0 {0})
Vc1 c1_src 0 pwl(0 {0})
Vc0 c0_src 0 pwl(0 {0})

* input against the threshold at the reference pins
Rslo  vref_lo seen_lo 1k
Cslo  seen_lo 0 10p
Rshi  vref_hi seen_hi 1k
Cshi  seen_hi 0 10p
Bvin  vin_src 0 v = v(seen_lo) + v(kcode_src)*(v(seen_hi) - v(seen_lo))/64 + v(drive_src)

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
save v(dout) v(valid) v(vin) v(vref_lo) v(vref_hi) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.x) v(xdut.thr) v(xdut.seqvalid)
tran 1n 720.8n
let strobe = v(xdut.x)
let tap = v(xdut.thr)
let slot15 = v(xdut.seqvalid)
set wr_singlescale
set wr_vecnames
wrdata delay.txt strobe tap slot15 v(valid) v(dout) v(vin) v(vref_lo) v(vref_hi) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
