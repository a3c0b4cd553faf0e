HABOC sequencer and phase driver timing, fast then low-power range
* ============================================================================
* drivers.sp
* Phase order and gaps at the switch gates
* ============================================================================
.include $ROOT/cells/haboc_seq.spice
.include $ROOT/cells/haboc_drivers.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
* clk edge k is at 1.05 ns + k 6.25 ns. The sequencer leaves reset at edge 3
* in the fast range, and decision 1 takes edges 19 to 34. range falls during
* it, so decision 2 is low-power from edge 35 (ten edges a slot) and decision 3
* starts at edge 195. code moves from 37 to 26 before decision 1 asserts
* valid, so decision 2 applies 26.
Vdd      vddd     0        {vdd}

Vclk     clk_src  0        pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Rclk     clk_src  clk      50
Vrst     rst_src  0        pwl(0 0 4n 0 4.1n {vdd})
Rrst     rst_src  rst_n    50
Vrange   range_src 0       pwl(0 {vdd} 150n {vdd} 150.1n 0)
Rrange   range_src range   50

Vcode5   code5_src 0       pwl(0 {vdd} 160n {vdd} 160.1n 0)
Vcode4   code4_src 0       pwl(0 0     160n 0     160.1n {vdd})
Vcode3   code3_src 0       pwl(0 0     160n 0     160.1n {vdd})
Vcode2   code2_src 0       pwl(0 {vdd} 160n {vdd} 160.1n 0)
Vcode1   code1_src 0       pwl(0 0     160n 0     160.1n {vdd})
Vcode0   code0_src 0       pwl(0 {vdd} 160n {vdd} 160.1n 0)
Rcode5   code5_src code5   50
Rcode4   code4_src code4   50
Rcode3   code3_src code3   50
Rcode2   code2_src code2   50
Rcode1   code1_src code1   50
Rcode0   code0_src code0   50

* ----------------------------------------------------------------------------
* Sequencer and drivers
* ----------------------------------------------------------------------------
Xseq     clk rst_n range code5 code4 code3 code2 code1 code0
+        az eq cross tap sample ren valid fast q5 q4 q3 q2 q1 q0 vddd 0 haboc_seq_logic

Xdrv     az eq cross tap sample ren valid fast q5 q4 q3 q2 q1 q0 vddd 0
+        s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 validout
+        haboc_drivers

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Switch gates in the core, restorer enable and bank select
Cs1      s1       0        20f
Cs1b     s1b      0        20f
Cs2      s2       0        20f
Cs2b     s2b      0        20f
Cazs     azs      0        20f
Cazsb    azsb     0        20f
Cx       x        0        20f
Cxb      xb       0        20f
Ceqs     eqs      0        20f
Ceqsb    eqsb     0        20f
Crens    rens     0        20f
Cfasts   fasts    0        20f
Cfastsb  fastsb   0        20f
* String selector inverters and the latch output gate
Cc5      c5       0        5f
Cc4      c4       0        5f
Cc3      c3       0        5f
Cc2      c2       0        5f
Cc1      c1       0        5f
Cc0      c0       0        5f
Cvalid   validout 0        5f

.options method=gear

* Run from uic with a 50 ps step. The operating point of the kit cells can fail
* at slow_cold, and a 10 ps step stopped with a timestep too small at a clk
* edge.
.control
save v(vddd) v(clk) v(cross) v(s1) v(s1b) v(s2) v(s2b) v(azs) v(azsb) v(x) v(xb)
+ v(eqs) v(eqsb) v(rens) v(fasts) v(fastsb) v(validout)
+ v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 50p 1225n uic

let half = v(vddd)[0]/2

* ----------------------------------------------------------------------------
* Edge gaps
* ----------------------------------------------------------------------------
* Fast range: slot 0 at 119.8 ns, slot 11 at 188.55 ns, slot 12 at 194.8 ns,
* slot 13 at 201.05 ns. Low-power range: slot 11 at 907.3 ns, slot 12 at
* 969.8 ns, slot 13 at 1032.3 ns, slot 0 at 1219.8 ns.
meas tran t_eq_x_fast   trig v(eqs)  val=$&half fall=1 td=194n    targ v(x)   val=$&half fall=1 td=194n
meas tran t_x_s1_fast   trig v(x)    val=$&half fall=1 td=194n    targ v(s1)  val=$&half fall=1 td=194n
meas tran t_s1_s2_fast  trig v(s1)   val=$&half fall=1 td=194n    targ v(s2)  val=$&half rise=1 td=194n
meas tran t_s2_s1_fast  trig v(s2)   val=$&half fall=1 td=119n    targ v(s1)  val=$&half rise=1 td=119n
meas tran t_ren_az_fast trig v(rens) val=$&half fall=1 td=119n    targ v(azs) val=$&half rise=1 td=119n
meas tran t_x_az_fast   trig v(x)    val=$&half fall=1 td=119n    targ v(azs) val=$&half rise=1 td=119n
meas tran t_az_x_fast   trig v(azs)  val=$&half fall=1 td=188n    targ v(x)   val=$&half rise=1 td=188n
meas tran t_strobe_fast trig v(cross) val=$&half rise=1 td=200.5n targ v(x)   val=$&half rise=1 td=200.5n

meas tran t_eq_x_lp     trig v(eqs)  val=$&half fall=1 td=969n    targ v(x)   val=$&half fall=1 td=969n
meas tran t_x_s1_lp     trig v(x)    val=$&half fall=1 td=969n    targ v(s1)  val=$&half fall=1 td=969n
meas tran t_s1_s2_lp    trig v(s1)   val=$&half fall=1 td=969n    targ v(s2)  val=$&half rise=1 td=969n
meas tran t_s2_s1_lp    trig v(s2)   val=$&half fall=1 td=1219n   targ v(s1)  val=$&half rise=1 td=1219n
meas tran t_ren_az_lp   trig v(rens) val=$&half fall=1 td=1219n   targ v(azs) val=$&half rise=1 td=1219n
meas tran t_x_az_lp     trig v(x)    val=$&half fall=1 td=1219n   targ v(azs) val=$&half rise=1 td=1219n
meas tran t_az_x_lp     trig v(azs)  val=$&half fall=1 td=906.5n  targ v(x)   val=$&half rise=1 td=906.5n
meas tran t_strobe_lp   trig v(cross) val=$&half rise=1 td=1031.5n targ v(x)  val=$&half rise=1 td=1031.5n

let gap_eq_x_fast_ps   = t_eq_x_fast*1e12
let gap_eq_x_lp_ps     = t_eq_x_lp*1e12
let gap_x_s1_fast_ps   = t_x_s1_fast*1e12
let gap_x_s1_lp_ps     = t_x_s1_lp*1e12
let bbm_s1_s2_fast_ps  = t_s1_s2_fast*1e12
let bbm_s1_s2_lp_ps    = t_s1_s2_lp*1e12
let bbm_s2_s1_fast_ps  = t_s2_s1_fast*1e12
let bbm_s2_s1_lp_ps    = t_s2_s1_lp*1e12
let gap_ren_az_fast_ps = t_ren_az_fast*1e12
let gap_ren_az_lp_ps   = t_ren_az_lp*1e12
let gap_x_az_fast_ps   = t_x_az_fast*1e12
let gap_x_az_lp_ps     = t_x_az_lp*1e12
let gap_az_x_fast_ps   = t_az_x_fast*1e12
let gap_az_x_lp_ps     = t_az_x_lp*1e12
let strobe_x_fast_ps   = t_strobe_fast*1e12
let strobe_x_lp_ps     = t_strobe_lp*1e12

echo "gap_eq_x_fast_ps = $&gap_eq_x_fast_ps"
echo "gap_eq_x_lp_ps = $&gap_eq_x_lp_ps"
echo "gap_eq_x_ps = $&gap_eq_x_fast_ps"
echo "gap_eq_x_ps = $&gap_eq_x_lp_ps"
echo "gap_x_s1_fast_ps = $&gap_x_s1_fast_ps"
echo "gap_x_s1_lp_ps = $&gap_x_s1_lp_ps"
echo "bbm_s1_s2_fast_ps = $&bbm_s1_s2_fast_ps"
echo "bbm_s1_s2_lp_ps = $&bbm_s1_s2_lp_ps"
echo "bbm_s2_s1_fast_ps = $&bbm_s2_s1_fast_ps"
echo "bbm_s2_s1_lp_ps = $&bbm_s2_s1_lp_ps"
echo "gap_ren_az_fast_ps = $&gap_ren_az_fast_ps"
echo "gap_ren_az_lp_ps = $&gap_ren_az_lp_ps"
echo "gap_x_az_fast_ps = $&gap_x_az_fast_ps"
echo "gap_x_az_lp_ps = $&gap_x_az_lp_ps"
echo "gap_az_x_fast_ps = $&gap_az_x_fast_ps"
echo "gap_az_x_lp_ps = $&gap_az_x_lp_ps"
echo "strobe_x_fast_ps = $&strobe_x_fast_ps"
echo "strobe_x_lp_ps = $&strobe_x_lp_ps"

* Bounds of the channel timing
let timing_misses = (gap_eq_x_fast_ps lt 200) + (gap_eq_x_fast_ps gt 600)
let timing_misses = timing_misses + (gap_eq_x_lp_ps lt 200) + (gap_eq_x_lp_ps gt 600)
let timing_misses = timing_misses + (gap_x_s1_fast_ps lt 100) + (gap_x_s1_lp_ps lt 100)
let timing_misses = timing_misses + (bbm_s1_s2_fast_ps lt 200) + (bbm_s1_s2_lp_ps lt 200)
let timing_misses = timing_misses + (bbm_s2_s1_fast_ps lt 200) + (bbm_s2_s1_lp_ps lt 200)
let timing_misses = timing_misses + (gap_ren_az_fast_ps lt 200) + (gap_ren_az_lp_ps lt 200)
let timing_misses = timing_misses + (gap_x_az_fast_ps lt 100) + (gap_x_az_lp_ps lt 100)
let timing_misses = timing_misses + (gap_az_x_fast_ps lt 100) + (gap_az_x_lp_ps lt 100)
echo "timing_misses = $&timing_misses"

* ----------------------------------------------------------------------------
* Slot table
* ----------------------------------------------------------------------------
* Each slot of decision 1 (fast, code 37) and decision 2 (low-power, code 26)
* is read at its middle fifth on the driver outputs.
let slot_misses = 0
let fast_start = 119.8e-9
let fast_slot  = 6.25e-9
let lp_start   = 219.8e-9
let lp_slot    = 62.5e-9
foreach range_index 0 1
  if $range_index eq 0
    let start = fast_start
    let length = fast_slot
    let want_fast = 1
    let want_code = 37
  else
    let start = lp_start
    let length = lp_slot
    let want_fast = 0
    let want_code = 26
  end
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let window = (time gt (start + ($s + 0.4)*length)) * (time lt (start + ($s + 0.6)*length))
    let samples = mean(window)
    let az_on     = mean(v(azs)*window)/samples gt half
    let eq_on     = mean(v(eqs)*window)/samples gt half
    let cross_on  = mean(v(x)*window)/samples gt half
    let tap_on    = mean(v(s1)*window)/samples gt half
    let sample_on = mean(v(s2)*window)/samples gt half
    let ren_on    = mean(v(rens)*window)/samples gt half
    let valid_on  = mean(v(validout)*window)/samples gt half
    let fast_on   = mean(v(fasts)*window)/samples gt half
    let code_seen = 32*(mean(v(c5)*window)/samples gt half) + 16*(mean(v(c4)*window)/samples gt half)
    let code_seen = code_seen + 8*(mean(v(c3)*window)/samples gt half) + 4*(mean(v(c2)*window)/samples gt half)
    let code_seen = code_seen + 2*(mean(v(c1)*window)/samples gt half) + (mean(v(c0)*window)/samples gt half)
    let slot_misses = slot_misses + (az_on ne ($s le 10)) + (eq_on ne (($s eq 10) + ($s eq 11)))
    let slot_misses = slot_misses + (cross_on ne (($s eq 11) + ($s ge 13))) + (tap_on ne ($s le 11))
    let slot_misses = slot_misses + (sample_on ne ($s ge 12)) + (ren_on ne ($s ge 13))
    let slot_misses = slot_misses + (valid_on ne ($s eq 15)) + (fast_on ne want_fast)
    let slot_misses = slot_misses + (code_seen ne want_code)
    let complements = mean(abs(v(azs) + v(azsb) - v(vddd))*window)/samples
    let complements = complements + mean(abs(v(x) + v(xb) - v(vddd))*window)/samples
    let complements = complements + mean(abs(v(s1) + v(s1b) - v(vddd))*window)/samples
    let complements = complements + mean(abs(v(s2) + v(s2b) - v(vddd))*window)/samples
    let complements = complements + mean(abs(v(eqs) + v(eqsb) - v(vddd))*window)/samples
    let complements = complements + mean(abs(v(fasts) + v(fastsb) - v(vddd))*window)/samples
    let slot_misses = slot_misses + (complements gt 0.1*half)
  end
end
let slots_ok = (slot_misses eq 0)
echo "slot_misses = $&slot_misses"
echo "slots_ok = $&slots_ok"
.endc
.end
