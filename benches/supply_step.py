#!/usr/bin/env python3
# ============================================================================
# supply_step.py
# Trip-point shift for a supply step during compare
# ============================================================================
"""Trip search with and without a 50 mV supply step, at one corner.

The channel's analog blocks, phase drivers and decoupling run from one supply fed
through 2 ohm and 1 nH; sources play the sequencer's outputs. The step is 50 mV with
1 ns edges, up and down, at codes 0 and 63 in both ranges. It starts at the start of
slot 12, 3 ns before the strobe, or at the strobe. Each run starts from the operating
point of slot 9, before EQ closes, and stops as soon as the decision is made, or at the
end of slot 14. A shift is the difference of two trip points. The base trip points,
and every shift that can be the largest, are found to 0.02 mV and the others to
0.2 mV, and the largest shift is printed as shift_mv.
"""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

import measure

STEP_V = 0.05
WINDOW_MV = 8.0
SPAN_MV = 1.0
RESOLUTION_MV = 0.02
COARSE_MV = 0.2
# fewer processes where the machine is shared
PROCESSES = int(os.environ.get("SUPPLY_STEP_PROCESSES", "4"))
# dout is read at the end of slot 14, before valid rises. A run goes on for up to two
# slots more, until dout has risen or the restorer has reset the latch, which starts at 0,
# so that a decision towards 1 that comes too late still gives its time.
DEADLINE_SLOTS = 2
EXTRA_SLOTS = 2

# Slot 11 starts a slot and a quarter into the run. An operating point taken with EQ
# closed can hold A and B near the supply in the low-power range, a state that the
# sequence never reaches, so the run starts before EQ closes.
START = 1.25

# step times in slots from the start of slot 11, plus a time in s
TIMES = {"slot12": (1.0, 0.0), "late": (2.0, -3e-9), "strobe": (2.0, 0.0)}

# Growth of A - B over a window after the strobe, in slots, as in the offset testbench;
# the fast window starts after the edge of a step at the strobe
GROWTH = {"fast": (0.2, 0.4), "lp": (0.2, 0.3)}

DECK = """HABOC supply step, one corner
.include "{header}"
.include "{netlist}"

.param lowpower=0 slot=6.25n edge=50p code=0 rise=1n step=0 when=1
Vsup sup_src 0 pwl(0 {{vdd}} {{when}} {{vdd}} {{when+rise}} {{vdd+step}})
Rsup sup_src sup_pad 2
Lsup sup_pad vsup 1n
* Pad, ESD clamp and lead, as in the channel testbenches. 10 pF on 2 ohm is 20 ps, far
* below the 1 ns edges, so the step that reaches the channel is the same. The solver
* has stopped at this node with a time step too small as the latch switched, with no
* capacitance, 1 pF and 10 pF (low-power range, one run in a hundred or so), and
* such a run is repeated as below.
Csup sup_pad 0 10p
Vrlo vrlo_src 0 {{vref_lo}}
Rrlo vrlo_src vref_lo 10
Vrhi vrhi_src 0 {{vref_hi}}
Rrhi vrhi_src vref_hi 10

* ----------------------------------------------------------------------------
* Sequencer outputs from slot 9
* ----------------------------------------------------------------------------

.param s11={start}*slot s12={{s11+slot}} s13={{s11+2*slot}}
Vaz    az     0 pwl(0 {{vdd}} {{s11}} {{vdd}} {{s11+edge}} 0)
Veq    eq     0 pwl(0 0 {{s11-slot}} 0 {{s11-slot+edge}} {{vdd}} {{s12}} {{vdd}} {{s12+edge}} 0)
Vcross cross  0 pwl(0 0 {{s11}} 0 {{s11+edge}} {{vdd}} {{s12}} {{vdd}} {{s12+edge}} 0 {{s13}} 0 {{s13+edge}} {{vdd}})
Vtap   tap    0 pwl(0 {{vdd}} {{s12}} {{vdd}} {{s12+edge}} 0)
Vsam   sample 0 pwl(0 0 {{s12}} 0 {{s12+edge}} {{vdd}})
Vren   ren    0 pwl(0 0 {{s13}} 0 {{s13+edge}} {{vdd}})
Vfast  fast   0 {{vdd*(1-lowpower)}}
Vcode  qcode  0 {{vdd*code/63}}
Vzero  zero   0 0

XDRV az eq cross tap sample ren zero fast qcode qcode qcode qcode qcode qcode vsup 0
+    s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 validout haboc_drivers

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

Vthr  thr_src 0 {{vref_lo+code*(vref_hi-vref_lo)/64}}
Vos   vin_src thr_src dc 0
Rin   vin_src vin 1k

XBIAS vsup 0 fasts fastsb nbias haboc_bias
XLAD  vref_hi vref_lo c5 c4 c3 c2 c1 c0 thr vsup 0 haboc_ladder
XCORE vin thr a b a b a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vsup 0 haboc_core
XREST a b rens sn rn vsup 0 haboc_restorer
XLAT  sn rn dout vsup 0 haboc_srlatch
XDEC  vsup vsup 0 haboc_decap
Cdout dout 0 50f

.ic v(xlat.q)=0 v(xlat.qb)={{vdd}}
.options method=gear reltol=1e-4 noinit rshunt=1e12
.end
"""


def schematic_core(netlist, root, folder):
    """The bench's netlist with the core's extracted view replaced by its schematic.

    The specification sets the supply-step row on the schematic. The extracted core
    tripled the time of this testbench, the longest of CI, so it is swapped out here
    and the other blocks stay as the netlist gives them.
    """
    text = netlist.read_text()
    found = re.search(r"^\.subckt\s+haboc_core\s.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not found:
        return netlist
    cells = folder / "cells_schematic_core.spice"
    cells.write_text(text[:found.start()] + f".include {root}/cells/haboc_core.spice\n" + text[found.end():])
    return cells


def kept(decide, answers):
    """decide, with every answer kept in answers by offset, so that no offset runs twice."""
    def run(offset):
        key = round(offset, 12)
        if key not in answers:
            answers[key] = (offset, decide(offset))
        return answers[key][1]
    return run


def coarse_trip(decide, answers, centre, span, window, slope=None):
    return measure.trip_timed(kept(decide, answers), centre, span, COARSE_MV * 1e-3, window, slope=slope)


def fine_trip(decide, answers):
    """Trip point to RESOLUTION_MV from the 0 and the 1 that closed a coarse search.

    A search straight to the fine resolution cost up to 16 runs at slow_cold: where its
    first estimate falls on the side of 0, the runs there give no timing, and the
    search goes out to the window's end and closes in again slowly. Started from the
    coarse pair, whose answers are kept, it never runs outside it.
    """
    zero = max(offset for offset, (decision, _, _) in answers.values() if decision == 0)
    one = min(offset for offset, (decision, _, _) in answers.values() if decision == 1)
    return measure.trip_timed(kept(decide, answers), (zero + one) / 2, (one - zero) / 2, RESOLUTION_MV * 1e-3,
                              2 * (one - zero))


def contenders(moves):
    """Indices of the coarse shifts that can still be the largest once resolved.

    A coarse trip point lies within half the coarse resolution of the true one, so a
    shift more than the coarse resolution below the largest cannot overtake it.
    """
    largest = max(abs(move) for move in moves)
    margin = (COARSE_MV + RESOLUTION_MV) * 1e-3
    return [index for index, move in enumerate(moves) if abs(move) >= largest - margin]


def group(deck, folder, vdd, name, slot, code):
    """Base trip and every step case of one range and code, in an ngspice process of its own.

    The base trip point is found to the fine resolution and every stepped one to the
    coarse resolution first. Each step case whose shift can still be the group's largest
    is then resolved to the fine resolution, so the largest shift is exact to it.
    """
    window, span = WINDOW_MV * 1e-3, SPAN_MV * 1e-3
    stops = [("dout", ">", 0.8 * vdd), ("rn", "<", vdd / 2)]
    strobe = (START + 2) * slot
    probes = [(f"growth_{end}", "ab", strobe + when * slot) for end, when in zip("ab", GROWTH[name])]
    deadline = strobe + DEADLINE_SLOTS * slot
    # a run goes on at least to the end of the growth window, so that every run gives it
    hold = strobe + GROWTH[name][1] * slot
    arguments = (slot / 50, strobe, deadline, deadline + EXTRA_SLOTS * slot, probes, {"ab": "v(a) - v(b)"})
    lines, runs = [], []
    spice = measure.Ngspice(deck, folder / f"supply_step_{name}_code{code}.log")
    try:
        spice.command("save v(dout) v(vsup) v(a) v(b) v(sn) v(rn)")

        def select(step, when):
            spice.command(f"alterparam lowpower={int(name == 'lp')}")
            spice.command(f"alterparam slot={slot:.6g}")
            spice.command(f"alterparam code={code}")
            spice.command(f"alterparam step={step:.6g}")
            spice.command(f"alterparam when={when:.6g}")
            spice.command("reset")

        def decide(offset):
            runs.append(offset)
            try:
                decision, seen, lateness = spice.decide_timed("vos", offset, *arguments, supply="vsup",
                                                              stops=stops, hold=hold)
            except measure.MeasureError:
                # A run at slow_cold (fast range, code 0, step down at the strobe,
                # 3.66 mV) stopped at its first time point without convergence. A
                # failed run is repeated once 1 uV higher, and a second failure
                # stops the bench. The note names the log that holds ngspice's
                # message rather than repeating it, since the repeated run gives
                # the figure.
                lines.append(f"supply_step: the run at {offset * 1e3:.4f} mV did not converge, see "
                             f"{spice.log.name}; repeated 1 uV higher")
                runs.append(offset + 1e-6)
                decision, seen, lateness = spice.decide_timed("vos", offset + 1e-6, *arguments, supply="vsup",
                                                              stops=stops, hold=hold)
            return decision, seen["growth_b"] - seen["growth_a"], lateness

        # base trip point
        select(0.0, START * slot)
        answers = {}
        coarse_trip(decide, answers, 0.0, span, window)
        base = fine_trip(decide, answers)
        lines.append(f"trip_{name}_code{code}_mv = {base * 1e3:.4f}")

        # The step searches start from the slope of the early figure at the base
        # trip point, which saves a run each.
        slope = (answers[round(span, 12)][1][1] - answers[round(-span, 12)][1][1]) / (2 * span)
        cases = []
        for label, (slots, offset) in TIMES.items():
            # the shift of a step down is near the opposite of the shift up
            guess = base
            for sign in (1, -1):
                when = (START + slots) * slot + offset
                select(sign * STEP_V, when)
                answers = {}
                trip = coarse_trip(decide, answers, guess, span, window, slope)
                guess = 2 * base - trip
                cases.append({"label": label, "sign": sign, "when": when, "answers": answers, "trip": trip,
                              "fine": False})

        for index in contenders([case["trip"] - base for case in cases]):
            case = cases[index]
            select(case["sign"] * STEP_V, case["when"])
            case["trip"], case["fine"] = fine_trip(decide, case["answers"]), True

        moves = [case["trip"] - base for case in cases]
        for case, move in zip(cases, moves):
            figure = f"{move * 1e3:+.4f} mV" if case["fine"] else f"{move * 1e3:+.2f} mV (to {COARSE_MV} mV)"
            lines.append(f"{name} code {code} step {case['sign'] * STEP_V * 1e3:+.0f} mV {case['label']}: "
                         f"trip moves {figure}")
        lines.append(f"worst_{name}_code{code}_mv = {measure.worst(moves) * 1e3:.4f}")
        lines.append(f"runs_{name}_code{code} = {len(runs)}")
    finally:
        spice.close()
    return lines, moves


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "supply_step.sp"
    netlist = schematic_core(Path(os.environ["SIGNOFF_NETLIST"]), root, folder)
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=root, start=START))

    # Each range and code runs in its own ngspice process, so that the longest
    # testbench of CI does not set its wall time; each process has one thread.
    groups = [(name, slot, code) for name, slot in (("fast", 6.25e-9), ("lp", 62.5e-9)) for code in (0, 63)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = [pool.submit(group, deck, folder, vdd, *one) for one in groups]
        done = [result.result() for result in results]
    shifts = []
    for lines, moves in done:
        print("\n".join(lines))
        shifts += moves
    print(f"shift_mv = {abs(measure.worst(shifts)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"supply_step: {error}")
