Slot-12 state of the model
==========================

The first .noise and AC runs of the model testbench held E, F, P and Q at
their auto-zero levels through 10 Gohm. They gave a preamplifier gain A1 of
0.98 at typical (extracted core), where the offset testbench reads about 1.68
from the transient, and a noise estimate near 480 uV.

Cause: the holds. The gate leakage of M3 and M7 moved E by 9 mV
through 10 Gohm, and by 0.5 mV through 100 Mohm. The auto-zero levels are not
those of the strobe either, because E and F step down by about 13 mV in common
mode when S1 opens (design review, finding L1). M7 and M8 then push A and B up
from 0.77 to 0.82 V and M5 and M6 carry less current. At typical K is 9.96 at
the strobe (extracted core, model testbench) against 5.01 in auto-zero
(schematic, operating-point testbench).

Fix: the testbench takes the levels of E, F, P and Q at the strobe from its
zero-input run of the same corner and range, and holds them through 10 Mohm,
which loads E by 1 % at the lowest frequency used. Every transconductance, a,
A1 and the noise of the model come from that state. A1 is then 1.57 at typical
(run ``model_typical`` of the model records, read at 25.6 MHz).
