Supply step and the decision time
=================================

A 50 mV step down 3 ns before the strobe moved the trip point at code 63 by
several millivolts at slow_cold in the fast range, always upwards, while A - B
at the strobe changed by only 0.02 mV (supply-step deck run by hand with
nominal models, schematic). With vin 2 mV above the threshold, dout rose 10.40
ns after the strobe without the step and only after the end of slot 14 with
it.

Cause: the decision time at slow_cold is mostly the restorer's. Its detector
PMOS has the supply less the low side of the regenerated pair as its drive. At
code 63, M1 is in triode after regeneration and the low side sits 34 to 65 mV
above the Gm1 tail node, which follows vin and not the supply. A step down
therefore takes about 11 mV of the detector's drive, and a decision near the
trip point arrives after the deadline, which reads as 0. In compare E and F
float and follow the supply by 79 %, so A and B also fall by 1.4 times the
step.

Fix: a larger VGS of M1 M2 lowers the tail node and cut the shift from 3.76
to 2.56 mV, but doubles the raw offset (see the note on the residual and the
raw offset), so it was not kept. The restorer's detectors were made faster
instead (note on restorer speed), which shortens the part of the decision time
that the step moves: the largest shift at slow_cold fell to 1.9987 mV (fast
range, code 0, a step up at the strobe), and the steps down at code 63 to less
than 0.5 mV (run ``ss_n_sc``, schematic). The detector's drive still depends
on the supply less the low side of the pair.
