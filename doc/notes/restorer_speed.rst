Restorer speed and late decisions
=================================

On the extracted core the residual offset came out several times the
schematic's, and always towards positive inputs. The offset testbench reads
``dout`` at the end of slot 14, before ``valid`` rises, and the latch starts at
0, so a decision towards 1 that has not reached the latch by then reads as 0.

Seen: sample 2 of the offset testbench at typical (extracted core, fast range,
restorer of commit b21ce2b) was rerun by hand at 1.1, 1.4, 1.7 and 2.0 mV with
A, B, the detector nodes and ``sn`` saved. A - B regenerated towards 1 at every
one of these inputs (to -392 mV at the end of slot 14 for 1.1 mV), but ``dout``
rose only from 1.7 mV on, while the growth of A - B after the strobe turned at
1.12 mV. At 1.4 mV, A - B passed -80 mV 8 ns after the strobe, and ``sn`` fell
5.05 ns later. The detector node ``da`` rose at about 0.2 V/ns: the detector
PMOS at L = 0.25 um gave little current at A's level, and the 1 um by 1 um
mirror transistor on ``ma`` and the 4 um by 1 um one on ``da`` loaded both
nodes.

Cause: the restorer, not the regeneration, set the decision time near the trip
point. The plan gives the restorer and the latch 2 ns together.

Fix: the detector PMOS at the kit's shortest L (1 um by 0.13 um), and the 1:4
mirror at 0.25 um by 0.5 um and 1 um by 0.5 um, for less capacitance on ``ma``
and ``da``. The variants below were rerun by hand on two cases of the extracted
core: sample 2 at typical with 1.4 mV, and sample 2 at slow_cold with 2.5 mV.
Each figure is the time from -80 mV of A - B to ``sn`` falling.

======================================  =========  ==========  ==============
Detector PMOS, mirror                   typical    slow_cold   low-power
                                                               current added
======================================  =========  ==========  ==============
1 um x 0.25 um, 1 / 4 um x 1 um (old)   5.05 ns    not run     0
1 um x 0.13 um, 0.5 / 2 um x 0.5 um     2.50 ns    5.30 ns     +0.4 uA
1 um x 0.13 um, 0.25 / 1 um x 0.5 um    1.80 ns    3.85 ns     +0.4 uA
2 um x 0.13 um, 0.5 / 2 um x 0.5 um     1.80 ns    3.20 ns     +1.6 uA
1 um x 0.13 um, 0.15 / 0.6 um x 0.5 um  not run    3.25 ns     not run
======================================  =========  ==========  ==============

The added current is the change of the analog supply current of the offset
deck in the low-power range at typical against the old restorer. The 2 um
detector would put the low-power supply current above its 20 uA limit, and the
narrowest mirror was not taken because the mismatch of a 0.15 um device moves
the detector's threshold, which must stay clear of the stored offset at the
strobe. The third row is the design.

Effect, each from one run named in brackets:

- delay at 10 mV, slow_cold, extracted core: 6.40 ns, against 9.60 ns before
  (whole CI runs of commits f3b35ef and c0db241, and of commit 92ae293 before);
- supply current at typical (schematic blocks, extracted core): 123.87 uA in
  the fast range and 19.15 uA in the low-power range, against 121.7 and
  18.83 uA (the same two CI runs);
- offset testbench, slow_cold, samples 1 and 2, extracted core, fast range:
  -0.45 and +2.19 mV, against +1.54 and +5.85 mV (``signoff sim`` runs
  ``offset_n_sc`` and ``offset_ext_sc``). Sample 2 still trips 0.4 mV above the
  turn of its regeneration.
