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
 vin ──S2──┐                          ┌──── Gm2 (M3 M4, M7 M8 push-pull) ◄── E F ◄─ S5 S6 (E=A, F=B in auto-zero)
 tap ──S1──┴─► Gm1 (M1 M2, loads M5 M6) ─► A B ─► followers M9 M10 ─► A1 B1
  │ Ctap (cap_cmim)                       │           └─ S7 S8 direct / S9 S10 cross ─► P Q ─ C1 C2 ─ E F ─ EQ
 vref_hi ─ 64 x rppd ─ vref_lo            │
   └─ 6-level tree (code[5:0]) ─► tap     └─► self-timed level restorer ─► SR latch ─► dout, valid
 clk, rst_n, range ─► haboc_seq (16 slots, /10) ─► haboc_drivers ─► switches, bias bank select
```

## 2 Results

RESULTS

## 3 Reference, string and area

The bias is a beta multiplier with a 167 kohm rppd resistor and a start-up circuit,
whose range banks give the core a unit current of 5 uA in the fast range and
0.6 uA in the low-power range at typical. Every tail and sink of the core repeats
the bank's unit device. In the low-power range the copies run in weak inversion at
a larger drain voltage than the diode, so they carry about 0.8 uA. The string has 64 rppd units of about 66 ohm and draws
about 58 uA from the references at typical, which is not part of the supply
current. Its tree's n-wells sit at `vref_hi`, so a supply step does not reach the
tap through them.

The table below gives the figures of the bias and the string, from schematic
runs of the startup and ladder testbenches.

LADDER

The area is reported once the core is drawn.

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
| `valid` | output | one-slot pulse in slot 15 of every decision |

The code pins are taken at the clock edge that raises `valid` and applied at the
next slot 0, so a code written before `valid` rises is used by the next decision.
The code pins must be stable for one clock period around that edge. `range` passes
a two-flop synchroniser and takes effect at a slot 0. `dout` is valid while `valid`
is high and holds until the next decision's restorer fires.

## 5 Operation

Every decision runs 16 slots. In the fast range a slot is one period of the
160 MHz clock; in the low-power range a divide-by-10 prescaler makes it ten.

| Slots | S1 tap | S2 vin | S5 S6 | S7 S8 | S9 S10 | EQ | State |
|---|---|---|---|---|---|---|---|
| 0 to 9 | 1 | 0 | 1 | 1 | 0 | 0 | auto-zero, previous decision held |
| 10 | 1 | 0 | 1 | 1 | 0 | 1 | A, B, E and F equalised |
| 11 | 1 | 0 | 0 | 0 | 1 | 1 | zero-input state stored on C1 C2 |
| 12 | 1 then 0 | 0 then 1 | 0 | 0 | 1 then 0 | 0 | EQ opens, then S9 S10, then S1, then S2 closes |
| 13 to 15 | 0 | 1 | 0 | 0 | 1 | 0 | strobe, regeneration, restorer fires, valid in 15 |

The order inside slot 12 is made by gate delays in `haboc_drivers`: S9 S10 open
200 to 600 ps after EQ, S1 opens at least 100 ps later, and S2 closes at least
200 ps after S1 opens.

## 6 Design files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `haboc_core` (with `haboc_gm1`, `haboc_gm2`, `haboc_follower`, `haboc_switch`), `haboc_bias`, `haboc_ladder`, `haboc_restorer`, `haboc_srlatch`, `haboc_drivers`, the top `haboc`, the sequencer's d_cosim view `haboc_seq.spice`, and the core's estimated wire loads |
| `rtl/` | the sequencer `haboc_seq.sv`, its d_cosim wrapper and the script that builds it with `ngspice vlnggen` |
| `sizing/` | gm/ID tables from ngspice sweeps, and the core's headroom inequalities |
| `benches/` | ngspice testbenches, the measurement code and the trip searches; `gen_benches.py` writes the sequenced decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement and sizing code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and a note on every design failure met |

## 7 Building and testing

The project needs the machine's ngspice 45 (with `vlnggen` and d_cosim),
Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges every row. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`.

| Command | Effect |
|---|---|
| `make` | builds the sequencer library and the sizing tables, and prints the headroom inequalities |
| `make test` | the test command: checks the generated testbenches and runs the tests with pytest |
| `make sim` | runs the whole channel at typical and prints its decisions |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make, patch and coreutils from Debian and numpy and pytest from
PyPI into `build/venv`, builds everything, runs `make test`, then `signoff run` on
every configuration, and prints `signoff/pending`.

CI
