Residual offset, low-power range
================================

The specification's limit is abs(mean) + 3 sigma of at most 2 mV over 40 mismatch
samples at typical and at slow_cold. Every figure below comes from the offset
testbench (trip search on dout, schematic, phases through haboc_drivers).

1 Attempts
----------

The table below lists each attempt with the change and the figures it gave over
40 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Corner
     - Mean, mV
     - Sigma, mV
     - abs(mean) + 3 sigma, mV
   * - 1
     - Design of the fast range's attempt 4, low-power bank at 0.75 uA a unit
       (first complete sign-off run)
     - typical
     - -0.66
     - 0.32
     - 1.63
   * - 1
     - the same
     - slow_cold
     - -0.17
     - 0.69
     - 2.23
   * - 2
     - Low-power bank at 0.6 uA a unit, which brings the low-power supply current
       within its limit (offset testbench alone; the CI run of 2026-12-25 on commit 1d8d1e5 gave the
       same slow_cold figures)
     - slow_cold
     - -0.21
     - 0.73
     - 2.41
   * - 2
     - the same, in the CI run of 2026-12-25 on commit 1d8d1e5
     - typical
     - -0.70
     - 0.35
     - 1.74

Attempt 2 was made for the supply current, and it cost 0.18 mV here. At slow_cold
the slot-11 drift of A - B had a sigma of 1.04 mV (attempt 1) and 1.05 mV
(attempt 2) in the low-power range, against 0.16 mV at typical, so the stored state moves during slot 11 there
as it does in the fast range. The next design changes are those of the fast
range, whose residual shares this cause.

2 Trials of the fast-range repair
---------------------------------

The offset testbench (signoff sim, schematic) ran attempt 12 of the fast-range
record (EQ's PMOS half at 12 um, the NMOS halves of S5 S6 at 2 um, M1 M2 at
6 um and L = 0.13 um) on its first samples before the run was stopped. The
table below compares them with attempt 2, whose slow_cold samples 1 and 2 gave
-0.70 and -0.69 mV in a run of the same testbench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Samples
     - Residual offsets, mV
   * - 3 (fast-range attempt 12)
     - slow_cold
     - 1, 2
     - +0.75, +1.12
   * - 3 (fast-range attempt 12)
     - typical
     - 1, 2
     - +0.09, +0.72

Attempt 3 moved both samples at slow_cold by about +1.6 mV, so it was not kept.
The low-power range shares the slot-11 mechanism of the fast range, and the
input-pair change for headroom moves its trip points the same way.

3 Equaliser symmetry
--------------------

Attempt 4 is attempt 13 of the fast-range record: each half of EQ as one finger
with equal diffusion on E and F. The table below gives its figures from the
offset testbench (signoff sim, 8 samples, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean, mV
     - Sigma, mV
     - abs(mean) + 3 sigma, mV
   * - typical
     - 8
     - +0.08
     - 0.31
     - 1.01
   * - slow_cold
     - 8
     - +0.01
     - 0.87
     - 2.63

Samples 1 and 2 at slow_cold gave -0.63 and -0.76 mV against -0.70 and
-0.69 mV for attempt 2, so the low-power range at slow_cold hardly moved, and
its spread over 8 samples (samples 4 and 8 at +1.43 and +1.12 mV) stays near
that of attempt 2 over 40. The mean at typical fell from -0.70 mV to +0.08 mV.
The slot-11 drift of A - B had a sigma of 0.85 mV at slow_cold, so the stored
state still moves in slot 11 there.

4 Input pair for headroom
-------------------------

Attempts 14 to 16 of the fast-range record shortened the input pair to
L = 0.13 um so that every headroom inequality holds. Its low-power figures are
in that record's section 7. The low-power residual had the sign of the raw
offset in every sample and about 0.12 times its size at slow_cold, so the
doubled raw offset of the short pair moved samples 1 and 2 at slow_cold from
-0.63 and -0.76 mV to between -1.43 and -2.37 mV. None of these attempts was
kept.

5 Late decisions and the restorer
---------------------------------

Attempt 19 of the fast-range record (faster restorer detectors) also applies
here. In the low-power range the decision comes 40 to 70 ns after the strobe,
well before the end of slot 14, so the trip point is where the regeneration
turns: samples 1 and 2 at slow_cold gave -0.79 and +0.11 mV (run
``offset_n_sc``, extracted core) against -0.81 and +0.15 mV before (run
``offset_ext_sc``). The low-power record is not moved by the restorer.

Over 40 samples each (whole CI run of commit 1bbf8d1, extracted core) the
low-power range gives 4.08 mV at typical (mean +0.15 mV, sigma 1.31 mV) and
7.11 mV at slow_cold (mean +0.63 mV, sigma 2.16 mV). The run of commit 92ae293
gave 4.08 mV and 5.20 mV, the latter over the 36 samples whose search ended
inside its window; the four it left out are now measured.

6 The stored-offset share (attempt 20)
--------------------------------------

Section 10 of the fast-range record measures the share of a planted input
offset that survives auto-zero on the nominal schematic core: 0.10 at typical
and 0.28 at slow_cold in the low-power range. It comes from EQ's common-mode
step on E and F, which K carries onto A and B, and which the diode loads,
unbalanced by the stored offset, turn into a differential error. Half-size
dummies on E and F bring the low-power share to 0.016 at typical and -0.05 at
slow_cold, but leave -0.21 in the fast range at slow_cold, so they were not
built.

Loads that ignore the common mode
---------------------------------

The low-power residual kept 0.10 (typical) to 0.28 (slow_cold) of each
sample's stored offset, through the common-mode step of E and F between slot
11 and the strobe, which M7 M8 carried onto A and B and the unequal diode
loads made differential (record "Residual offset, fast range", section 10).
The candidates of that record's section 11 were run in both ranges. The
design (its attempt 24: cross-coupled loads beside the diode loads, M7 M8 at
2.5 um, C1 C2 at 0.25 pF with 0.15 pF on P and Q) leaves a share of 0.012 at
typical and 0.032 at slow_cold on the nominal schematic core with a planted
offset. The low-power bank now runs at 1.0 times the reference mirror, so the
tails copy about 0.66 uA a unit, which pays for the two units added to Gm2's
tail within the 20 uA limit.

In the first whole run with the changed core (CI run of commit 696ea14,
extracted core), the low-power range met the limit at typical (0.35 mV over 40
samples) but not at slow_cold (2.47 mV over 39, mean +0.43 mV), where a few
samples with small raw offsets came out at +1 to +3.7 mV. A hand run of sample
34 (raw offset -3.5 mV, residual +3.69 mV, regeneration turning at -0.10 mV)
at +1 mV showed the cause: A - B had regenerated to -443 mV by 1.5 slots after
the strobe, but ``sn`` fell only after the end of slot 14. The loads leave the
low side near 0.61 V after regeneration at slow_cold, so the restorer's
detector PMOS on A has about 0.47 V of drive at -40 C and charges its node in
tens of nanoseconds. With the four detector PMOS at 2 um the same case decided
at 1.7 slots after the strobe, and at 4 um at 1.4 slots, but 2 um raised the
supply current at typical to 146.3 uA (fast) and 21.07 uA (low-power), above
both limits (run ``cur_r2``, extracted core), because the detectors conduct
through every slot. That attempt was taken back. A restorer whose detectors
draw current only while ``ren`` is high would afford the wider detectors; it
is not built.
