Residual offset, fast range
===========================

The specification's limit is abs(mean) + 3 sigma of at most 2 mV over 40 mismatch
samples at typical and at slow_cold. Every figure below comes from the offset
testbench (trip search on dout, schematic, phases through haboc_drivers) at
typical, except where a row names slow_cold.

1 Analysis
----------

In the fast range about a quarter of the raw offset survives auto-zero, while in
the low-power range, whose slots are ten times longer, the residual stays within
the limit. A trace of one sample (A - B and E - F from slot 9 to slot 13) showed
E - F still settling at the end of slot 11 with a time constant near 4 ns, and
A - B moving by 3 mV between the end of slot 11 and the strobe at zero input.
The stored zero-input state is therefore not settled within the 6.25 ns of
slot 11. The slot-11 loop is close to the bound R_EQ (C + Cg)(K - 1) below
C_A/gm56, with K near 4.5, and the ratio (gm34 + gm78)/gm12 is near 4.5 where
the plan asks for about 1.

2 Attempts
----------

The table below lists each attempt with the change and the figures it gave.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Samples
     - Mean, mV
     - Sigma, mV
     - abs(mean) + 3 sigma, mV
   * - 1
     - First cut: diode load to injection width 1:4, EQ of 8 um NMOS at
       L = 0.5 um and 8 um PMOS
     - 39
     - -0.51
     - 1.91
     - 6.24
   * - 2
     - EQ twice as wide, for a lower R_EQ in slot 11
     - 7 of 8
     - -0.92
     - 1.31
     - 4.86; the eighth sample lay beyond the +-4 mV search window
   * - 3
     - EQ as in attempt 1; diode load to injection width 1:3, which raises gm56
       by a quarter and lowers K
     - 8
     - -0.68
     - 1.61
     - 5.51

   * - 4
     - As attempt 3, with each follower's sink at four units (20 uA) instead of
       two, so that the storage plates follow A1 and B1 faster in slot 11
     - 40
     - -0.52
     - 0.85
     - 3.07
   * - 4, slow_cold
     - the same design at slow_cold
     - 40
     - +0.62
     - 1.79
     - 5.99; one sample gave +9.07 mV

Attempt 2 also moved the low-power mean from -0.76 mV to about -1.4 mV, so it was
taken back. Attempt 4 is the design now. Attempts 1 to 3 and the first figures of
attempt 4 came from development runs of the offset testbench on fewer samples.
The attempt-4 rows give the 40 samples of the first complete sign-off run
(schematic); the CI run of 2026-12-25 on commit 1d8d1e5 gave the same figures.
In that run the slot-11 drift of A - B had a sigma of 0.69 mV at
typical and 2.23 mV at slow_cold, where it reached 4.2 mV in single samples.

3 Next steps
------------

At slow_cold the A - B drift in slot 11 reaches 4.2 mV in single samples, so slot
11 is close to latching there, as the bound R_EQ (C + Cg)(K - 1) below C_A/gm56
warns. The next attempt lowers K at slow_cold and the capacitance on A and B (M3,
M4 and the injection devices are 24 um wide), and raises gm12 towards
gm34 + gm78 within the input-pair headroom at a 0.90 V common mode.
