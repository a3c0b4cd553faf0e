.. ============================================================================
.. datasheet.rst
.. HABOC comparator channel datasheet
.. ============================================================================

HABOC auto-zeroed comparator channel
====================================

1 Description
-------------

HABOC is a comparator channel for a microcontroller on IHP SG13G2. It compares
the pin ``vin`` with a threshold that six code pins select from a 64-unit rppd
string between ``vref_lo`` (0.65 V) and ``vref_hi`` (0.90 V). It decides at
10 MS/s in its fast range and at 1 MS/s in its low-power range from a 160 MHz
clock, runs from one 1.08 to 1.32 V supply on sg13_lv devices, and is
specified from -40 to 105 C.

The front end is the self-calibrating comparator of Razavi and Wooley ("Design
Techniques for High-Speed, High-Resolution Comparators", section on the
self-calibrating comparator). The preamplifier Gm1 (M1 M2 with diode loads
M5 M6 and cross-coupled loads M5X M6X) and the regenerative stage Gm2 (M3 M4
with a small push-pull injection M7 M8) share the output nodes A and B. The
loads give A and B a large common-mode and a small differential conductance,
so a common-mode step on the floating storage nodes barely reaches the
decision. Gm2 sees them through source followers and the
cap_cmim storage capacitors C1 C2, a loop that is negative during auto-zero and
positive during compare, so the offsets of both stages are stored at the
output. A self-timed level restorer and an SR latch turn the regenerated swing
into 1.2 V logic, a sequencer in SystemVerilog makes the 16 slots of each
decision, and ``valid`` marks the decision in slot 15 once ``dout`` holds it.

::

   vin ──S2──┐                                ┌──── Gm2 (M3 M4, M7 M8) ◄── E F ◄─ S5 S6 (auto-zero)
   tap ──S1──┴─► Gm1 (M1 M2, M5 M6, M5X M6X) ─► A B ─► followers ─► A1 B1
    │ Ctap                                      │       └─ S7 S8 direct / S9 S10 cross ─► P Q (CP CQ) ─ C1 C2 ─ E F ─ EQ
   vref_hi ─ 64 x rppd ─ vref_lo                │
     └─ tap tree (code[5:0]) ─► tap             └─► level restorer ─► SR latch ─► dout ─► valid gate ─► valid
   clk, rst_n, range ─► haboc_seq (16 slots, /10) ─► haboc_drivers ─► switches, bias bank

The sources of the figures are named in every table. "Extracted" means that
the core was simulated from its drawn and extracted layout with every other
block from its schematic, "schematic" that every block was simulated from its
schematic, and "model" that the figure comes from the channel's Python model
(section 11). Unless a table says otherwise, the figures come from one whole run
of ``.ci/run`` on a clean clone of commit eae9a2a on 2026-12-27, whose
sign-off tables (``signoff run signoff/haboc.toml`` and
``signoff/crossing.toml``) list every corner.

2 Pins
------

The channel's pins are listed below. Logic inputs are 1.2 V CMOS levels.

================  =========  ===========================================================
Pin               Direction  Description
================  =========  ===========================================================
vdda, vddd, vss   supply     analog and logic supply, both on the 1.08 to 1.32 V rail
vin               input      signal, compared with the threshold
vref_lo, vref_hi  input      string ends, 0.65 V and 0.90 V
code5 to code0    input      threshold code k, tap at vref_lo + k (vref_hi - vref_lo)/64
range             input      1 selects the fast range
clk               input      160 MHz slot clock (320 MHz for 20 MS/s)
rst_n             input      asynchronous reset, active low
dout              output     held decision, 1 when vin is above the threshold
valid             output     pulse in slot 15 once dout holds the decision
================  =========  ===========================================================

3 Operation
-----------

3.1 Slots
~~~~~~~~~

Every decision runs 16 slots. In the fast range a slot is one period of the
160 MHz clock (6.25 ns). In the low-power range a divide-by-10 prescaler makes
it ten periods, and the bias bank gives the core an eighth of its fast-range
current. The table below gives the switch states of each slot (1 is closed).

========  ========  ========  =====  =====  ========  ==  =================================================
Slots     S1 tap    S2 vin    S5 S6  S7 S8  S9 S10    EQ  State
========  ========  ========  =====  =====  ========  ==  =================================================
0 to 9    1         0         1      1      0         0   auto-zero, previous decision held
10        1         0         1      1      0         1   A, B, E and F equalised
11        1         0         0      0      1         1   zero-input state stored on C1 C2
12        1 then 0  0 then 1  0      0      1 then 0  0   EQ opens, then S9 S10, then S1, then S2 closes
13 to 15  0         1         0      0      1         0   strobe, regeneration, restorer fires, valid in 15
========  ========  ========  =====  =====  ========  ==  =================================================

``vin`` must hold its final value from the start of slot 11 until the strobe at
the start of slot 13. A 250 mV step of ``vin`` during slot 11 makes the next
1 mV decision wrong, while the same step at the start of slot 10 leaves it
right (fast range, extracted core, ``vin`` from 100 ohm).

3.2 Timing inside slot 12
~~~~~~~~~~~~~~~~~~~~~~~~~

The order inside slot 12 is made by gate delays in ``haboc_drivers``. S9 S10
open 200 to 600 ps after EQ, so that the loop regenerates EQ's charge error
for a bounded time. S1 opens at least 100 ps after S9 S10, and S2 closes at
least 200 ps after S1 opens. The measured gap from EQ to S9 S10 is given below
(drivers testbench, schematic).

========================  =======  =========  ========  ==========
Figure                    typical  slow_cold  fast_hot  Bound
========================  =======  =========  ========  ==========
EQ to S9 S10 open, ps     342      455        294       200 to 600
driver gaps out of bound  0        0          0         0
========================  =======  =========  ========  ==========

3.3 Code, range and reset
~~~~~~~~~~~~~~~~~~~~~~~~~

``valid`` rises at the start of slot 15, or later in slot 15 once ``dout``
holds the decision, and falls at the end of slot 15. ``dout`` is valid while
``valid`` is high and holds until the next decision's restorer fires, so a
host can take ``dout`` on either edge of ``valid``. The block ``haboc_valid``
passes the sequencer's slot 15 to the pin only once ``dout`` shows the side
that the restorer fired, and a delay cell keeps ``valid`` behind ``dout`` for
the host's setup. A decision that reaches ``dout`` less than about 2 ns before
the end of slot 15 can raise a pulse narrower than 1 ns or none, and a
decision that has not reached it by then raises none.

The code pins are taken at the clock edge that starts slot 15 and applied at
the next slot 0, so a code written before slot 15 starts is used by the next
decision. The code pins must be stable for one clock period around that edge.
``range`` passes a two-flop synchroniser and takes effect at a slot 0. After
``rst_n`` is released the sequencer idles in slot 0 for three clock cycles and
then starts a decision.

3.4 Decision timing
~~~~~~~~~~~~~~~~~~~

The table below gives, for the 1 mV decisions after 250 mV of the opposite
sign, the smallest time by which ``dout`` moves ahead of the rise of
``valid``, the latest rise of ``valid`` after the start of slot 15 in the fast
range, and the narrowest ``valid`` pulse (extracted core; ``decide`` at the
three corners, ``decide_ends`` at the crossings). A 1 mV decision at code 63
comes after the start of slot 15 at 1.08 V and 105 C, where the input pair
nears the edge of saturation at the top of the string, and ``valid`` follows
it there. In the low-power range every 1 mV decision is on ``dout`` 31 ns or
more before slot 15 starts.

==================================  ===============  ============  ===========
Corner or crossing                  dout ahead of    Latest valid  Narrowest
                                    valid, ns        in slot 15,   valid, ns
                                                     ns
==================================  ===============  ============  ===========
typical (tt, 1.20 V, 27 C)          3.31             0.31          6.17
slow_cold (ss, 1.08 V, -40 C)       0.75             1.63          5.03
fast_hot (ff, 1.32 V, 105 C)        2.83             0.22          6.20
tt, 1.08 V, 105 C                   0.58             2.87          3.68
ss, 1.08 V, 105 C, wcs              0.74             3.77          2.87
ff, 1.08 V, 105 C, bcs              0.45             1.93          4.59
other seven crossings               1.62 or more     0.39 or less  6.17 or more
==================================  ===============  ============  ===========

With 2 pF at ``vin`` beside its 1 kohm, where S2's kick leaves the pin at
+1.32 to +1.42 mV and -0.74 to -0.86 mV before the strobe, the ss, 1.08 V,
105 C crossing decided every case right with the latest ``valid`` 3.53 ns
into slot 15, 15.91 ns after the strobe (hand run of ``decide_ends`` in the
fast range, note "valid before the decision"). The figures in the tables hold
for ``vin`` from 1 kohm.

4 Electrical characteristics
----------------------------

The table below gives every row of the specification with its figure at each
corner that its testbench runs. The corners are typical (tt, 1.20 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C,
bcs passives). A dash marks a corner that the row does not run.

=============================================  ============  =======  =========  ========  =========
Figure                                         Limit         typical  slow_cold  fast_hot  Source
=============================================  ============  =======  =========  ========  =========
wrong decisions at 1 mV, both ranges           0 of 32       0        0          0         extracted
wrong decisions, whole channel                 0 of 28       0        --         --        extracted
strobe to dout at 10 mV, fast range, ns        at most 15    --       7.07       --        extracted
residual offset, fast, mean and 3 sigma, mV    within +-2    1.26     3.59       --        extracted
residual offset, low-power, mV                 within +-2    0.35     10.21      --        extracted
offset before auto-zero, mean and 3 sigma, mV  printed only  20.3     22.4       --        extracted
trip shift for a 50 mV supply step, mV         at most 2     0.43     1.16       0.25      schematic
supply current, fast range, uA                 at most 140   134.5    --         --        extracted
supply current, low-power range, uA            at most 20    19.43    --         --        extracted
storage loop phase margin, deg                 at least 45   103.3    100.1      103.1     extracted
bias start, current over live point            0.95 to 1.05  1.0000   0.9999     1.0000    schematic
reference current after start, uA              at least 0.1  0.489    0.320      0.734     schematic
wrong decisions at 20 MS/s (stretch)           0 of 16       8        --         --        extracted
=============================================  ============  =======  =========  ========  =========

A decision is judged on ``dout`` 50 ps after ``valid`` rises and 50 ps before it
falls, and a ``valid`` narrower than 1 ns counts as wrong. The 1 mV decisions
were also right at the ten supply and temperature crossings of 1.08 and 1.32 V
with -40 and 105 C for tt, ss and ff devices (0 of 20 wrong at each, section
3.4). The residual offset rows are met at typical and missed at slow_cold
(section 5). The current rows exclude the
logic and the string's reference current. Where a row's limit comes from the
specification, the specification sets its corners; the decision time is set at
slow_cold and the supply current at typical. The supply-step figure at
slow_cold is found to 0.02 mV, for steps that start at the start of slot 12,
3 ns before the strobe or at the strobe. The sign-off tables of this configuration label every figure
"on the schematic", because the run mixes the extracted core with schematic
blocks; the core's netlist in that run is the Magic extraction of its layout.

5 Residual offset
-----------------

The offset testbench searches the trip point of ``dout`` over 40 mismatch
samples at typical and at slow_cold, in both ranges, with no trim. The table
below gives the mean, sigma and the specification's figure, the absolute mean plus 3 sigma (mean+3s).

====================  ========  =========  =======  ============
Range, corner         Mean, mV  Sigma, mV  mean+3s  Limit
====================  ========  =========  =======  ============
fast, typical         +0.32     0.31       1.26     2 mV, met
fast, slow_cold       +1.10     0.83       3.59     2 mV, missed
low-power, typical    +0.11     0.08       0.35     2 mV, met
low-power, slow_cold  +0.91     3.10       10.21    2 mV, missed
====================  ========  =========  =======  ============

The plot below shows each sample's residual offset against its offset before
auto-zero (``doc/plots/make_plots.py`` from the offset files of the same run,
extracted core). At typical the residual no longer follows the offset before
auto-zero. At slow_cold the fast range keeps about 0.15 of it through slot
11 and decides late near the trip point, and in the low-power range the
restorer fires late, for sample 36 not before the deadline up to +19.6 mV.
The design and the attempts are recorded in "Residual offset, fast range" and
"Residual offset, low-power range", and the budget of each pair in "Offset
budget of the core".

.. image:: plots/offset.png

6 Supply current
----------------

The supply current of the analog blocks (core, bias, restorer) is averaged
over whole decisions by the current testbench at typical. The string's
reference current flows from the reference pins and is given in section 7.

==================  ===========  =========  =========
Range               Current, uA  Limit, uA  Source
==================  ===========  =========  =========
fast (10 MS/s)      134.3        140        extracted
low-power (1 MS/s)  19.41        20         extracted
==================  ===========  =========  =========

7 Reference and threshold string
--------------------------------

The bias is a beta multiplier with a 167 kohm rppd resistor and a start-up
circuit. Its range banks give the core a unit current of 5 uA in the fast range
and 0.49 uA in the low-power range at typical. The string has 64 rppd units of
about 66 ohm. The table below gives the figures of the bias and the string from
the startup and ladder testbenches (schematic).

=================================================  =======  =========  ========
Figure                                             typical  slow_cold  fast_hot
=================================================  =======  =========  ========
beta-multiplier reference current, uA              0.489    0.320      0.734
string current from the references, uA             58.5     54.1       64.0
integral non-linearity of the string, LSB          0.0016   0.0004     0.013
tap error against the ideal division, largest, mV  0.58     0.54       0.67
largest tap source resistance, kohm                2.68     3.88       2.14
tap settling to 0.1 mV after a code step, ns       48.0     55.6       40.5
=================================================  =======  =========  ========

One LSB of the string is (0.90 - 0.65)/64 = 3.9 mV.

8 Area
------

Only the core is drawn. The table below gives each block's device area (MOS
W L, rppd and cap_cmim bodies) and the footprint of its kit standard cells,
from ``sizing/area.py`` on the cells of this commit. For the blocks that are not
drawn, the drawn area is an estimate that scales their device area by the
drawn core's ratio of layout to devices (8.74) and adds the standard cells; it
is not a layout. The sequencer's figures come from the stock OpenROAD flow
(section 10): its standard cells and the core area of the routed block at 35 %
utilization.

==============  =======  ===========  ==========  ========================
Block           Devices  Device, um2  Cells, um2  Drawn, um2
==============  =======  ===========  ==========  ========================
haboc_core      39       1689         0           14769 (drawn)
haboc_bias      17       757          0           about 6600
haboc_ladder    340      1062         229         about 9500
haboc_restorer  10       2            15          about 30
haboc_srlatch   3        0            24          about 24
haboc_valid     7        0            60          about 60
haboc_drivers   52       4            343         about 376
haboc_decap     18       19757        0           about 13300
haboc_seq       181      0            3075        7265 (placed and routed)
==============  =======  ===========  ==========  ========================

The decoupling's estimate counts its cap_cmim plates above the MOS
capacitors, since the two use different layers.

9 Layout
--------

The core (Gm1, Gm2, the followers, the switches, C1 C2 and the tap hold
capacitor) is drawn by ``layout/haboc_core.py`` with gdstk from the kit's
PCells. Its halves are mirror images about EQ, M1 M2 and the C1 C2 units are in
common centroid, M3 M4 and the followers are interdigitated with dummy gates at
the array ends, and every row sits in a tie ring. No line that switches while
E, F, P and Q float runs beside them (largest coupling 0.022 fF in the
extraction), and the partner nets of each pair run apart. It measures 128.75 by
114.71 um. It passes the kit's KLayout DRC, LVS by Magic and netgen in sign-off
and the kit's KLayout LVS, and the project's own measurement of LU.b and the
wide-metal spacing rules.

.. image:: plots/layout_core.png

10 Sequencer logic
------------------

The sequencer ``haboc_seq`` is synthesisable SystemVerilog. In the channel's
testbenches it runs inside ngspice through d_cosim with Verilator. It is
checked by a self-checking testbench in Icarus Verilog around a reference model
of the slot table that is written apart from the RTL, by a reset test in
Icarus, and by the kit's stock OpenROAD flow at 320 MHz. The table below gives
their figures.

===============================================  ==============  ==========
Figure                                           Value           Limit
===============================================  ==============  ==========
failed checks, every output at every clock edge  0 of 3,919,101  0
outputs unknown after reset is released          0               0
routing DRC and antenna violations               0               0
worst setup and hold slack, slow and fast, ns    0.074           at least 0
standard cells (flip-flops)                      181 (32)
===============================================  ==============  ==========

The testbench runs three seeds of 2000 decisions each, with range changes at
every phase of the synchroniser, code changes around the capture edge and
resets in the middle of decisions. The flow times each corner on the routed
design with a 5 % derate (early 0.95, late 1.05), with inputs from the
microcontroller's registers (0.10 to 1.25 ns after the clock) and outputs into
the phase drivers (1.60 ns budget). The worst slack is a hold path in the fast
corner, from the synchroniser's first to its second flop.

.. image:: plots/sequencer_layout.png

11 Model
--------

The channel's Python model (``model/haboc_model.py``) gives the decision time
against overdrive from the regeneration time constant, the input noise as an
estimate from ``.noise``, and the residual offset as a sum of terms named after
their causes. Its parameters come from block runs of the ``model`` testbench at
the same corner, with the core extracted, and the testbench compares the model
with a transistor decision at 10 mV. The table below gives its figures with
nominal devices from the same CI run.

=====================================================  ===========  ===========  ===========  =============
Figure                                                 typical      slow_cold    fast_hot     Limit
=====================================================  ===========  ===========  ===========  =============
delay at +10 mV, model / transistors, ns               4.85 / 4.71  6.98 / 6.76  5.11 / 4.92
delay error of the model, %                            3.13         3.27         3.76         20 at typical
regeneration time constant tau, ns                     1.92         2.22         1.99
input noise, fast range, estimate from .noise, uV rms  463          359          582          300 (stretch)
input noise, low-power range, estimate, uV rms         415          315          524
=====================================================  ===========  ===========  ===========  =============

The noise is an estimate: ngspice has no periodic noise analysis and its
devices are silent in transient, so the model integrates the ``.noise`` output
of the core in its slot-12 state over the band that the strobe timing sets and
adds the kT/C noise of C1 C2 referred to the input. It misses the stretch row
at every corner. The plot below gives the decision time against overdrive from
the model, with the transistor decisions of the same deck (typical, fast range,
``doc/plots/make_plots.py`` from the model's records, "HABOC model",
section 4.2). Above about
50 mV the model's floor is too high, because the restorer then fires on a
swing that is already there.

.. image:: plots/delay_typical.png

The model's residual offset includes the shift of the stored state while E and
F float (section 5), measured in each sample with a small common-mode kick on E
and F. Over 8 mismatch samples it has the sign of the offset testbench in every
sample, and it lies within 0.73 mV of it at typical but up to 1.62 mV above it
at slow_cold ("HABOC model", section 4.1).

12 Limits not met
-----------------

The table below lists what is not met, with its best figure. The binding rows
and the project's own rows stand in the pending list of the sign-off
configuration with their attempts, and the stretch rows gate nothing.

=================================  ================================  ==============================================
Item                               Best figure                       Record
=================================  ================================  ==============================================
residual offset, fast range        3.59 mV at slow_cold (1.26 met    "Residual offset, fast range", sections 11
                                   at typical)                       and 12
residual offset, low-power range   10.21 mV at slow_cold (0.35 met   "Residual offset, low-power range"
                                   at typical)
restorer in the low-power range    fires late at slow_cold, sample   note "Restorer late in the low-power range"
                                   36 not before the deadline
M1 M2 drain voltage at 0.90 V      -151 mV at ss, 1.03 V, 105 C      "Input-pair headroom at a 0.90 V common mode"
model's residual offset            not compared on the present core  "HABOC model", section 4.1
CI cost                            82 minutes, 533.7 core-minutes    note "CI cost", section 8
input noise, fast range (stretch)  359 uV at slow_cold               "HABOC model", section 3
20 MS/s (stretch)                  8 wrong of 16                     stretch row
=================================  ================================  ==============================================
