Residual offset, fast range
===========================

The specification's limit is abs(mean) + 3 sigma of at most 2 mV over 40 mismatch
samples at typical and at slow_cold. Every figure below comes from the offset
testbench (trip search on dout, schematic, phases through haboc_drivers) at
typical, except where a row names slow_cold.

1 Analysis
----------

In the fast range about a quarter of the raw offset survives auto-zero, while in
the low-power range, whose slots are ten times longer, the residual stays within
the limit. A trace of one sample (A - B and E - F from slot 9 to slot 13) showed
E - F still settling at the end of slot 11 with a time constant near 4 ns, and
A - B moving by 3 mV between the end of slot 11 and the strobe at zero input.
The stored zero-input state is therefore not settled within the 6.25 ns of
slot 11. The slot-11 loop is close to the bound R_EQ (C + Cg)(K - 1) below
C_A/gm56, with K near 4.5, and the ratio (gm34 + gm78)/gm12 is near 4.5 where
the plan asks for about 1.

2 Attempts
----------

The table below lists each attempt with the change and the figures it gave.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Samples
     - Mean, mV
     - Sigma, mV
     - abs(mean) + 3 sigma, mV
   * - 1
     - First cut: diode load to injection width 1:4, EQ of 8 um NMOS at
       L = 0.5 um and 8 um PMOS
     - 39
     - -0.51
     - 1.91
     - 6.24
   * - 2
     - EQ twice as wide, for a lower R_EQ in slot 11
     - 7 of 8
     - -0.92
     - 1.31
     - 4.86; the eighth sample lay beyond the +-4 mV search window
   * - 3
     - EQ as in attempt 1; diode load to injection width 1:3, which raises gm56
       by a quarter and lowers K
     - 8
     - -0.68
     - 1.61
     - 5.51

   * - 4
     - As attempt 3, with each follower's sink at four units (20 uA) instead of
       two, so that the storage plates follow A1 and B1 faster in slot 11
     - 40
     - -0.52
     - 0.85
     - 3.07
   * - 4, slow_cold
     - the same design at slow_cold
     - 40
     - +0.62
     - 1.79
     - 5.99; one sample gave +9.07 mV

Attempt 2 also moved the low-power mean from -0.76 mV to about -1.4 mV, so it was
taken back. Attempt 4 is the design now. Attempts 1 to 3 and the first figures of
attempt 4 came from development runs of the offset testbench on fewer samples.
The attempt-4 rows give the 40 samples of the first complete sign-off run
(schematic); the CI run of 2026-12-25 on commit 1d8d1e5 gave the same figures.
In that run the slot-11 drift of A - B had a sigma of 0.69 mV at
typical and 2.23 mV at slow_cold, where it reached 4.2 mV in single samples.

3 Mechanism
-----------

The offset deck of the testbench was run by hand at slow_cold with vin at the
threshold for mismatch seeds 1 to 4 (fast range, schematic), and A - B, E - F,
A1 - B1, P - Q and the switch gates were plotted from slot 9 to the decision.

In slot 10, EQ and S5 S6 leave A - B at 0.6 to 3 mV, since every one of these
switches is near threshold at 0.59 V. When S7 S8 open and S9 S10 close at the
start of slot 11, P - Q turns from A1 - B1 to B1 - A1, so E - F jumps by twice
that share of A - B, 1.5 to 2 mV, with the sign of the seed's offset. EQ pulls
it back with a time constant near 4 ns, and K = (gm34 + gm78)/gm56 of 4.8 makes
A - B follow E - F, so A - B still moves by 3 to 7 mV over the second half of
slot 11.

EQ's opening then steps E and F by -5 to -7 mV in common mode, because its
NMOS half carries about twice the channel charge of its PMOS half, and E - F by
-0.6 to +0.9 mV. M7 M8 carry E's common mode to A and B, where the mismatch of
the loads and the followers turns it into a differential error. S9 S10 open
300 to 450 ps later, and P - Q lags B1 - A1 through their resistance while A -
B still moves.

Once S9 S10 are open, E and F keep their charge, so the trip point is the input
at which B1 - A1 at the strobe equals P - Q as S9 S10 opened. A - B settles to
that state between the S1 S2 change-over and the strobe (the 45 to 55 mV swing
of the change-over returns within 2 ns). Any motion of A - B or of the common
mode of A and B at S9 S10 opening, and any change of E's common mode between
that opening and the strobe, therefore appears at the input. At vin equal to
the trip point, A1 - B1 at the strobe differed from its value at S9 S10
opening by 0.5 mV (seed 3)
and 0.8 mV (seed 4 with a slow EQ edge).

4 Trials after attempt 4
------------------------

The trials below were judged with the testbench's own deck and trip search on
dout, run by hand on mismatch seeds 1, 3, 4 and 5 at slow_cold in the fast range
(search window of +-5 mV at 0.1 mV resolution, schematic). Attempt 4 gave 0.86,
2.00, -1.18 and 1.15 mV on these seeds, and over seeds 1 to 8 a mean of
+0.55 mV and a sigma of 1.12 mV (3.90 mV). A seed draws the same random numbers
in every trial, but a device's sigma follows its area, so a resized device
draws a different offset. Trials marked as diagnostic used ideal sources and
are not designs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from attempt 4
     - Mechanism addressed
     - Trip points, mV
   * - 5
     - EQ at 16 um for each half, and eqs taken through a pass gate so that
       eqs and eqsb switch together
     - slot-11 settling and the common-mode dip of EQ's opening
     - 1.43, 3.79 (seeds 1 and 5); slot 11 settled (A - B moved by 0.45 mV
       over its second half against 6.6 mV)
   * - diagnostic
     - attempt 4 with EQ's gates on ideal 1.5 ns ramps
     - EQ's opening step
     - 0.75, 2.00, -0.24 (seeds 1, 3, 4)
   * - diagnostic
     - attempt 5's EQ with ideal 1.5 ns ramps
     - both together
     - -0.61, 0.43, 1.76, 0.58
   * - 6
     - M5 M6 and M7 M8 all at 16 um, K of 1.88 at slow_cold
     - loop gain in slot 11, in the gap and in the referral
     - no decision within 12.5 ns of the strobe at 10 mV, so no trip point
   * - 7
     - M1 M2 at 8 um and L = 0.13 um (headroom, see the supply-step record)
     - none; checks the cost of the headroom change
     - 1.68, 1.88, -1.06, 1.68
   * - 8
     - PMOS half of EQ at 12 um
     - EQ's common-mode step
     - 0.54, 1.13, -1.02, 0.83
   * - 9
     - attempts 7 and 8 together
     - as 7 and 8
     - 1.45, 1.15, -0.82, 1.52
   * - 10
     - attempt 9 with M5 M6 at 10 um and M7 M8 at 22 um, K of 3.71
     - loop gain
     - 1.76, 4.46, 4.65, beyond 5
   * - 11
     - attempt 8 with the NMOS halves of S5 S6 at 2 um
     - S5 S6 charge at the start of slot 11
     - 0.55, 1.04, -0.79, 0.97
   * - 12
     - attempt 11 with M1 M2 at 6 um and L = 0.13 um, which holds every
       headroom inequality
     - input-pair headroom
     - 1.68, 1.27, -0.82, 1.68
   * - 13
     - each half of EQ as one finger of 8 um with equal diffusion on E and F,
       in place of two fingers with one strip on E and two on F
     - a systematic differential step at EQ's opening (see below)
     - 0.16, 1.21, -0.59, 0.79

At typical the same deck gave -0.98, -0.75 and -0.79 mV for attempt 4 on seeds
1 to 3, -1.29, -0.87 and -1.63 mV for attempt 11, and -0.43, -0.29 and -0.06 mV
for attempt 13. The offset testbench itself
(signoff sim, samples 1 to 3, schematic) gave 1.72, 1.89 and 1.28 mV at
slow_cold and -1.93, -1.86 and -1.44 mV at typical for attempt 12, whose runs
were stopped there.

Lowering K slows the regeneration faster than it lowers the referral, because
the follower and the storage capacitors pass only about 0.5 to 0.7 of A - B to
E - F. Near the trip point a slow decision does not fire before the end of slot
14, which reads as 0 and pushes the trip point up. Balancing EQ's charge (8)
halved the common-mode step at slow_cold and lowered the spread there, but at
typical E sits higher, the PMOS half dominates, and the mean moved by -0.4 mV.
The short input pair (7, 12) needed for headroom moves every trip point by
+0.5 to +0.8 mV at slow_cold and by about -0.9 mV at typical, which points at
the larger raw offset and the smaller gate capacitance on the input switches.

5 Systematic part
-----------------

The residual of attempt 4 has a mean that changes sign with the corner (-0.84 mV
on three seeds at typical, +0.55 mV on eight at slow_cold), so part of it is
not mismatch. With nominal models (no mismatch) the same deck gave trip points
of -0.55 mV at typical and +0.31 mV at slow_cold, and at typical E - F stepped
by +0.27 mV when EQ opened. Each half of EQ had two fingers, with one diffusion
strip on E and two on F, so E and F took unequal shares of its charge. Attempt
13 draws each half as one finger with equal diffusion on both sides, and the
nominal trip points fell to -0.04 mV at typical and +0.10 mV at slow_cold.

A second systematic path was checked and found small. As S9 S10 close at the
strobe, A and B step in common mode by +5 and then -12 mV, and M1's gate follows
through its gate-drain capacitance by +0.86 and -0.8 mV within 1 ns (typical,
seed 1), while the hold capacitor keeps the tap within 0.1 mV. With an ideal
200 fF on M1's gate (diagnostic only) the typical trip points of seeds 1 to 3
moved by only +0.08 to +0.14 mV, and with S2 three times as wide (diagnostic)
by +0.62, -0.54 and +0.49 mV.

6 Present design and next steps
-------------------------------

Attempt 13 is the design now. The table below gives its figures from the
offset testbench (signoff sim, 8 samples, schematic), which the limit's 40
samples must still confirm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean, mV
     - Sigma, mV
     - abs(mean) + 3 sigma, mV
   * - typical
     - 8
     - -0.05
     - 0.80
     - 2.46
   * - slow_cold
     - 8
     - -0.07
     - 0.65
     - 2.00

Both are still above or at the limit. Sample 7 at typical gave -1.73 mV, and
the slow_cold band lies within -2.00 to +1.87 mV. The testbench printed a
sigma of 2.25 mV for the drift of A - B in slot 11 at slow_cold, so slot 11
still moves.

The operating-point testbench gives the ratios below in auto-zero (schematic,
no mismatch). EQ is open in auto-zero, so attempts 4 and 13 share them.

.. list-table::
   :header-rows: 1

   * - Corner
     - (gm34 + gm78)/gm12, fast
     - K, fast
     - (gm34 + gm78)/gm12, low-power
     - K, low-power
   * - typical
     - 2.09
     - 5.01
     - 1.82
     - 4.72
   * - slow_cold
     - 1.93
     - 4.78
     - 1.67
     - 4.45
   * - fast_hot
     - 2.26
     - 5.08
     - 1.94
     - 4.91

The next attempts are, in order:

- an EQ whose two halves see the same overdrive over the corners, or half-size
  dummies on E and F, so that EQ's opening leaves the common mode of E and F
  (attempt 8 balanced it at slow_cold only);
- a faster slot 11, since the jump of E - F at its start still decays with a
  time constant near 4 ns through EQ;
- less capacitance on A and B (M3, M4 and the injection devices are 24 um wide),
  which a lower K needs before it can keep the decision within slot 14.

7 Input pair for headroom
-------------------------

The headroom inequalities need VDD - VSG5 - 0.90 V + VGS1 of at least 4 UT at
1.03 V, which at 1.08 V and 105 C (ss) is 97 mV more than the present core
gives. A wider PMOS on A gains about 30 mV for each doubling, and an input
pair in strong inversion at L = 1 or 2 um swings too far over the unit current
span of the hot corners to meet the Gm1 tail's inequality at the same time.
Only the input pair at L = 0.13 um, where the NMOS threshold is highest, closes
the gap, and its area is a quarter of the present pair's.

The trials below were run with the offset testbench's own script on a hand
netlist of each core (mismatch samples 1 to 4 at slow_cold and 1 to 3 at
typical, schematic, output folders under the scratch tree). The present design
on the same script gave the reference rows. Each trial holds every headroom
inequality of `make tables`.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from attempt 13
     - Corner
     - Raw offset, mV
     - Residual, fast, mV
     - Residual, low-power, mV
   * - 13
     - none
     - slow_cold
     - -7.63, -6.03, -1.29, +7.26
     - +0.19, -0.06, +1.09, +0.53
     - -0.63, -0.76, -0.09, +1.43
   * - 13
     - none
     - typical
     - -8.68, -5.31, -1.12
     - -0.41, -0.27, -0.09
     - -0.12, -0.15, -0.08
   * - 14
     - M1 M2 at 8 um and L = 0.13 um, M5 M6 at 12 um, M7 M8 at 36 um
     - slow_cold, sample 2
     - -15.23
     - +3.30
     - -1.81
   * - 15
     - M1 M2 at 6 um and L = 0.13 um
     - slow_cold
     - -15.36, -16.62, -0.73, none
     - +0.59, -0.40, +1.26, none
     - -1.75, -2.37, -0.06, none
   * - 15
     - as above
     - typical
     - -15.33, -14.61, -0.31
     - -1.25, -1.61, -0.06
     - -0.52, -0.71, -0.06
   * - 16
     - M1 M2 at 8 um and L = 0.13 um, M5 M6 at 10 um, M7 M8 at 30 um
     - slow_cold
     - -13.79, -14.91, none, none
     - +1.12, +0.51, none, none
     - -1.43, -1.93, none, none
   * - 16
     - as above
     - typical
     - -14.08, -13.33, +0.24
     - -1.17, -1.45, -0.05
     - -0.32, -0.51, -0.01

Attempt 14 came from the offset testbench itself (signoff sim, schematic),
stopped after its first samples; on the supply-step testbench at slow_cold it
found no trip point (the decision was 0 at +8 mV, fast range, code 0, no
step). Sample 4 of attempt 15 and samples 3 and 4 of attempt 16 gave no trip
point either: in three of them the transient stopped at its first step after
the strobe, and in the fourth the decision was 0 at +10 mV.

The short pair doubles the raw offset, and the residual follows it. Over all
sample of these trials the low-power residual has the sign of the raw offset,
and at slow_cold it is 0.07 to 0.20 times the raw offset (0.12 on average). At
typical, the fast residual of every sample with more than 5 mV of raw offset is
0.05 to 0.11 times the raw offset, with its sign. The low-power
slots are ten times longer, so this share is not the settling of slot 11
alone. Where it comes from is not yet traced. Until it is found, the residual
offset limit cannot afford a smaller input pair, and attempts 14 to 16 were
taken back. The present design therefore still misses six headroom
inequalities (the largest miss is 97 mV, ss at 1.03 V and 105 C).

8 Dummy switches on E and F
---------------------------

If the residual's share of the raw offset came from EQ's common-mode step at
its opening, which changes the current of M7 M8 and with it the gain from the
input to A - B between slot 11 and the strobe, then half-size dummies on E and
F should remove it. Attempts 17 and 18 add, on each of E and F, an NMOS of
4 um at L = 0.5 um gated by eqsb and a PMOS of 4 um at L = 0.13 um gated by
eqs, each with drain and source on the node. They were run as in section 7
(the added devices shift the random draws, so a sample does not repeat its
raw offset).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Corner
     - Raw offset, mV
     - Residual, fast, mV
     - Residual, low-power, mV
   * - 17
     - attempt 13 with the dummies
     - slow_cold, samples 1 to 4
     - -9.16, -7.21, -1.50, +8.60
     - +0.28, +0.70, +2.60, -0.92
     - +0.27, +0.17, -0.13, -0.35
   * - 17
     - as above
     - typical, samples 1, 2
     - -9.58, none
     - -0.64, none
     - +0.01, none
   * - 18
     - attempt 15 (short input pair) with the dummies
     - slow_cold, samples 1, 2
     - -18.44, -19.91
     - +1.69, +1.87
     - +0.59, +0.39
   * - 18
     - as above
     - typical, samples 1, 2
     - -16.93, -16.04
     - -0.95, -1.08
     - +0.01, -0.33

The dummies cut the low-power share of the raw offset from about 0.12 to about
0.03 at slow_cold, in three samples of four with the opposite sign, and to 0.02
or less at typical, so
EQ's charge at its opening causes the low-power share (the change of gain
itself was not measured). In the fast range
the share stays near 0.06 at typical, and at slow_cold it turns to about -0.1,
so the dummies overcompensate there while a second share, most likely the
unsettled slot 11, remains. Sample 3 at slow_cold gave +2.60 mV in the fast
range against +1.09 mV for attempt 13. Sample 2 at typical gave no trip point because
the transient after the operating point did not converge. Neither attempt was
kept.

9 Late decisions and the restorer
---------------------------------

The offset testbench reads ``dout`` at the end of slot 14, before ``valid``
rises, and the latch starts at 0, so a decision towards 1 that has not reached
the latch by then counts as 0 and moves the trip point up. On the extracted
core (run ``offset_ext_tt0``, typical, sample 2) A - B regenerated towards 1
from 1.1 mV on, while ``dout`` rose only from 1.7 mV on, and at 1.4 mV the
restorer took 5.05 ns from -80 mV of A - B to ``sn`` (its inner nodes are
traced in the note on restorer speed). At slow_cold, sample 2, the trip point
lay 4 mV above the input at which the growth of A - B after the strobe turns.
The extracted core regenerates more slowly than the schematic, which is why
its residual offset was several times the schematic's and positive.

Attempt 19 makes the restorer's detectors faster (detector PMOS at L = 0.13 um,
a narrower 1:4 mirror), with no change to the core. Since runs that reach the
restorer late now also give their timing, the testbench prints ``turn_fast_mv``,
where the growth of A - B turns, beside the trip point.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner, samples
     - Trip point, fast, mV
     - Turn of the growth, fast, mV
     - Run
   * - before (restorer of attempt 13)
     - slow_cold, 1 and 2
     - +1.54, +5.85
     - -0.18, +1.83
     - ``offset_ext_sc``
   * - before
     - typical, 1 and 2
     - +0.24, +1.70
     - +0.09, +1.14
     - ``offset_ext_tt0``
   * - 19
     - slow_cold, 1 and 2
     - -0.45, +2.19
     - -0.16, +1.83
     - ``offset_n_sc``
   * - 19
     - typical, 1 and 2
     - -0.29, +0.95
     - +0.08, +1.14
     - ``offset_n_tt``

Each run is one ``signoff sim`` of the offset testbench on the extracted core
with the samples named. Sample 2 at slow_cold still trips 0.4 mV above its
turn, and its turn itself is 0.37 times its raw offset of +4.89 mV, so the
restorer removes the late part of the residual, not the share of the raw
offset that sections 7 and 8 trace. The figures over 40 samples come from the
whole CI run (README).

Over 40 samples each (whole CI run of commit 1bbf8d1, extracted core) attempt
19 gives 5.65 mV at typical (mean +0.75 mV, sigma 1.63 mV) and 8.94 mV at
slow_cold (mean +1.49 mV, sigma 2.48 mV), against 6.75 mV and 13.3 mV (36 of 40
samples) in the run of commit 92ae293. Of the thirteen samples at typical that
lie beyond 2 mV, twelve keep 0.24 to 0.56 of a raw offset of 4 to 12.5 mV (the
thirteenth 0.87 of 2.4 mV). Of the twenty-two at slow_cold, seventeen keep 0.26
to 0.76 of a raw offset of 4 to 15.7 mV, and five with raw offsets below 3 mV
lie at +2.3 to +4.8 mV, all positive, the sign of a decision that comes late.
The share of the raw offset that survives auto-zero now sets the row at both
corners, and late decisions still add to it at slow_cold.

10 The stored-offset share on the nominal core (attempt 20)
------------------------------------------------------------

The plot of the whole CI run (datasheet, section 5) shows the residual of each
sample at about 0.3 times its raw offset at typical, in both ranges. To measure
that share without mismatch, a copy of the schematic core was run with nominal
devices and a voltage source of +10 mV or -10 mV in series with M2's gate,
which plays a threshold mismatch of the input pair, and the trip point was
searched with the offset testbench's own deck and search (hand-run, scratch
folder outside the repository, 2026-12-26). The share beta is the change of the
trip point over the 20 mV between the two runs. The source is a diagnostic only
and is not part of the core.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Trip at +10 and -10 mV, mV
     - beta
     - With half-size dummies on E and F: trip, mV
     - beta
   * - typical, low-power
     - +1.06, -1.01
     - 0.10
     - +0.16, -0.15
     - 0.016
   * - typical, fast
     - +1.81, -2.08
     - 0.19
     - +0.53, -1.28
     - 0.09
   * - slow_cold, low-power
     - +2.82, -2.77
     - 0.28
     - -0.52, +0.51
     - -0.05
   * - slow_cold, fast
     - -0.61, -0.24
     - -0.02
     - -2.80, +1.45
     - -0.21

The trace of the low-power case at slow_cold (+10 mV, input at its trip point)
shows the mechanism. Between the end of slot 11 and the strobe, E and F fall
by 6.3 mV in common mode, most of it from EQ's channel charge at its opening,
and A and B rise by 30.5 mV in common mode, which is K times that step, since
M3 and M7 turn both steps in the same direction. The stored offset leaves A
and B 22 mV apart, so the diode loads M5 and M6 carry unequal currents and
convert that common-mode step into a differential one: A - B sits 4.0 mV above
its slot-11 value at the trip point, and E - F has followed it by 0.94 mV
through the gate-drain capacitance of M3 M4 and M7 M8. The error is therefore a
product of the stored offset and of the common-mode step on E and F, which
explains why the residual follows the raw offset in both ranges.

Attempt 20 adds, as attempt 17 did, an NMOS of 4 um at L = 0.5 um gated by eqsb
and a PMOS of 4 um at L = 0.13 um gated by eqs on each of E and F. It removes
most of the low-power share at typical, but it overshoots at slow_cold, and in
the fast range at slow_cold it leaves a share of -0.21: there the common mode
of E and F ends 9.5 mV higher than at the end of slot 11 with the dummies and
2.8 mV lower without them, so the dummies inject four times the net step that
EQ leaves. A wider EQ PMOS (16 and 24 um, dummies at half its width), which
settles slot 11 faster, moved the fast trip point at slow_cold and +10 mV
further, from -2.80 to -3.21 mV (16 um) and -5.30 mV (24 um, whose share over
both signs is -0.43; the 16 um run was stopped after its first sign). No single dummy size brings every corner and range below about
0.13, against about 0.05 that the limit needs with raw offsets of 5 mV sigma,
so attempt 20 was not built into the core or its layout. What the fast range
at slow_cold leaves once the common-mode step is removed is not yet traced.
A design that holds E and F's common mode through slot 12, rather than
cancelling EQ's charge, is the next step.

To first order, with the loads in weak inversion, the share is

    beta = (gm34 + gm78) gm56 dE / (2 n UT (gm56 + G)^2),

where dE is the common-mode step of E and F and G any conductance added on A
and B beside the loads. With G = 0 it is K dE/(2 n UT), about 0.5 for K = 4.45
and dE = 6.3 mV at slow_cold, against 0.28 measured, so the estimate gives the
size but not the factor. The equation shows the three ways to shrink the share,
each with its cost in this topology:

- a smaller step dE: EQ's charge cancels only partly across corners (attempt 20);
- a smaller common-mode gain onto A and B: M3 M4 already share a tail, but
  M7 M8 take their sources from the supply, and a PMOS tail for them leaves M7
  about 0.1 V less of VSG in auto-zero at slow_cold, which at its gm/ID of 18
  needs a width many times the present 24 um;
- a larger conductance G on A and B: a resistor that doubles gm56 would carry
  about 67 uA at VSG5 of 0.5 V, against the 7.5 uA of M5, so only an active load
  can add it, and that is a change of Gm1's topology.

None of these has been built.

11 Loads that ignore the common mode (attempts 21 to 24)
--------------------------------------------------------

Section 10 leaves two shares of the stored offset. In both ranges a common-mode
step on E and F between slot 11 and the strobe reaches A and B through M7 M8,
and the diode loads, unequal by the stored offset, make it differential. In the
fast range the storage plates also swing by about twice the stored state when
S9 S10 close in slot 11, and charge C1 C2 through the followers, the switches
and EQ with a time constant of 1 to 1.5 ns at typical (3 to 4 ns at
slow_cold), so a part of the swing is still missing when EQ opens. A trace of
the first candidate below (typical, fast range, planted +-10 mV, vin at the
tap) shows P - Q still 0.65 mV short of its final value at the end of slot
11, and E - F taking 0.5 to 0.8 mV of it once EQ has opened, which M3 M4 then
raise to 2.2 mV of A - B at the strobe.

Every candidate was run as in section 10: nominal schematic core, a source of
+10 and -10 mV in series with M2's gate in a scratch copy, and the offset
testbench's own deck and search at typical and slow_cold, both ranges (hand
runs of 2026-12-26, scratch folders outside the repository; the tool
``sizing/offset_budget.py`` repeats the method). beta is the change of the
trip point over the 20 mV between the two runs, and the mean is the average
of the two trip points, which a late decision towards 1 pushes up.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core
     - beta fast, typical / slow_cold
     - beta low-power, typical / slow_cold
     - Mean fast at slow_cold, mV
   * - before
     - core of sections 9 and 10
     - 0.194 / -0.019
     - 0.104 / 0.279
     - -0.42
   * - 21a
     - M7 M8 split into a fixed-bias PMOS source and a 3 um push-pull part,
       bias from a quarter-unit sink
     - 0.168 / 0.352
     - 0.041 / 0.393
     - +4.18
   * - 21b
     - as 21a, fixed source biased from the followers' current through a PMOS
       diode, Gm2 tail 6 units, followers 3 units, C1 C2 at 0.25 pF
     - 0.080 / 0.101
     - 0.083 / 0.227
     - +1.21
   * - 22
     - 21b with 0.1 pF from P and Q to vss
     - 0.079 / 0.401
     - 0.011 / 0.384
     - +4.98
   * - 23a
     - cross-coupled PMOS loads beside the diode loads (M5 10 um, M5X 6 um),
       M7 M8 at 8 um, C1 C2 0.5 pF, 0.1 pF on P and Q
     - 0.219 / 0.325
     - 0.021 / 0.068
     - +0.13
   * - 23b
     - 23a with C1 C2 at 0.25 pF
     - 0.049 / 0.043
     - 0.021 / 0.078
     - +0.32
   * - 23c
     - 23b without the capacitors on P and Q
     - 0.025 / -0.075
     - 0.071 / 0.119
     - -0.09
   * - 23d
     - 23b with 0.3 pF on P and Q
     - 0.188 / 0.308
     - 0.015 / 0.058
     - +1.50
   * - 23e
     - 23b with S9 S10 at 2 um
     - 0.019 / -0.039
     - 0.042 / 0.104
     - +0.16
   * - 23f
     - 23e with M7 M8 at 4 um and M5X at 7 um
     - 0.008 / -0.007
     - 0.027 / 0.055
     - +0.22
   * - 24
     - 23f with M7 M8 at 2.5 um, 0.15 pF on P and Q, Gm2 tail 6 units and the
       low-power bank at 1.0 times the reference (design)
     - 0.002 / -0.011
     - 0.012 / 0.032
     - +0.14
   * - 24w
     - 24 with every load twice as wide, for headroom
     - 0.025 / 0.168
     - 0.010 / 0.143
     - +3.30

The fixed-bias source of attempt 21 lowers the common-mode gain from E F to A
B, but it takes the load current from the diodes, so the loads that remain
are unequal by a larger share of their current and convert what common mode
is left more strongly. Its bias either did not track the tails over both
ranges (21a) or, fed by the followers, closed a common-mode loop through the
followers' charging current that rang through slot 11 in the low-power range
(21b and variants, not listed). Its regeneration was also slow at slow_cold,
where most decisions near the trip point came after the end of slot 14.

The cross-coupled loads of attempt 23 give A and B the diodes' conductance
less the cross pair's differentially and the sum in common mode, so a
common-mode step on A and B is small and the stored offset current no longer
decides how it divides. Their ratios follow the corners, because every load
and M7 M8 are PMOS of one length at one gate voltage in auto-zero. C1 C2 at
0.25 pF halve the slot-11 time constant. The capacitors on P and Q hold the
plates against the charge of S9 S10 while they are open, but they also load
the plates in slot 11, so 0.3 pF (23d) undoes the gain of the smaller C1 C2.
Attempt 24 is the design: it keeps K = (gm34 + gm78)/(gm56 - gm56x) at 5.6
(fast) and 4.6 (low-power) at typical and 5.2 and 4.0 at slow_cold, with a
common-mode gain from E F to A B of 0.15 (operating point of the schematic in
auto-zero), and beta within 0.032 at both corners and ranges. Twice as wide
loads (24w) would restore the 28 mV of headroom at A that the cross pair's
higher current density costs, but slow the regeneration so much that most
decisions at slow_cold come late, so they were not taken (record "Headroom").

The offset budget, run afterwards on the core of sections 9 and 10, traces
most of that core's common-mode step of E and F to the charge of S9 S10 and
to the gate line x beside P and Q, not to EQ as section 10 read it from one
trace (document "Offset budget of the core", section 4).

12 The drawn core after the change (attempts 25 to 27)
------------------------------------------------------

Drawn and extracted, the core of attempt 24 regenerated about twice as slowly
as its schematic at slow_cold, and decisions near the trip point came after
the end of slot 14 (12 samples at slow_cold, extracted, run
``off_ext_sc10``: fast range 5.06 mV with a mean of +1.60 mV, low-power
1.44 mV, 9 samples before the run was stopped). A schematic that carries the
extraction's wiring capacitances reproduced it (regeneration time constant
3.15 ns against 1.5 to 1.9 ns at slow_cold, +2 mV, fast range): the
couplings between partner nets (A to B 13 fF, E to F 16 fF, A1 to B1 6 fF,
P to Q 5 fF) count twice because the two nets move apart, and the wiring of
E lowers the division a of the storage capacitors. The attempts below were
each run with the offset testbench on the extracted core at slow_cold (12
samples, ``signoff sim``), and the shares from a planted +-10 mV on the
nominal extracted core (hand runs as in section 11).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Fast range, 12 samples, mV (mean)
     - Low-power, 12 samples, mV (mean)
     - beta fast / low-power, nominal extracted
   * - 25
     - Gm1 tail 8 to 6 units and Gm2 tail 6 to 7 units, M3 M4 at L = 0.35 um,
       M7 M8 at 4 um: a (gm34 + gm78) - (gm56 - gm56x) rises (design review,
       finding C1)
     - 4.15 (+0.67)
     - 1.25 (0.00)
     - not run
   * - 26
     - layout: partner nets apart (A to B 3.3 fF, E to F 4.5 fF, A1 to B1
       0.2 fF, P to Q 1.5 fF), core 128.75 by 113.71 um
     - 4.04 (+0.94)
     - 1.66 (+0.14)
     - 0.169 / 0.055
   * - 27
     - EQ's PMOS half from 8 to 12 um, for slot 11 at slow_cold where E and F
       sit near both thresholds
     - see README
     - see README
     - 0.151 / 0.008

On the nominal extracted core of attempt 26, one more unit in Gm2's tail
lowered the fast share to 0.133 and the mean of the two trip points from
+0.85 to +0.62 mV, but it would put the low-power supply current above its
limit, so it was not built. The fast range at slow_cold keeps about 0.1 of
the stored offset through slot 11, and its decisions near the trip point
still come late, because the regeneration at slow_cold is slower than on the
core before the change: the share of the injection that M7 M8 gave is now
carried by M3 M4 on the tail current alone, and the supply current leaves no
room for more. Attempt 27's low-power share of 0.008 is the design's.
