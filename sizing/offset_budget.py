#!/usr/bin/env python3
# ============================================================================
# offset_budget.py
# Offset budget of the core from planted sources
# ============================================================================

import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = "haboc_core"

# sigma of delvto in mV um, over sqrt(m W L) per device (kit mismatch library)
MISMATCH = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SIZE_KEYS = ("w", "l", "ng", "m")

FLOATING = ("e", "f", "p", "q")
RANGES = {"fast": 6.25e-9, "lp": 62.5e-9}
RESULT_KEYS = ("residual_fast_mv", "residual_lp_mv", "raw_mv")

# Gate lines beside the floating nodes, in fF, from the last extracted core
COUPLINGS = [
    ("x", "p", 0.98), ("x", "q", 0.98),
    ("eqs", "e", 0.93), ("eqs", "f", 0.93),
    ("eqsb", "e", 0.49), ("eqsb", "f", 0.49),
    ("azs", "p", 0.93), ("azs", "q", 0.93),
    ("azs", "e", 0.67), ("azs", "f", 0.67),
]

# step probes, in slots from slot 9
END_OF_SLOT11 = 3.0
STROBE = 4.0

START = threading.Lock()


class BudgetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell files
# ----------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if not match:
        raise BudgetError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


class Element:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, list(nets), model, dict(params)

    def line(self):
        words = [self.name, *self.nets, self.model] + [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)

    def copy(self, name=None):
        return Element(name or self.name, self.nets, self.model, self.params)


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports, self.body = name, list(ports), []

    @property
    def elements(self):
        return [item for item in self.body if isinstance(item, Element)]

    def element(self, name):
        for item in self.elements:
            if item.name.lower() == name.lower():
                return item
        raise BudgetError(f"{self.name} has no {name}")

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [item.line() if isinstance(item, Element) else item for item in self.body]
        return "\n".join(lines + [f".ends {self.name}"])

    def copy(self, name):
        other = Subckt(name, self.ports)
        other.body = [item.copy() if isinstance(item, Element) else item for item in self.body]
        return other


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BudgetError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_element(line):
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    if words[0][0] in "xX":
        if len(words) < 3:
            raise BudgetError(f"instance without nets or model: {line}")
        return Element(words[0], words[1:-1], words[-1], params)
    if len(words) < 4:
        raise BudgetError(f"element without two nets and a value: {line}")
    return Element(words[0], words[1:3], " ".join(words[3:]), params)


def parse_cells(text, source="netlist"):
    """Subcircuits of a SPICE text by name, in the order they are defined."""
    found, current = {}, None
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if current:
                raise BudgetError(f"{source}: .subckt {line.split()[1]} inside {current.name}")
            words = line.split()
            if len(words) < 2:
                raise BudgetError(f"{source}: .subckt without a name")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if not current:
                raise BudgetError(f"{source}: .ends outside a subcircuit")
            found.setdefault(current.name, current)
            current = None
        elif current:
            current.body.append(parse_element(line) if head[0] not in ".*" else line)
        elif head in (".include", ".lib", ".param", ".end"):
            continue
        else:
            raise BudgetError(f"{source}: '{line}' outside a subcircuit")
    if current:
        raise BudgetError(f"{source}: {current.name} has no .ends")
    return found


def read_cells(folder):
    folder = Path(folder)
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise BudgetError(f"no cell files in {folder}")
    cells = {}
    for path in files:
        for name, subckt in parse_cells(path.read_text(), path.name).items():
            cells.setdefault(name, subckt)
    if TOP not in cells:
        raise BudgetError(f"no {TOP} in {folder}")
    return cells


def hierarchy(cells, top=TOP):
    """Names of the subcircuits that top uses, itself first."""
    order, pending = [], [top]
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        order.append(name)
        pending += [item.model for item in cells[name].elements if item.model in cells]
    return order


# ----------------------------------------------------------------------------
# Matched pairs
# ----------------------------------------------------------------------------

def is_mos(element):
    return element.model in MISMATCH


def signature(element):
    return element.model, tuple(element.params.get(key, "") for key in SIZE_KEYS)


def orderings(element, symmetries):
    """The element's nets in every order that leaves it unchanged (drain and source of a
    MOS device, the port permutations of a symmetric subcircuit)."""
    nets = element.nets
    result = [nets]
    if is_mos(element):
        result.append([nets[2], nets[1], nets[0], nets[3]])
    for permutation in symmetries.get(element.model, []):
        result.append([nets[permutation[index]] for index in range(len(nets))])
    return result


def extend(sigma, first, second):
    """sigma extended so that the nets first map onto second, or None if they conflict."""
    trial = dict(sigma)
    for one, other in zip(first, second):
        if trial.get(one, other) != other or trial.get(other, one) != one:
            return None
        trial[one], trial[other] = other, one
    return trial


def mirror(element, sigma, alike, symmetries):
    """The element that sigma maps element onto, itself included, or None."""
    for other in alike[signature(element)]:
        for nets in orderings(element, symmetries):
            if [sigma.get(net, net) for net in nets] == other.nets:
                return other
    return None


def touched(element, sigma):
    return any(sigma.get(net, net) != net for net in element.nets)


def symmetry(subckt, symmetries):
    """The net involution that maps most elements of subckt onto alike elements.

    Each pair of alike elements seeds a mapping. An element that the mapping moves
    but cannot place then fixes the nets still free, where exactly one alike element
    allows it. The score is the count of moved elements that land on an alike one,
    less the count of those that do not.
    """
    elements = subckt.elements
    alike = {}
    for element in elements:
        alike.setdefault(signature(element), []).append(element)

    def grow(sigma):
        for _ in range(len(elements)):
            changed = False
            for element in elements:
                if not touched(element, sigma) or mirror(element, sigma, alike, symmetries):
                    continue
                options = []
                for other in alike[signature(element)]:
                    for nets in orderings(element, symmetries):
                        trial = extend(sigma, nets, other.nets)
                        if trial is not None and trial not in options:
                            options.append(trial)
                if len(options) == 1:
                    sigma, changed = options[0], True
            if not changed:
                return sigma
        return sigma

    def score(sigma):
        moved = [element for element in elements if touched(element, sigma)]
        placed = sum(1 for element in moved if mirror(element, sigma, alike, symmetries))
        return placed - (len(moved) - placed)

    best, best_score = {}, 0
    for group in alike.values():
        for index, first in enumerate(group):
            for second in group[index + 1:]:
                seed = extend({}, first.nets, second.nets)
                if seed is None or all(key == value for key, value in seed.items()):
                    continue
                sigma = grow(seed)
                value = score(sigma)
                if value > best_score:
                    best, best_score = sigma, value
    return best


def port_symmetries(cells, order):
    """For each subcircuit, the port permutations that its own symmetry allows."""
    result, sigmas = {}, {}
    for name in reversed(order):
        sigma = symmetry(cells[name], result)
        sigmas[name] = sigma
        ports = cells[name].ports
        mapped = [sigma.get(port, port) for port in ports]
        if mapped != ports and sorted(mapped) == sorted(ports):
            result[name] = [[ports.index(port) for port in mapped]]
    return result, sigmas


def devices(cells, name, path=()):
    """Every MOS device under name, as (path of instance names, element)."""
    found = []
    for element in cells[name].elements:
        if is_mos(element):
            found.append((path + (element.name,), element))
        elif element.model in cells:
            found += devices(cells, element.model, path + (element.name,))
    return found


def find_pairs(cells, top=TOP):
    """Matched MOS pairs under top, as (first path, second path, element)."""
    order = hierarchy(cells, top)
    symmetries, sigmas = port_symmetries(cells, order)
    pairs = []

    def visit(name, path):
        sigma, elements = sigmas[name], cells[name].elements
        alike = {}
        for element in elements:
            alike.setdefault(signature(element), []).append(element)
        for element in elements:
            other = mirror(element, sigma, alike, symmetries)
            if other is not None and other is not element:
                if is_mos(element):
                    pairs.append((path + (element.name,), path + (other.name,), element))
                elif element.model in cells:
                    for (first, device), (second, _) in zip(devices(cells, element.model, path + (element.name,)),
                                                             devices(cells, other.model, path + (other.name,))):
                        pairs.append((first, second, device))
        for element in elements:
            if element.model in cells:
                visit(element.model, path + (element.name,))

    visit(top, ())
    unique, seen = [], set()
    for first, second, device in pairs:
        key = frozenset((first, second))
        if key not in seen:
            seen.add(key)
            unique.append((first, second, device))
    return unique


def find_tails(cells, pairs, top=TOP):
    """Unpaired MOS devices that feed the sources of a pair, as (path, element).

    A shared tail has no partner, but its threshold moves the pair's current and
    with it the stored state, so it is planted alone.
    """
    paired = {path for pair in pairs for path in pair[:2]}
    sources = {}
    for first, second, device in pairs:
        if first[:-1] == second[:-1]:
            sources.setdefault(first[:-1], set()).add(device.nets[2])
    tails = []
    for path, device in devices(cells, top):
        if path in paired:
            continue
        if {device.nets[0], device.nets[2]} & sources.get(path[:-1], set()):
            tails.append((path, device))
    return tails


def label(first, second):
    """'M1 M2' for devices of one cell, 'M9 of FA FB' for devices of a pair of instances."""
    def bare(name):
        return name[1:] if name[:1] in "xX" else name

    if first[:-1] == second[:-1]:
        return f"{bare(first[-1])} {bare(second[-1])}"
    split = next(index for index, (one, other) in enumerate(zip(first, second)) if one != other)
    return f"{bare(first[-1])} of {bare(first[split])} {bare(second[split])}"


def pair_sigma(element):
    """sigma of the pair's threshold difference in mV: sqrt(2) A / sqrt(m W L)."""
    return math.sqrt(2) * device_sigma(element)


def device_sigma(element):
    """sigma of one device's threshold in mV: A / sqrt(m W L)."""
    width = number(element.params.get("w", "")) * 1e6
    length = number(element.params.get("l", "")) * 1e6
    count = number(element.params.get("m", "1"))
    if width <= 0 or length <= 0 or count <= 0:
        raise BudgetError(f"{element.name}: W, L or m not positive")
    return MISMATCH[element.model] / math.sqrt(count * width * length)


# ----------------------------------------------------------------------------
# Scratch copies
# ----------------------------------------------------------------------------

def plant(cells, path, top=TOP):
    """A copy of the core with a source {plant} in series with the gate of the device at path.

    Every subcircuit along the path is copied under a new name, so that its other
    instances keep the nominal device.
    """
    cells = dict(cells)
    name = top
    cells[top] = cells[top].copy(top)
    for depth, instance in enumerate(path[:-1]):
        element = cells[name].element(instance)
        clone = f"{element.model}_plant{depth}"
        cells[clone] = cells[element.model].copy(clone)
        element.model = clone
        name = clone
    device = cells[name].element(path[-1])
    if not is_mos(device):
        raise BudgetError(f"{'.'.join(path)} is not a MOS device")
    gate = device.nets[1]
    device.nets[1] = f"{gate}_planted"
    cells[name].body.append(f"Vplant {gate}_planted {gate} {{plant}}")
    return cells


def duplicate(cells, names, top=TOP):
    """A copy of the core with the named devices of top repeated in parallel."""
    cells = dict(cells)
    cells[top] = cells[top].copy(top)
    for name in names:
        cells[top].body.append(cells[top].element(name).copy(f"{name}_twin"))
    return cells


def couple(cells, couplings, top=TOP):
    """A copy of the core with capacitors from gate lines to nodes, in fF."""
    cells = dict(cells)
    cells[top] = cells[top].copy(top)
    for line, node, farads in couplings:
        cells[top].body.append(f"Cline_{line}_{node} {line} {node} {farads:g}f")
    return cells


def netlist(base_text, cells, top=TOP):
    """The base run's cells.spice with the core's subcircuits taken from cells."""
    base = parse_cells(base_text, "base cells.spice")
    core = hierarchy(cells, top)
    blocks = [cells[name].text() for name in core]
    blocks += [subckt.text() for name, subckt in base.items() if name not in core]
    return "\n\n".join(blocks) + "\n"


def switch_groups(cells, sigma, top=TOP, floating=FLOATING):
    """Switches on the floating nodes, grouped by gate line and by mirrored node pair."""
    groups = {}
    for element in cells[top].elements:
        if not is_mos(element):
            continue
        drain, gate, source = element.nets[:3]
        touched = {net for net in (drain, source) if net in floating}
        if not touched or gate in floating:
            continue
        line = gate[:-1] if gate.endswith("b") and gate[:-1] in cells[top].ports else gate
        side = frozenset(touched | {sigma.get(net, net) for net in touched})
        groups.setdefault((line, side), []).append(element.name)
    named = {}
    for names in groups.values():
        bare = []
        for name in names:
            stem = re.sub(r"[NP]$", "", name[1:] if name[:1] in "xX" else name)
            if stem not in bare:
                bare.append(stem)
        named[" ".join(bare)] = names
    return named


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_result(text):
    """The figures that the offset testbench prints, as floats."""
    values = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            values[key] = float(value)
        except ValueError:
            raise BudgetError(f"{key} is not a number: {value}") from None
    missing = [key for key in RESULT_KEYS if key not in values]
    if missing:
        raise BudgetError(f"the testbench printed no {', '.join(missing)}")
    return values


def base_files(pattern, corner):
    folder = Path(pattern.format(corner=corner))
    header = folder / "spec" / "offset" / corner / "header.spice"
    cells = folder / "spec" / "offset" / corner / "cells.spice"
    init = folder / "spice" / ".spiceinit"
    for path in (header, cells, init):
        if not path.is_file():
            raise BudgetError(f"{path} is missing; run signoff sim on the offset testbench at {corner} first")
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.M | re.I)
    if not match:
        raise BudgetError(f"{header} sets no vdd")
    return header, cells, init, number(match[1])


def prepare(folder, base, text, plant_mv=0.0):
    header, _, init, vdd = base
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "cells.spice").write_text(f".param plant={plant_mv * 1e-3:.6g}\n" + text)
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), OMP_NUM_THREADS="1")


def trip_run(folder, base, text, plant_mv, bench):
    environment = prepare(folder, base, text, plant_mv)
    done = subprocess.run([sys.executable, str(bench)], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "result.txt").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BudgetError(f"the offset testbench failed in {folder}: {done.stderr.strip()[-300:]}")
    return parse_result(done.stdout)


def step_run(folder, base, text, bench):
    """Common-mode steps of E F, P Q and A B from the end of slot 11 to the strobe, in mV."""
    if str(Path(bench).parent) not in sys.path:
        sys.path.insert(0, str(Path(bench).parent))
    import measure
    import offset

    environment = prepare(folder, base, text)
    deck = folder / "offset.sp"
    deck.write_text(offset.DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                       root=ROOT))
    spice = None
    try:
        # ngspice reads .spiceinit from its working folder, which threads share, so the
        # start is serialised and the folder restored once the deck has loaded
        with START:
            saved = os.getcwd()
            os.chdir(folder)
            try:
                spice = measure.Ngspice(deck, folder / "step.log")
            finally:
                os.chdir(saved)
        spice.command("save v(a) v(b) v(e) v(f) v(p) v(q)")
        steps = {}
        for name, slot in RANGES.items():
            if name == "lp":
                spice.command("alterparam lowpower=1")
                spice.command(f"alterparam slot={slot:.6g}")
                spice.command("reset")
            try:
                spice.command(f"tran {slot / 50:.4g} {(STROBE + 0.05) * slot:.6g}")
            except measure.MeasureError:
                # as in the offset testbench, one repeat with gmin stepping
                spice.command("option gminsteps=1")
                spice.command(f"tran {slot / 50:.4g} {(STROBE + 0.05) * slot:.6g}")
                spice.command("option gminsteps=0")
            for pair in ("ef", "pq", "ab"):
                spice.command(f"let cm{pair} = (v({pair[0]}) + v({pair[1]})) / 2")
                before = spice.measure(f"{pair}_before", f"find cm{pair} at={END_OF_SLOT11 * slot:.6g}")
                after = spice.measure(f"{pair}_after", f"find cm{pair} at={STROBE * slot:.6g}")
                if not math.isfinite(after - before):
                    raise BudgetError(f"no common mode of {pair.upper()} in {folder}; see step.log")
                steps[f"{pair}_{name}"] = (after - before) * 1e3
    finally:
        if spice:
            spice.close()
    return steps


# ----------------------------------------------------------------------------
# Budget arithmetic
# ----------------------------------------------------------------------------

def per_mv(plus, minus, plant_mv):
    """Change of each figure per mV of planted source, from runs at +plant and -plant."""
    return {key: (plus[key] - minus[key]) / (2 * plant_mv) for key in RESULT_KEYS}


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def largest(items):
    """The (name, value) of largest magnitude; the first of equal ones."""
    if not items:
        raise BudgetError("nothing to compare")
    best = items[0]
    for item in items[1:]:
        if abs(item[1]) > abs(best[1]):
            best = item
    return best


def budget(pairs, nominal):
    """Contributions of each pair (sigma times figure per mV) and their sums.

    pairs: name -> {"sigma": mV, "per_mv": {figure: mV per mV}}. nominal holds the
    figures of the core with no source, which are the mean of the residual.
    """
    rows, totals = {}, {}
    for name, pair in pairs.items():
        rows[name] = {key: abs(pair["per_mv"][key]) * pair["sigma"] for key in RESULT_KEYS}
    for key in RESULT_KEYS:
        sigma = rss(row[key] for row in rows.values())
        mean = nominal.get(key, 0.0)
        totals[key] = {"sigma": sigma, "mean": mean, "limit_figure": abs(mean) + 3 * sigma,
                       "largest": largest([(name, row[key]) for name, row in rows.items()])[0]}
    return rows, totals


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def signed(value, digits):
    """value with its sign, where a value that rounds to zero shows none."""
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


def table(header, rows, widths=None):
    """A reStructuredText simple table."""
    cells = [header] + rows
    widths = widths or [max(len(str(row[index])) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(value).ljust(width) for value, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def report(results):
    out = [f"Offset budget of ``{results['cells']}``, nominal schematic core, sources of "
           f"+-{results['plant_mv']:g} mV, {results['date']}.", ""]
    for corner, data in results["corners"].items():
        pairs, nominal = data["pairs"], data["nominal"]
        rows, totals = budget(pairs, nominal)
        out += [f"Pairs at {corner} (``{data['folder']}``):", ""]
        body = []
        for name, pair in pairs.items():
            slope, row = pair["per_mv"], rows[name]
            body.append([name, pair["planted"], pair["model"].split("_")[-1], f"{pair['w']:g}/{pair['l']:g}",
                         f"{pair['sigma']:.2f}", signed(slope["raw_mv"], 3), f"{row['raw_mv']:.2f}",
                         signed(slope["residual_fast_mv"], 4), f"{row['residual_fast_mv']:.3f}",
                         signed(slope["residual_lp_mv"], 4), f"{row['residual_lp_mv']:.3f}"])
        body.append(["rss", "", "", "", "", "", f"{totals['raw_mv']['sigma']:.2f}", "",
                     f"{totals['residual_fast_mv']['sigma']:.3f}", "", f"{totals['residual_lp_mv']['sigma']:.3f}"])
        out += [table(["Pair", "Source on", "Type", "W/L, um", "sigma, mV", "Raw/mV", "Raw, mV", "Fast/mV",
                       "Fast, mV", "Low-power/mV", "Low-power, mV"], body), ""]
        body = []
        for key, title in (("raw_mv", "raw"), ("residual_fast_mv", "residual, fast"),
                           ("residual_lp_mv", "residual, low-power")):
            total = totals[key]
            body.append([title, signed(total["mean"], 3), f"{total['sigma']:.3f}", f"{total['limit_figure']:.2f}",
                         total["largest"]])
        out += [f"Sums at {corner}:", "",
                table(["Figure", "Nominal, mV", "sigma, mV", "abs(mean) + 3 sigma, mV", "Largest"], body), ""]
        steps = data["steps"]
        nominal_steps = steps["nominal"]
        body = [[pair.upper()] + [signed(nominal_steps[f"{pair}_{name}"], 2) for name in RANGES]
                for pair in ("ef", "pq", "ab")]
        out += [f"Common-mode steps at {corner}, end of slot 11 to the strobe (``{data['steps_folder']}``):", "",
                table(["Nodes", "Fast, mV", "Low-power, mV"], body), ""]
        body = [[variant] + [signed(values[f"ef_{name}"] - nominal_steps[f"ef_{name}"], 2) for name in RANGES]
                for variant, values in steps.items() if variant != "nominal"]
        out += [f"Change of the E F step at {corner} with each switch doubled or each line coupled:", "",
                table(["Added", "Fast, mV", "Low-power, mV"], body), ""]
    body = []
    for corner, data in results["corners"].items():
        slope, lines = data["pairs"][results["input_pair"]]["per_mv"], data["beta_lines"]
        body.append([corner] + [signed(values[key], 4) for values in (slope, lines)
                                for key in ("residual_fast_mv", "residual_lp_mv")])
    out += [f"beta, the residual per mV of the source on {results['input_pair']}, alone and with every line coupled:", "",
            table(["Corner", "Fast", "Low-power", "Fast, lines", "Low-power, lines"], body)]
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def pool_map(function, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Offset budget of the nominal schematic core from planted sources.")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of core cell files")
    parser.add_argument("--base",
                        help="signoff sim output folder of the offset testbench, with {corner} (schematic, --samples 0)")
    parser.add_argument("--corners", default="typical,slow_cold")
    parser.add_argument("--plant", type=float, default=10.0, help="planted source, mV")
    parser.add_argument("--couplings", help="file of 'line node fF' rows, in place of the extracted defaults")
    parser.add_argument("--input-pair", default="M1 M2", help="the pair whose share is beta")
    parser.add_argument("--bench", default=str(BENCHES / "offset.py"))
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", type=int, default=2, choices=[1, 2], help="ngspice processes at once")
    parser.add_argument("--rewrite", action="store_true", help="only write budget.rst again from budget.json in --out")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    if options.rewrite:
        try:
            results = json.loads((out / "budget.json").read_text())
        except (OSError, ValueError) as error:
            raise BudgetError(f"cannot read {out / 'budget.json'}: {error}") from None
        (out / "budget.rst").write_text(report(results))
        print((out / "budget.rst").read_text())
        return
    if not options.base:
        parser.error("--base is needed for a run")
    cells = read_cells(options.cells)
    order = hierarchy(cells)
    _, sigmas = port_symmetries(cells, order)
    found = find_pairs(cells)
    if not found:
        raise BudgetError("no matched pairs in the core")
    pairs = {label(first, second): (second, device, pair_sigma(device)) for first, second, device in found}
    for path, device in find_tails(cells, found):
        name = path[-1][1:] if path[-1][:1] in "xX" else path[-1]
        pairs[f"{name} (tail)"] = (path, device, device_sigma(device))
    if options.input_pair not in pairs:
        raise BudgetError(f"no pair {options.input_pair} in the core; it holds {', '.join(pairs)}")
    input_pair = options.input_pair
    groups = switch_groups(cells, sigmas[TOP])
    couplings = COUPLINGS
    if options.couplings:
        couplings = []
        for row in Path(options.couplings).read_text().splitlines():
            if row.strip() and not row.startswith("#"):
                words = row.split()
                if len(words) != 3:
                    raise BudgetError(f"coupling row '{row}' is not 'line node fF'")
                couplings.append((words[0], words[1], float(words[2])))
    lines = {}
    for line, node, farads in couplings:
        lines.setdefault(f"line {line}", []).append((line, node, farads))

    # The testbench is run from a copy, so that every run of the budget sees the same
    # deck and search even while the project's copy changes.
    bench_folder = out / "bench"
    bench_folder.mkdir(parents=True, exist_ok=True)
    for name in (Path(options.bench).name, "measure.py"):
        shutil.copy(Path(options.bench).parent / name, bench_folder / name)
    bench = bench_folder / Path(options.bench).name

    corners = options.corners.split(",")
    bases = {corner: base_files(options.base, corner) for corner in corners}
    texts = {corner: bases[corner][1].read_text() for corner in corners}

    # planted pairs
    jobs = []
    for corner in corners:
        jobs.append((out / "plant" / corner / "nominal", bases[corner], netlist(texts[corner], cells), 0.0,
                     bench))
        for name, (path, device, _) in pairs.items():
            planted = netlist(texts[corner], plant(cells, path))
            slug = re.sub(r"\W+", "_", name).strip("_")
            for sign, suffix in ((1, "plus"), (-1, "minus")):
                jobs.append((out / "plant" / corner / f"{slug}_{suffix}", bases[corner], planted,
                             sign * options.plant, bench))
        # the input pair again with every gate line coupled, as the extracted core has them
        lined = netlist(texts[corner], couple(plant(cells, pairs[input_pair][0]), couplings))
        for sign, suffix in ((1, "plus"), (-1, "minus")):
            jobs.append((out / "plant" / corner / f"lines_{suffix}", bases[corner], lined, sign * options.plant,
                         bench))
    lock = threading.Lock()

    def logged_trip(folder, *rest):
        values = trip_run(folder, *rest)
        with lock:
            print(f"{folder.relative_to(out)}: " + ", ".join(f"{key} {values[key]:+.4f}" for key in RESULT_KEYS),
                  flush=True)
        return values

    trips = dict(zip([job[0] for job in jobs], pool_map(logged_trip, jobs, options.j)))

    # common-mode steps
    variants = {"nominal": cells}
    for name, names in groups.items():
        variants[name] = duplicate(cells, names)
    for name, rows in lines.items():
        variants[name] = couple(cells, rows)
    variants["every line"] = couple(cells, couplings)
    jobs = [(out / "step" / corner / variant.replace(" ", "_"), bases[corner], netlist(texts[corner], copy),
             bench) for corner in corners for variant, copy in variants.items()]
    steps = dict(zip([job[0] for job in jobs], pool_map(step_run, jobs, options.j)))

    results = {"date": datetime.date.today().isoformat(), "cells": str(Path(options.cells).resolve()),
               "plant_mv": options.plant, "input_pair": input_pair, "corners": {}}
    for corner in corners:
        data = {"folder": str(out / "plant" / corner), "steps_folder": str(out / "step" / corner), "nominal": trips[out / "plant" / corner / "nominal"],
                "pairs": {}, "steps": {}}
        for name, (path, device, sigma) in pairs.items():
            slug = re.sub(r"\W+", "_", name).strip("_")
            plus = trips[out / "plant" / corner / f"{slug}_plus"]
            minus = trips[out / "plant" / corner / f"{slug}_minus"]
            data["pairs"][name] = {"planted": ".".join(path), "model": device.model,
                                   "w": number(device.params["w"]) * 1e6, "l": number(device.params["l"]) * 1e6,
                                   "sigma": sigma, "plus": plus, "minus": minus,
                                   "per_mv": per_mv(plus, minus, options.plant)}
        data["beta_lines"] = per_mv(trips[out / "plant" / corner / "lines_plus"],
                                    trips[out / "plant" / corner / "lines_minus"], options.plant)
        for variant in variants:
            data["steps"][variant] = steps[out / "step" / corner / variant.replace(" ", "_")]
        results["corners"][corner] = data
    (out / "budget.json").write_text(json.dumps(results, indent=1))
    (out / "budget.rst").write_text(report(results))
    print((out / "budget.rst").read_text())


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        sys.exit(f"offset_budget: {error}")
