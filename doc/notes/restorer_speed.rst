Restorer speed and late decisions
=================================

On the extracted core the residual offset came out several times the
schematic's, and always towards positive inputs. The offset testbench reads
``dout`` at the end of slot 14, before ``valid`` rises, and the latch starts at
0, so a decision towards 1 that has not reached the latch by then reads as 0.

Seen: sample 2 of the offset testbench at typical (extracted core, fast range)
was rerun at 1.1, 1.4, 1.7 and 2.0 mV with A, B, the detector nodes and ``sn``
saved. A - B regenerated towards 1 at every one of these inputs (to -392 mV at
the end of slot 14 for 1.1 mV), but ``dout`` rose only from 1.7 mV on, while the
growth of A - B after the strobe turned at 1.12 mV. At 1.4 mV, A - B passed
-80 mV 8 ns after the strobe, and ``sn`` fell 5.05 ns later. The detector node
``da`` rose at about 0.2 V/ns: the detector PMOS at L = 0.25 um gave about 1 uA
at A's level, and the 1 um by 1 um mirror transistor on ``ma`` followed B
slowly. At slow_cold (sample 2) the same path took 5.4 ns, and the trip point
lay 4 mV above the turn of the regeneration.

Cause: the restorer, not the regeneration, set the decision time near the trip
point. The plan gives the restorer and the latch 2 ns together.

Fix: the detector PMOS at the kit's shortest L (1 um by 0.13 um) for about twice
the current at the same gate load on A and B, and the 1:4 mirror at 0.5 um by
0.5 um and 2 um by 0.5 um, for less capacitance on ``ma`` and ``da``. Four
variants were tried on the same case (typical, 1.4 mV); the chosen one cut the
time from -80 mV of A - B to ``sn`` from 5.05 ns to 2.5 ns, and ``dout`` rose
2.6 ns earlier. Variants with four times the detector current were no faster
by more than 0.3 ns and added 3 uA in the low-power range, where the supply
current limit is 20 uA.

Effect, each from one ``signoff sim`` run:

- delay at 10 mV, slow_cold, extracted core: 7.63 ns, against 9.60 ns before
  (run ``delay_f_sc``);
- supply current at typical, schematic: 124.17 uA in the fast range and
  19.19 uA in the low-power range, against 121.7 and 18.83 uA (run
  ``current_f``);
- offset testbench, slow_cold, samples 1 and 2, extracted core, fast range:
  -0.004 and +2.99 mV, against +1.54 and +5.85 mV (runs ``offset_ext_sc`` and
  ``offset_g_sc``). Sample 2 still trips 1.2 mV above the turn of its
  regeneration, which the restorer's 4.8 ns at slow_cold leaves.
