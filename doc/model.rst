.. ============================================================================
.. model.rst
.. Core model, its parameters and its long records
.. ============================================================================

HABOC model
===========

The model in ``model/haboc_model.py`` describes the core's residual offset, its
decision time against overdrive and its input noise with a few equations. Every
parameter comes from block runs of the same netlist at the same corner, which
the ``model`` testbench (``benches/model.py``) makes, writes to
``model_parameters.json`` in its run folder and reads back through the model. In
those runs the core is its extracted layout and the other blocks are their
schematics. The model is compared with the transistors on the decision time at
10 mV (row ``model_delay``), and it gives the noise estimate of row
``model_noise``.

1 Equations
-----------

The symbols below follow the design review. gm12 is gm1 + gm2, gm34 + gm78 is
the sum of M3, M4, M7 and M8, gd56 the loads' differential conductance (the
diode loads M5 M6 less the cross-coupled loads M5X M6X, gm56 - gm56x), K =
(gm34 + gm78)/gd56, a the division from A - B to E - F through the followers and C1 C2,
and A1 the gain from the input to A - B in slot 12.

The residual offset is the sum of the terms in the table below, each named
after its cause. An error that raises E against F pulls A below B, as a
positive input does, so it moves the trip point down.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Term
     - Cause
     - Equation
   * - ``offset_cross_charge``
     - charge absorption of S9 S10 as they open
     - -(dQ/C) (gm34 + gm78)/gm12
   * - ``offset_eq_opening``
     - E - F left at EQ's opening, while S9 S10 still close the loop
     - -d (aK - 1)/(a gm12/gd56)
   * - ``offset_changeover``
     - S1 S2 change-over, E - F moved while E and F float
     - -Δ(E - F) (gm34 + gm78)/gm12
   * - ``offset_tap_charge``
     - S1's charge left on the tap at the strobe
     - tap error
   * - ``offset_late_decision``
     - a decision towards 1 that reaches ``dout`` after the end of slot 14
     - (V_restorer/A1) exp(-(t_deadline - t0 - t_restorer - t_latch)/tau)
   * - ``offset_stored_shift``
     - common-mode step of A and B while E and F float, made differential by the
       loads that the stored offset leaves unequal
     - ΔV_AB,cm c/A1

The sign of the first three terms was checked on the core. At typical, a step of
about 1.7 mV coupled into E after S9 S10 opened (0.5 fF from a 1.2 V edge at
21 ns, a hand run of the testbench's transient deck) pulled A - B down to
-10.6 mV at the strobe and turned the zero-input decision from 0 to 1.

In the last term ΔV_AB,cm is the rise of the common mode of A and B from the
end of slot 11 to the strobe, about 50 mV in the fast range at typical. It
follows the fall of E and F in common mode at the start of slot 12, which the
offset record traces to EQ's channel charge (record "Residual offset, fast
range", section 10), and which M3 and M7 carry onto A and B with the same
sign. The stored offset leaves A and B apart and M5 M6 at unequal currents, so
A and B take the step unequally. c is the part of a common-mode step of A and B
that appears on A - B in the sample's own state, counted positive when A rises
further than B. A positive A - B acts as a negative input, so the term moves
the trip point up.

The decision time from the strobe (the 50 % point of the S9 S10 gate drive) to
``dout`` crossing vddd/2 is

    t = t0 + tau ln(V_restorer/(A1 |Vin - V_turn|)) + t_restorer + t_latch,
    tau = C_A/(gd56 (aK - 1)),

where V_turn is the input at which the regeneration turns. The logarithm counts
as zero once A1 |Vin - V_turn| passes V_restorer.

The input noise is

    v_n^2 = (v_out/A1)^2 + (sqrt(2kT/C) (aK - 1)/(a gm12/gd56))^2,

with v_out the rms noise of A - B that .noise gives in the slot-12 state,
integrated from 1/(2π t_hold) to 1/(2 t_rise). t_hold runs from EQ's opening to
the strobe, so slower noise is stored with the zero-input state and cancels, and
t_rise is the 10 to 90 % rise of the S9 S10 gate drive at the strobe. The second
term is the kT/C noise that EQ leaves on C1 and C2 as it opens. ngspice's
devices are silent in transient, so the figure is an estimate from .noise, and
the testbench prints so.

2 Block runs and parameters
---------------------------

Sources play the sequencer's outputs into the real ``haboc_drivers`` from slot 9
on, as in the offset testbench, and the core runs with its bias, restorer and
latch. The testbench runs the blocks in the table below at its corner.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Run
     - Circuit and state
     - Parameters
   * - switch charge
     - transient deck at zero input, to the strobe, in both ranges
     - d, dQ, Δ(E - F), tap error, ΔV_AB,cm, t_hold, t_rise, E, F, P and Q at the
       strobe
   * - common-mode kick
     - transient deck at zero input, to the strobe, fast range, with 0.6 fC drawn
       from each of E and F 1 ns into slot 12
     - c
   * - regeneration
     - transient deck at V_turn ± 2 mV until ``dout`` moves
     - tau (fit), C_A, t0, V_turn, t_restorer, t_latch
   * - restorer levels
     - restorer and latch alone, DC sweep of A - B about the strobe's common mode
     - V_restorer (mean of both detectors)
   * - slot 12
     - core, bias, restorer and latch with gates from DC sources, E, F, P and Q
       held at their strobe levels through 10 Mohm, in both ranges
     - gm of each device role, a and A1 (AC at 1/(2π t_hold)), v_out (.noise),
       C of C1 and C2, the device noise check
   * - compared decisions
     - transient deck at +10 mV and -10 mV, the latch starting opposite
     - none, the transistor delays

The testbench finds each transconductance by the device's connections (gate and
drain or source on the core's ports), so the schematic and the extracted view,
whose devices are numbered differently, give the same roles. Before it uses a
noise figure it checks that every rppd and cap_cmim of the run lists positive
thermal noise (note "Noise listing of OSDI devices"). It exits non-zero when a
simulation, a fit or this check fails, and the model refuses a parameter file
that is missing, is not JSON, or lacks a parameter or holds one that is not a
finite number.

The kick is a current of 4 uA for 150 ps out of E and out of F, made by two
behavioural sources that carry no current in every other run. It lands after
S9 S10 have opened, while E and F float, and moves the common mode of A and B by
a further 11 to 14 mV (nominal devices, the three corners). c is the change of
A - B at the strobe against the zero-input run divided by that change of the
common mode. A kick that moves the common mode by less than 5 mV fails the
testbench. The transconductances of the slot-12 run, (gm3 + gm7)/gm5 against
(gm4 + gm8)/gm6, give a share 2.3 to 3.0 times as large in samples 1, 3, 4
and 8 at both corners (slot-12 runs of the earlier records run in
``build/model_records``), since they leave out the other conductance at A and
B and the negative feedback through E - F, which follows A - B through the
gate-drain capacitance of M3 M4 and M7 M8 while E and F float.

The regeneration runs form a pair about V_turn. Half the difference of their
growth of A - B is the part that the input makes and is fitted as an
exponential from three times the preamplified overdrive to V_restorer, the span
that a decision at 10 mV also crosses. Half their sum is the part of the core's
own offset, and its ratio to the input's part gives V_turn. A pair that does not
straddle the turn with the turn near its centre is run again about the turn
that it gives, up to four pairs.

In mismatch samples every transient and slot-12 run draws the same random
numbers for the core, since the drivers stand first in each deck. The restorer's
DC sweep draws its own. V_restorer cancels from the delay at every overdrive
other than that of the regeneration runs, and from the late-decision term.

The fitted C_A is about 1.25 pF at typical, several times the capacitance on A.
The equation takes a from the AC run (0.60), while during regeneration E - F
follows B - A with a slope of only 0.38 (printed as ``a_transient``), because
the followers and S9 S10 lag the growth. C_A absorbs that lag.

3 Model against transistors
---------------------------

The table below gives the testbench's figures at the three corners (runs
``model_typical``, ``model_slow_cold`` and ``model_fast_hot`` of the records in
section 4, one ``signoff sim`` each, extracted core, with the CPU time that
``/usr/bin/time`` gave for each). The compared decisions start from the
auto-zero operating point of slot 9, so they do not carry the memory of a
previous opposite decision, as the ``delay`` testbench's whole channel does. At
slow_cold the core deck gives 6.46 ns at +10 mV where the whole channel gave
6.40 ns (CI run of commit c0db241).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - delay at +10 mV, model / transistors, ns
     - 4.80 / 4.67
     - 6.83 / 6.46
     - 5.27 / 5.12
   * - delay at -10 mV, model / transistors, ns
     - 4.70 / 4.62
     - 6.71 / 6.45
     - 5.21 / 5.10
   * - ``delay_error_pct`` (row ``model_delay``, at most 20 at typical)
     - 2.64
     - 5.67
     - 2.86
   * - tau, ns
     - 1.68
     - 1.75
     - 1.96
   * - t0, t_restorer, t_latch, ns
     - -0.15, 1.91, 0.28
     - -0.11, 3.85, 0.62
     - -0.36, 1.43, 0.18
   * - V_restorer, mV
     - 78.4
     - 69.4
     - 101.6
   * - (gm34 + gm78)/gm12, K, a, A1 (fast range, slot 12)
     - 2.24, 9.96, 0.60, 1.57
     - 2.09, 10.98, 0.62, 1.75
     - 2.39, 8.11, 0.55, 1.33
   * - ``noise_fast_uv`` (row ``model_noise``, stretch, at most 300)
     - 435
     - 351
     - 533
   * - ``noise_lp_uv``
     - 375
     - 298
     - 463
   * - residual offset of the nominal devices, model, mV
     - +0.01
     - +0.16
     - +0.17
   * - of which ``offset_stored_shift``, mV
     - +0.15
     - +0.00
     - +0.11
   * - ΔV_AB,cm, mV, and c
     - 50.3, 0.0046
     - 44.0, 0.0001
     - 53.0, 0.0029
   * - V_turn of the nominal devices, transistors, mV
     - +0.30
     - +0.33
     - +0.16
   * - CPU time, user and system, s
     - 49.1
     - 51.5
     - 49.4

K and the transconductance ratio are those of the slot-12 state at the strobe,
not those of auto-zero that the ``operating_point`` testbench prints (5.01 and
2.09 at typical on the schematic): E and F step down by about 13 mV in common
mode when S1 opens (design review, finding L1), and M5 M6 then carry less
current (note "Slot-12 state of the model").

4 Long records
--------------

``make model-records`` runs ``model/records.py``. It runs the testbench at the
three corners, at 8 mismatch samples at typical and slow_cold beside the offset
testbench on the same samples, and transistor delays at seven overdrives of each
sign on the nominal typical run's files. With ``--reuse`` it reads the runs
already in its folder again. The records below come from its ``--reuse`` path
in ``build/model_records_shift``, in which the model testbench ran anew at the
three corners and on the 16 mismatch samples after the stored-shift term was
added. The offset testbench's runs on the same samples were taken from the
earlier records run in ``build/model_records``, and the transistor delays of
section 4.2 re-read from that run's files, since neither the offset testbench
nor the transient deck's circuit has changed (the kick's sources carry no
current there). The new model runs took 19 CPU-minutes on two cores, and the
earlier run, transistors included, 32.

4.1 Residual offset, fast range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The six error parameters (d, dQ, Δ(E - F), the tap error, ΔV_AB,cm and c) are
drawn 1000 times from the normal spread that the 8 samples fit, with a fixed
seed, and the other parameters are those of the nominal run. The draws therefore leave out
the spread of the late-decision term, which runs from 0.05 to 0.18 mV over the
samples at typical and from 0.13 to 0.99 mV at slow_cold. The table below compares the
model with the transistors. The CI figures are those of section 2 (Results) of
the HABOC overview, 40 samples of the offset testbench on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure, mV (mean, sigma, abs(mean) + 3 sigma)
     - typical
     - slow_cold
   * - model, 1000 draws
     - +0.43, 1.60, 5.22
     - +0.73, 2.97, 9.63
   * - model, the 8 samples
     - +0.41, 1.60, 5.20
     - +0.93, 2.93, 9.71
   * - model without ``offset_stored_shift``, the 8 samples (earlier run)
     - -0.39, 0.93, 3.19
     - +0.03, 0.83, 2.51
   * - V_turn of the testbench's regeneration runs, 8 samples
     - +0.58, 1.33, 4.56
     - +0.69, 1.56, 5.38
   * - offset testbench, the same 8 samples
     - +0.75, 1.67, 5.76
     - +1.29, 2.16, 7.75
   * - CI, offset testbench, 40 samples
     - +0.75, 1.63, 5.65
     - +1.49, 2.48, 8.94

With the stored-shift term the model has the sign of the offset testbench in
every one of the 16 samples, where it had the opposite sign in 7 of 8 at
typical and 5 of 8 at slow_cold before. At typical it lies within 0.73 mV of the
offset testbench in every sample (0.42 mV rms), and its sigma is 1.60 mV
against 1.67 mV. At slow_cold the term is too large. The model lies within
1.62 mV of the offset testbench (0.82 mV rms) and its sigma is 2.93 mV against
2.16 mV, with the largest errors in samples 8, 1 and 4 (1.62, 1.13 and
1.01 mV), where the term is large. On the nominal core with a planted input
offset, the fast range at slow_cold keeps a share of only about -0.02 of it,
because a second share of the opposite sign, not yet traced, nearly cancels
the common-mode one (record "Residual offset, fast range", section 10). The
model has no term for that share, which may account for the excess. The regeneration turn of the model testbench, a transistor figure, lies
within 0.3 mV of the offset testbench in 6 of the 8 samples at typical and
within 0.71 mV in all.

The table below gives the terms of each sample at typical, in mV.

.. list-table::
   :header-rows: 1

   * - Sample
     - cross charge
     - EQ opening
     - change-over
     - tap
     - late
     - stored shift
     - model
     - V_turn
     - offset testbench
   * - 1
     - -0.13
     - -0.30
     - +0.58
     - +0.07
     - +0.07
     - -0.87
     - -0.56
     - -0.21
     - -0.29
   * - 2
     - -0.07
     - -0.64
     - +0.00
     - +0.08
     - +0.14
     - +0.82
     - +0.34
     - +0.68
     - +0.97
   * - 3
     - -0.16
     - -0.44
     - -0.31
     - +0.07
     - +0.09
     - +1.81
     - +1.07
     - +0.94
     - +1.20
   * - 4
     - -0.14
     - -0.68
     - -1.54
     - +0.08
     - +0.14
     - +5.05
     - +2.91
     - +2.79
     - +3.49
   * - 5
     - -0.20
     - -0.12
     - +0.28
     - +0.07
     - +0.16
     - -0.01
     - +0.19
     - +0.73
     - +0.92
   * - 6
     - -0.08
     - -0.96
     - +0.06
     - +0.07
     - +0.12
     - +1.10
     - +0.31
     - +0.07
     - +0.37
   * - 7
     - -0.22
     - +0.04
     - -0.52
     - +0.07
     - +0.17
     - +2.05
     - +1.59
     - +1.43
     - +1.72
   * - 8
     - -0.07
     - -0.71
     - +1.64
     - +0.08
     - +0.05
     - -3.54
     - -2.56
     - -1.81
     - -2.34

The table below gives the same comparison at slow_cold, in mV.

.. list-table::
   :header-rows: 1

   * - Sample
     - stored shift
     - model
     - V_turn
     - offset testbench
   * - 1
     - -1.90
     - -1.58
     - -0.60
     - -0.45
   * - 2
     - +1.43
     - +2.20
     - +1.24
     - +2.19
   * - 3
     - +2.26
     - +1.76
     - +1.34
     - +1.91
   * - 4
     - +7.08
     - +5.54
     - +3.09
     - +4.53
   * - 5
     - +0.09
     - +0.91
     - +0.59
     - +1.39
   * - 6
     - +1.38
     - +0.88
     - +0.55
     - +1.29
   * - 7
     - +2.03
     - +2.15
     - +1.49
     - +2.26
   * - 8
     - -5.15
     - -4.43
     - -2.20
     - -2.81

The E - F steps that the first three terms refer are partly the response of E
and F to A and B, through the gate-drain capacitance of M3 and M7 and through
C1 C2 from the followers, rather than independent errors. The change-over term
sees the stored shift through E - F, which follows A - B by about 0.12 in slot
12 (AC run, typical), with the opposite sign and less than half its size. The
kick run measures c with that feedback in place, so the two terms are not a
double count of one error, but their split is not exact.

The late-decision term follows the transistors in six of the first seven
samples. At slow_cold the offset
testbench's trip point lies above V_turn by +0.15, +0.96, +0.57, +1.37, +0.79,
+0.73 and +0.76 mV in samples 1 to 7 against +0.28, +0.99, +0.41, +0.20, +0.68,
+0.52 and +0.92 mV from the model. Sample 8, whose trip point is -2.81 mV, lies
0.63 mV below its turn.

4.2 Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the model of the nominal typical run beside the
transistors of the same deck. V_turn is +0.30 mV, so at +0.3 mV the decision
hangs near the turn.

.. list-table::
   :header-rows: 1

   * - Overdrive, mV
     - model, ns
     - transistors, ns
   * - +0.3
     - 30.0
     - 16.2 (after the end of slot 14)
   * - -0.3
     - 9.48
     - 9.73
   * - +1, -1
     - 9.22, 8.18
     - 9.31, 8.29
   * - +3, -3
     - 6.95, 6.61
     - 6.90, 6.60
   * - +10, -10
     - 4.80, 4.70
     - 4.67, 4.62
   * - +30, -30
     - 2.92, 2.88
     - 2.70, 2.69
   * - +100, -100
     - 2.04, 2.04
     - 0.39, 0.64
   * - +250, -250
     - 2.04, 2.04
     - 0.25, 0.32

From -0.3 to 30 mV the model lies within 9 % of the transistors. The row is
judged on the nominal devices; over the 16 mismatch samples of section 4.1 the
error at 10 mV runs from 4.4 to 55 %, the largest in the samples of largest
offset. Above about
50 mV the preamplifier alone has passed V_restorer before the strobe, the
restorer fires as soon as it is enabled, and the model's floor of t0 +
t_restorer + t_latch (2.04 ns) is far too long. The model has no term for the
restorer's delay on a swing that is already there. The full curve from 0.1 to
250 mV of both signs is in ``records.json``.

4.3 Noise
~~~~~~~~~

The estimate in both ranges at the three corners is given below (the same runs
as section 3), with its two parts.

.. list-table::
   :header-rows: 1

   * - Range, figure, uV rms
     - typical
     - slow_cold
     - fast_hot
   * - fast, total
     - 435
     - 351
     - 533
   * - fast, A - B noise over A1 / kT/C referred
     - 364 / 238
     - 294 / 192
     - 453 / 281
   * - low-power, total
     - 375
     - 298
     - 463
   * - low-power, A - B noise over A1 / kT/C referred
     - 295 / 232
     - 231 / 189
     - 383 / 261

The stretch row's 300 uV is missed in the fast range at every corner. The noise
budget of 200 uV (HABOC architecture, section 5) took Gm1 alone in the
auto-zero state. In the
slot-12 state M7 and M8 carry more current and M5 M6 less, so Gm2's noise reaches
A and B at a lower gain A1, and the loop referral (aK - 1)/(a gm12/gd56) of the
kT/C part is 1.8 rather than the budget's 1. Over the 8 samples at typical the
fast-range figure ran from 431 to 438 uV.

5 Planted fault
---------------

The fault ``fast_bank_length`` draws the fast bank's mirror PMOS at L = 1 um,
the unit diode's length, in place of the 2 um of the PMOS that it copies. It is
caught by row ``unit_current_fast``, which holds the fast range's unit current
at typical to the span of 4.0 to 6.3 uA that the headroom inequalities assume:
on a patched copy of the tree, ``signoff sim`` of the operating-point testbench
at typical gave 9.13 uA against 5.26 uA unpatched. The slip also fails
``current_fast``: the current testbench at typical gave 210.5 uA against the
limit of 140 uA (123.9 uA unpatched, CI run of commit c0db241), but that
testbench costs about 4.7 CPU-minutes against a few seconds, so the fault
names the operating-point row. The model testbench at
typical gave a model delay at +10 mV of 3.62 ns against 4.80 ns unpatched, with
tau at 1.21 ns against 1.68 ns and a delay error of 2.6 %. The model follows
the slip, so ``model_delay`` itself does not catch it.

6 Runs that failed
------------------

The failures met while the records were made are listed below.

- The first records run stopped at slow_cold: the slot-12 deck's operating
  point failed at the unconnected drivers when the deck took source stepping
  alone. The deck now keeps gmin stepping and adds the transient deck's 1 Tohm
  shunts.
- Sample 4 at typical and slow_cold (raw offset near 12 mV) sent the
  regeneration pair back and forth between centres of about 0.3 and 1.6 mV,
  since the turn that one pair's linear span gives was off by more than the
  overdrive. Pairs are now kept within the bounds that earlier pairs set. The
  sample takes four pairs at both corners, and its model delay is 55 %
  (typical) and 34 % (slow_cold) off the transistors'.
- Drawing all parameters at once from 8 samples gave a covariance that
  allowed negative restorer delays and capacitances, and drawing the four
  error parameters in their own units (charge in coulombs beside voltages) left
  it ill-conditioned, with sigmas of volts. The draws now take the four error
  parameters in units of their own sigma.
