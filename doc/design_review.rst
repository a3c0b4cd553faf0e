.. ============================================================================
.. design_review.rst
.. Design review findings and their coverage
.. ============================================================================

HABOC design review
===================

1 Findings
----------

The plan was reviewed before design work by reviewers who worked concrete cases
through it by hand, and the plan was fixed where they showed a fault. A second
reading of the plan and the specification added four cases (S1 to S4). A review
of the first cut, which read its netlists and simulated the failing cases, added
R11 to R14, and the first extracted core added L1. A review of the drawn core
added R15 to R17, the review of the changed core's loads added C1 to C3,
and the review of the gate that makes ``valid`` follow the latch added V1. The table
below keeps each finding with its failing case, its severity, the fix or the
reason for none, and the testbench or run that covers it. A finding is open where
its fix or its run is not in place yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tap is driven only through the tree, so the supply step through Cgd of
       M2 and the tree's wells, the charge of S1 and the kick of M1's gate after a
       250 mV input all land on it.
     - blocks supply_step and decide_1mv
     - 1.5 pF cap_cmim hold capacitor on the tap; half-size dummy on S1's tap
       side; tree of wide PMOS with its n-wells at vref_hi, so the supply no
       longer reaches the tap through the wells; code registered at slot 0.
     - supply_step at codes 0 and 63; decide_1mv at both string ends, which
       prints the tap error at the strobe; tap_settling.
   * - R2
     - S1 opening, S2 closing and EQ opening on one edge race the regeneration.
     - risks decide_1mv and the offset mean
     - Slot 12 opens EQ, then S9 S10, then S1, then closes S2, by gate delays in
       haboc_drivers; the strobe is in slot 13.
     - driver_timing and eq_to_cross_gap (drivers testbench); decide_1mv.
   * - R3
     - With (gm34 + gm78) well below gm12 the auto-zero stack does not fit 1.08 V
       at -40 C, and the input window closes from both sides.
     - blocks decide_1mv and delay_10mv at slow_cold
     - Wide diode loads at L = 0.25 um and wide M3 M4 at L = 0.5 um for their
       lower threshold; headroom printed as inequalities by the sizing scripts.
       Open: the ratio (gm34 + gm78)/gm12 is near 4.5, not near 1, and the
       inequality on M1's drain voltage at 0.90 V misses 4 UT at 1.08 V, 105 C.
     - decide_1mv and delay_10mv at slow_cold; make tables; crossing runs at ss
       and ff, 1.08 V, 105 C are not run yet.
   * - R4
     - A restorer enabled at a fixed slot makes the delay flat with overdrive, and
       its own offset was in no budget.
     - risks model_delay and offset_residual
     - Self-timed restorer: each side's detector compares a PMOS on its node with
       four times the mirrored current of the other side, so it fires only on the
       regenerated swing. One delay definition, from the 50% point of the S9 S10
       gate drive to dout at vddd/2. The offset search reads dout.
     - delay_10mv; offset_residual_fast and _lp. The model is not built yet.
   * - R5
     - The slot-11 bound left out M7 M8, and S5, S6 and EQ sit near threshold at
       slow_cold, so slot 11 can latch.
     - risks decide_1mv at slow_cold
     - K = (gm34 + gm78) k/gm56; NMOS halves of S5, S6 and EQ at L = 0.5 um.
       Open: in the fast range the slot-11 state still creeps at the end of the
       slot, which leaves part of the raw offset in the residual.
     - decide_1mv at slow_cold; offset prints drift11_fast_mv and drift11_lp_mv.
   * - R6
     - A failed operating point silently becomes a transient one, and a dead
       beta multiplier or a loop without a 0 dB crossing can read as a pass.
     - risks false passes of bias_start and storage_loop_pm
     - Live point from .nodeset with the transient fallback off; the startup
       testbench fails when it does not converge; the loop measure fails without a
       crossing; the start-up device's current at the live point is printed.
     - bias_start, bias_start_current, storage_loop_pm; the planted fault that
       cuts the start-up device; tests of the loop measure.
   * - R7
     - Slot 10 seemed to erase the stored offsets.
     - none
     - No fault: C1 and C2 store the zero-input state in slot 11, after slot 10.
     - offset prints raw_mv beside the residual.
   * - R8
     - In the low-power range the devices run in weak inversion, so the fast
       range's transconductance ratios do not carry over.
     - minor
     - Budgets and figures for each range.
     - offset_residual_lp, current_lp, storage_loop_pm in both ranges.
   * - R9
     - The CI run risks the 120-minute limit, led by low-power whole-channel
       decisions.
     - risks every landing
     - One low-power whole-channel decision was timed first (60 to 75 s at
       typical). The trip searches run with phases from sources instead of the
       160 MHz clock.
     - CI wall time recorded in the README.
   * - R10
     - M1 and M2 leave saturation at 0.90 V common mode, 1.08 V and 105 C.
     - risks decide_1mv outside CI
     - The headroom inequalities print this case and show it missed.
     - decide at ss and ff, 1.08 V, 105 C, not run yet.
   * - S1
     - The gap between EQ and S9 S10 opening had no maximum, and the positive loop
       regenerates EQ's charge error during it.
     - risks offset_residual
     - 200 to 600 ps, made only in haboc_drivers by a long-channel delay chain;
       the offset testbench drives its phases through haboc_drivers.
     - eq_to_cross_gap (294 to 455 ps at typical, slow_cold and fast_hot in the
       drivers testbench, whole CI run).
   * - S2
     - Tap memory was budgeted only at the string ends, where the tree is fast,
       and the 1 mV input came only from the helpful side.
     - risks decide_1mv
     - R_tap Ctap at most 10 ns over every code, string included.
     - tap_settling; decide at code 32 with 1 mV after 250 mV of the same sign
       and of the opposite sign.
   * - S3
     - The supply step came only at the strobe, after the most sensitive time.
     - risks supply_step
     - The step comes 3 ns before the strobe and at the strobe in the fast range,
       and 3 ns before the strobe in the low-power range, up and down, and the
       largest shift is judged. Each run starts in slot 9 from the auto-zero
       state. Steps earlier in slot 12 are not run.
     - supply_step.
   * - S4
     - The threshold code could change during a comparison.
     - risks function_typical
     - haboc_seq takes the code pins at the edge that raises valid and applies
       them at the next slot 0.
     - decide and channel, which change codes between decisions.
   * - R11
     - The residual offset is set in slot 11 and at EQ's opening. E - F jumps by
       1.5 to 2.5 mV when S5 to S8 open and S9 S10 close, EQ pulls it back with
       a time constant near 4 ns at slow_cold, EQ's opening then steps E and F in
       common mode and in difference, and the loop gain carries both into A - B
       before S9 S10 open.
     - blocks offset_residual_fast and _lp
     - EQ has single-finger halves with equal diffusion on E and F, which
       removed a systematic step at its opening. Lower K, a wider or balanced
       EQ, smaller S5 S6, half-size dummies on E and F and a short input pair
       were tried and taken back (attempts 5 to 18 of the fast range's record).
       Open: the slot-11 settling and EQ's common-mode step.
     - offset_residual_fast and _lp at typical and slow_cold; offset prints
       E - F before EQ opens and its change to the strobe for every sample, and
       operating_point prints (gm34 + gm78)/gm12 and K for each range.
   * - R12
     - M1's drain-source voltage at a 0.90 V common mode is VDD - VSG5 - VCM +
       VGS1, with 4 mV of margin at 1.08 V and none during a 50 mV step down.
     - blocks supply_step
     - The headroom inequalities are printed at VDD and at VDD - 50 mV, at the
       three corners and the four crossings. Open: M1 M2 at L = 0.13 um hold
       every one of them but double the raw offset, and the residual grows with
       it, so the pair stays at L = 0.5 um and six inequalities miss. The
       supply step acts mostly through the restorer's decision time (see the
       note "Supply step and the decision time"), which is not repaired yet.
     - make tables; supply_step with steps from the start of slot 12 to the
       strobe, both ranges, codes 0 and 63.
   * - R13
     - The references run through 10 ohm and the string draws about 58 uA, so
       the 1 mV decisions of decide landed at -0.3 to +1.7 mV and half of them
       were never judged.
     - blocks decide_1mv
     - The input follows the threshold that the string makes from the reference
       pins, and every small decision aims at 1.1 mV. The post script fails when
       one lands outside 1.0 to 1.2 mV and prints the count judged.
     - decide_1mv at every corner (judged_1mv).
   * - R14
     - One whole CI run took 60 minutes and about 450 core-minutes, which a
       2-core machine cannot finish within 120 minutes.
     - risks every landing
     - Trip searches that take their estimates from the growth of A - B after
       the strobe and from the time at which dout rises, confirmed on dout,
       with bisection steps where an estimate fails; runs stop once the
       decision is made; the offset runs skip gmin stepping at the operating
       point. .ci/run prints its wall and CPU time (note "CI cost").
     - The CPU and wall time that .ci/run prints.
   * - L1
     - In the first extracted core the gate line of S1 coupled 2.4 fF to E and F
       and 6.2 fF to P and Q. S1 opens after E, F, P and Q are left floating, so
       their common mode fell by 40 mV, M7 M8 pushed A and B from 0.60 to 0.83 V,
       and the residual offset reached +8 mV at slow_cold.
     - blocks offset_residual_fast and decide_1mv on the extracted core
     - The storage nodes are routed next to a supply shield, away from every
       line that switches while they float (couplings below 0.2 fF). The common
       mode of E and F still steps by 10 mV when S1 opens, against 3.5 mV on the
       schematic. Much of the remaining gap came from decisions near the trip
       point that reached the latch after the end of slot 14 on the slower
       extracted core; the restorer's detectors are faster now (note on
       restorer speed). A share of a large raw offset still survives
       auto-zero on the extracted core (samples of 12 to 16 mV
       raw offset keep 3.5 to 4.5 mV; sample 4 of runs offset_m_tt and
       offset_p_sc). The gate line of S9 S10 still couples 0.98 fF to P and Q
       and the EQ gate lines 0.5 to 0.9 fF to E and F, which raises the share
       of a planted offset that survives auto-zero from 0.10 on the schematic
       to 0.26 (note on gate lines beside the floating nodes). Open.
     - offset and decide on the extracted core.
   * - R15
     - The residual keeps a share beta of each sample's stored offset: common-mode
       steps on the floating nodes E, F, P and Q between slot 11 and the strobe
       reach A and B through M7 M8 (about K times), and the diode loads, unequal
       by the stored offset, make them differential. beta was 0.10 to 0.28 on the
       schematic and 0.26 extracted. In the extraction x coupled 0.98 fF to P and
       Q, eqs 0.93 fF to E and F, azs 0.93 and 0.67 fF. Residual offset 5.65 and
       8.94 mV (fast) and 4.08 and 7.11 mV (low-power) at typical and slow_cold,
       extracted.
     - blocks offset_residual_fast and _lp
     - Cross-coupled PMOS loads beside the diode loads give A and B a large
       common-mode and a small differential conductance; M7 M8 shrink to 2.5 um,
       so the common-mode gain from E F to A B falls from about 3 to 0.15; C1 C2
       at 0.25 pF for slot 11, with 0.15 pF holding P and Q; switching lines
       rerouted away from E, F, P and Q (largest coupling 0.022 fF). beta on the
       nominal schematic core: 0.002 and 0.012 (typical, fast and low-power),
       -0.011 and 0.032 (slow_cold). Record "Residual offset, fast range",
       section 11; the offset budget; note "Core layout".
     - offset at typical and slow_cold over 40 samples on the extracted core;
       floating_coupling in signoff/core.toml; the offset testbench prints the
       common-mode step of E and F beside E - F.
   * - R16
     - supply_step found each trip point to 0.2 mV and read 1.9977 mV against
       2 mV; at 0.02 mV it gave 2.0151 mV (slow_cold, fast range, code 0).
     - the row is missed
     - Trip points to 0.02 mV in supply_step (and in the offset testbench).
       Record "Supply step".
     - supply_step at every corner.
   * - R17
     - decide at ss, 1.32 V, -40 C with wcs passives stopped with a time step too
       small at vdda, which was fed through 0.5 ohm from an ideal source with no
       capacitance.
     - a corner the specification allows could not be simulated
     - Every channel testbench feeds vdda and vddd through 2 ohm and 1 nH, and the
       channel carries its own damped decoupling (haboc_decap). Note "Stiff
       supply node".
     - decide at that crossing (make crossings, document "Corner crossings").
   * - C1
     - With the changed loads the regeneration is slower: at slow_cold, fast
       range, +1 mV after -250 mV at code 63, A - B took 10.35 ns from the strobe
       to 300 mV against 6.22 ns before (schematic), because gm3 + gm7 fell from
       701 to 443 uS and the cross pair's gates load A and B.
     - risks decide_1mv at slow_cold on the extracted core and the delay margin
     - Gm1's tail at six units and Gm2's at seven, M3 M4 at L = 0.35 um, M7 M8 at
       4 um, and partner nets apart in the layout (record "Residual offset,
       fast range", section 12). The restorer's late firing in the low-power
       range at slow_cold remains (record "Residual offset, low-power range").
     - decide at every corner on the extracted core; delay_10mv.
   * - C2
     - During a 50 mV supply step down at the strobe (slow_cold, code 63), M1's
       VDS at 0.90 V common mode falls to 0.081 V against a saturation voltage of
       0.111 V, because the changed loads drop 28 mV more; A - B reaches 300 mV
       only 18.4 ns after the strobe.
     - risks supply_step at slow_cold, code 63
     - None needed: supply_step, with trip points to 0.02 mV and steps from the
       start of slot 12 to the strobe, gave 1.16 mV at slow_cold (CI run of
       commit 696ea14, schematic) with the changed core.
     - supply_step at every corner.
   * - C3
     - The headroom rule for M1 at 0.90 V (R12) now fails by up to 36 mV more
       than before at ss and ff, 105 C, 1.03 V.
     - minor, crossings outside CI
     - Listed with the headroom record; wider loads that restore it slow the
       regeneration too much (record "Residual offset, fast range", attempt 24w).
     - make tables.
   * - V1
     - A decision that reaches dout in the last 2 ns of slot 15 gives a valid
       narrower than 1 ns, or none.
     - minor
     - Deadline in the datasheet; decide counts a valid under 1 ns as wrong.
     - decide, decide_ends.
