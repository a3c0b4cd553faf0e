Input-pair headroom at 0.90 V
=============================

With M1 M2 at 8 um and L = 0.5 um, the drain voltage of M1 at a 0.90 V common
mode, VDD - VSG5 - 0.90 V + VGS1, missed its bound of 4 UT at 1.08 V and 105 C
(ss and ff) by about 45 mV, and by about 95 mV 50 mV below that supply; at
slow_cold it held by 4 mV at 1.08 V and missed at 1.03 V (headroom table from
the gm/ID tables). The supply-step testbench missed where this margin is
smallest (fast range, code 63, step down, slow_cold).

Cause: at L = 0.5 um the reverse short-channel effect gives the NMOS its lowest
threshold, so VGS1 is low, while A sits one PMOS VSG below the supply.

Fix tried: M1 M2 at 6 um and L = 0.13 um, where the threshold is highest,
raise VGS1 by about 0.12 V at slow_cold and 0.10 V hot, and every headroom
inequality then holds at the supply and 50 mV below it, with the Gm1 tail at a
0.65 V common mode as the closest (9 mV of margin at slow_cold). The worst
supply-step shift at code 63 and slow_cold fell from 3.76 to 2.56 mV. The trip
points at typical moved by about -1 mV (-1.76 and -1.99 mV against -0.98 and
-0.75 mV on seeds 1 and 2), which the residual-offset limit cannot afford, so
the change was taken back and these inequalities are still missed. Why the
shorter pair moves the typical trip points is not yet known. An ideal 200 fF on
M1's gate of the present pair (diagnostic only) moved them by only about
+0.1 mV, so the coupling of A's common mode onto M1's gate is small there. It
has not been tried on the shorter pair.
