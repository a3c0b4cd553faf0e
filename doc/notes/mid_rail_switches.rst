Mid-rail switches at slow_cold
==============================

With S5, S6 and EQ as minimum-length transmission gates, E and F did not
follow A and B within auto-zero at slow_cold: E - F stayed at 12 mV with EQ
closed, and A - B drifted from -8 mV to -70 mV in slot 11 (development bench,
schematic, code 63).

Cause: E and F sit near 0.55 V at 1.08 V, where the NMOS and PMOS halves are
both within a few tens of millivolts of threshold.

Fix: the NMOS halves of S5, S6 and EQ use L = 0.5 um for their lower threshold,
and EQ is wide. The core then decides 1 mV correctly at both ends of the
common-mode range at slow_cold.
