Supply step
===========

The specification's limit is a trip-point shift of at most 2 mV for a 50 mV
supply step with 1 ns edges through 2 ohm and 1 nH. Every figure below comes from
the supply-step testbench (trip search on dout, schematic, runs from slot 9).

1 Attempts
----------

The table below gives the shifts of the first design at slow_cold, in mV, for
each step time, sign and code, from the whole CI run of 2026-12-25 on a clean
clone of commit 1d8d1e5. In the same run the largest shift is 0.97 mV at typical
and 0.53 mV at fast_hot.

.. list-table::
   :header-rows: 1

   * - Range
     - Step
     - Code 0, up
     - Code 0, down
     - Code 63, up
     - Code 63, down
   * - fast
     - 3 ns before the strobe
     - -0.19
     - +1.50
     - -0.42
     - +3.76
   * - fast
     - at the strobe
     - -2.46
     - +2.84
     - -0.89
     - +3.09
   * - low-power
     - 3 ns before the strobe
     - -0.52
     - +0.41
     - -0.31
     - +0.19

2 Analysis of attempt 1
-----------------------

The misses are all in the fast range, and the steps down are worse than the
steps up. At 1.08 V and -40 C a step down leaves 1.03 V, and the headroom
inequality on M1's drain voltage at a 0.90 V common mode has only 4 mV of margin
at 1.08 V, so the input pair leaves saturation at code 63. The shifts of about
2.5 mV for either sign at the strobe and code 0 point to a second, linear path
during regeneration, which is not found yet. The next attempt widens the input
pair's headroom (design review R3 and R10) and looks for the coupling path with
a step on each block's supply in turn.

3 Input pair at L = 0.13 um
---------------------------

Attempt 2 set M1 M2 at 6 um and L = 0.13 um, which raises VGS1 by about 0.12 V
at slow_cold, so that every headroom inequality holds at the supply and 50 mV
below it. The table below compares it with attempt 1 in the fast range at code
63 and slow_cold, from a copy of the testbench restricted to that range and code
(same deck and trip search, schematic, run by hand). The copy gave the figures of
the CI run for attempt 1 again.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Up, 3 ns before the strobe
     - Down, 3 ns before the strobe
     - Up, at the strobe
     - Down, at the strobe
   * - 1
     - -0.42
     - +3.76
     - -0.89
     - +3.09
   * - 2
     - -0.78
     - +2.56
     - -1.11
     - +2.13

The steps down lost about 1 mV each, so the input pair leaving saturation was
part of the miss. The rest does not depend on the common mode as strongly, and
a step down still moves the trip point by more than 2 mV. In compare, E and F
float on C1 C2, so the source-gate voltage of M7 M8 takes the whole step and
their current moves A and B in common mode by a multiple of the step, which the
mismatch of the loads and followers then turns into a differential error. This
path is a hypothesis that no trace has confirmed yet. The next step is a trace
of A and B in common mode and A - B across the step, with the step on the
supply of each block in turn.

Attempt 2 cost about 1 mV of residual offset at typical and was taken back (see
the residual offset record, attempt 12), so the design keeps attempt 1's input
pair. The present core, whose EQ halves are single fingers (residual offset
record, attempt 13), is in section 4.

4 Present core
--------------

The present core (attempt 13 of the residual offset record, storage
capacitors in two units each) was run on the testbench's own script with a
hand netlist at slow_cold (schematic, output under the scratch tree). The table
below gives its shifts in the fast range, in mV. Every low-power shift is
within 0.56 mV.

.. list-table::
   :header-rows: 1

   * - Step
     - Code 0, up
     - Code 0, down
     - Code 63, up
     - Code 63, down
   * - start of slot 12
     - -0.92
     - +2.23
     - -0.63
     - +3.70
   * - 3 ns before the strobe
     - +0.37
     - +1.06
     - -0.02
     - +2.96
   * - at the strobe
     - -2.25
     - +2.69
     - -0.84
     - +2.65

The worst shift is 3.70 mV. A step up moves the trip point down and a step
down moves it up, at both codes, which the decision-time path below explains.

5 Trace of a step down
----------------------

The supply-step testbench's deck was copied from a run folder and run by hand
with nominal slow_cold models in the fast range at code 63, once without a step
and once with a 50 mV step down starting 3 ns before the strobe (schematic of
the present core). The table below gives the change of each node caused by the
step, 0.3 ns before the strobe, with vin at the threshold.

.. list-table::
   :header-rows: 1

   * - Node
     - Level without the step, V
     - Change with the step, mV
   * - supply
     - 1.080
     - -50.0
   * - A, B
     - 0.597, 0.598
     - -69.4, -69.4
   * - E, F
     - 0.584, 0.584
     - -39.7, -39.7
   * - P, Q
     - 0.228, 0.228
     - -39.5, -39.6
   * - A1, B1
     - 0.235, 0.237
     - -59.6, -59.6
   * - Gm1 tail node
     - 0.431
     - -2.2
   * - Gm2 tail node
     - 0.230
     - -34.9
   * - M1's gate, tap
     - 0.896, 0.896
     - +0.01, -0.25
   * - A - B
     - -1.47 mV
     - +0.022
   * - E - F
     - 
     - +0.005

E and F float during compare and follow the supply by only 79 %, so M7 M8
lose about 10 mV of source-gate voltage. M5 M6 take over their current, and A
and B fall by 1.4 times the step, which leaves M1 0.10 V of drain voltage at
code 63. The differential change before the strobe is only 0.02 mV, so the
step hardly moves the compared state.

It moves the decision time instead. With vin 2 mV above the threshold, A - B
reached 100 mV 3.0 ns after the strobe without the step and 3.6 ns with it,
the restorer fired after 9.66 ns against 11.79 ns, and dout rose after
10.40 ns without the step and not before the end of slot 14 with it, which the
testbench reads as 0. A correct decision that arrives late pushes the trip
point up, which is the sign of every step-down miss. The restorer's detector
is a PMOS whose source-gate voltage is the supply less the low side of the
regenerated pair. At code 63 M1 sits in triode after regeneration (A at
0.501 V without the step and 0.462 V with it, 0.065 V and 0.034 V above the
Gm1 tail node), so the low side is held by the tail node, which follows vin
and not the supply. The detector then loses about 11 mV of drive and about a
third of its current at -40 C, and the decision near the trip point misses the
deadline.

Two diagnostic splits of the testbench (not designs) confirmed where the delay
arises. With the restorer and latch on a steady supply and the step on the
rest, the trip point without a step was -0.43 mV, and with a step down no
decision came within the window up to +7.6 mV. With the core and bias on a
steady supply and the step on the drivers, ladder, restorer and latch, a step
up moved the trip point by -0.30 mV and a step down again gave no decision up
to +7.9 mV. A step down on the restorer alone therefore stops the decision, and
the core's own common-mode drop (39 mV on the regenerated low side) is what
limits the shift of the whole channel to a few millivolts. The path runs from the supply through
the restorer's detector drive, and its size at code 63 is set by how far the
Gm1 tail node holds the low side of the pair.

The core can reduce it by a larger VGS of M1 M2, which lowers the tail node
(the input pair at L = 0.13 um gave 2.56 mV, section 3), but the residual
offset limit cannot afford that pair (residual offset record, section 7). A
restorer whose detector drive does not depend on the supply less the low
side, or a deadline that the slow_cold decision does not reach, removes the
path at its cause. The core was not changed for this row.

6 Faster restorer
-----------------

Attempt 4 speeds up the restorer's detectors (detector PMOS at L = 0.13 um, a
narrower 1:4 mirror; note on restorer speed), which section 5 and the note on
the supply step and the decision time name as the path. The core is unchanged.
The table gives the shifts at slow_cold in mV from run ``ss_n_sc`` (supply-step
testbench, schematic, one ``signoff sim`` at slow_cold, resolution 0.2 mV on
each trip point).

.. list-table::
   :header-rows: 1

   * - Range
     - Step
     - Code 0, up
     - Code 0, down
     - Code 63, up
     - Code 63, down
   * - fast
     - start of slot 12
     - -0.65
     - +0.58
     - -0.30
     - +0.24
   * - fast
     - 3 ns before the strobe
     - +0.63
     - -0.42
     - +0.26
     - -0.19
   * - fast
     - at the strobe
     - -2.00
     - +1.75
     - -0.48
     - +0.41
   * - low-power
     - at the strobe
     - -0.49
     - +0.39
     - -0.08
     - +0.03

The largest shift is 1.9987 mV (fast range, code 0, a step up at the strobe),
against 3.70 mV for the restorer of attempt 3 in the whole CI run of commit
92ae293. At typical (run ``ss_n_tt``) the largest is 0.80 mV. The steps down at
code 63, which the slow detector turned into late decisions, now move the trip
point by less than 0.5 mV. The row is met at slow_cold with no margin beyond the
search's resolution: each shift is the difference of two trip points, each
known to 0.1 mV.

7 Decoupling and a finer search
-------------------------------

The testbench now finds the base trip points, and every shift that can be the
largest, to 0.02 mV (1 % of the limit), and the channel carries its own
decoupling (note on the stiff supply node), which the step reaches through the
2 ohm and 1 nH. The run before these changes gave 1.9977 mV at slow_cold, fast
range, code 0, a step up at the strobe, with trip points to 0.2 mV (run
``ss_before_sc``, cells of commit 76e3638). The table below gives the shifts in
mV at slow_cold on the same core with the decoupling and every trip point to
0.02 mV (run ``ss_two_sc``, schematic, one ``signoff sim``). That run had a MOS
unit instead of cap_cmim on each pin and 1 pF instead of 10 pF at the bench's
pad node. Both change the step at the channel's supply on a time scale of
picoseconds, far below its 1 ns edges.

.. list-table::
   :header-rows: 1

   * - Range
     - Step
     - Code 0, up
     - Code 0, down
     - Code 63, up
     - Code 63, down
   * - fast
     - start of slot 12
     - +0.31
     - -0.19
     - +0.01
     - +0.04
   * - fast
     - 3 ns before the strobe
     - +0.66
     - -0.52
     - +0.29
     - -0.18
   * - fast
     - at the strobe
     - -1.60
     - +1.40
     - -0.40
     - +0.38
   * - low-power
     - start of slot 12
     - +0.32
     - -0.13
     - +0.07
     - -0.02
   * - low-power
     - 3 ns before the strobe
     - -0.51
     - -0.05
     - +0.01
     - -0.02
   * - low-power
     - at the strobe
     - -0.48
     - +0.04
     - -0.07
     - +0.01

The largest shift is 1.5992 mV, against 1.9977 mV without the decoupling.
The largest shifts are still those of a step at the strobe at code 0 in the fast
range, and a step up still moves the trip point down, as the decision-time path
of sections 5 and 6 predicts. The decoupling slows the edge of the step at the
channel's supply, with its resonance near 0.5 GHz against the 1 nH, which is the
likely reason for the smaller shift. No trace was taken to confirm it.

The core that followed (cells close to commit f86f011) with the final
decoupling gave a largest shift of 1.1333 mV at slow_cold (fast range, code 0,
a step up at the strobe, run ``ss_sel_sc``), and 0.4369 mV at typical for the
same case (run ``ss_sel_tt``). Their groups ran while the core was being
changed, so both figures must be taken again once the core is settled.
