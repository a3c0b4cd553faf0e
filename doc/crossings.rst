Corner crossings
================

Each block's shortest testbench was run once outside CI at the crossings that
the supply, temperature and passive ranges allow beside the three corners of
the limits file (``make crossings``, configuration ``benches/crossings.toml``).
The runs below were made on 2026-12-25 on commit 0e24860, with the extracted
core and every other block as schematic. decide is the core's case at a 0.90 V
common mode with 1.08 V at 105 C.

1 Crossings
-----------

The crossings are listed in the table below.

=================  =======  ======  ======  ========
Name               Process  Supply  Temp    Passives
=================  =======  ======  ======  ========
slow_hot_low       ss       1.08 V  105 C   wcs
fast_hot_low       ff       1.08 V  105 C   bcs
slow_cold_bcs      ss       1.08 V  -40 C   bcs
fast_hot_wcs       ff       1.32 V  105 C   wcs
slow_cold_high     ss       1.32 V  -40 C   wcs
=================  =======  ======  ======  ========

The crossing slow_cold_high was added after the runs of sections 2 to 4 and has
figures only in section 5.

2 Results
---------

The figures of each testbench at each crossing are given below. A row of the
limits file is named where the figure has one.

==============================  ============  ============  =============  ============
Figure                          slow_hot_low  fast_hot_low  slow_cold_bcs  fast_hot_wcs
==============================  ============  ============  =============  ============
bias_start (ratio)              0.9999-1.0    1.0           0.9999-1.0001  0.9999
bias_start_current, uA          0.533         0.699         0.399          0.586
tap_settling, kohm              3.24          2.28          3.88           2.27
eq_to_cross_gap, ps             536           385           455            294
driver_timing, gaps             0             0             0              0
storage_loop_pm, deg            120.4         105.8         109.8          104.2
delay_10mv, ns                  9.46          8.47          8.41           no figure
decide_1mv, wrong decisions     2 of 32       no figure     0 of 32        0 of 32
==============================  ============  ============  =============  ============

3 Failures
----------

The first run of the startup testbench at slow_cold_bcs gave no figure,
because the live operating point did not converge from typical nodeset
values. The nodeset was moved between typical and slow_cold, the case passes
now, and it is kept as the row bias_start_crossing of ``signoff/crossing.toml``,
which CI runs.

At slow_hot_low the two +1.1 mV decisions at code 63 (one with the references
raised by a step) came out 0. This is the case of design review R10: M1 and M2
leave saturation at a 0.90 V common mode with 1.08 V at 105 C, as the headroom
inequalities of ``make tables`` show. It is not mended and stands in the
pending list.

At fast_hot_low the decide run, and at fast_hot_wcs the delay run, stopped
with a time step too small at the analog supply node, so they gave no figure.
These are listed as well.

4 Runs with the faster restorer
-------------------------------

The decide and delay testbenches were run again at the four crossings on
2026-12-26, on commit eb80883, whose restorer detectors are faster (note on
restorer speed), with the extracted core and every other block as schematic
(``signoff sim benches/crossings.toml decide delay``, all four crossings).

==============================  ============  ============  =============  ============
Figure                          slow_hot_low  fast_hot_low  slow_cold_bcs  fast_hot_wcs
==============================  ============  ============  =============  ============
delay_10mv, ns                  6.43          5.38          5.60           5.56
decide_1mv, wrong decisions     0 of 32       0 of 32       0 of 32        0 of 32
1 mV decisions judged           16, 1.099 to  16, 1.098 to  16, 1.082 to   16, 1.098 to
                                1.102 mV      1.103 mV      1.113 mV       1.103 mV
==============================  ============  ============  =============  ============

Both failures of section 3 are gone. At slow_hot_low the two +1.1 mV decisions
at code 63 are now correct: they had come too late for the latch, as the
offset and supply-step records found for decisions near the trip point, and the
faster detector brings them in time. The input pair at a 0.90 V common mode
with 1.08 V at 105 C still misses the headroom inequalities of ``make tables``,
which stay pending. The runs at fast_hot_low (decide) and fast_hot_wcs (delay)
now finish; what had stopped them was not traced, and the restorer is the only
block that changed.

5 Supply network and slow_cold_high
-----------------------------------

``decide`` at slow_cold_high stopped at 507.7 ns with a time step too small at
vdda while its deck fed the supplies through 0.5 ohm from an ideal source with
no capacitance on the node (run ``decide_base_ext``). The channel now carries
its own decoupling (note on the stiff supply node). With every channel testbench
feeding it through 2 ohm and 1 nH, the testbench ran to its end (run
``decide_x3_ext``). With 0.5 ohm from the chip's grid onto the channel's
decoupling it ran to its end again on the changed core (run ``dec_x_net``).
The final network adds the chip's 100 pF at each pin, with which this crossing
was not run again. Both runs used the extracted core and every other block as
schematic (``signoff sim benches/crossings.toml decide --corner
slow_cold_high``). Their figures are given in the table below.

==============================  ===================  ===================
Figure                          ``decide_x3_ext``    ``dec_x_net``
==============================  ===================  ===================
decide_1mv, wrong decisions     0 of 32              0 of 32
1 mV decisions judged           16, 1.098 to         16, 1.097 to
                                1.101 mV             1.102 mV
CPU time, minutes               15.6                 not measured
==============================  ===================  ===================

The crossings of sections 2 to 4 were not run again with the new supply network.
