Core layout
===========

The core ``haboc_core`` is drawn by ``layout/haboc_core.py`` (``make layout``)
into ``build/layout/haboc_core.gds``. Every transistor and capacitor is a kit
PCell (SG13_dev nmos, pmos, cmim), generated one at a time by the kit's KLayout
Python and placed with gdstk. The device table at the top of the script holds
the W, L, ng and unit count of every device as in ``cells/``, so a resize is an
edit of that table. A device whose fingers do not split evenly gives the finger
count of each unit instead. The tails MT1 and MT2 have six and seven fingers of
4 um at L = 1 um, M3 M4 have four fingers of 6 um at L = 0.35 um, and M7 M8 one
finger of 4 um at L = 0.25 um.

The two halves of the comparator are drawn as mirror images about a vertical
axis. A device of one half faces its partner of the other half at the mirrored
position, with the nets A, SA, A1, E, P and the gate of M1 (G1) exchanged for
B, SB, B1, F, Q and the tap. Devices shared by both halves (the tails and EQ)
are split into two units placed as a mirrored pair.

.. image:: ../plots/layout_core.png

1 Floorplan
-----------

The core is 128.75 um wide and 113.71 um high (14640 um2). The rows are listed
below from the bottom up. Each row is given from its outer edge to the axis,
and the right half holds the partners in the same order.

=================  ==============================================================
Row                Left half, outer edge to axis
=================  ==============================================================
N1 (NMOS)          MSA, MT1, MT2, M3 M4 M4 M3, M2, in a p+ tie ring
N1 channel         13 Metal2 tracks in 19 places, storage nets on the N2 side
N2 (NMOS)          S2, S1, S7, S9, S5, M9A M9B M9B M9A, EQ, M1, in a p+ tie ring
N2 channel         20 Metal2 tracks in 26 places
P channel          12 Metal2 tracks in 17 places
P row (PMOS)       S2, S1, S5, M7, M6X M5X M6 M5, EQ, in an n+ tie ring and one
                   n-well, gates facing down
Capacitor channel  5 Metal2 tracks in 14 places
Capacitors         C1 and C2 units in a 2 x 2 array on the axis, CP left of it
                   and CQ right of it, Ctap at the left edge
=================  ==============================================================

The half-size dummies of S1 (D1N and D1P) take the place of S1's partners in
the right half. S2 has no partner. MT2 has seven fingers, so its left unit
holds four and its right unit three, and the tail is the one place in the rows
where the halves are not mirror images. The followers' drains and every load
source are on vdda, so the P channel lies directly above the N2 channel and no
bias row stands between them. The width is set by the capacitor row, where Ctap
(31.6 um) stands left of the plate holds. The edge jumpers are placed at
least 0.55 um outside the tab of the tap (section 2), because that tab is set
by the capacitor row and not by the rows of transistors. The places left
empty in the channels and the gaps of the capacitor array keep the partner
nets apart (section 3).

2 Routing
---------

Every device terminal is brought by a vertical Metal3 drop to a track of a
channel next to its row. A track is a slot that carries one net left of the
axis and the mirror net right of it, so a drop and its mirror image always land
on the same track. A pair whose nets each stay on their own side of the axis in
a channel takes one slot there, and each track ends at its innermost drop.
Where a net of a pair also lands on the far side, the pair takes two slots
that swap at the axis, with the places of section 3 between them. The net of
the lower slot crosses on Metal3 at x = 0 and the other net on Metal4 within
1.2 um of the axis, and the order of the slots alternates from one channel to
the next.

E, F, P and Q float from the opening of EQ and of S9 S10 (slot 12) until the
strobe, and so do the top plates of CP and CQ. The lines that switch in that
window (x, xb, eqs, eqsb, azs, azsb, s1, s1b, s2, s2b) therefore never share a
channel with them. A drop of a storage net leaves its row on the side away
from the gates: the N2 row sends E, F, P and Q down into the N1 channel, and
the P row sends E and F up into the capacitor channel. Every other terminal of
those rows goes to the N2 and P channels. The channels then carry the groups
below.

=================  ==============================  ==================================
Channel            Storage nets                    Switching lines
=================  ==============================  ==================================
N1                 E, F, P, Q (gates of M3 M4,     none
                   drains of S5N S7 S9 EQN)
N2                 none                            s1, s1b, s2, azs, x, xb, eqs
P                  none                            s1, s1b, s2b, azsb, eqsb
Capacitor          E, F, P, Q                      none
=================  ==============================  ==================================

Within a channel the tracks are placed in groups, from the row side outward:
the storage nets, the shield supply (vss, or vdda in the P channel), one empty
place, the driven nodes, bias and tails, the switching lines, the other
supply, and last the inputs (vin, G1, tap), because an edge of S1 or S2 on the
tap or on G1 is an input offset of its own. The driven nodes lie close to the
row, so that the drops of A and B, which stand side by side in the matched
arrays, stay short. In the capacitor channel vss lies next to the plates and
not next to the storage tracks.

E and P rise from the N1 channel to the capacitor channel on Metal5, at
x = -37.95 um for E and -39.60 um for P (F and Q at the mirror positions),
just outside the N2 row. Over the N2 channel each jumper runs above a Metal4
strip 1.35 um wide tied to vss, and over the P channel above one tied to
vdda, so that the switching tracks that they cross see the shield and not the
jumper. The script picks the place of each jumper: 1 um clear of every drop in
the channels that it crosses, 2 um clear of every switching drop, off every
unit with a switching terminal in the N2 and P rows, and 3 um clear of the
tap's tab. Every other net that has tracks in several channels is joined by a
Metal4 jumper at one edge of the core, and its partner by the mirrored jumper
at the other edge. These jumpers span only the channels of their own net, and
no storage track reaches the edges.

The capacitor plates reach the capacitor channel through Metal5 tabs (bottom
plate) and TopMetal1 tabs (top plate), each ending on a via stack. The tabs of
the lower units and of CP CQ go straight down, and those of the upper units run
down the outer edges of the array. A TopMetal1 strip tied to vss stands outside
CP and CQ, so that Ctap couples to neither storage side. The top plate of Ctap
runs on its TopMetal1 tab past the capacitor channel and the P row down to the
tap track of the P channel, 0.55 um inside the edge jumper of vss, so the
capacitor channel carries only vss and the storage nets. The bottom plate of
Ctap lands on the vss track 1.9 um further out, past the vss jumper, because
no other edge jumper reaches the capacitor channel. Every port is labelled on
the outer end of its lowest track, and the port ``xb``, which has no device in
the core, is a labelled Metal2 stub on the axis in the N2 channel.

3 Partner nets
--------------

The two nets of a pair (A B, E F, A1 B1, P Q) move in opposite directions
while the latch regenerates and while the plates settle in slot 11, so a
capacitance between them loads each net with twice its value, where a
capacitance to a supply counts once. The core keeps the partners apart as
follows.

The places between the two slots of a pair are listed below. An empty place
is a 0.6 um track pitch without metal, and a shield is a track of the
channel's shield supply that runs out to that supply's edge jumpers.

=================  ======================================  =============================
Channel            Pair                                    Between the slots
=================  ======================================  =============================
N1                 A B                                     empty, vss, empty
N1                 E F                                     two empty
N2                 A B, A1 B1                              empty, vss, empty
P                  A B                                     three empty
Capacitor          E F, P Q                                four empty each
=================  ======================================  =============================

The storage slots are ordered so that E lies next to P and F next to Q. In the
N1 channel the left half holds P, E, two empty places and F from the vss
track towards the N2 row, and the right half Q, F and E. In the capacitor
channel the places run from the P row up as one empty place, F, four empty
places, E, P, four empty places, Q and vss, so E lies next to P on the left
and F next to Q on the right.

EQ connects E to F, so its units stand where the tracks of E and F are short.
EQN lies between the M9 array and M1, and EQP next to the axis inside the
loads, so the slot that carries F on the left reaches only a few um past the
M3 M4 array and the lower capacitor units. In EQ, M5X and M6X the drain and
the other terminal beside it belong to partners. Their drain bar therefore
runs on past the gate drop (1.0 um in EQ, 1.5 um in the loads) and the drain
drops at its end. M5 and M6 take the same bar, so the load array keeps one
pitch.

The storage array stands 8 um apart at the axis and 5 um between its rows,
and the tabs of the upper units run down 4 um (Metal5) and 7 um (TopMetal1)
outside it, past the lower units of the other side.

4 Matching
----------

The matched groups are placed as listed below. The ends of every array carry
dummy gates, poly stripes of the array's L beside the outer diffusions. A
tied-off dummy transistor is not used because the kit's KLayout LVS would count
it as a device that the schematic lacks.

==============  ================================================  ==========================
Devices         Placement                                         Centroid
==============  ================================================  ==========================
M1 M2           2 x 2 array, M1 M2 over M2 M1 (rows N2, N1)       common, on the axis
M3 M4           M3 M4 M4 M3 left, M4 M3 M3 M4 right (N1)          common, on the axis
M9A M9B         M9A M9B M9B M9A left, M9B M9A M9A M9B right (N2)  common, on the axis
M5 M5X M6 M6X   one array, M6X M5X M6 M5 left, M5X M6X M5 M6      M5 and M5X 2.09 um right
                right (P)                                         of the axis, M6 and M6X
                                                                  2.09 um left of it
M7 M8           one unit each side, next to the loads, dummy      mirrored pair
                gates at both ends (P)
C1 C2           2 x 2 array, C1A C2A over C2B C1B                 common, on the axis
CP CQ           one unit each side of the array (capacitors)      mirrored pair
EQ              one unit each side of the axis (N2 beside M1,     split evenly
                P at the axis)
MT1             one unit of 3 fingers each side of the axis (N1)  on the axis
MT2             4 fingers left of the axis, 3 right of it (N1)    off the axis, to the left
==============  ================================================  ==========================

In every group the mirror image of an A unit is a B unit, so the wiring of the
two halves is the same. The load of A is the difference of the diode M5 and
the cross-coupled M5X, each of one finger a side, and with one unit a side no
order of the four devices can put a centroid on the axis. The order above
moves M5 and M5X by the same half pitch (2.09 um) to the same side, so a
gradient along the row changes gm5 and gm5x together and the difference
gm5 - gm5x, which sets the differential gain of Gm1, much less. The
width-weighted offset of the load of A is (10 um - 7 um) x 2.09 um, against
(10 um + 7 um) x 4.18 um for the order M5 M6X M6 M5X. The pitch of 4.18 um
includes the drain bars of section 3. M7 M8 have a single finger of 4 um, so
they stand as a mirrored pair beside the loads. The tails feed the common
nodes T1 and T2, where a centroid off the axis moves both halves alike.

The storage capacitors are split into units of 9.15 um by 9.15 um (0.125 pF)
for the array, and CP CQ are single units of 10 um (0.15 pF). The schematic
carries the units as XC1A and XC1B (E to P) and XC2A and XC2B (F to Q), because
the kit's KLayout LVS combines parallel MIM units only into a device of the
unit's size.

5 Checks
--------

The checks of the drawn core are listed below, with the figures of one run on
2026-12-26 of the present device table against the schematic in ``cells/``.
The signoff figures come from ``signoff run signoff/core.toml``, whose verdict
was SIGNOFF PASS.

=======================  ===========================================  ======================================  ========
Check                    Command                                      Result                                  Time
=======================  ===========================================  ======================================  ========
Kit DRC                  ``signoff run signoff/core.toml``, drc       no violation (density and antennas      8 s
                                                                      not run by signoff on this cell)
LVS, Magic and netgen    ``signoff run signoff/core.toml``, lvs       layout matches the schematic            1 s
Kit LVS, KLayout deep    ``make layout-lvs``                          netlists match                          10 s
LU.b and wide metal      ``make layout-rules``                        0 violations                            1 s
Spec rows                ``signoff run signoff/core.toml``, spec      core_loop_pm 101.6 deg (at least 45),   3 s
                                                                      floating_coupling 0.0222 fF (at most
                                                                      0.1)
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

``layout/couplings.py NETLIST`` reads an extracted netlist and sums, for each
of E, F, P and Q and each switching line, every capacitor between the two nets
in either order. It prints the table, the largest coupling of each node and
the largest of all as ``coupling_max_ff``, and fails on a missing file, a
netlist without ``haboc_core``, a floating node without any capacitor or a
value that is no number. With ``--less-own``, which the ``couplings`` bench of
``signoff/core.toml`` gives it on the netlist that signoff extracts, it first
takes off the switches' own coupling of section 6.

6 Extracted figures
-------------------

Magic extracts 594.7 fF of wiring capacitance from the core in the run of
section 5. The wiring capacitance of each matched net is given below, summed
over every extracted capacitor of the net.

=========  =================  =================
Pair       Wiring             Difference
=========  =================  =================
A / B      59.78 / 59.67 fF   +0.11 fF (0.2 %)
E / F      44.27 / 44.20 fF   +0.07 fF (0.2 %)
P / Q      30.44 / 30.36 fF   +0.08 fF (0.3 %)
SA / SB    13.35 / 13.18 fF   +0.17 fF (1.3 %)
A1 / B1    28.14 / 28.16 fF   -0.02 fF (0.1 %)
G1 / tap   59.39 / 68.82 fF   -9.43 fF (13.7 %)
=========  =================  =================

The mirrored halves carry equal wiring, apart from the crossings at the axis
and the parts that have no partner: S2 and S1 on G1, and the half-size dummies
and Ctap on the tap.

The couplings between partner nets are listed below, before the separation
of section 3 (extraction by ``signoff extract signoff/core.toml haboc_core``
of the layout with adjacent pair slots) and after it (the run of section 5).
E to P and F to Q lie in parallel with C1 and C2 and are left out.

==========  ===========  ===========
Nets        Before       After
==========  ===========  ===========
A, B        12.97 fF     3.31 fF
E, F        15.93 fF     4.53 fF
A1, B1      6.43 fF      0.24 fF
P, Q        4.79 fF      1.51 fF
E, Q        1.50 fF      0.20 fF
F, P        1.51 fF      0.23 fF
A, B1       1.58 fF      1.15 fF
A, F        0.31 fF      0.54 fF
==========  ===========  ===========

The price is wiring to the supplies, listed below for the same two
extractions. Counting each partner coupling twice, the load of A falls from
54.6 fF to 41.1 fF and that of E from 48.2 fF to 29.8 fF.

=====  =================================  =================================
Net    Before, vss + vdda                 After, vss + vdda
=====  =================================  =================================
A      14.93 + 13.71 = 28.64 fF           20.76 + 13.67 = 34.43 fF (+20 %)
B      14.85 + 13.83 = 28.69 fF           20.70 + 13.69 = 34.40 fF (+20 %)
E      14.06 + 2.31 = 16.38 fF            17.66 + 3.06 = 20.72 fF (+26 %)
F      14.14 + 2.31 = 16.45 fF            17.64 + 3.05 = 20.69 fF (+26 %)
=====  =================================  =================================

Of the E F coupling that remains, the EQ units hold about 1.3 fF between
their drain and source stripes (0.20 fF in each EQN unit and 0.43 fF in each
EQP unit, from a Magic extraction of the units alone), and the storage array
with its tabs 0.94 fF (an extraction of the array alone). The rest comes from
the crossings of E and F at the axis and their drops through the N1 and
capacitor channels. More empty places between E and F lower it only slowly,
and a shield track would raise the wiring of E to the supplies further.

A switch's gate couples to its own drain and source inside its unit (the kit
PCell with the gate strap and terminal bars of the script). That part belongs
to the device and is taken from a Magic extraction of the switch units alone,
each terminal labelled on its own, at the sizes of the device table (S9 of
2 um). It is given below per pair of core nets, as ``layout/couplings.py``
subtracts it.

=====  =========  =========  =========  =========  =========
Net    eqs        eqsb       azs        azsb       x
=====  =========  =========  =========  =========  =========
E, F   0.214 fF   0.105 fF   0.120 fF   0.068 fF   none
P, Q   none       none       0.059 fF   none       0.058 fF
=====  =========  =========  =========  =========  =========

The longer drain bar of EQ (section 3) raises the own part to 0.217 fF for eqs
and 0.107 fF for eqsb by the same method. The subtraction keeps the values
above, so the wiring figures below include those 0.002 fF.

The couplings of the storage nets to every line that switches while they
float are listed below in fF, each the sum over all extracted capacitors
between the two nets less the units' own part above. Lines not shown (xb, s2b)
couple less than 0.001 fF.

=====  =====  =====  =====  =====  =====  =====  =====  =====
Net    x      eqs    eqsb   azs    azsb   s1     s1b    s2
=====  =====  =====  =====  =====  =====  =====  =====  =====
E      0.005  0.022  0.007  0.007  0.013  0.016  0.010  0.020
F      0.005  0.022  0.007  0.007  0.013  0.011  0.019  0.002
P      0.002  0.000  0.000  0.004  0.000  0.009  0.009  0.000
Q      0.002  0.000  0.000  0.004  0.000  0.009  0.010  0.000
=====  =====  =====  =====  =====  =====  =====  =====  =====

The largest is 0.022 fF, from eqs to E and F. The largest of P and Q is
0.010 fF, from s1b to Q. The inputs couple at most 0.14 fF to a storage net
(G1 to E). The tap couples 0.09 fF to E and to F, and 0.05 fF to P through
the tab of Ctap, which has no partner on the Q side (0.02 fF).

The storage loop of the core alone (``benches/core_loop.sp``, the method of the
channel's loop testbench with the bias cell replaced by a unit diode fed by a
current source, and without the restorer) gives the phase margins below, from
the extracted netlist of the run of section 5.

==========  ===============  ==================  ==========================
Corner      Fast range       Low-power range     Crossing, fast / low-power
==========  ===============  ==================  ==========================
typical     104.3 deg        103.4 deg           120.1 MHz / 29.0 MHz
slow_cold   105.9 deg        101.6 deg           76.4 MHz / 20.3 MHz
fast_hot    103.6 deg        104.4 deg           146.2 MHz / 40.6 MHz
==========  ===============  ==================  ==========================

The channel's testbenches have not yet been run on this extraction, so the
residual offset and strobe delay of the drawn core are still to be measured.
