# HABOC

HABOC is an auto-zeroed comparator channel for a microcontroller on IHP SG13G2. It
compares the pin `vin` with a threshold that six code pins pick from a 64-unit
string between `vref_lo` (0.65 V) and `vref_hi` (0.90 V), and it resolves 1 mV at
10 MS/s in its fast range and at 1 MS/s in its low-power range. It runs from one
1.08 to 1.32 V supply on sg13_lv devices over -40 to 105 C.

The front end is the self-calibrating comparator of Razavi and Wooley ("Design
Techniques for High-Speed, High-Resolution Comparators", IEEE JSSC, December
1992), as described in "A High Speed Rail To Rail Micropower Comparator", section
III. The preamplifier Gm1 and the regenerative stage Gm2 share the output nodes A
and B. Gm2 sees them through source followers and two cap_cmim storage capacitors,
whose loop is negative during auto-zero and positive during compare, so the
offsets of both stages are stored at the output.

## 1 Block diagram

```
 vin ──S2──┐                                      ┌──── Gm2 (M3 M4, small push-pull M7 M8) ◄── E F ◄─ S5 S6 (E=A, F=B in auto-zero)
 tap ──S1──┴─► Gm1 (M1 M2, loads M5 M6, cross M5X M6X) ─► A B ─► followers M9 M10 ─► A1 B1
  │ Ctap (cap_cmim)                                   │           └─ S7 S8 direct / S9 S10 cross ─► P Q (hold CP CQ) ─ C1 C2 ─ E F ─ EQ
 vref_hi ─ 64 x rppd ─ vref_lo                        │
   └─ 6-level tree (code[5:0]) ─► tap                 └─► self-timed level restorer ─► SR latch ─► dout ─► valid gate ─► valid
 clk, rst_n, range ─► haboc_seq (16 slots, /10) ─► haboc_drivers ─► switches, bias bank select
```

## 2 Results

The figures below were printed by one whole run of `.ci/run` on a clean clone of
commit eae9a2a on 2026-12-27 (verdicts SIGNOFF PASS for `signoff/core.toml` and
`signoff/crossing.toml`, SIGNOFF OPEN for `signoff/haboc.toml` with the two
offset rows on the pending list). In that run the core is simulated from its
extracted layout and every other block from its schematic. The corner is the
one where the figure is worst; "all" means typical, slow_cold and fast_hot,
and "crossings" the ten supply and temperature crossings of
`signoff/crossing.toml`.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| `decide_1mv` | 0 wrong decisions | 0 of 32 at each corner, `dout` judged when `valid` rises and before it falls, 16 decisions of 1.089 to 1.106 mV; `dout` ahead of `valid` by 0.75 ns at least | all | extracted core | met |
| `decide_crossing` (own) | 0 wrong decisions | 0 of 20 at each crossing, 10 decisions of 1.097 to 1.102 mV; `dout` ahead of `valid` by 0.45 ns at least | crossings | extracted core | met |
| `function_typical` | 0 wrong decisions | 0 of 28 | typical | extracted core | met |
| `delay_10mv` | at most 15 ns | 7.07 ns (6.76 ns the other sign) | slow_cold | extracted core | met |
| `rate_20msps` (stretch) | 0 wrong decisions | 8 of 16, six with no `valid` in slot 15 and two with a `valid` under 1 ns | typical | extracted core | missed, stretch row |
| `offset_residual_fast` | within ±2 mV, mean and 3 sigma of 40 | 3.59 mV (mean +1.10, sigma 0.83); 1.26 mV at typical (mean +0.32, sigma 0.31) | slow_cold | extracted core | pending |
| `offset_residual_lp` | within ±2 mV, mean and 3 sigma of 40 | 10.21 mV (mean +0.91, sigma 3.10), 2.47 mV without sample 36; 0.35 mV at typical (mean +0.11, sigma 0.08) | slow_cold | extracted core | pending |
| `offset_raw` (printed only) | none | 22.4 mV at slow_cold and 20.3 mV at typical (mean and 3 sigma of 40) | | extracted core | printed |
| `supply_step` | at most 2 mV | 1.16 mV (fast range, code 0, trip points to 0.02 mV, for steps that start at the start of slot 12, 3 ns before the strobe or at the strobe); 0.43 mV typical, 0.25 mV fast_hot | slow_cold | schematic | met |
| `current_fast` | at most 140 uA | 134.5 uA | typical | schematic blocks, extracted core | met |
| `current_lp` | at most 20 uA | 19.43 uA | typical | schematic blocks, extracted core | met |
| `storage_loop_pm` | at least 45 deg | 100.1 deg (low-power range) | slow_cold | extracted core | met |
| `bias_start` | 0.95 to 1.05 | 0.9999 to 1.0001 | all | schematic | met |
| `bias_start_current` | at least 0.1 uA | 0.320 uA | slow_cold | schematic | met |
| `model_delay` | at most 20 % | 3.13 % | typical | model against the extracted core | met |
| `model_noise` (stretch) | at most 300 uV | 359 to 582 uV, estimate from .noise | fast_hot | model | missed, stretch row |
| `sequencer_bench` | 0 failed checks | 0 | | RTL in Icarus Verilog | met |
| `sequencer_reset` | 0 unknown outputs | 0 | | RTL in Icarus Verilog | met |
| `flow_violations` | 0 | 0 (routing DRC and antenna) | | routed sequencer | met |
| `flow_slack` | at least 0 ns | 0.074 ns (hold, fast corner) | slow and fast, 5 % derate | routed sequencer | met |
| `eq_to_cross_gap` (own) | 200 to 600 ps | 294 to 455 ps | fast_hot to slow_cold | schematic | met |
| `driver_timing` (own) | 0 gaps out of bounds | 0 | all | schematic | met |
| `tap_settling` (own) | at most 6.6 kohm | 3.88 kohm | slow_cold | schematic | met |
| `core_loop_pm` (core, own) | at least 45 deg | met | all | extracted core alone | met |
| `floating_coupling` (core, own) | at most 0.1 fF | 0.022 fF | | extracted core | met |
| `bias_start_crossing` (own) | 0.95 to 1.05 | met | ss, 1.08 V, -40 C, bcs | schematic | met |
| `unit_current_fast` (own) | 4.0 to 6.3 uA | 5.31 uA | typical | schematic | met |
| planted faults | each caught by its row | caught (startup_cut, caps_swapped, eq_early, fast_bank_length) | | | met |

The core now has cross-coupled loads beside its diode loads, so A and B see a
large common-mode and a small differential conductance, and a common-mode step
of the floating nodes E and F barely reaches the decision (record "Residual
offset, fast range", sections 11 and 12, and the document "Offset budget of the
core"). On the nominal schematic core the share of a planted offset that
survives auto-zero is 0.002 and 0.012 (fast and low-power, typical) and -0.011
and 0.032 (slow_cold), against 0.19, 0.10, -0.02 and 0.28 before. At typical
both offset rows are met on the extracted core. At slow_cold the extracted
core regenerates more slowly, slot 11 leaves about 0.15 of the stored offset in
the fast range, decisions near the trip point come late, and in the low-power
range the restorer fires late, for one sample not before the deadline up to
+19.6 mV (record "Residual offset, low-power range"). The attempts at the
missed rows are recorded in `doc/attempts/`, the crossing runs in the document
"Corner crossings" under `doc/`, and the channel's figures at every corner in
the datasheet "HABOC auto-zeroed comparator channel" under `doc/`.

The first two plots below were drawn by `doc/plots/make_plots.py` from the
files of the same run of commit eae9a2a; the third comes from the model's
records of the core before its loads changed and was not redrawn: every decision of the channel testbench at
typical, the residual offset of each mismatch sample against its offset before
auto-zero, and the decision time against overdrive from the model with the
transistor decisions beside it.

![Channel decisions at typical](doc/plots/channel_typical.png)

![Residual offset against the offset before auto-zero](doc/plots/offset.png)

![Decision time against overdrive](doc/plots/delay_typical.png)

## 3 Reference, string and area

The bias is a beta multiplier with a 167 kohm rppd resistor and a start-up circuit,
whose range banks give the core a unit current of 5 uA in the fast range and
0.49 uA in the low-power range at typical. Every tail and sink of the core repeats
the bank's unit device. In the low-power range the copies run in weak inversion at
a larger drain voltage than the diode, so they carry about 0.66 uA (an operating
point of the schematic in auto-zero at typical). The string has 64 rppd units of
about 66 ohm and draws 58.5 uA from the references at typical (table below),
which is not part of the supply current. Its tree's n-wells sit at `vref_hi`, so a supply step does not reach the
tap through them.

The table below gives the figures of the bias and the string, from schematic
runs of the startup and ladder testbenches.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| beta-multiplier reference current, both ramps and ranges | 0.489 uA | 0.320 uA | 0.734 uA |
| start-up device current at the live point, fast / low-power range | 1.5e-5 nA / 1.5e-5 nA | 4.8e-11 nA / 4.8e-11 nA | 0.084 nA / 0.084 nA |
| string current from the references | 58.5 uA | 54.1 uA | 64.0 uA |
| tap error against the ideal division at codes 0, 21, 32, 42 and 63, largest | 0.58 mV | 0.54 mV | 0.67 mV |
| integral non-linearity | 0.0016 LSB | 0.0004 LSB | 0.013 LSB |
| largest tap source resistance over all 64 codes | 2.68 kohm | 3.88 kohm | 2.14 kohm |
| tap settling to 0.1 mV after a code step (63 to 0, 0 to 63, to 32), slowest | 48.0 ns | 55.6 ns | 40.5 ns |
| tap kick from a 50 mV supply step at codes 0 and 63, peak | 0.31 mV | 0.23 mV | 0.37 mV |

These figures are from the `startup` and `ladder` testbenches in the same CI run (schematic).

The drawn core measures 128.75 by 114.71 um (14769 um2, the layout's bounding
box). The sequencer, placed and routed by the stock OpenROAD flow, has 181
standard cells (32 flip-flops) in a core of 7265 um2 (flow testbench, CI run of
commit 9727c01). The analog blocks other
than the core are not drawn; the datasheet gives their device area and an
estimate of their drawn area (`sizing/area.py`).

## 4 Pins

The channel's pins are listed below. Logic inputs are 1.2 V CMOS levels.

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vddd`, `vss` | supply | analog and logic supply, both on the 1.08 to 1.32 V rail |
| `vin` | input | signal, compared with the threshold |
| `vref_lo`, `vref_hi` | input | string ends, 0.65 V and 0.90 V |
| `code5` to `code0` | input | threshold code k, tap at vref_lo + k (vref_hi - vref_lo)/64 |
| `range` | input | 1 selects the fast range |
| `clk` | input | 160 MHz slot clock (320 MHz for 20 MS/s) |
| `rst_n` | input | asynchronous reset, active low |
| `dout` | output | held decision, 1 when vin is above the threshold |
| `valid` | output | pulse in slot 15 once `dout` holds the decision |

`valid` rises at the start of slot 15, or later in slot 15 once `dout` holds the
decision, and falls at the end of slot 15. `dout` is valid while `valid` is high
and holds until the next decision's restorer fires. A decision that reaches
`dout` less than about 2 ns before the end of slot 15 can raise a pulse narrower
than 1 ns or none. The code pins are taken at the clock edge that starts slot 15 and
applied at the next slot 0, so a code written before slot 15 starts is used by
the next decision. The code pins must be stable for one clock period around that
edge. `range` passes a two-flop synchroniser and takes effect at a slot 0.

## 5 Operation

Every decision runs 16 slots. In the fast range a slot is one period of the
160 MHz clock; in the low-power range a divide-by-10 prescaler makes it ten.

| Slots | S1 tap | S2 vin | S5 S6 | S7 S8 | S9 S10 | EQ | State |
|---|---|---|---|---|---|---|---|
| 0 to 9 | 1 | 0 | 1 | 1 | 0 | 0 | auto-zero, previous decision held |
| 10 | 1 | 0 | 1 | 1 | 0 | 1 | A, B, E and F equalised |
| 11 | 1 | 0 | 0 | 0 | 1 | 1 | zero-input state stored on C1 C2 |
| 12 | 1 then 0 | 0 then 1 | 0 | 0 | 1 then 0 | 0 | EQ opens, then S9 S10, then S1, then S2 closes |
| 13 to 15 | 0 | 1 | 0 | 0 | 1 | 0 | strobe, regeneration, restorer fires, valid in 15 once dout holds the decision |

vin must hold its final value from the start of slot 11 until the strobe at the
start of slot 13. A 250 mV step of vin during slot 11 makes the next 1 mV decision
wrong, while the same step at the start of slot 10 leaves it right (fast range,
extracted core, vin from 100 ohm).

The order inside slot 12 is made by gate delays in `haboc_drivers`: S9 S10 open
200 to 600 ps after EQ, S1 opens at least 100 ps later, and S2 closes at least
200 ps after S1 opens.

## 6 Layout

The core (`haboc_core`: Gm1, Gm2, the followers, the switches, C1 C2 and the tap
hold capacitor) is drawn by `layout/haboc_core.py` with gdstk from the kit's
PCells, each generated on its own by KLayout. Its two halves are mirror images
about EQ, M1 M2 and the C1 C2 units are placed in common centroid, M3 M4 and the
followers are interdigitated with dummy gates at the array ends, and every row
sits in a tie ring. The storage nodes E, F, P and Q run next to a supply shield,
away from the switch gates and the inputs, because they float from EQ's opening
to the strobe: no switching line couples more than 0.1 fF to them in the
extraction (own row `floating_coupling` of `signoff/core.toml`, largest
0.022 fF). The partner nets of each pair (A B, E F, A1 B1, P Q) run apart,
because they move in opposite directions during regeneration. The core measures
128.75 by 114.71 um. Its floorplan, routing and
extracted capacitances are described in the note "Core layout".

![Core layout](doc/plots/layout_core.png)

The layout is checked by `signoff run signoff/core.toml` (the kit's KLayout DRC,
LVS by Magic and netgen, extraction, and the storage loop's phase margin on the
extracted core alone), by the kit's own KLayout LVS deck (`make layout-lvs`), and
by `layout/rules.py` (`make layout-rules`), which measures the latch-up tie
distance LU.b and the wide-metal spacing rules on the GDS. The channel's
configuration simulates the extracted core in every testbench.

## 7 Design files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `haboc_core` (with `haboc_gm1`, `haboc_gm2`, `haboc_follower`, `haboc_switch`), `haboc_bias`, `haboc_ladder`, `haboc_restorer`, `haboc_srlatch`, `haboc_valid`, `haboc_drivers`, `haboc_decap`, the top `haboc` and the sequencer's d_cosim view `haboc_seq.spice` |
| `layout/` | the core's layout script, the LVS netlist writer for the kit's deck, and the rule script |
| `rtl/` | the sequencer `haboc_seq.sv`, its d_cosim wrapper and the script that builds it with `ngspice vlnggen` |
| `verif/` | the sequencer's reference model of the slot table, its self-checking testbench and its reset test, for Icarus Verilog |
| `flow/` | the script, configuration and constraints that take the sequencer through the stock OpenROAD flow |
| `model/` | the channel's Python model |
| `sizing/` | gm/ID tables from ngspice sweeps, the core's headroom inequalities, and the device area of each block |
| `benches/` | ngspice testbenches, the measurement code and the trip searches; `gen_benches.py` writes the sequenced decks; `crossings.toml` holds the crossing corners |
| `signoff/` | the channel's configuration `haboc.toml`, the drawn core's `core.toml`, the crossing cases in `crossing.toml` (the 1 mV decisions at every supply and temperature crossing, and a mended start-up case), the locked limits and the pending list |
| `tests/` | tests of the measurement, sizing, layout-rule and LVS-netlist code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossing runs, the attempt records of the missed rows and a note on every design failure met |

## 8 Building and testing

The project needs the machine's ngspice 45 (with `vlnggen` and d_cosim),
Verilator, Icarus Verilog 13, KLayout with its Python module (`$PYTHON_EXE`),
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (the stock
flow), the IHP SG13G2 kit under `$PDK_ROOT`, numpy, pytest and gdstk from PyPI,
and the sign-off command `signoff`, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`.

| Command | Effect |
|---|---|
| `make` | builds the sequencer library and the sizing tables, and prints the headroom inequalities at the supply and 50 mV below it |
| `make layout` | draws the core into `build/layout/haboc_core.gds` |
| `make layout-lvs` | runs the kit's KLayout LVS on the core and fails on a mismatch |
| `make layout-rules` | measures LU.b and the wide-metal spacing on the core's GDS and fails on a violation |
| `make test` | the test command: checks the generated testbenches and runs the tests with pytest |
| `make sim` | runs the whole channel at typical and prints its decisions |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs each block's shortest testbench at the four crossings, outside CI |
| `make layout-plot` | redraws the layout picture |
| `make flow` | takes the sequencer through the stock OpenROAD flow in `build/flow` and prints its violations and slack |
| `make flow-plot` | redraws the picture of the routed sequencer |
| `make model-records` | runs the model's long records (offset over mismatch, delay against overdrive, noise) outside CI |
| `python3 sizing/area.py` | prints the device area of each block and the estimate of its drawn area |
| `python3 doc/plots/make_plots.py --run DIR` | redraws the datasheet's plots from a sign-off run folder and the model's records; needs matplotlib from PyPI, outside CI |

`.ci/run` installs make, patch and coreutils from Debian and numpy, pytest and
gdstk from PyPI into `build/venv`, builds the sequencer, the tables and the
layout, runs both LVS and rule targets and `make test`, then `signoff run` on
every configuration, prints `signoff/pending`, and ends with its wall time and
the CPU time (user and system) of all its steps.

The whole of `.ci/run` on a clean clone of commit eae9a2a took 82 minutes of wall
time and 533.7 core-minutes of CPU on this 8-core machine on 2026-12-27 (its own
last lines), over the budget of 30 minutes and 200 core-minutes (pending row
`ci_budget`). A 2-core machine would need more than 4 hours at the same CPU
time, over CI's limit of 120 minutes. The note "CI cost" under `doc/notes/`
gives the cost of each testbench.
