Slot 11 and the fast range's residual
=====================================

In the fast range part of the residual offset does not follow the stored
offset: the mismatch of the followers (M9, MS) and of S9 S10 reaches it while
their raw offset is near zero (offset budget, sections 3 and 4).

Cause: S7 S8 open and S9 S10 close at the start of slot 11, and the plates P
and Q swing by about twice the stored state. C1 C2 charge through the
followers, S9 S10 and EQ with a time constant of 1 to 1.5 ns at typical and 3
to 4 ns at slow_cold, so P - Q is still short of its final value when EQ opens
after 6.25 ns, and the part still missing reaches E - F once E and F float.
How far P and Q get depends on each side's follower and switch, so their
mismatch enters the residual directly. At slow_cold this share alone gave
2.36 mV (abs(mean) + 3 sigma) on the core before the cross-coupled loads.

Fix: C1 C2 at 0.25 pF in place of 0.5 pF halve the time constant, and S9 S10
at twice S7's width lower the switch's share of it (record "Residual offset,
fast range", section 11). On the extracted core the wiring of E, F, P and Q
and the coupling between partner nets still slow slot 11 at slow_cold (same
record, section 12).
