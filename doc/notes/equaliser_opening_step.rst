Equaliser opening step
======================

EQ at twice the width (16 um for each half) settled slot 11 at slow_cold: A - B
moved by 0.45 mV over the second half of slot 11 against 6.6 mV before. With
eqs and eqsb also brought to the same edge time, the trip points of two
mismatch seeds moved from 0.86 and 1.15 mV to 1.43 and 3.79 mV (offset deck,
fast range, schematic).

Cause: the wider gate's channel charge steps E - F by more when it opens, and
S9 S10 keep the positive loop closed for another 300 to 450 ps, so the step
grows before E and F are frozen. A slower EQ edge (a 1.5 ns ideal ramp, used
for diagnosis only) left trip points of -0.6, 0.4, 1.8 and 0.6 mV, so the
opening step is not the only error.

Fix: EQ's NMOS half keeps its width. The change was taken back.
