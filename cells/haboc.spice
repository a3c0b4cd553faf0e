* ============================================================================
* haboc.spice
* HABOC comparator channel top
* ============================================================================

.include haboc_seq.spice
.include haboc_drivers.spice
.include haboc_bias.spice
.include haboc_ladder.spice
.include haboc_core.spice
.include haboc_restorer.spice
.include haboc_srlatch.spice
.include haboc_valid.spice
.include haboc_decap.spice

.subckt haboc vdda vddd vss vin vref_lo vref_hi code5 code4 code3 code2 code1 code0
+ range clk rst_n dout valid

* ----------------------------------------------------------------------------
* Sequencer and phase drivers
* ----------------------------------------------------------------------------

XSEQ clk rst_n range code5 code4 code3 code2 code1 code0
+    az eq cross tap sample ren seqvalid fast q5 q4 q3 q2 q1 q0 vddd vss haboc_seq_logic

XDRV az eq cross tap sample ren seqvalid fast q5 q4 q3 q2 q1 q0 vddd vss
+    s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 slot15 haboc_drivers

* ----------------------------------------------------------------------------
* Analog channel
* ----------------------------------------------------------------------------

XBIAS vdda vss fasts fastsb nbias haboc_bias
XLAD  vref_hi vref_lo c5 c4 c3 c2 c1 c0 thr vdda vss haboc_ladder

XCORE vin thr a b a b a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vdda vss haboc_core

XREST a b rens sn rn vdda vss haboc_restorer
XLAT  sn rn dout vddd vss haboc_srlatch
XVAL  slot15 sn rn dout valid vddd vss haboc_valid

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------

XDEC vdda vddd vss haboc_decap

.ends haboc
