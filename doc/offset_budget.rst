.. ============================================================================
.. offset_budget.rst
.. Offset budget of the core from planted sources
.. ============================================================================

Offset budget of the core
=========================

1 Design
--------

Auto-zero stores the offsets of Gm1 and Gm2 on C1 C2 as the state of A - B
(the raw offset). The residual offset of a sample is what auto-zero leaves of
the input-referred offset at the decision. It is the nominal core's own trip
point (the mean) plus, for each matched pair, the pair's threshold difference
times the residual per mV that the pair gives.

Two mechanisms turn a threshold difference into residual offset:

- The stored-offset share. Between the end of slot 11 and the strobe, S9 S10
  and EQ open and the floating nodes E, F, P and Q step in common mode. M3 M4
  and M7 M8 carry the step of E and F onto A and B, and the diode loads M5 M6,
  whose currents differ by the stored offset, turn it into a differential
  error. This share follows each pair's raw offset, so every pair that is
  stored (M1 M2, M3 M4, M5 M6, M7 M8) adds to it in both ranges. Its ratio to
  the input pair's planted offset is beta.
- The slot-11 share, in the fast range only. Slot 11 does not settle in
  6.25 ns, so the on-resistance of S9 S10 and the drive of the followers set
  how far P and Q get before S9 S10 open. Their mismatch (M9, MS, S9 S10)
  reaches the residual without being stored, and their raw offset is near
  zero.

The budget below sums both on the nominal schematic core with sources planted
in series with one gate of each pair. Its sums lie within 0.25 mV of the
spread of 40 mismatch samples (section 5), so it can rank the pairs and the
floating-node couplings for the design and the layout.

2 Method
--------

``sizing/offset_budget.py`` finds the matched pairs in the core's cell files:
two alike devices (same model, W, L, ng, m) that a mirror of the core's nets
maps onto each other, devices of two alike instances (the followers), and
unpaired devices that feed a pair's sources (the tails). For each, it places a
voltage source of +10 and -10 mV in series with one gate in a scratch copy of
the core and runs the offset testbench's own deck and trip search at each
sign. The residual per mV is the change of residual_fast_mv or residual_lp_mv
over the 20 mV between the two runs, and the raw offset per mV that of raw_mv.

A pair's contribution is the magnitude of its figure per mV times the sigma of
its threshold difference, sqrt(2) A / sqrt(m W L), with A = 3.9 mV um for
sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos (the kit's delvto mismatch). A
tail, which has no partner, uses A / sqrt(m W L). The contributions are summed as a root-sum-square
and compared as abs(mean) + 3 sigma, the form of the specification's row. The
kit's current-factor mismatch (factuo) is not planted.

The common-mode step of E and F is read from the end of slot 11 to the strobe
in a transient of the same deck at zero input. A switch's share is the change
of that step when the switch (both halves, both sides) is repeated in parallel
with the same gate. A gate line's share is the change when its couplings from
the last extracted core, listed below, are placed on the schematic as
capacitors.

=========  ==============  =======
Line       Nodes           C, fF
=========  ==============  =======
x          P, Q            0.98
eqs        E, F            0.93
eqsb       E, F            0.49
azs        P, Q            0.93
azs        E, F            0.67
=========  ==============  =======

The budget of another core is run as follows, where the two ``signoff sim``
runs give the header and the rest of the channel's cells. The tool runs at
most two ngspice processes at once.

::

   signoff sim signoff/haboc.toml offset --corner typical --schematic --samples 0 -j 1 --out build/offset_budget/base_typical
   signoff sim signoff/haboc.toml offset --corner slow_cold --schematic --samples 0 -j 1 --out build/offset_budget/base_slow_cold
   python3 sizing/offset_budget.py --cells cells --base 'build/offset_budget/base_{corner}' --out build/offset_budget

The tool copies the testbench into its output folder and runs that copy, and
writes ``budget.rst`` and ``budget.json`` there. The trip search resolves
0.02 mV, which is 0.001 per mV with sources of 10 mV.

3 Runs
------

Every figure below comes from one run of the tool on 2026-12-26 on the core
of commit 76e3638 (its cell files copied to ``/tmp/budgetC/head_cells``),
schematic, nominal devices, sources of +10 and -10 mV. The planted runs are in
``/tmp/budgetC/head3/plant``, the step runs in ``/tmp/budgetC/head3/step``, and
the header and the channel's other cells come from ``/tmp/budgetC/base_typical``
and ``/tmp/budgetC/base_slow_cold``. The testbench copy in
``/tmp/budgetC/head3/bench`` feeds both supplies through 2 ohm, 1 nH and 1 pF
with the decoupling cell, and searches to 0.02 mV.

4 Pairs
-------

The table below gives each pair's figures at typical. "Raw/mV", "Fast/mV" and
"Low-power/mV" are the changes per mV of the planted source, and the column
after each is that figure times the pair's sigma.

===========  =========  ====  =======  =========  ======  =======  =======  ========  ============  =============
Pair         Source on  Type  W/L, um  sigma, mV  Raw/mV  Raw, mV  Fast/mV  Fast, mV  Low-power/mV  Low-power, mV
===========  =========  ====  =======  =========  ======  =======  =======  ========  ============  =============
M9 of FA FB  XFB.XM9    nmos  24/0.5   1.59       -0.042  0.07     -0.1071  0.170     +0.0008       0.001
MS of FA FB  XFB.XMS    nmos  16/1     1.38       +0.030  0.04     +0.0502  0.069     +0.0079       0.011
S5N S6N      XS6N       nmos  4/0.5    3.90       0.000   0.00     -0.0005  0.002     -0.0001       0.000
S5P S6P      XS6P       pmos  4/0.13   4.31       0.000   0.00     -0.0001  0.001     +0.0002       0.001
S7 S8        XS8        nmos  1/0.13   15.30      0.000   0.00     0.0000   0.001     0.0000        0.000
S9 S10       XS10       nmos  1/0.13   15.30      0.000   0.00     +0.0282  0.431     +0.0029       0.044
M1 M2        XG1.XM2    nmos  8/0.5    2.76       +1.591  4.39     +0.1958  0.540     +0.1038       0.286
M5 M6        XG1.XM6    pmos  8/0.25   2.20       +0.655  1.44     +0.0334  0.074     -0.0128       0.028
M3 M4        XG2.XM4    nmos  24/0.5   1.59       +1.303  2.07     +0.1448  0.230     +0.0582       0.093
M7 M8        XG2.XM8    pmos  24/0.25  1.27       +2.008  2.55     +0.3553  0.451     +0.1772       0.225
MT1 (tail)   XG1.XMT1   nmos  32/1     0.69       0.000   0.00     -0.0017  0.001     +0.0007       0.000
MT2 (tail)   XG2.XMT2   nmos  16/1     0.97       0.000   0.00     -0.0018  0.002     -0.0002       0.000
rss                                                       5.67              0.879                   0.379
===========  =========  ====  =======  =========  ======  =======  =======  ========  ============  =============

The same at slow_cold:

===========  =========  ====  =======  =========  ======  =======  =======  ========  ============  =============
Pair         Source on  Type  W/L, um  sigma, mV  Raw/mV  Raw, mV  Fast/mV  Fast, mV  Low-power/mV  Low-power, mV
===========  =========  ====  =======  =========  ======  =======  =======  ========  ============  =============
M9 of FA FB  XFB.XM9    nmos  24/0.5   1.59       -0.152  0.24     +0.1289  0.205     +0.0063       0.010
MS of FA FB  XFB.XMS    nmos  16/1     1.38       +0.109  0.15     -0.1798  0.248     -0.0638       0.088
S5N S6N      XS6N       nmos  4/0.5    3.90       -0.001  0.00     -0.0006  0.002     0.0000        0.000
S5P S6P      XS6P       pmos  4/0.13   4.31       0.000   0.00     -0.0006  0.003     +0.0001       0.000
S7 S8        XS8        nmos  1/0.13   15.30      0.000   0.00     0.0000   0.000     0.0000        0.000
S9 S10       XS10       nmos  1/0.13   15.30      -0.001  0.02     +0.0365  0.559     +0.0090       0.138
M1 M2        XG1.XM2    nmos  8/0.5    2.76       +1.797  4.96     -0.0183  0.050     +0.2780       0.767
M5 M6        XG1.XM6    pmos  8/0.25   2.20       +0.730  1.61     -0.0668  0.147     -0.0287       0.063
M3 M4        XG2.XM4    nmos  24/0.5   1.59       +1.257  2.00     -0.0126  0.020     +0.1495       0.238
M7 M8        XG2.XM8    pmos  24/0.25  1.27       +2.173  2.76     +0.1268  0.161     +0.3543       0.450
MT1 (tail)   XG1.XMT1   nmos  32/1     0.69       -0.001  0.00     -0.0053  0.004     +0.0001       0.000
MT2 (tail)   XG2.XMT2   nmos  16/1     0.97       0.000   0.00     -0.0071  0.007     0.0000        0.000
rss                                                       6.23              0.683                   0.937
===========  =========  ====  =======  =========  ======  =======  =======  ========  ============  =============

At typical, M1 M2, M7 M8 and S9 S10 set the fast range in about equal parts,
and M1 M2 and M7 M8 the low-power range. At slow_cold, S9 S10 and the
followers set the fast range, where the input pair's share nearly vanishes,
and M1 M2 alone gives most of the low-power range. The switches S5 to S8 and
the tails MT1 MT2 add less than 0.01 mV. The stored-offset share differs
between pairs. Of each pair's raw offset, the low-power residual keeps 0.163
for M7 M8, 0.155 for M1 M2, 0.119 for M3 M4 and -0.039 for M5 M6 at slow_cold,
most likely because M3 M4 and M7 M8 also turn the step of E and F into a
differential current through their own mismatch.

At slow_cold in the fast range the runs at +10 and -10 mV move the trip point
unequally (M5 M6 moves it by -0.87 and +0.46 mV from the nominal -0.42 mV), so a part of
each pair's effect is even in its offset. It moves the mean of the samples
rather than their spread, and the budget counts only the odd part.

5 Sums against 40 samples
-------------------------

The table below compares the root-sum-square, as abs(mean) + 3 sigma with the
nominal trip point as the mean, with 40 mismatch samples. The raw offsets of
the samples come from the whole CI run of commit 9727c01 (extracted core), and
their residuals from the schematic runs ``dev_offset_sch/typical`` and
``dev_offset_sch/slow_cold`` of 2026-12-26 (note on gate lines beside the
floating nodes).

=====================  =======  ============  =========  ============
abs(mean) + 3 sigma    Budget,  40 samples,   Budget,    40 samples,
                       typical  typical       slow_cold  slow_cold
=====================  =======  ============  =========  ============
raw, mV                17.01    16.2 (ext.)   18.70      19.3 (ext.)
residual, fast, mV     2.76     2.89          2.47       2.71
residual, low-power    1.17     1.29          2.86       2.96
=====================  =======  ============  =========  ============

The budget lies 0.1 to 0.24 mV below every residual of the samples. The
samples also carry the kit's current-factor mismatch, which is not planted,
and 40 samples give sigma to about 11 %. The schematic core misses the
specification's 2 mV in three of the four cases, as the samples do.

6 beta
------

The table below gives beta, the residual per mV of the source on M2, on the
schematic alone and with the couplings of section 2 placed on it.

=========  =======  =========  ===========  ================
Corner     Fast     Low-power  Fast, lines  Low-power, lines
=========  =======  =========  ===========  ================
typical    +0.1958  +0.1038    +0.2766      +0.2553
slow_cold  -0.0183  +0.2780    +0.1114      +0.4459
=========  =======  =========  ===========  ================

The couplings raise beta in every case, to 0.26 at typical in the low-power
range, the figure measured on the extracted core (note on gate lines beside the
floating nodes), and to 0.45 at slow_cold.

7 Common-mode steps
-------------------

The table below gives the common-mode steps from the end of slot 11 to the
strobe at typical, on the schematic at zero input.

=====  ========  =============
Nodes  Fast, mV  Low-power, mV
=====  ========  =============
EF     -4.91     -4.94
PQ     -3.02     -5.71
AB     +15.63    +18.44
=====  ========  =============

The same at slow_cold:

=====  ========  =============
Nodes  Fast, mV  Low-power, mV
=====  ========  =============
EF     -2.74     -6.08
PQ     +0.28     -6.05
AB     +8.62     +31.28
=====  ========  =============

In the low-power range A and B rise by 3.7 times the fall of E and F at
typical and by 5.1 times at slow_cold. The testbench's own probe of the
E F step at the nominal trip point gave the same figures (-4.91 and -2.75 mV
in the fast range). The change of the E F step with each switch repeated or
each line coupled is given below at typical.

==========  ========  =============
Added       Fast, mV  Low-power, mV
==========  ========  =============
S5 S6       -0.26     +0.06
S7 S8       -0.04     0.00
S9 S10      -3.20     -3.15
EQ          -0.93     -0.12
line x      -6.21     -4.86
line eqs    -2.36     -3.78
line eqsb   +1.80     +2.90
line azs    -0.03     +0.05
every line  -6.67     -5.64
==========  ========  =============

The same at slow_cold:

==========  ========  =============
Added       Fast, mV  Low-power, mV
==========  ========  =============
S5 S6       -0.38     +0.09
S7 S8       -0.06     -0.01
S9 S10      -3.82     -1.78
EQ          +1.46     -0.99
line x      -5.71     -2.50
line eqs    -1.05     -1.66
line eqsb   +1.26     +1.55
line azs    -0.01     +0.14
every line  -5.52     -2.57
==========  ========  =============

The charge of S9 S10 as they open, through P and Q and C1 C2, is the larger
part of the devices' own step: doubling them adds -3.2 mV at typical, against
-0.9 and -0.1 mV for EQ. At slow_cold in the fast range EQ's share has the
opposite sign (+1.5 mV) and cancels part of it. At slow_cold in the
low-power range the shares of the switches add to -2.7 of the -6.1 mV, and
the rest is not traced. The line azs switches before the window and moves the
step by at most 0.14 mV.

8 What the core and the layout need
-----------------------------------

8.1 Layout
~~~~~~~~~~

The coupling of x to P and Q (0.98 fF each) is the largest single
source of the E F step. It adds more than the devices' own step at typical
(-6.2 against -4.9 mV in the fast range) and most of the -6.7 mV that every
line adds together. It must be removed first, by routing or shielding x away
from P and Q. The lines eqs and eqsb swing in opposite directions, so their
couplings to E and F cancel where they are equal. The present couplings leave a net
-0.6 mV (fast) and -0.9 mV (low-power) at typical, so either both go or both
are made equal. The couplings of azs do not matter for the residual.

8.2 Core
~~~~~~~~

Even with no line coupling the schematic misses the row in three of four
cases, and two shares must be removed:

- The stored-offset share, which sets both low-power rows (2.86 mV at
  slow_cold) and most of the fast row at typical. It needs a smaller common-mode
  step of E and F, whose main device source is S9 S10's charge at their
  opening rather than EQ, or a smaller conversion of that step by M3 M4, M7 M8
  and the loads. A 2 mV row at slow_cold with the present raw offsets needs
  every pair's stored-offset share to fall by a third, a beta below about 0.19
  in the low-power range, against 0.28 on the schematic and 0.45 with the
  lines.
- The slot-11 share of the fast range, which S9 S10 (a pair sigma of 15.3 mV
  at 1 by 0.13 um), M9 and MS set. At slow_cold it alone gives 0.65 mV of
  sigma, which with the nominal -0.42 mV is 2.36 mV, so the fast row at
  slow_cold needs slot 11 to settle further, or a smaller mismatch of S9 S10,
  even with beta at zero. Note that a larger S9 S10 also carries more charge
  into the E F step.

9 The changed core
------------------

The same tool was run on the core with the cross-coupled loads, before EQ's
PMOS half grew to 12 um (cells of the record "Residual offset, fast range",
attempt 25; run ``budget_run`` of 2026-12-26, schematic, nominal core). The
table below gives its sums, with the largest contributor of each.

=====================  =====================  ======================  ==========
Figure                 typical, mV            slow_cold, mV           Largest
=====================  =====================  ======================  ==========
raw                    19.14                  18.97                   M3 M4, M1 M2
residual, fast         0.63                   1.56                    M7 M8, M3 M4
residual, low-power    0.46                   1.11                    M7 M8
=====================  =====================  ======================  ==========

beta is -0.004 (fast) and 0.018 (low-power) at typical and -0.079 and 0.052
at slow_cold, and 0.000, 0.036, -0.065 and 0.092 with every extracted line of
the old layout planted. The common-mode step of E and F from slot 11 to the
strobe grew to -17 mV (fast) and -10 to -12 mV (low-power), because C1 C2 are
half as large, but the loads now carry only a fifth of it onto A and B in
common mode (+5 mV) and convert little of that. M7 M8 are the largest share
of the residual in the low-power range, since they still carry the step onto
A and B and are the least matched pair (4 by 0.25 um). The raw offset grew by
a tenth, because Gm1's tail has six units and M3 M4 are shorter, so Gm2's
mismatch weighs more at the input. In the fast range at slow_cold the
followers and M3 M4 set the residual through slot 11, which the extraction
slows further (that record, section 12).
