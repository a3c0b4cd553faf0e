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

The core is 120.75 um wide and 93.81 um high (11328 um2). The rows are listed
below from the bottom up. Each row is given from its outer edge to the axis,
and the right half holds the partners in the same order.

=================  ==============================================================
Row                Left half, outer edge to axis
=================  ==============================================================
N1 (NMOS)          MSA, MT1, MT2, M3 M4 M4 M3, M2, in a p+ tie ring
N1 channel         12 Metal2 tracks, storage nets on the N2 side
N2 (NMOS)          S2, S1, S7, S9, S5, EQ, M9A M9B M9B M9A, M1, in a p+ tie ring
N2 channel         18 Metal2 tracks
P channel          12 Metal2 tracks
P row (PMOS)       S2, S1, S5, EQ, M7, M6X M5X M6 M5, in an n+ tie ring and one
                   n-well, gates facing down
Capacitor channel  5 Metal2 tracks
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
by the capacitor row and not by the rows of transistors.

2 Routing
---------

Every device terminal is brought by a vertical Metal3 drop to a track of a
channel next to its row. A track is a slot that carries one net left of the
axis and the mirror net right of it, so a drop and its mirror image always land
on the same track. A pair whose nets each stay on their own side of the axis in
a channel takes one slot there, and each track ends at its innermost drop.
Where a net of a pair also lands on the far side, the pair takes two adjacent
slots that swap at the axis. The net of the lower slot crosses on Metal3 at
x = 0 and the other net on Metal4 within 1.2 um of the axis, and the order of
the two slots alternates from one channel to the next.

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
the storage nets, the shield supply (vss, or vdda in the P channel), the
switching lines, the other supply, the driven nodes, bias and tails, and last
the inputs (vin, G1, tap), because an edge of S1 or S2 on the tap or on G1 is
an input offset of its own.

E and P rise from the N1 channel to the capacitor channel on Metal5, at
x = -37.10 um for E and -38.70 um for P (F and Q at the mirror positions),
just outside the N2 row. Over the N2 channel each pair of jumpers runs above a
Metal4 strip 3 um wide tied to vss, and over the P channel above one tied to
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

3 Matching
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
M5 M5X M6 M6X   one array, M6X M5X M6 M5 left, M5X M6X M5 M6      M5 and M5X 1.41 um right
                right (P)                                         of the axis, M6 and M6X
                                                                  1.41 um left of it
M7 M8           one unit each side, next to the loads, dummy      mirrored pair
                gates at both ends (P)
C1 C2           2 x 2 array, C1A C2A over C2B C1B                 common, on the axis
CP CQ           one unit each side of the array (capacitors)      mirrored pair
EQ              one unit each side of the axis                    split evenly
MT1             one unit of 3 fingers each side of the axis (N1)  on the axis
MT2             4 fingers left of the axis, 3 right of it (N1)    off the axis, to the left
==============  ================================================  ==========================

In every group the mirror image of an A unit is a B unit, so the wiring of the
two halves is the same. The load of A is the difference of the diode M5 and
the cross-coupled M5X, each of one finger a side, and with one unit a side no
order of the four devices can put a centroid on the axis. The order above
moves M5 and M5X by the same half pitch (1.41 um) to the same side, so a
gradient along the row changes gm5 and gm5x together and the difference
gm5 - gm5x, which sets the differential gain of Gm1, much less. The
width-weighted offset of the load of A is (10 um - 7 um) x 1.41 um, against
(10 um + 7 um) x 2.82 um for the order M5 M6X M6 M5X. M7 M8 have a single
finger of 4 um, so they stand as a mirrored pair beside the loads. The tails
feed the common nodes T1 and T2, where a centroid off the axis moves both
halves alike.

The storage capacitors are split into units of 9.15 um by 9.15 um (0.125 pF)
for the array, and CP CQ are single units of 10 um (0.15 pF). The schematic
carries the units as XC1A and XC1B (E to P) and XC2A and XC2B (F to Q), because
the kit's KLayout LVS combines parallel MIM units only into a device of the
unit's size.

4 Checks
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
Kit LVS, KLayout deep    ``make layout-lvs``                          netlists match                          9 s
LU.b and wide metal      ``make layout-rules``                        0 violations                            2 s
Spec rows                ``signoff run signoff/core.toml``, spec      core_loop_pm 100.4 deg (at least 45),   3 s
                                                                      floating_coupling 0.0224 fF (at most
                                                                      0.1)
Planted fault            ``caps_swapped`` in ``signoff/core.toml``    caught by ``lvs:haboc_core``            2 s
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
takes off the switches' own coupling of section 5.

5 Extracted figures
-------------------

Magic extracts 599.5 fF of wiring capacitance from the core in the run of
section 4. The wiring capacitance of each matched net is given below, summed
over every extracted capacitor of the net.

=========  =================  =================
Pair       Wiring             Difference
=========  =================  =================
A / B      69.06 / 68.89 fF   +0.16 fF (0.2 %)
E / F      47.62 / 47.59 fF   +0.03 fF (0.1 %)
P / Q      30.56 / 30.53 fF   +0.03 fF (0.1 %)
SA / SB    13.19 / 13.04 fF   +0.14 fF (1.1 %)
A1 / B1    32.75 / 32.65 fF   +0.10 fF (0.3 %)
G1 / tap   60.41 / 68.27 fF   -7.86 fF (11.5 %)
=========  =================  =================

The mirrored halves carry equal wiring, apart from the crossings at the axis
and the parts that have no partner: S2 and S1 on G1, and the half-size dummies
and Ctap on the tap. Of the wiring on E, 14.1 fF goes to vss and 2.3 fF to
vdda, and of the wiring on P 15.9 fF to vss and 0.9 fF to vdda. A takes
14.9 fF to vss and 13.7 fF to vdda.

The partners move in opposite directions during regeneration, so a coupling
between them loads each net with twice its value. The couplings between
partner nets are listed below, for the device table before the resize of the
tails, M3 M4 and M7 M8 (extraction by ``signoff extract``) and for the present
one (the run of section 4). E to P and F to Q lie in parallel with C1 and C2
and are left out.

==========  ===========  ===========
Nets        Before       Present
==========  ===========  ===========
A, B        13.02 fF     12.97 fF
E, F        15.94 fF     15.93 fF
A1, B1      6.43 fF      6.43 fF
P, Q        4.79 fF      4.79 fF
E, Q        1.50 fF      1.50 fF
F, P        1.51 fF      1.51 fF
A, E        3.77 fF      3.81 fF
==========  ===========  ===========

Part of each comes from the pairs that take two adjacent slots in a channel
(A B in the N1, N2 and P channels, E F in the N1 and capacitor channels, A1 B1
in the N2 channel, and Q next to E in the capacitor channel). The rest comes
from the devices and drops of the matched arrays and of EQ, and from the
storage array, where each plate faces a plate of the other side.

A switch's gate couples to its own drain and source inside its unit (the kit
PCell with the gate strap and terminal bars of the script). That part belongs
to the device and is taken from a Magic extraction of the switch units alone,
each terminal labelled on its own, at the sizes of the device table (S9 of
2 um). It is given below per pair of core nets.

=====  =========  =========  =========  =========  =========
Net    eqs        eqsb       azs        azsb       x
=====  =========  =========  =========  =========  =========
E, F   0.214 fF   0.105 fF   0.120 fF   0.068 fF   none
P, Q   none       none       0.059 fF   none       0.058 fF
=====  =========  =========  =========  =========  =========

The couplings of the storage nets to every line that switches while they
float are listed below in fF, each the sum over all extracted capacitors
between the two nets less the units' own part above. Lines not shown (xb, s2b)
couple less than 0.001 fF.

=====  =====  =====  =====  =====  =====  =====  =====  =====
Net    x      eqs    eqsb   azs    azsb   s1     s1b    s2
=====  =====  =====  =====  =====  =====  =====  =====  =====
E      0.019  0.022  0.016  0.022  0.003  0.013  0.006  0.014
F      0.019  0.022  0.016  0.022  0.003  0.006  0.016  0.002
P      0.002  0.000  0.000  0.004  0.000  0.008  0.007  0.000
Q      0.002  0.000  0.000  0.004  0.000  0.008  0.008  0.000
=====  =====  =====  =====  =====  =====  =====  =====  =====

The largest is 0.022 fF, from eqs and from azs to E and F. The largest of P
and Q is 0.008 fF, from s1 and s1b. The inputs couple at most 0.13 fF to a
storage net (G1 to E). The tap couples 0.09 fF to P through the tab of Ctap,
which has no partner on the Q side (0.02 fF).

The storage loop of the core alone (``benches/core_loop.sp``, the method of the
channel's loop testbench with the bias cell replaced by a unit diode fed by a
current source, and without the restorer) gives the phase margins below, from
the extracted netlist of the run of section 4.

==========  ===============  ==================  ==========================
Corner      Fast range       Low-power range     Crossing, fast / low-power
==========  ===============  ==================  ==========================
typical     102.8 deg        102.2 deg           113.6 MHz / 27.2 MHz
slow_cold   104.3 deg        100.4 deg           74.8 MHz / 19.5 MHz
fast_hot    102.7 deg        104.2 deg           134.9 MHz / 36.7 MHz
==========  ===============  ==================  ==========================

The channel's testbenches have not yet been run on this extraction, so the
residual offset and strobe delay of the drawn core are still to be measured.
