#!/usr/bin/env python3
# ============================================================================
# operating_point.py
# Gm2 to Gm1 ratio and K in auto-zero
# ============================================================================
"""Print (gm34 + gm78)/gm12 and K = (gm34 + gm78)/(gm56 - gm56x) in both ranges, and
the fast range's unit current."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import headroom  # noqa: E402

# Extracted netlists renumber their devices, so the core is always read from its
# schematic and these figures are schematic figures.
CORE = ROOT / "cells" / "haboc_core.spice"

DEVICES = {
    "gm1": "xg1.xm1", "gm2": "xg1.xm2", "gm5": "xg1.xm5", "gm6": "xg1.xm6",
    "gm5x": "xg1.xm5x", "gm6x": "xg1.xm6x",
    "gm3": "xg2.xm3", "gm4": "xg2.xm4", "gm7": "xg2.xm7", "gm8": "xg2.xm8",
}
RANGES = ("fast", "lp")

# Gm1's tail repeats the bias bank's unit device, so its current over its count of
# units is the unit current that the headroom inequalities assume.
TAIL = ("haboc_gm1", "XMT1", "xg1.xmt1")

DECK = """HABOC core operating point in auto-zero
.include "{header}"
.include "{netlist}"
.include "{core}"

.param lowpower=0
Vdda  vdda  0 {{vdd}}
Vfast fast  0 {{vdd*(1-lowpower)}}
Vfastb fastb 0 {{vdd*lowpower}}
Von   on    0 {{vdd}}
Voff  off   0 0

* threshold at code 32, S1 S5 to S8 closed, S2 S9 S10 EQ open
Vthr  thr 0 {{(vref_lo+vref_hi)/2}}
Vin   vin 0 {{(vref_lo+vref_hi)/2}}

XBIAS vdda 0 fast fastb nbias haboc_bias
XCORE vin thr a b a b a1 b1 e f p q nbias on off off on on off off on off on vdda 0 haboc_core

.options method=gear reltol=1e-4

.control
{measure}
.endc
.end
"""


class OperatingPointError(Exception):
    pass


def control_lines():
    lines = []
    for index, name in enumerate(RANGES):
        if index:
            lines += ["alterparam lowpower=1", "reset"]
        lines.append("op")
        for label, path in DEVICES.items():
            device = "n" if label in ("gm1", "gm2", "gm3", "gm4") else "p"
            model = "sg13_lv_nmos" if device == "n" else "sg13_lv_pmos"
            lines.append(f"let {label}_{name} = @n.xcore.{path}.n{model}[gm]")
            lines.append(f"print {label}_{name}")
        lines.append(f"let tail_{name} = @n.xcore.{TAIL[2]}.nsg13_lv_nmos[ids]")
        lines.append(f"print tail_{name}")
    return "\n".join(lines)


def parse(log):
    """Transconductances by name from ngspice's print lines; errors refuse the log."""
    for line in log.splitlines():
        if re.search(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|no convergence|singular matrix", line):
            raise OperatingPointError(f"ngspice: {line.strip()}")
    values = {}
    for match in re.finditer(r"^\s*((?:gm\dx?|tail)_\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        try:
            values[match[1]] = float(match[2])
        except ValueError as error:
            raise OperatingPointError(f"unreadable value for {match[1]}: {match[2]}") from error
    return values


def ratios(values):
    """(gm34 + gm78)/gm12 and K for each range, both halves summed."""
    found = {}
    for name in RANGES:
        def pick(label):
            key = f"{label}_{name}"
            if key not in values:
                raise OperatingPointError(f"no value for {key}")
            if not values[key] > 0:
                raise OperatingPointError(f"{key} is {values[key]}, not a positive transconductance")
            return values[key]

        regenerative = pick("gm3") + pick("gm4") + pick("gm7") + pick("gm8")
        found[f"ratio_{name}"] = regenerative / (pick("gm1") + pick("gm2"))
        # the cross-coupled loads take their gm off the diodes' differential conductance
        loads = pick("gm5") + pick("gm6") - pick("gm5x") - pick("gm6x")
        if loads <= 0:
            raise OperatingPointError(f"the loads' differential conductance is {loads:.4g} S in the {name} range")
        found[f"k_{name}"] = regenerative / loads
    return found


def unit_current(values, units):
    """The fast range's unit current in A, from Gm1's tail current."""
    if "tail_fast" not in values:
        raise OperatingPointError("no value for tail_fast")
    if not values["tail_fast"] > 0:
        raise OperatingPointError(f"tail_fast is {values['tail_fast']}, not a positive current")
    return values["tail_fast"] / units


def tail_units(folder=headroom.CELLS):
    """How many bias-bank unit devices Gm1's tail repeats."""
    unit_width, unit_length = headroom.device_size(*headroom.UNIT, folder=folder)
    width, length = headroom.device_size(TAIL[0], TAIL[1], folder)
    count = width / unit_width
    if length != unit_length or abs(count - round(count)) > 1e-6:
        raise OperatingPointError(f"{TAIL[0]} {TAIL[1]} is no whole number of bias units")
    return round(count)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "operating_point.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                core=CORE, measure=control_lines()))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "operating_point.log").write_text(log)
    if result.returncode != 0:
        raise OperatingPointError(f"ngspice exited with {result.returncode}; see {folder / 'operating_point.log'}")
    values = parse(log)
    for name, value in ratios(values).items():
        print(f"{name} = {value:.4f}")
    print(f"unit_fast_ua = {unit_current(values, tail_units()) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except OperatingPointError as error:
        sys.exit(f"operating_point: {error}")
