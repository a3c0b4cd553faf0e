Supply step
===========

The specification's limit is a trip-point shift of at most 2 mV for a 50 mV
supply step with 1 ns edges through 2 ohm and 1 nH. Every figure below comes from
the supply-step testbench (trip search on dout, schematic, runs from slot 9).

1 Attempts
----------

The table below gives the shifts of the first design at slow_cold, in mV, for
each step time, sign and code, from the whole CI run of 2026-12-25 on a clean
clone of commit 1d8d1e5. In the same run the largest shift is 0.97 mV at typical
and 0.53 mV at fast_hot.

.. list-table::
   :header-rows: 1

   * - Range
     - Step
     - Code 0, up
     - Code 0, down
     - Code 63, up
     - Code 63, down
   * - fast
     - 3 ns before the strobe
     - -0.19
     - +1.50
     - -0.42
     - +3.76
   * - fast
     - at the strobe
     - -2.46
     - +2.84
     - -0.89
     - +3.09
   * - low-power
     - 3 ns before the strobe
     - -0.52
     - +0.41
     - -0.31
     - +0.19

2 Analysis
----------

The misses are all in the fast range, and the steps down are worse than the
steps up. At 1.08 V and -40 C a step down leaves 1.03 V, and the headroom
inequality on M1's drain voltage at a 0.90 V common mode has only 4 mV of margin
at 1.08 V, so the input pair leaves saturation at code 63. The shifts of about
2.5 mV for either sign at the strobe and code 0 point to a second, linear path
during regeneration, which is not found yet. The next attempt widens the input
pair's headroom (design review R3 and R10) and looks for the coupling path with
a step on each block's supply in turn.
