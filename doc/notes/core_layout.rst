Core layout
===========

The core ``haboc_core`` is drawn by ``layout/haboc_core.py`` (``make layout``)
into ``build/layout/haboc_core.gds``. Every transistor and capacitor is a kit
PCell (SG13_dev nmos, pmos, cmim), generated one at a time by the kit's KLayout
Python and placed with gdstk. The device table at the top of the script holds
the W, L, ng and unit count of every device as in ``cells/``, so a resize is an
edit of that table.

The two halves of the comparator are drawn as mirror images about a vertical
axis. A device of one half faces its partner of the other half at the mirrored
position, with the nets A, SA, A1, E, P and the gate of M1 (G1) exchanged for
B, SB, B1, F, Q and the tap. Devices shared by both halves (the tails, EQ) are
split into two units placed as a mirrored pair.

.. image:: ../plots/layout_core.png

1 Floorplan
-----------

The core is 112.16 um wide and 94.61 um high (10611 um2). The rows are listed
below from the bottom up. Each row is given from its outer edge to the axis,
and the right half holds the partners in the same order.

=================  ==============================================================
Row                Left half, outer edge to axis
=================  ==============================================================
N1 (NMOS)          MSA, MT1, MT2, M3 M4 M4 M3, M2, in a p+ tie ring
N1 channel         12 Metal2 tracks
N2 (NMOS)          S2, S1, S7, S9, S5, M9A M9B M9B M9A, EQ, M1, in a p+ tie ring
N2 channel         20 Metal2 tracks
P channel          13 Metal2 tracks
P row (PMOS)       S2, S1, M5, M7, S5, EQ, in an n+ tie ring and one n-well,
                   gates facing down
Capacitor channel  5 Metal2 tracks
Capacitors         C1 and C2 units in a 2 x 2 array on the axis, Ctap left of it
=================  ==============================================================

The half-size dummies of S1 (D1N and D1P) take the place of S1's partners in
the right half. S2 has no partner.

2 Routing
---------

Every device terminal is brought by a vertical Metal3 drop to a track of its
row's channel. A track is a slot that carries one net left of the axis and the
mirror net right of it, so a drop and its mirror image always land on the same
track. A pair whose nets each stay on their own side of the axis in a channel
(P and Q in the N2 channel, for example) takes one slot there, and each track
ends at its innermost drop. Where a net of a pair also lands on the far side,
the pair takes two adjacent slots that swap at the axis. The net of the lower
slot crosses on Metal3 at x = 0 and the other net on Metal4 within 1.2 um of
the axis, and the order of the two slots alternates from one channel to the
next, so each net of a pair takes the Metal3 crossing in about half of the
channels.

E, F, P and Q float from the opening of EQ and of S9 S10 until the strobe, so
no line that moves in that window may run beside them. The tracks of each
channel are therefore placed in groups, listed below from the row side of the
channel outward.

=======  ============================  =========================================
Group    Nets                          Reason
=======  ============================  =========================================
Storage  E, F, P, Q                    next to the row's tie ring, short drops
Shield   vss (vdda in the P channel)   screens the storage tracks
Gates    S1, S1B, S2, S2B              two tracks or more from any storage track
Others   A, B, SA, SB, A1, B1, bias,   driven nodes, supplies and clocks
         clocks, tails
Inputs   vin, G1, tap                  far side, away from the switch gates
=======  ============================  =========================================

The inputs are kept apart from the switch gates as well, because an edge of S1
or S2 on the tap or on G1 is an input offset of its own. A net that has tracks
in several channels is joined by a Metal4 jumper at one edge of the core, and
its partner by the mirrored jumper at the other edge. Nets that map to
themselves (supplies, bias, clocks) run across the axis and are jumpered at
both edges. E and P are the exception. Each rises on Metal4 at its own
innermost drop in its lowest channel (x = -7.06 um for E, -26.73 um for P, and
the mirror positions for F and Q), so their tracks stay short and never reach
S1, S2 and the S1 dummies at the row ends. Where such a jumper meets a drop of
its own net, the two share one via.

The capacitor plates reach the capacitor channel through Metal5 tabs (bottom
plate) and TopMetal1 tabs (top plate), each ending on a via stack. The tabs of
the lower units go straight down, and those of the upper units run down the
outer edges of the array. A TopMetal1 strip tied to vss stands beside each
outer edge, so that Ctap couples to neither storage plate. The top plate of
Ctap runs on its TopMetal1 tab past the capacitor channel and the P row down
to the tap track of the P channel, so the capacitor channel carries only vss
and the storage nets. Every port is labelled on the outer end of its lowest
track, and the port ``xb``, which has no device in the core, is a labelled
Metal2 stub on the axis.

3 Matching
----------

The matched groups are placed as listed below. The ends of every array carry
dummy gates, poly stripes of the array's L beside the outer diffusions. A
tied-off dummy transistor is not used because the kit's KLayout LVS would count
it as a device that the schematic lacks.

============  ===========================================  ==========================
Devices       Placement                                    Centroid
============  ===========================================  ==========================
M1 M2         2 x 2 array, M1 M2 over M2 M1 (rows N2, N1)  common, on the axis
M3 M4         M3 M4 M4 M3 left, M4 M3 M3 M4 right (N1)     common, on the axis
M9A M9B       M9A M9B M9B M9A left, mirrored right (N2)    common, on the axis
C1 C2         2 x 2 array, C1A C2A over C2B C1B            common, on the axis
EQ            one unit each side of the axis (N2, P)       split evenly
MT1 MT2       one unit each side of the axis (N1)          on the axis
============  ===========================================  ==========================

In every group the mirror image of an A unit is a B unit, so the wiring of the
two halves is the same and each half also keeps its own centroid on the axis.
The storage capacitors are split into units of 12.94 um by 12.94 um (0.25 pF)
for the array. The schematic carries the units as XC1A and XC1B (E to P) and
XC2A and XC2B (F to Q), because the kit's KLayout LVS combines parallel MIM
units only into a device of the unit's size.

4 Checks
--------

The checks of the drawn core are listed below, with the figures of one run on
2026-12-25 of the present device table against a schematic that carries the
capacitor units of section 3.

=======================  ===========================================  ======================================  ========
Check                    Command                                      Result                                  Time
=======================  ===========================================  ======================================  ========
Kit DRC                  ``signoff run signoff/core.toml``, drc       no violation (density and antennas      8 s
                                                                      not run by signoff on this cell)
LVS, Magic and netgen    ``signoff run signoff/core.toml``, lvs       58 devices and 25 ports match           3 s
Kit LVS, KLayout deep    ``make layout-lvs``                          netlists match                          8 s
LU.b and wide metal      ``make layout-rules``                        0 violations                            0.3 s
Planted fault            ``caps_swapped`` in ``signoff/core.toml``    caught by ``lvs:haboc_core``            3 s
=======================  ===========================================  ======================================  ========

The kit's LVS reader takes MOS and MIM devices as M and C elements and reads an
inline ``$`` comment as nets, so ``layout/lvs_netlist.py`` rewrites the cells
into ``build/layout/lvs/haboc_core.spice`` before the run. The kit's
``run_lvs.py`` exits with 0 on a mismatch, so the target reads its log for the
match. ``make layout-lvs LAYOUT_SCHEMATIC=FILE`` compares the layout with
another schematic of the core.

``layout/rules.py`` measures two rules of the kit with its own code. Every N+
diffusion outside the n-well must lie within 20 um of a contacted p+ tie
outside the n-well (LU.b). Beside a line wider than the limit, the space over a
parallel run above the limit must be at least the value below.

==================  ===========  ==========  =======
Layers              Wider than   Run above   Space
==================  ===========  ==========  =======
Metal1              0.30 um      1 um        0.22 um
Metal2 to Metal5    0.39 um      1 um        0.24 um
Metal1 to Metal5    10 um        10 um       0.60 um
TopMetal2           5 um         50 um       5.00 um
==================  ===========  ==========  =======

The script measures Manhattan edges only and refuses a layout with any other
edge on a measured layer.

5 Extracted figures
-------------------

Magic extracts 557.6 fF of wiring capacitance from the core in the run of
section 4 (632.3 fF in the previous revision, whose storage tracks ran to the
edge jumpers). The mirrored halves carry equal wiring, apart from the crossings
at the axis and the parts that have no partner: S2 and S1 on G1, and the
half-size dummies and Ctap on the tap. The tap therefore carries more wiring
than G1.

The wiring capacitance of each matched net is given below, summed over every
extracted capacitor of the net, for the previous revision and for the present
routing.

=========  =================  =================  =================
Pair       Previous revision  Present routing    Difference
=========  =================  =================  =================
A / B      58.52 / 58.60 fF   58.80 / 58.68 fF   +0.12 fF (0.2 %)
E / F      72.89 / 72.58 fF   49.41 / 49.49 fF   -0.08 fF (0.2 %)
P / Q      44.91 / 44.74 fF   29.00 / 28.96 fF   +0.04 fF (0.1 %)
SA / SB    19.02 / 18.94 fF   15.46 / 15.33 fF   +0.13 fF (0.9 %)
A1 / B1    37.87 / 37.86 fF   32.34 / 32.26 fF   +0.08 fF (0.2 %)
G1 / tap   70.56 / 77.45 fF   56.33 / 63.87 fF   -7.54 fF (11.8 %)
=========  =================  =================  =================

The couplings of the storage nets to the lines that move while they float are
listed below, in fF, each the sum over all extracted capacitors between the
two nets. Every coupling of E, F, P and Q to S1, S1B, S2, S2B, vin, G1 and the
tap must stay at or below 0.2 fF.

=====  ===============  ==============  ==============  ==============
Net    S1, previous     S1, present     G1, present     tap, present
=====  ===============  ==============  ==============  ==============
E      2.39             0.04            0.19            0.12
F      2.23             0.03            0.13            0.16
P      6.19             0.03            0.06            0.12
Q      6.26             0.03            0.03            0.07
=====  ===============  ==============  ==============  ==============

In the previous revision the P track in the N2 channel ran beside the S1 track
for the whole width of the core, and the E track in the P channel ran two
slots from it, with the empty part of the F slot between them. In the present routing S1B, S2, S2B and vin each couple at most
0.04 fF to any storage net.

The clocks that switch while the storage nets are still driven, or at the
strobe, keep the couplings below. Each is equal on both sides of the axis
within 0.03 fF.

=====  =========  =========  =========  =========
Net    azs        eqs        eqsb       x
=====  =========  =========  =========  =========
E, F   0.67 fF    0.93 fF    0.49 fF    0.06 fF
P, Q   0.93 fF    0.00 fF    0.00 fF    0.98 fF
=====  =========  =========  =========  =========

The channel was simulated with the extracted core at slow_cold. The
commands were ``signoff sim signoff/haboc.toml offset --corner slow_cold
--samples 2 -j 2`` and ``signoff sim signoff/haboc.toml delay --corner
slow_cold``, with ``--schematic`` for the schematic figures. The runs are
named by their output folders below ``build/layout3``. The results are given
below.

====================================  ==========  ==========  =================  ==========
Figure                                Sample 1    Sample 2    Core               Run
====================================  ==========  ==========  =================  ==========
Residual offset, fast range           above 10    8.40 mV     extracted,         previous
                                      mV                      previous revision
Residual offset, fast range           1.54 mV     5.85 mV     extracted          offset_b
Residual offset, low-power range      -0.81 mV    0.11 mV     extracted          offset_b
Residual offset, fast range           0.17 mV     -0.09 mV    schematic          offset_sch
Residual offset, low-power range      -0.60 mV    -0.74 mV    schematic          offset_sch
====================================  ==========  ==========  =================  ==========

The raw offset of sample 2 moved from -0.83 mV in the previous revision to
4.88 mV now, although the devices are the same. A sample number therefore does
not select the same mismatch in two extractions of different layouts, most
likely because every extracted unit takes a draw of its own in the order in
which Magic numbers the devices. The offsets above show the size of the
residual and not the change of one sample.

The common-mode step that caused the offset is measured directly with the same
offset deck at vos = 0 (sample 2, fast range), as the mean of the two nodes at
the end of slot 11 (18.6 ns) and after slot 12 has begun (20.5 ns).

=================  =================  ===============  =========
Mean of            Previous revision  Present routing  Schematic
=================  =================  ===============  =========
E and F, step      -42.0 mV           -10.5 mV         -3.5 mV
P and Q, step      -50.9 mV           -10.1 mV         -0.8 mV
A and B, end of    0.835 V            0.638 V          0.603 V
slot 12
=================  =================  ===============  =========

The part of the step left in the extracted core comes mostly from the clock
couplings above and from the drawn junctions of the switches, which the
schematic does not carry.

The strobe delays of the delay testbench at slow_cold are given below, in the
order in which the testbench reports its two decisions.

=====================================  ==========  ==========  ==========
Core                                   First       Second      Run
=====================================  ==========  ==========  ==========
Extracted, previous revision           11.37 ns    9.35 ns     previous
Extracted, present routing             9.40 ns     9.60 ns     delay_b
Schematic                              8.43 ns     8.88 ns     delay_sch
=====================================  ==========  ==========  ==========

The storage loop of the core alone (``benches/core_loop.sp``, the method of the
channel's loop testbench with the bias cell replaced by a unit diode fed by a
current source, and without the restorer) gives the phase margins below. They
come from the extracted netlist of the run of section 4.

==========  ===============  ==================  ==========================
Corner      Fast range       Low-power range     Crossing, fast / low-power
==========  ===============  ==================  ==========================
typical     120.9 deg        117.4 deg           94.1 MHz / 27.7 MHz
slow_cold   115.0 deg        112.9 deg           39.3 MHz / 15.3 MHz
fast_hot    110.7 deg        103.1 deg           169.7 MHz / 55.7 MHz
==========  ===============  ==================  ==========================

The same testbench on the schematic with the capacitor units, at typical
(``signoff sim signoff/core.toml core_loop --corner typical --schematic``),
gives 129.3 deg in the fast range and 127.7 deg in the low-power range, with
the fast-range crossing at 108.7 MHz and the low-power one at 37.3 MHz.
