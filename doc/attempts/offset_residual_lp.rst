Residual offset, low-power range
================================

The specification's limit is abs(mean) + 3 sigma of at most 2 mV over 40 mismatch
samples at typical and at slow_cold. Every figure below comes from the offset
testbench (trip search on dout, schematic, phases through haboc_drivers).

1 Attempts
----------

The table below lists each attempt with the change and the figures it gave over
40 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Corner
     - Mean, mV
     - Sigma, mV
     - abs(mean) + 3 sigma, mV
   * - 1
     - Design of the fast range's attempt 4, low-power bank at 0.75 uA a unit
       (first complete sign-off run)
     - typical
     - -0.66
     - 0.32
     - 1.63
   * - 1
     - the same
     - slow_cold
     - -0.17
     - 0.69
     - 2.23
   * - 2
     - Low-power bank at 0.6 uA a unit, which brings the low-power supply current
       within its limit (offset testbench alone; the CI run of 2026-12-25 on commit 1d8d1e5 gave the
       same slow_cold figures)
     - slow_cold
     - -0.21
     - 0.73
     - 2.41
   * - 2
     - the same, in the CI run of 2026-12-25 on commit 1d8d1e5
     - typical
     - -0.70
     - 0.35
     - 1.74

Attempt 2 was made for the supply current, and it cost 0.18 mV here. At slow_cold
the slot-11 drift of A - B had a sigma of 1.04 mV (attempt 1) and 1.05 mV
(attempt 2) in the low-power range, against 0.16 mV at typical, so the stored state moves during slot 11 there
as it does in the fast range. The next design changes are those of the fast
range, whose residual shares this cause.
