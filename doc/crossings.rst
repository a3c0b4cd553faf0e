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

6 1 mV decisions at every supply and temperature crossing
----------------------------------------------------------

CI runs the cases of ``decide`` at the string ends, in both ranges
(``decide_ends``: 1 mV after 250 mV of the opposite sign at codes 0 and 63,
and at code 63 with the references raised by a step in the fast range), at
the ten crossings of 1.08 and 1.32 V with -40 and 105 C for tt, ss and ff
devices with the passives of the same process (configuration
``signoff/crossing.toml``, row ``decide_crossing``). The other two crossings
of that set, ss at 1.08 V, -40 C and ff at 1.32 V, 105 C with their passives,
are the corners slow_cold and fast_hot, at which the channel's configuration
runs the full ``decide``. ``dout`` is judged 50 ps after ``valid`` rises and
50 ps before it falls, and a ``valid`` narrower than 1 ns counts as a wrong
decision.

The table below gives the figures of the whole CI run of commit eae9a2a,
with the extracted core and every other block as schematic. "dout ahead" is
the smallest time by which ``dout`` moves ahead of ``valid``'s rise over the 20
judged decisions; the latest ``valid`` is the latest rise after the start of
slot 15 in the fast range, and the narrowest ``valid`` the shortest pulse.

==================  =======  ======  ======  =====  =========  ========  =========
Crossing            Process  Supply  Temp    Wrong  dout       Latest    Narrowest
                                                    ahead, ns  valid,    valid, ns
                                                               ns
==================  =======  ======  ======  =====  =========  ========  =========
typical_cold_low    tt       1.08 V  -40 C   0      3.02       0.39      6.18
typical_cold_high   tt       1.32 V  -40 C   0      4.48       0.25      6.18
typical_hot_low     tt       1.08 V  105 C   0      0.58       2.87      3.68
typical_hot_high    tt       1.32 V  105 C   0      2.24       0.27      6.19
slow_cold_high      ss       1.32 V  -40 C   0      2.97       0.30      6.18
slow_hot_low        ss       1.08 V  105 C   0      0.74       3.77      2.87
slow_hot_high       ss       1.32 V  105 C   0      1.62       0.33      6.17
fast_cold_low       ff       1.08 V  -40 C   0      4.35       0.31      6.19
fast_cold_high      ff       1.32 V  -40 C   0      5.36       0.21      6.20
fast_hot_low        ff       1.08 V  105 C   0      0.45       1.93      4.59
==================  =======  ======  ======  =====  =========  ========  =========

Every 1 mV decision was judged between 1.097 and 1.102 mV at the pins. At
1.08 V and 105 C a 1 mV decision at code 63 comes after the start of slot 15,
and ``valid`` follows it (note "valid before the decision"). The operating
point at ff, -40 C needs the channel testbenches' shunt of 100 pA/V (note
"Operating point at ff, -40 C").
