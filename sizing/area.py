#!/usr/bin/env python3
# ============================================================================
# area.py
# Device and cell area of each block
# ============================================================================
"""Print the device area of each block, read from its cell file.

Only the core is drawn. The other blocks are given as the sum of their device
bodies (MOS W L, rppd and cap_cmim w l) and of the kit's standard-cell
footprints, and as an estimate of their drawn area that scales the device area
by the drawn core's ratio of layout to devices. The estimate is only as good as
that ratio, which the core's two large capacitor arrays set.
"""

import argparse
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
BLOCKS = ["haboc_core", "haboc_bias", "haboc_ladder", "haboc_restorer", "haboc_srlatch", "haboc_valid",
          "haboc_drivers", "haboc_decap"]
# The decoupling's MOS array is nearly all gate: fingers of 2 um with a 0.5 um contacted
# diffusion between them, and a tie ring, so the core's ratio does not apply to it.
# Its MIM plates lie above the array, so the larger of the two sets its footprint.
ARRAY_RATIO = {"haboc_decap": 1.3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "cap_cmim")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AreaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def number(text, params):
    """A SPICE value, or a {expression} of the subcircuit's parameters, in SI units."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"(\d+(?:\.\d*)?)(meg|[fpnumkg])\b", lambda m: f"({m[1]}*{SCALE[m[2]]})",
                            text[1:-1], flags=re.IGNORECASE)
        try:
            return float(eval(expression, {"__builtins__": {}}, dict(params)))
        except Exception as error:
            raise AreaError(f"cannot evaluate {text}: {error}") from None
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text, re.IGNORECASE)
    if not match:
        raise AreaError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def read_subcircuits(folder):
    """Subcircuits by name: (default parameters, instance lines)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines, current = [], None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                defaults = {}
                for word in words[2:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        defaults[key.lower()] = number(value, {})
                current = (words[1].lower(), defaults, [])
                found[current[0]] = current[1:]
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "Xx":
                current[2].append(words)
    return found


def split_instance(words):
    """(model, parameters) of an instance line; parameters are key=value words."""
    positional = [word for word in words[1:] if "=" not in word]
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not positional:
        raise AreaError(f"instance with no model: {' '.join(words)}")
    return positional[-1].lower(), {key.lower(): value for key, value in settings.items()}


def leaf_area(block, subcircuits, cell_sizes, params=None):
    """(device area, standard-cell area, count) of a block, in um2, expanded to its leaves."""
    if block not in subcircuits:
        raise AreaError(f"no subcircuit {block}")
    defaults, instances = subcircuits[block]
    scope = dict(defaults)
    scope.update(params or {})
    devices = cells = 0.0
    count = 0
    for words in instances:
        model, settings = split_instance(words)
        if model in MOS or model in PASSIVES:
            try:
                width, length = number(settings["w"], scope), number(settings["l"], scope)
            except KeyError:
                raise AreaError(f"{block} {words[0]}: no w or l") from None
            devices += width * length * 1e12
            count += 1
        elif model in cell_sizes:
            cells += cell_sizes[model]
            count += 1
        elif model in subcircuits:
            inner = {key: number(value, scope) for key, value in settings.items()}
            more_devices, more_cells, more_count = leaf_area(model, subcircuits, cell_sizes, inner)
            devices, cells, count = devices + more_devices, cells + more_cells, count + more_count
        else:
            raise AreaError(f"{block} {words[0]}: unknown model {model}")
    return devices, cells, count


def mim_area(block, subcircuits, params=None):
    """cap_cmim plate area of a block, in um2, expanded to its leaves."""
    defaults, instances = subcircuits[block]
    scope = dict(defaults)
    scope.update(params or {})
    total = 0.0
    for words in instances:
        model, settings = split_instance(words)
        if model == "cap_cmim":
            total += number(settings["w"], scope) * number(settings["l"], scope) * 1e12
        elif model in subcircuits:
            total += mim_area(model, subcircuits, {key: number(value, scope) for key, value in settings.items()})
    return total


def standard_cells(lef):
    """Footprint in um2 of every macro of a LEF file."""
    sizes, macro = {}, None
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1].lower()
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = float(words[1]) * float(words[3])
    if not sizes:
        raise AreaError(f"{lef}: no macro sizes")
    return sizes


def drawn_area(gds, top="haboc_core"):
    import gdstk
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.top_level()}
    if top not in cells:
        raise AreaError(f"{gds}: no top cell {top}")
    (x0, y0), (x1, y1) = cells[top].bounding_box()
    return (x1 - x0) * (y1 - y0)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", default="build/layout/haboc_core.gds")
    parser.add_argument("--lef", default=None)
    options = parser.parse_args()
    lef = options.lef
    if lef is None:
        import os
        lef = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    try:
        sizes = standard_cells(lef)
        subcircuits = read_subcircuits(CELLS)
        core_drawn = drawn_area(options.gds)
        rows = [(block,) + leaf_area(block, subcircuits, sizes) for block in BLOCKS]
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    ratio = core_drawn / rows[0][1]
    print(f"{'block':16s} {'devices':>6s} {'device um2':>11s} {'cell um2':>9s} {'drawn um2':>10s}")
    for block, devices, cells, count in rows:
        if block == "haboc_core":
            drawn = f"{core_drawn:10.0f}"
        elif block in ARRAY_RATIO:
            plates = mim_area(block, subcircuits)
            drawn = f"~{max(plates, (devices - plates) * ARRAY_RATIO[block]) + cells:9.0f}"
        else:
            drawn = f"~{devices * ratio + cells:9.0f}"
        print(f"{block:16s} {count:6d} {devices:11.1f} {cells:9.1f} {drawn}")
    print(f"core_layout_to_device_ratio = {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
