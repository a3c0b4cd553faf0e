Input-pair headroom at a 0.90 V common mode
===========================================

The plan writes the core's headroom as inequalities, each at its own worst case
from the gm/ID tables (architecture, headroom budget). M1 and M2 need a
drain-source voltage of at least 4 UT at a 0.90 V common mode, and the core's
design review (R12) asks that it hold 50 mV below the supply as well. That
voltage is

    VDS1 = VDD - VSG5 - 0.90 V + VGS1,

with A one PMOS diode drop below the supply and M1's source one NMOS VGS below
the common mode. ``make tables`` (``sizing/headroom.py``) prints it at every
corner and crossing. With the present core (M1 M2 8 um at L = 0.5 um, M5 M6
8 um and M7 M8 24 um at L = 0.25 um) six inequalities miss; the worst is
-97 mV at ss, 1.03 V, 105 C, then -84 mV at ff, 1.03 V, 105 C and -45 mV at
ss, 1.03 V, -40 C (``make tables`` of commit b81c824).

1 Attempts
----------

Attempts 1 to 3 below are attempts 15, 14 and 16 of the fast-range residual
offset record (its section 7), where their trip points are tabulated; they
were made for this inequality. Each held every headroom inequality of
``make tables``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Headroom
     - Cost, from the offset script at slow_cold and typical (schematic)
   * - 1
     - M1 M2 at 6 um and L = 0.13 um, where the NMOS threshold is highest,
       raising VGS1 by about 0.12 V at slow_cold and 0.10 V hot
     - all hold; closest is the Gm1 tail at 0.65 V, 9 mV at slow_cold
     - raw offset about doubles (-15.4 and -16.6 mV against -7.6 and
       -6.0 mV on the same seeds); fast residual at typical -1.25 and
       -1.61 mV against -0.41 and -0.27 mV; the supply-step shift at
       code 63 fell from 3.76 to 2.56 mV
   * - 2
     - M1 M2 at 8 um and L = 0.13 um, M5 M6 at 12 um, M7 M8 at 36 um
     - all hold
     - sample 2 at slow_cold: raw -15.23 mV, fast residual +3.30 mV; no
       trip point on the supply-step testbench (decision 0 at +8 mV, fast
       range, code 0, no step)
   * - 3
     - M1 M2 at 8 um and L = 0.13 um, M5 M6 at 10 um, M7 M8 at 30 um
     - all hold
     - raw offset -13.8 to -14.9 mV; fast residual at typical -1.17 and
       -1.45 mV; two of four slow_cold samples found no trip point

All three were taken back: the residual offset rows, already missed, keep a
share of the raw offset (fast-range record, sections 7 and 9), and a quarter of
the input pair's gate area doubles the raw offset.

2 Analysis: wider loads (attempt 4, tables only)
------------------------------------------------

Widening the PMOS on A lowers VSG5 without touching the input pair. The gm/ID
tables give the worst M1 margin (ss, 1.03 V, 105 C) for M5 and M7 widened by a
factor, at the same L and currents (``sizing/headroom.py`` ``rows_at`` with the
widths scaled in memory, run on 2026-12-26; not simulated):

.. list-table::
   :header-rows: 1

   * - M5 M6 width
     - M7 M8 width
     - Worst M1 margin, mV
   * - 8 um (present)
     - 24 um (present)
     - -97
   * - 16 um
     - 24 um
     - -84
   * - 32 um
     - 24 um
     - -67
   * - 64 um
     - 24 um
     - -45
   * - 16 um
     - 48 um
     - -61
   * - 32 um
     - 96 um
     - -28
   * - 64 um
     - 192 um
     - +3

M5 already works at gm/ID near 18, so each doubling gains only about
n UT ln 2, 25 to 35 mV. The inequality holds only with the loads eight times
wider, 256 um of PMOS gate at L = 0.25 um on each of A and B. In weak inversion
that raises no transconductance, so gm56 and K stay as they are while the
capacitance on A and B grows several times, and the regeneration time constant
C_A/(gm56(aK - 1)) with it; the drawn core would have to be redrawn around loads
larger than the rest of Gm1 and Gm2 together. Attempt 4 was therefore not built.

3 Where this stands
-------------------

Within the plan's topology (PMOS diode loads on A and B, an NMOS input pair
with its bulk on the substrate), the gap can be closed only by raising VGS1,
which costs raw offset that the residual carries, or by lowering VSG5, which
costs capacitance on the regenerating nodes. What would close it without
either is a change of topology, for example loads whose gate sits a level
shift below their drain, so that A rises by that shift; that needs the review
that the plan asks of any change to a block's topology, and it is not started.
Since the restorer was made faster, the decide testbench at ss, 1.08 V,
105 C decides all 32 of its decisions correctly, the 16 of 1 mV at 1.099 to
1.102 mV (crossing runs on commit eb80883, extracted core); before that, two
+1.1 mV decisions at code 63 came out 0 there. The supply-step row is met at
every corner on the schematic, with no margin at slow_cold (1.9977 mV against
2 mV). The miss is margin lost at the crossings, not a row failed in CI.

4 With the cross-coupled loads
------------------------------

The core's loads are now a diode pair M5 M6 with a cross-coupled pair M5X
M6X beside it (record "Residual offset, fast range", section 11). In
auto-zero A equals B, so the cross pair has the diodes' gate voltage and the
two share the load current, 28 uA on each side in the fast range at typical
against 30 uA in 32 um of M5 and M7 before, now in 17 um of M5 and M5X and
4 um of M7. The higher current density lowers A by 28 mV at slow_cold (0.562
against 0.590 V, operating point of the schematic in auto-zero, before the
tails were regrouped; 0.570 V after it). With Gm1's tail at six units M1's
VGS is smaller too, and ``make tables`` now shows nine misses of the
inequality for M1's VDS at 0.90 V, the worst -151 mV (ss, 1.03 V, 105 C) and
the mildest -1 mV (typical, 1.15 V), against six and -97 mV before. Loads twice as wide restore A's
level (0.591 V) but slow the regeneration so much at slow_cold that most
decisions near the trip point come after the deadline (the fast-range mean of
a planted-offset search moved from +0.14 to +3.30 mV, attempt 24w of that
record), so they were not taken. The inequality stays missed, within the same
topology limit as in section 3.
