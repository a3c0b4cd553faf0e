Loop gain and the decision window
=================================

Two trials lowered K = (gm34 + gm78)/gm56 by moving width from M7 M8 to M5 M6,
with the total PMOS width on A kept. With M5 M6 and M7 M8 all at 16 um (K of
1.88 at slow_cold from the operating-point testbench) the restorer had not
fired 12.5 ns after the strobe at 10 mV. With M5 M6 at 10 um and M7 M8 at
22 um (K of 3.71), the trip points of four mismatch seeds at slow_cold were
1.8, 4.5, 4.6 and beyond 5 mV, against 1.4, 1.2, -0.8 and 1.5 mV for the same
core with K of 4.86 (offset deck, fast range, schematic, input pair at
L = 0.13 um and the 12 um PMOS half of EQ in both).

Cause: the follower and the storage capacitors pass only a share a of about
0.5 to 0.7 of A - B to E - F, so aK - 1 falls fast with K, and the regeneration
time constant C_A/(gm56 (aK - 1)) grows with it. Near the trip point the
decision then does not fire before the end of slot 14, which reads as 0 and
pushes the trip point up.

Fix: K stays near 4.8 at slow_cold. A lower K needs less capacitance on A and
B or a larger a first.
