#!/usr/bin/env python3
# ============================================================================
# gen_benches.py
# Writes the sequenced channel testbenches
# ============================================================================
"""Write decide.sp, decide_ends.sp, delay.sp, rate20.sp and current.sp from their decision lists.

Each deck drives the whole channel with its sequencer. The script only works out the
piecewise-linear pins from the sequencer's timing, so that every input changes in a
known slot: the code pins in slot 4 of the decision before the one that uses them (the
sequencer takes them at the slot-15 edge and applies them at slot 0), the range pin in
slot 4 of the decision before, and the input and the references in slot 2 of their own
decision, after S2 has opened.
"""

import argparse
import dataclasses
import math
from pathlib import Path

RESET_NS = 5.1
EDGE_NS = 0.1
LSB_STEPS = 64


@dataclasses.dataclass
class Case:
    fast: bool
    code: int
    overdrive: float          # V, vin minus the threshold at the reference pins
    shift: float = 0.0        # V, added to both references


def schedule(cases, period):
    """Start time of slot 0 of each decision, in ns, and the end of the run."""
    first_edge = math.ceil(RESET_NS / period)
    # three settle cycles after reset; slot 0 of the first decision starts at the third
    start = (first_edge + 2) * period
    starts = []
    for case in cases:
        starts.append(start)
        start += 16 * period * (1 if case.fast else 10)
    return starts, start


def steps(points, name):
    """A PWL source text from (time ns, value text) pairs, holding each value until the next."""
    text, level = [], points[0][1]
    text.append(f"0 {{{level}}}")
    for when, value in points[1:]:
        if value == level:
            continue
        text.append(f"{when:.3f}n {{{level}}} {when + EDGE_NS:.3f}n {{{value}}}")
        level = value
    lines, line = [], f"V{name} {name}_src 0 pwl("
    for part in text:
        if len(line) + len(part) > 100:
            lines.append(line)
            line = "+ "
        line += part + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def stimulus(cases, period):
    starts, end = schedule(cases, period)
    slot = [period * (1 if case.fast else 10) for case in cases]
    code, drive, lo, hi, rng = [], [], [], [], []
    bits = {bit: [] for bit in range(6)}
    for index, case in enumerate(cases):
        shift = f"{case.shift:+.6g}" if case.shift else ""
        when = starts[index] + 2 * slot[index] if index else 0
        code.append((when, f"{case.code}"))
        drive.append((when, f"{case.overdrive:.6g}"))
        lo.append((when, f"vref_lo{shift}"))
        hi.append((when, f"vref_hi{shift}"))
        earlier = starts[index - 1] + 4 * slot[index - 1] if index else 0
        rng.append((earlier, "vdd" if case.fast else "0"))
        for bit in range(6):
            bits[bit].append((earlier, "vdd" if case.code >> bit & 1 else "0"))
    sources = [steps(code, "kcode"), steps(drive, "drive"), steps(lo, "vrlo"), steps(hi, "vrhi"), steps(rng, "rng")]
    sources += [steps(bits[bit], f"c{bit}") for bit in range(5, -1, -1)]
    sources.append(INPUT)
    return "\n".join(sources), end


# The input follows the threshold that the string makes from the reference pins, which
# sit 0.6 mV inside their sources because the string draws about 58 uA through 10 ohm.
# The source reads the pins through 10 ns filters: read directly, the strobe's kick on
# the pins closed a loop through the input that stopped decide at fast_hot with a time
# step too small. The references settle for 60 ns or more before each strobe.
INPUT = f"""
* input against the threshold at the reference pins
Rslo  vref_lo seen_lo 1k
Cslo  seen_lo 0 10p
Rshi  vref_hi seen_hi 1k
Cshi  seen_hi 0 10p
Bvin  vin_src 0 v = v(seen_lo) + v(kcode_src)*(v(seen_hi) - v(seen_lo))/{LSB_STEPS} + v(drive_src)"""


HEADER = """{title}
* ============================================================================
* {name}.sp
* {description}
* ============================================================================
* Written by benches/gen_benches.py; edit the script, not this file.

.include $ROOT/cells/haboc.spice

* ----------------------------------------------------------------------------
* Supplies, references, clock and reset
* ----------------------------------------------------------------------------

{supplies}
Rrlo  vrlo_src vref_lo 10
Rrhi  vrhi_src vref_hi 10
Vclk  clk_src 0 pulse(0 {{vdd}} 0 100p 100p {high:.4f}n {period:.4f}n)
Rclk  clk_src clk 50
Vrst  rst_src 0 pwl(0 0 {reset:.2f}n 0 {reset_end:.2f}n {{vdd}})
Rrst  rst_src rst_n 50
Rrng  rng_src range 50
Rc5   c5_src code5 50
Rc4   c4_src code4 50
Rc3   c3_src code3 50
Rc2   c2_src code2 50
Rc1   c1_src code1 50
Rc0   c0_src code0 50
Rin   vin_src vin 1k

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------

{sources}

* ----------------------------------------------------------------------------
* Channel and pin loads
* ----------------------------------------------------------------------------

XDUT vdda vddd 0 vin vref_lo vref_hi code5 code4 code3 code2 code1 code0 range clk rst_n dout valid haboc
Cdout  dout  0 50f
Cvalid valid 0 50f

* 100 pA/V from every node: at -40 C the operating point holds nodes that only
* leakage defines (E, F and M1's gate before the sequencer's first event, the
* restorer's detector nodes), and with 1 pA/V it did not converge at ff.
.options method=gear reltol=1e-4 rshunt=1e10

.control
save {saves}
tran 1n {stop:.1f}n
let strobe = v(xdut.x)
let tap = v(xdut.thr)
let slot15 = v(xdut.seqvalid)
{extra}set wr_singlescale
set wr_vecnames
wrdata {name}.txt strobe tap slot15 v(valid) v(dout) v(vin) v(vref_lo) v(vref_hi) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0){columns}
.endc
.end
"""

# The chip's supply rail feeds each pin through 0.5 ohm of grid with 100 pF of the
# chip's own decoupling, and the channel carries its own decoupling. The bond wire's
# 1 nH lies beyond the chip's decoupling, so only the supply-step testbench, whose
# row sets 2 ohm and 1 nH, carries it. With the 0.5 ohm alone the pin's time
# constant was 5 ps, and the channel testbench stopped with a time step too small
# at vdda.
SUPPLIES = """Vdda  vdda_src 0 {vdd}
Rdda  vdda_src vdda 0.5
Cdda  vdda 0 100p
Vddd  vddd_src 0 {vdd}
Rddd  vddd_src vddd 0.5
Cddd  vddd 0 100p"""

SAVES = "v(dout) v(valid) v(vin) v(vref_lo) v(vref_hi) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.x) v(xdut.thr) v(xdut.seqvalid)"


def pairs(fast, code, shift=0.0, overdrive=1.1e-3, same=False):
    """A 1 mV decision after 250 mV of the opposite sign, both ways; or of the same sign.

    The small decisions aim at 1.1 mV, the middle of the 1.0 to 1.2 mV window that
    decide judges them in."""
    sign = 1 if same else -1
    return [Case(fast, code, sign * 0.25, shift), Case(fast, code, overdrive, shift),
            Case(fast, code, -sign * 0.25, shift), Case(fast, code, -overdrive, shift)]


def decide_cases():
    """Every case in the fast range; the string ends and the same-sign middle case in the
    low-power range, whose decisions cost ten times the simulation time."""
    lsb = 0.25 / LSB_STEPS
    cases = [Case(True, 0, 0.25)]
    cases += pairs(True, 0) + pairs(True, 63) + pairs(True, 63, shift=lsb)
    cases += pairs(True, 32) + pairs(True, 32, same=True)
    cases += pairs(False, 0) + pairs(False, 63) + pairs(False, 32, same=True)
    return cases


def decide_ends_cases():
    """The string ends and the raised references in the fast range, the string ends in
    the low-power range: the cases that the crossings hold."""
    lsb = 0.25 / LSB_STEPS
    cases = [Case(True, 0, 0.25)]
    cases += pairs(True, 0) + pairs(True, 63) + pairs(True, 63, shift=lsb)
    cases += pairs(False, 0) + pairs(False, 63)
    return cases


def delay_cases():
    return [Case(True, 32, 0.25), Case(True, 32, -0.25), Case(True, 32, 0.01), Case(True, 32, -0.25), Case(True, 32, 0.25),
            Case(True, 32, -0.01), Case(True, 32, 0.25)]


def rate20_cases():
    return [Case(True, 0, 0.25)] + pairs(True, 0) + pairs(True, 63) + pairs(True, 32) + pairs(True, 32, same=True)


def current_cases():
    # two settling decisions, then four measured ones in each range; the low-power range
    # settles in its first decision and ends with its last measured one
    fast = [Case(True, 32, (-1) ** index * 0.01) for index in range(6)]
    slow = [Case(False, 32, (-1) ** index * 0.01) for index in range(5)]
    return fast + slow


BENCHES = {
    "decide": ("HABOC decisions at 1 mV after 250 mV, both ranges", "1 mV decisions at the string ends and middle",
               decide_cases, 6.25),
    "decide_ends": ("HABOC decisions at 1 mV after 250 mV at the string ends, both ranges",
                    "1 mV decisions at the string ends", decide_ends_cases, 6.25),
    "delay": ("HABOC strobe to decision at 10 mV overdrive", "Strobe to dout at 10 mV, fast range",
              delay_cases, 6.25),
    "rate20": ("HABOC decisions at 20 MS/s from a 320 MHz clock", "1 mV decisions from a 320 MHz clock",
               rate20_cases, 3.125),
    "current": ("HABOC supply current in both ranges", "Analog supply current over whole decisions",
                current_cases, 6.25),
}


def write(name, folder):
    title, description, make, period = BENCHES[name]
    sources, stop = stimulus(make(), period)
    extra, columns, saves = "", "", SAVES
    if name == "current":
        saves += " i(vdda)"
        extra = "let idda = -i(vdda)\n"
        columns = " idda"
    text = HEADER.format(title=title, name=name, description=description, supplies=SUPPLIES, high=period / 2 - 0.1,
                         period=period, reset=RESET_NS, reset_end=RESET_NS + EDGE_NS, sources=sources, saves=saves,
                         stop=stop + 2, extra=extra, columns=columns)
    (folder / f"{name}.sp").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(Path(__file__).parent))
    options = parser.parse_args()
    for name in BENCHES:
        write(name, Path(options.out))


if __name__ == "__main__":
    main()
