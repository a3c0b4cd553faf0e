* ============================================================================
* haboc_seq.spice
* Sequencer logic view through d_cosim
* ============================================================================

.subckt haboc_seq_logic clk rst_n range code5 code4 code3 code2 code1 code0
+ az eq cross tap sample ren valid fast q5 q4 q3 q2 q1 q0 vddd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
Ain [%vd(clk vss) %vd(rst_n vss) %vd(range vss)
+    %vd(code5 vss) %vd(code4 vss) %vd(code3 vss)
+    %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+   [dclk drst_n drange dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] seq_in

* ----------------------------------------------------------------------------
* Verilated sequencer
* ----------------------------------------------------------------------------
* Both node lists start at the most significant bit (din[8] is clk, dout[13]
* is az), because d_cosim maps list position 0 to the top bit.
Aseq [dclk drst_n drange dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+    [daz deq dcross dtap dsample dren dvalid dfast dq5 dq4 dq3 dq2 dq1 dq0] seq_rtl

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
Aout [daz deq dcross dtap dsample dren dvalid dfast dq5 dq4 dq3 dq2 dq1 dq0]
+    [%vd(az vss) %vd(eq vss) %vd(cross vss) %vd(tap vss) %vd(sample vss)
+     %vd(ren vss) %vd(valid vss) %vd(fast vss) %vd(q5 vss) %vd(q4 vss)
+     %vd(q3 vss) %vd(q2 vss) %vd(q1 vss) %vd(q0 vss)] seq_out

* dac_bridge takes its high level as a number, not as a node, so the outputs
* swing to the corner supply {vdd} and do not follow a step on vddd, which is
* not connected here.
.model seq_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_rtl d_cosim    (simulation="$ROOT/build/rtl/haboc_seq_cosim.so" delay=10p)
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                          input_load=1f t_rise=50p t_fall=50p)

.ends haboc_seq_logic
