#!/usr/bin/env python3
# ============================================================================
# model.py
# Block runs, model parameters and model against transistors
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import haboc_model as model  # noqa: E402

FAST_SLOT = 6.25e-9
LP_SLOT = 62.5e-9
STROBE_SLOTS = 4
DEADLINE_SLOTS = 6
COMPARED_V = 10e-3
REGENERATION_V = 2e-3
FIT_START = 3.0
LINEAR_SPAN = (6e-3, 30e-3)
PAIRS = 4
KICK_A = 30e-6
KICK_MIN_V = 5e-3
PARAMETER_FILE = "model_parameters.json"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Core devices by their connections
# ----------------------------------------------------------------------------

# role: MOS type, gate net, and the nets that drain and source must include. The
# names are the core's own ports and its net g1, so the schematic and the extracted
# view, whose devices are numbered differently, give the same roles.
ROLES = {
    "gm1": ("sg13_lv_nmos", "g1", ("a",)),
    "gm2": ("sg13_lv_nmos", "tap", ("b",)),
    "gm3": ("sg13_lv_nmos", "e", ("a",)),
    "gm4": ("sg13_lv_nmos", "f", ("b",)),
    "gm5": ("sg13_lv_pmos", "a", ("a", "vdda")),
    "gm6": ("sg13_lv_pmos", "b", ("b", "vdda")),
    "gm5x": ("sg13_lv_pmos", "b", ("a", "vdda")),
    "gm6x": ("sg13_lv_pmos", "a", ("b", "vdda")),
    "gm7": ("sg13_lv_pmos", "e", ("a", "vdda")),
    "gm8": ("sg13_lv_pmos", "f", ("b", "vdda")),
}


def subcircuits(text):
    """Ports and element lines of each subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"a .subckt line without a name: {line}")
            current = ([word for word in words[2:] if "=" not in word], [])
            found[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def flatten(library, name, nets, path, scope=""):
    """Kit devices under one instance as (instance path, model, nodes).

    Nets of the instance's own subcircuit keep their names, deeper ones take the
    instance path of their subcircuit as a prefix.
    """
    if name not in library:
        raise BenchError(f"the netlist has no subcircuit {name}")
    ports, body = library[name]
    if len(ports) != len(nets):
        raise BenchError(f"{path} connects {len(nets)} nets to the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))
    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise BenchError(f"an instance without nodes or model in {name}: {' '.join(words)}")
        kind, nodes = plain[-1], [mapping.get(node, f"{scope}{node}") for node in plain[:-1]]
        where = f"{path}.{words[0]}"
        if kind in library:
            found += flatten(library, kind, nodes, where, f"{scope}{words[0]}.")
        else:
            found.append((where, kind, nodes))
    return found


def core_roles(devices):
    """Device paths of each transconductance role; every role must be found."""
    roles = {}
    for role, (kind, gate, channel) in ROLES.items():
        roles[role] = [path for path, found, nodes in devices
                       if found == kind and len(nodes) == 4 and nodes[1] == gate
                       and all(net in (nodes[0], nodes[2]) for net in channel)]
        if not roles[role]:
            raise BenchError(f"no device of the core takes the role of {role}")
    return roles


def storage_units(devices):
    """cap_cmim units of C1 (E to P) and C2 (F to Q)."""
    units = {"c1": [], "c2": []}
    for path, kind, nodes in devices:
        if kind == "cap_cmim" and set(nodes) == {"e", "p"}:
            units["c1"].append(path)
        elif kind == "cap_cmim" and set(nodes) == {"f", "q"}:
            units["c2"].append(path)
    if not units["c1"] or not units["c2"]:
        raise BenchError("the core has no cap_cmim between E and P or between F and Q")
    return units


# ----------------------------------------------------------------------------
# ngspice in batch mode
# ----------------------------------------------------------------------------

ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|no convergence|singular matrix|timestep too small")


def batch(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise BenchError(f"ngspice: {bad[0].strip()}; see {log}")
    return text


# ----------------------------------------------------------------------------
# Core transients from slot 9
# ----------------------------------------------------------------------------

# Sources play the sequencer's outputs into the real phase drivers, as in the offset
# testbench, and the core runs with its bias, restorer and latch. The latch starts at
# 0 for runs towards 1 and at 1 for the compared run towards 0.
TRAN_DECK = """HABOC model, core transients
.include "{header}"
.include "{netlist}"

.param lowpower=0 slot={slot} edge=50p
Vdda vdda_src 0 {{vdd}}
Rdda vdda_src vdda 0.5
Cdda vdda 0 100p
Vddd vddd_src 0 {{vdd}}
Rddd vddd_src vddd 0.5
Cddd vddd 0 100p

* ----------------------------------------------------------------------------
* Sequencer outputs from slot 9
* ----------------------------------------------------------------------------

Vaz     az     0 pwl(0 {{vdd}} {{2*slot}} {{vdd}} {{2*slot+edge}} 0)
Veq     eq     0 pwl(0 0 {{slot}} 0 {{slot+edge}} {{vdd}} {{3*slot}} {{vdd}} {{3*slot+edge}} 0)
Vcross  cross  0 pwl(0 0 {{2*slot}} 0 {{2*slot+edge}} {{vdd}} {{3*slot}} {{vdd}} {{3*slot+edge}} 0 {{4*slot}} 0 {{4*slot+edge}} {{vdd}})
Vtapsel tapsel 0 pwl(0 {{vdd}} {{3*slot}} {{vdd}} {{3*slot+edge}} 0)
Vsam    sample 0 pwl(0 0 {{3*slot}} 0 {{3*slot+edge}} {{vdd}})
Vren    ren    0 pwl(0 0 {{4*slot}} 0 {{4*slot+edge}} {{vdd}})
Vfast   fast   0 {{vdd*(1-lowpower)}}
Vzero   zero   0 0

XDRV az eq cross tapsel sample ren zero fast zero zero zero zero zero zero vddd 0
+    s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 validout haboc_drivers

* ----------------------------------------------------------------------------
* Core, threshold and input
* ----------------------------------------------------------------------------

Vthr thr_src 0 {{(vref_lo+vref_hi)/2}}
Rthr thr_src tap 2k
Vos  vin_src thr_src dc 0
Rin  vin_src vin 1k

XBIAS vdda 0 fasts fastsb nbias haboc_bias
XCORE vin tap a b a b a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vdda 0 haboc_core
XREST a b rens sn rn vdda 0 haboc_restorer
XLAT  sn rn dout vddd 0 haboc_srlatch
XDEC  vdda vddd 0 haboc_decap
Cdout dout 0 50f

* Common-mode kick on E and F, 1 ns after slot 12 starts. Its current is zero except in
* the kick run, so the other runs see the same circuit.
Vkick      kick      0 0
Vkickshape kickshape 0 pwl(0 0 {{3*slot+1n}} 0 {{3*slot+1.05n}} 1 {{3*slot+1.15n}} 1 {{3*slot+1.2n}} 0)
Bkicke e 0 i=v(kick)*v(kickshape)
Bkickf f 0 i=v(kick)*v(kickshape)

.ic v(xlat.q)={latch} v(xlat.qb)={latchb}
* source stepping finds the operating point, as in the offset testbench
.options method=gear reltol=1e-4 noinit rshunt=1e12 gminsteps=0
.end
"""

SAVED = ["a", "b", "e", "f", "p", "q", "tap", "thr_src", "x", "xb", "eqs", "eqsb", "sn", "rn", "dout"]
HELD = ("e", "f", "p", "q")


def prepare(spice):
    for line in ("set wr_singlescale", "set wr_vecnames", "save " + " ".join(f"v({node})" for node in SAVED)):
        spice.command(line)


def transient(spice, folder, name, offset, slot, stop, stops=(), after=0.0):
    """One run from slot 9 with the input offset, written to NAME.txt and read back."""

    def run():
        spice.command(f"alter vos dc={offset:.9g}")
        for node, sense, level in stops:
            spice.command(f"stop when time > {after:.6g} when v({node}) {sense} {level:.6g}")
        spice.command(f"tran {slot / 50:.4g} {stop:.6g}")
        end = spice.value("time[length(time)-1]")
        if stops:
            spice.clear_stops()
            if end <= after:
                # ngspice can judge a stop condition against the last run's values
                # and halt at the operating point, so such a run is repeated in full
                spice.command(f"tran {slot / 50:.4g} {stop:.6g}")

    try:
        run()
    except measure.MeasureError:
        print(f"model: run {name} is repeated with gmin stepping; see {spice.log.name}")
        spice.command("option gminsteps=1")
        run()
        spice.command("option gminsteps=0")
    path = folder / f"{name}.txt"
    spice.command(f"wrdata {path} " + " ".join(f"v({node})" for node in SAVED))
    return measure.load_table(path)


def first(times, after, what):
    later = times[times > after]
    if len(later) == 0:
        raise BenchError(f"no {what} after {after * 1e9:.3f} ns")
    return float(later[0])


def edges(table, vdd, slot):
    """Times of EQ's opening, of S9 S10 opening and of the strobe.

    Each is read on the drivers' outputs: the 90 % and 10 % points mark where a
    switch starts and ends its change, and the strobe is the 50 % point of the
    S9 S10 gate drive.
    """
    time = measure.column(table, "time")
    x, xb = measure.column(table, "x"), measure.column(table, "xb")
    eqs, eqsb = measure.column(table, "eqs"), measure.column(table, "eqsb")
    opening = 2.5 * slot
    found = {"eq": first(measure.crossings(time, eqs, vdd / 2, "fall"), opening, "EQ opening")}
    found["eq_end"] = max(first(measure.crossings(time, eqs, 0.1 * vdd, "fall"), opening, "EQ opening"),
                          first(measure.crossings(time, eqsb, 0.9 * vdd, "rise"), opening, "EQ opening"))
    found["cross_start"] = first(measure.crossings(time, x, 0.9 * vdd, "fall"), found["eq"], "S9 S10 opening")
    found["cross_end"] = max(first(measure.crossings(time, x, 0.1 * vdd, "fall"), found["eq"], "S9 S10 opening"),
                             first(measure.crossings(time, xb, 0.9 * vdd, "rise"), found["eq"], "S9 S10 opening"))
    found["strobe_start"] = first(measure.crossings(time, x, 0.1 * vdd, "rise"), found["cross_end"], "strobe")
    found["strobe"] = first(measure.crossings(time, x, vdd / 2, "rise"), found["cross_end"], "strobe")
    found["strobe_top"] = first(measure.crossings(time, x, 0.9 * vdd, "rise"), found["cross_end"], "strobe")
    return found


def switch_charge(table, vdd, slot):
    """E - F at EQ's opening, its steps at S9 S10's opening and until the strobe, and
    the tap error, from a run at zero input."""
    time = measure.column(table, "time")
    when = edges(table, vdd, slot)
    difference = measure.column(table, "e") - measure.column(table, "f")

    def ef(moment):
        return measure.value_at(time, difference, moment)

    tap = measure.column(table, "tap") - measure.column(table, "thr_src")
    ab = measure.column(table, "a") - measure.column(table, "b")
    common = (measure.column(table, "a") + measure.column(table, "b")) / 2
    return {
        "ef_eq_opening": ef(when["eq_end"]),
        "ef_cross_step": ef(when["cross_end"]) - ef(when["cross_start"]),
        "ef_changeover": ef(when["strobe_start"]) - ef(when["cross_end"]),
        "tap_error": measure.value_at(time, tap, when["strobe_start"]),
        "ab_zero": measure.value_at(time, ab, when["strobe_start"]),
        "common": measure.value_at(time, common, when["strobe_start"]),
        "t_hold": when["strobe"] - when["eq"],
        "t_rise": (when["strobe_top"] - when["strobe_start"]) / 0.8,
        "held": {node: measure.value_at(time, measure.column(table, node), when["strobe_start"]) for node in HELD},
    }


def stored_shift(zero, kicked, vdd, slot):
    """Common-mode step of A and B from the end of slot 11 to the strobe at zero input,
    and the share of A - B in the common-mode step that a kick on E and F adds.

    The second run differs from the first only by the kick, so the share is the
    difference of A - B over the difference of the common mode, both at the strobe.
    """
    def levels(table):
        time = measure.column(table, "time")
        strobe = edges(table, vdd, slot)["strobe_start"]
        a, b = measure.column(table, "a"), measure.column(table, "b")
        return {"common": measure.value_at(time, (a + b) / 2, strobe),
                "stored": measure.value_at(time, (a + b) / 2, 3 * slot),
                "ab": measure.value_at(time, a - b, strobe)}

    plain, moved = levels(zero), levels(kicked)
    step = moved["common"] - plain["common"]
    if not abs(step) >= KICK_MIN_V:
        raise BenchError(f"the kick moved the common mode of A and B by {step * 1e3:.3f} mV only")
    return {"ab_common_step": plain["common"] - plain["stored"],
            "common_conversion": (moved["ab"] - plain["ab"]) / step,
            "kick_common_step": step}


def decision_time(table, vdd, slot, sign):
    """Strobe to dout crossing vddd/2, the way the input asks."""
    time = measure.column(table, "time")
    strobe = edges(table, vdd, slot)["strobe"]
    edge = "rise" if sign > 0 else "fall"
    return first(measure.crossings(time, measure.column(table, "dout"), vdd / 2, edge), strobe,
                 f"dout {edge} after the strobe") - strobe


def growths(up, down, vdd, slot, ab_zero):
    """Time from the strobe, and the growth of A - B from its zero-input value in both runs.

    The run towards 0 is read at the same time from its own strobe, and both
    growths count positive towards 1.
    """
    strobe = edges(up, vdd, slot)["strobe"]
    later = edges(down, vdd, slot)["strobe"]
    time = measure.column(up, "time") - strobe
    inside = time + later <= measure.column(down, "time")[-1]
    rising = -(measure.column(up, "a") - measure.column(up, "b") - ab_zero)
    falling = np.interp(time + later, measure.column(down, "time"),
                        -(measure.column(down, "a") - measure.column(down, "b") - ab_zero))
    return time[inside], rising[inside], falling[inside]


def turn(centre, overdrive, rising, falling):
    """Input at which the regeneration turns, for runs at centre +- overdrive.

    Half the difference of the growths is the input's part and half their sum the
    part of the centre and of the core's own offset, so that on a linear span
    turn = centre - overdrive (sum/difference).
    """
    return centre - overdrive * float(np.mean((rising + falling) / (rising - falling)))


def linear_turn(up, down, vdd, slot, ab_zero, centre, overdrive):
    """The turn from the span where the larger growth lies within LINEAR_SPAN, past the
    strobe's own kick and short of saturation."""
    time, rising, falling = growths(up, down, vdd, slot, ab_zero)
    larger = np.maximum.accumulate(np.where(time > 0, np.maximum(abs(rising), abs(falling)), 0.0))
    span = (larger > LINEAR_SPAN[0]) & (larger < LINEAR_SPAN[1]) & (rising != falling)
    if np.count_nonzero(span) < 5:
        raise BenchError("the regeneration runs leave no linear span after the strobe")
    return turn(centre, overdrive, rising[span], falling[span])


def regeneration(up, down, vdd, slot, ab_zero, centre, overdrive, a1, v_restorer):
    """Time constant, turn and restorer-level crossing of runs at centre +- overdrive.

    The input's part of the growth is fitted as an exponential from FIT_START times
    the preamplified overdrive until the run towards 1 reaches the restorer level, the
    span that a decision at 10 mV also crosses. The division a_transient is the slope
    of E - F against B - A over the same span.
    """
    time, rising, falling = growths(up, down, vdd, slot, ab_zero)
    signal = (rising - falling) / 2
    low = FIT_START * a1 * overdrive
    if not low < v_restorer:
        raise BenchError(f"the fit starts at {low * 1e3:.2f} mV, above the restorer level")
    crossing = first(measure.crossings(time, rising, v_restorer, "rise"), 0.0,
                     "restorer level in the run towards 1")
    start = first(measure.crossings(time, signal, low, "rise"), 0.0, "growth above the fit's start")
    window = (time >= start) & (time <= crossing) & (abs(falling) <= 2 * v_restorer)
    if np.count_nonzero(window) < 5:
        raise BenchError("fewer than five points in the regeneration fit")
    slope, _ = np.polyfit(time[window], np.log(signal[window]), 1)
    if not slope > 0:
        raise BenchError("A - B does not grow in the regeneration runs")
    strobe = edges(up, vdd, slot)["strobe"]
    shown = measure.column(up, "time") - strobe
    followed = np.interp(time, shown, measure.column(up, "e") - measure.column(up, "f"))
    division, _ = np.polyfit(rising[window], followed[window], 1)
    return {"tau": 1 / slope, "crossing": crossing, "turn": turn(centre, overdrive, rising[window], falling[window]),
            "a_transient": float(division)}


def direction(table, vdd):
    """1 where the run ends with dout set, else 0."""
    return int(measure.column(table, "dout")[-1] > 0.8 * vdd)


def core_transients(folder, header, netlist, vdd):
    """Zero-input runs of both ranges, the regeneration runs and the compared decisions."""
    decks = {}
    for name, latch in (("up", 0.0), ("down", vdd)):
        deck = folder / f"model_tran_{name}.sp"
        deck.write_text(TRAN_DECK.format(header=header, netlist=netlist, slot=f"{FAST_SLOT:.6g}",
                                         latch=f"{latch:.6g}", latchb=f"{vdd - latch:.6g}"))
        decks[name] = deck

    strobe = STROBE_SLOTS * FAST_SLOT
    # runs stop once the restorer has fired; two slots past the deadline leave room for a slow corner
    end = (DEADLINE_SLOTS + 2) * FAST_SLOT
    rise, fall = [("dout", ">", 0.8 * vdd)], [("rn", "<", 0.5 * vdd)]
    runs = {}
    spice = measure.Ngspice(decks["up"], folder / "model_tran_up.log")
    try:
        prepare(spice)
        runs["zero_fast"] = transient(spice, folder, "model_zero_fast", 0.0, FAST_SLOT, strobe + 0.5e-9)
        spice.command(f"alter vkick dc={KICK_A:.6g}")
        runs["kick_fast"] = transient(spice, folder, "model_kick_fast", 0.0, FAST_SLOT, strobe + 0.5e-9)
        spice.command("alter vkick dc=0")
        # The pair should straddle the regeneration's turn with the turn near its centre,
        # so that both runs stay linear over the same span; the run towards 0 lasts as
        # long as the run towards 1. A sample with a large offset takes more pairs, each
        # centred on the turn that the last pair's linear span gives, at least two
        # overdrives further where both runs went the same way, and within the bounds
        # that the pairs so far set. The last pair is kept if it straddles the turn.
        ab_zero = switch_charge(runs["zero_fast"], vdd, FAST_SLOT)["ab_zero"]
        centre, low, high = 0.0, -math.inf, math.inf
        for attempt in range(PAIRS):
            up = transient(spice, folder, "model_regeneration_up", centre + REGENERATION_V, FAST_SLOT, end,
                           rise + fall, strobe)
            down = transient(spice, folder, "model_regeneration_down", centre - REGENERATION_V, FAST_SLOT,
                             measure.column(up, "time")[-1])
            found = linear_turn(up, down, vdd, FAST_SLOT, ab_zero, centre, REGENERATION_V)
            _, rising, falling = growths(up, down, vdd, FAST_SLOT, ab_zero)
            ones = (direction(up, vdd) == 1 and rising[-1] > 0) + (falling[-1] > 0)
            if ones == 1:
                low, high = max(low, centre - REGENERATION_V), min(high, centre + REGENERATION_V)
                if abs(found - centre) < 0.75 * REGENERATION_V or attempt == PAIRS - 1:
                    break
            elif ones == 2:
                high = min(high, centre - REGENERATION_V)
                found = min(found, centre - 2 * REGENERATION_V)
            else:
                low = max(low, centre + REGENERATION_V)
                found = max(found, centre + 2 * REGENERATION_V)
            if attempt == PAIRS - 1:
                raise BenchError(f"the regeneration runs do not straddle the turn ({found * 1e3:.3f} mV)")
            centre = min(max(found, low), high)
            print(f"model: the regeneration runs are repeated about {centre * 1e3:.3f} mV")
        runs.update(regeneration_up=up, regeneration_down=down, centre=centre)
        runs["up"] = transient(spice, folder, "model_delay_up", COMPARED_V, FAST_SLOT, end, rise, strobe)
        spice.command("alterparam lowpower=1")
        spice.command(f"alterparam slot={LP_SLOT:.6g}")
        spice.command("reset")
        runs["zero_lp"] = transient(spice, folder, "model_zero_lp", 0.0, LP_SLOT,
                                    STROBE_SLOTS * LP_SLOT + 0.5e-9)
    finally:
        spice.close()
    spice = measure.Ngspice(decks["down"], folder / "model_tran_down.log")
    try:
        prepare(spice)
        runs["down"] = transient(spice, folder, "model_delay_down", -COMPARED_V, FAST_SLOT, end,
                                 [("dout", "<", 0.2 * vdd)], strobe)
    finally:
        spice.close()
    return runs


# ----------------------------------------------------------------------------
# Restorer and latch
# ----------------------------------------------------------------------------

RESTORER_DECK = """HABOC model, restorer levels
.include "{header}"
.include "{netlist}"

Vdda vdda_src 0 {{vdd}}
Rdda vdda_src vdda 0.5
Cdda vdda 0 100p
Vddd vddd_src 0 {{vdd}}
Rddd vddd_src vddd 0.5
Cddd vddd 0 100p
Vren ren  0 {{vdd}}

* A and B about the common mode of the strobe in the zero-input run
Vcm   cm   0 {common:.6g}
Vdiff diff 0 0
Ba a 0 v = v(cm) + v(diff)/2
Bb b 0 v = v(cm) - v(diff)/2

XREST a b ren sn rn vdda 0 haboc_restorer
XLAT  sn rn dout vddd 0 haboc_srlatch
XDEC  vdda vddd 0 haboc_decap

.options method=gear reltol=1e-4

.control
dc vdiff -0.4 0.4 1m
set wr_singlescale
set wr_vecnames
wrdata {levels} v(diff) v(sn) v(rn)
.endc
.end
"""


def sweep_table(path):
    """Columns of a wrdata file whose scale is a DC sweep, by name."""
    try:
        return measure.load_table(path, scales=("v-sweep",))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def restorer_level(levels, vdd):
    """A - B at which sn and rn fall, from the DC sweep."""
    if not all(name in levels for name in ("diff", "sn", "rn")):
        raise BenchError("the restorer's DC sweep lacks diff, sn or rn")
    diff = levels["diff"]
    if np.any(np.diff(diff) <= 0):
        raise BenchError("the restorer's DC sweep does not run upwards")
    found = {}
    for name, edge in (("sn", "rise"), ("rn", "fall")):
        crossing = measure.crossings(diff, levels[name], vdd / 2, edge)
        if len(crossing) != 1:
            raise BenchError(f"{name} crosses half the supply {len(crossing)} times over the restorer's DC sweep")
        found[name] = abs(float(crossing[0]))
    return found


def restorer(folder, header, netlist, vdd, common):
    """V_restorer from a DC sweep of the restorer alone, both detectors."""
    deck = folder / "model_restorer.sp"
    levels = folder / "model_restorer_levels.txt"
    deck.write_text(RESTORER_DECK.format(header=header, netlist=netlist, common=common, levels=levels))
    batch(deck, folder / "model_restorer.log")
    level = restorer_level(sweep_table(levels), vdd)
    return {"v_restorer": (level["sn"] + level["rn"]) / 2, "v_restorer_sn": level["sn"], "v_restorer_rn": level["rn"]}


def decision_steps(table, vdd, slot, ab_zero, v_restorer):
    """Restorer and latch delays in a run towards 1: A - B past the restorer level to sn
    falling, and sn to dout crossing vddd/2."""
    time = measure.column(table, "time")
    strobe = edges(table, vdd, slot)["strobe"]
    growth = -(measure.column(table, "a") - measure.column(table, "b") - ab_zero)
    reached = first(measure.crossings(time, growth, v_restorer, "rise"), strobe, "restorer level")
    fired = first(measure.crossings(time, measure.column(table, "sn"), vdd / 2, "fall"), reached, "sn fall")
    latched = first(measure.crossings(time, measure.column(table, "dout"), vdd / 2, "rise"), fired, "dout rise")
    return {"t_restorer": fired - reached, "t_latch": latched - fired}


# ----------------------------------------------------------------------------
# Slot-12 state: noise and gains
# ----------------------------------------------------------------------------

NOISE_DECK = """HABOC model, slot-12 noise and gains
.include "{header}"
.include "{netlist}"

Vdda vdda_src 0 {{vdd}}
Rdda vdda_src vdda 0.5 noisy=0
Cdda vdda 0 100p
Vddd vddd_src 0 {{vdd}}
Rddd vddd_src vddd 0.5 noisy=0
Cddd vddd 0 100p
Vfast  fast  0 {{vdd}}
Vfastb fastb 0 0

* switch gates, set by alter: auto-zero to start with
Vs1   s1   0 {{vdd}}
Vs1b  s1b  0 0
Vs2   s2   0 0
Vs2b  s2b  0 {{vdd}}
Vazs  azs  0 {{vdd}}
Vazsb azsb 0 0
Vx    x    0 0
Vxb   xb   0 {{vdd}}
Veqs  eqs  0 0
Veqsb eqsb 0 {{vdd}}
Vren  ren  0 0

* The source resistances belong to the bench, not to the comparator's noise.
Vthr thr_src 0 {{(vref_lo+vref_hi)/2}}
Rthr thr_src tap 2k noisy=0
Vsig vin_src 0 dc {{(vref_lo+vref_hi)/2}} ac 1
Rin  vin_src vin 1k noisy=0

* The drivers stand first, as in the transient deck, so that a mismatch sample draws the
* same numbers for the blocks after them. Their outputs drive nothing.
Vzero zero 0 0
XDRV vddd zero zero vddd zero zero zero vddd zero zero zero zero zero zero vddd 0
+    d_s1 d_s1b d_s2 d_s2b d_azs d_azsb d_x d_xb d_eqs d_eqsb d_rens d_fasts d_fastsb
+    d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid haboc_drivers

XBIAS vdda 0 fast fastb nbias haboc_bias
XCORE vin tap a b a b a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vdda 0 haboc_core
XREST a b ren sn rn vdda 0 haboc_restorer
XLAT  sn rn dout vddd 0 haboc_srlatch
XDEC  vdda vddd 0 haboc_decap

* E, F, P and Q float in slot 12. 10 Mohm to their levels at the strobe of the zero-input
* run holds that operating point against the gate leakage of M3 and M7, which moved E by
* 9 mV through 10 Gohm and by 0.5 mV through 100 Mohm (typical). At the lowest frequency
* used, 2.5 MHz, they load E by 1 %, and they add no noise.
Rhe e hold_e 10meg noisy=0
Rhf f hold_f 10meg noisy=0
Rhp p hold_p 10meg noisy=0
Rhq q hold_q 10meg noisy=0
Vhe hold_e 0 0.6
Vhf hold_f 0 0.6
Vhp hold_p 0 0.4
Vhq hold_q 0 0.4

* .noise does not run with KLU. The ac and noise analyses take their own operating
* point, which failed at slow_cold at the unconnected drivers without the shunts of the
* transient deck; 1 Tohm at each node adds no noise of note.
.options sparse method=gear reltol=1e-4 rshunt=1e12
.end
"""

def noise_vectors(lines):
    """Integrated output noise by vector name, from 'print all' of a noise2 plot."""
    values = {}
    for line in lines:
        match = re.match(r"^\s*(onoise_total[^=]*?)\s*=\s*(\S+)\s*$", line)
        if match:
            name = match[1].strip().lower()
            try:
                values[name] = float(match[2])
            except ValueError:
                values[name] = math.nan
    return values


def noisy_devices(values, devices):
    """Fail unless every rppd and cap_cmim of the run makes positive thermal noise.

    rppd's thermal noise is its body noise; cap_cmim carries its series resistor R1.
    """
    checked = 0
    for path, kind, _ in devices:
        if kind == "rppd":
            key = f"onoise_total_n.{path}.nr1_body thermal noise"
        elif kind == "cap_cmim":
            key = f"onoise_total_r.{path}.r1_thermal"
        else:
            continue
        if key not in values:
            raise BenchError(f"the noise run lists no thermal noise of {kind} {path} ({key})")
        if not values[key] > 0:
            raise BenchError(f"{kind} {path} gives thermal noise of {values[key]:g} V, not a positive figure")
        checked += 1
    if checked == 0:
        raise BenchError("the noise run has no rppd or cap_cmim to check")
    return checked


SWITCHES = {"s1": ("vs1", "vs1b"), "s2": ("vs2", "vs2b"), "az": ("vazs", "vazsb"), "x": ("vx", "vxb"),
            "eq": ("veqs", "veqsb"), "fast": ("vfast", "vfastb")}


def configure(spice, vdd, closed=None, held=None):
    """Set switch gates (and the range) through their sources, and the storage holds."""
    for name, on in (closed or {}).items():
        plain, complement = SWITCHES[name]
        spice.command(f"alter {plain} dc={vdd * on:.6g}")
        spice.command(f"alter {complement} dc={vdd * (1 - on):.6g}")
    for node, level in (held or {}).items():
        spice.command(f"alter vh{node} dc={level:.9g}")


def mos_vector(path, kind):
    return f"@n.{path}.n{kind}[gm]"


def transconductances(spice, roles):
    stage = {}
    for role, paths in roles.items():
        total = 0.0
        for path in paths:
            value = spice.value(mos_vector(path, ROLES[role][0]))
            if not value > 0:
                raise BenchError(f"{path} ({role}) has a gm of {value:g}, not a positive one")
            total += value
        stage[role] = total
    return stage


def slot12(folder, header, netlist, vdd, devices, roles, units, states):
    """Per range: the device check, gm of each role, a, A1 and the output noise of A - B.

    states holds, for each range, the levels of E, F, P and Q at the strobe in the
    zero-input run and the times that set the noise band.
    """
    deck = folder / "model_noise.sp"
    deck.write_text(NOISE_DECK.format(header=header, netlist=netlist))
    spice = measure.Ngspice(deck, folder / "model_noise.log")
    found = {}
    try:
        for band in model.RANGES:
            low, high = model.noise_band(states[band]["t_hold"], states[band]["t_rise"])

            # auto-zero, with the device check at A, where every one of them reaches; the
            # ranges share the devices, so the fast range's check serves both
            configure(spice, vdd, {"fast": int(band == "fast"), "s1": 1, "s2": 0, "az": 1, "x": 0, "eq": 0})
            if band == "fast":
                spice.command("noise v(a) vsig dec 5 1k 10g 1")
                checked = noisy_devices(noise_vectors(spice.command("print all")), devices)

            # slot 12 with S9 S10 closed: the follower and capacitor division a
            configure(spice, vdd, {"s1": 0, "s2": 1, "az": 0, "x": 1}, states[band]["held"])
            spice.command(f"ac lin 1 {low:.6g} {low:.6g}")
            division = spice.value("real((v(e)-v(f))/(v(b)-v(a)))")

            # slot 12 as it stands before the strobe: A1, gm at that operating point and
            # the noise of A - B
            configure(spice, vdd, {"x": 0})
            spice.command(f"ac lin 1 {low:.6g} {low:.6g}")
            gain = -spice.value("real(v(a)-v(b))")
            stage = transconductances(spice, roles)
            capacitance = {name: sum(spice.value(f"@c.{path}.c1[capacitance]") for path in paths)
                           for name, paths in units.items()}
            spice.command(f"noise v(a,b) vsig dec 20 {low:.6g} {high:.6g}")
            total = spice.value("onoise_total")
            stage.update({"a": division, "a1": gain, "noise_out": total})
            found[band] = {"stage": stage, "capacitance": capacitance, "f_low": low, "f_high": high,
                           "devices_checked": checked}
    finally:
        spice.close()
    for band, values in found.items():
        if not values["stage"]["a1"] > 0:
            raise BenchError(f"{band} range: Gm1 shows no gain in slot 12 ({values['stage']['a1']:.3g})")
        if not 0 < values["stage"]["a"] < 1:
            raise BenchError(f"{band} range: the division a is {values['stage']['a']:.3g}, outside 0 to 1")
    return found


# ----------------------------------------------------------------------------
# Fit and figures
# ----------------------------------------------------------------------------

def worst_error(pairs):
    """Largest absolute error of a predicted delay against its measured one, in percent."""
    if not pairs or any(not predicted > 0 or not measured > 0 for predicted, measured in pairs):
        raise BenchError("a delay is missing or not positive")
    return max(abs(predicted - measured) / measured * 100 for predicted, measured in pairs)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # devices of the netlist that this run simulates
    library = subcircuits(Path(netlist).read_text())
    core = flatten(library, "haboc_core", library.get("haboc_core", ([], []))[0], "xcore")
    devices = core + flatten(library, "haboc_bias", library.get("haboc_bias", ([], []))[0], "xbias")
    roles, units = core_roles(core), storage_units(core)

    # block runs
    runs = core_transients(folder, header, netlist, vdd)
    charge = switch_charge(runs["zero_fast"], vdd, FAST_SLOT)
    shift = stored_shift(runs["zero_fast"], runs["kick_fast"], vdd, FAST_SLOT)
    states = {"fast": charge, "lp": switch_charge(runs["zero_lp"], vdd, LP_SLOT)}
    slot = slot12(folder, header, netlist, vdd, devices, roles, units, states)
    storage = (slot["fast"]["capacitance"]["c1"] + slot["fast"]["capacitance"]["c2"]) / 2
    timing = restorer(folder, header, netlist, vdd, charge["common"])
    timing.update(decision_steps(runs["regeneration_up"], vdd, FAST_SLOT, charge["ab_zero"], timing["v_restorer"]))
    fit = regeneration(runs["regeneration_up"], runs["regeneration_down"], vdd, FAST_SLOT, charge["ab_zero"],
                       runs["centre"], REGENERATION_V, slot["fast"]["stage"]["a1"], timing["v_restorer"])

    # parameters
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_k": temperature,
        "storage_c": storage,
        "deadline": (DEADLINE_SLOTS - STROBE_SLOTS) * FAST_SLOT,
        "ef_eq_opening": charge["ef_eq_opening"],
        "cross_charge": charge["ef_cross_step"] * storage,
        "ef_changeover": charge["ef_changeover"],
        "tap_error": charge["tap_error"],
        "ab_common_step": shift["ab_common_step"],
        "common_conversion": shift["common_conversion"],
        "regeneration_turn": fit["turn"],
        "v_restorer": timing["v_restorer"],
        "t_restorer": timing["t_restorer"],
        "t_latch": timing["t_latch"],
        "fast": slot["fast"]["stage"],
        "lp": slot["lp"]["stage"],
    }
    parameters["load_c"] = model.load_capacitance(parameters, fit["tau"])
    parameters["t0"] = model.start_delay(parameters, fit["crossing"], runs["centre"] + REGENERATION_V)
    (folder / PARAMETER_FILE).write_text(json.dumps(parameters, indent=2) + "\n")

    # the model reads its parameters back from the file, as every user of it does
    fitted = model.load(folder / PARAMETER_FILE)
    predicted = {sign: model.delay(fitted, sign * COMPARED_V) for sign in (+1, -1)}
    measured = {+1: decision_time(runs["up"], vdd, FAST_SLOT, +1), -1: decision_time(runs["down"], vdd, FAST_SLOT, -1)}

    print("model: the input noise is an estimate from .noise of the slot-12 state, since the "
          "devices are silent in transient")
    figures = {
        "delay_error_pct": worst_error([(predicted[sign], measured[sign]) for sign in (+1, -1)]),
        "delay_model_up_ns": predicted[+1] * 1e9,
        "delay_model_down_ns": predicted[-1] * 1e9,
        "delay_up_ns": measured[+1] * 1e9,
        "delay_down_ns": measured[-1] * 1e9,
        "tau_ns": model.regeneration_tau(fitted) * 1e9,
        "t0_ns": fitted["t0"] * 1e9,
        "t_restorer_ns": fitted["t_restorer"] * 1e9,
        "t_latch_ns": fitted["t_latch"] * 1e9,
        "v_restorer_mv": fitted["v_restorer"] * 1e3,
        "v_restorer_sn_mv": timing["v_restorer_sn"] * 1e3,
        "v_restorer_rn_mv": timing["v_restorer_rn"] * 1e3,
        "load_c_ff": fitted["load_c"] * 1e15,
        "storage_c_ff": fitted["storage_c"] * 1e15,
        "a_transient": fit["a_transient"],
        "noise_fast_uv": model.input_noise(fitted, "fast") * 1e6,
        "noise_lp_uv": model.input_noise(fitted, "lp") * 1e6,
    }
    for band in model.RANGES:
        stage = fitted[band]
        figures.update({
            f"ratio_{band}": model.gm_ratio(stage),
            f"k_{band}": model.loop_gain(stage),
            f"a_{band}": stage["a"],
            f"a1_{band}": stage["a1"],
            f"referral_{band}": model.loop_referral(stage),
            f"noise_gm_{band}_uv": model.noise_preamplifier(fitted, band) * 1e6,
            f"noise_ktc_{band}_uv": model.noise_storage(fitted, band) * 1e6,
            f"band_low_{band}_mhz": slot[band]["f_low"] / 1e6,
            f"band_high_{band}_ghz": slot[band]["f_high"] / 1e9,
        })
    figures["noise_devices_checked"] = slot["fast"]["devices_checked"]
    figures["offset_model_mv"] = model.residual_offset(fitted) * 1e3
    for name, term in model.OFFSET_TERMS.items():
        figures[f"offset_{name}_mv"] = term(fitted) * 1e3
    figures["ab_common_step_mv"] = fitted["ab_common_step"] * 1e3
    figures["common_conversion"] = fitted["common_conversion"]
    figures["kick_common_step_mv"] = shift["kick_common_step"] * 1e3
    figures["offset_turn_mv"] = fitted["regeneration_turn"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError, KeyError) as error:
        sys.exit(f"model: {error}")
