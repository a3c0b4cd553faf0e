#!/usr/bin/env python3
# ============================================================================
# headroom.py
# Core headroom inequalities from the gm/ID tables
# ============================================================================
"""Print the core's headroom inequalities at every corner and crossing.

Sizes are read from the cells. Each inequality is taken at the supply and 50 mV
below it, and at the lowest and highest unit current of the case, and the worse
of the two is printed. The tables are swept at |VDS| = vdd/2 with the bulk on
its rail, so the follower's body effect is not in them and its figure is
optimistic.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CELLS = Path(__file__).resolve().parent.parent / "cells"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# The unit is 5 uA at typical, 3.3 uA at slow_cold and 7.5 uA at fast_hot in the
# bias testbench, and rppd moves it by about 25 % either way. A case with no bias
# figure of its own takes the whole span of the two.
# name, table, supply, temperature in K, lowest and highest unit current
CASES = [
    ("typical",             "typical",      1.20, 300.15, (4.0e-6, 6.3e-6)),
    ("slow_cold",           "slow_cold",    1.08, 233.15, (2.6e-6, 4.2e-6)),
    ("fast_hot",            "fast_hot",     1.32, 378.15, (6.0e-6, 9.4e-6)),
    ("ss 1.08 V 105 C",     "slow_hot_low", 1.08, 378.15, (2.6e-6, 9.4e-6)),
    ("ff 1.08 V 105 C",     "fast_hot_low", 1.08, 378.15, (6.0e-6, 9.4e-6)),
    ("ss 1.08 V -40 C bcs", "slow_cold",    1.08, 233.15, (3.3e-6, 4.2e-6)),
    ("ff 1.32 V 105 C wcs", "fast_hot",     1.32, 378.15, (6.0e-6, 7.5e-6)),
]
STEP_V = 0.05

UNIT = ("haboc_bias", "Xmu")

BOLTZMANN_OVER_Q = 8.617e-5
CM_LOW, CM_HIGH = 0.65, 0.90

# ----------------------------------------------------------------------------
# Sizes from the cells
# ----------------------------------------------------------------------------

DEVICE = re.compile(r"^(X\w+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", re.IGNORECASE)


def device_size(cell, name, folder=CELLS):
    """(W, L) in um of one MOS of a cell file."""
    path = Path(folder) / f"{cell}.spice"
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match and match[1].lower() == name.lower():
            return float(match[3]), float(match[4])
    raise ValueError(f"{path}: no MOS named {name}")


def sizes(folder=CELLS):
    """Core sizes; currents are in units of the bias bank's unit device."""
    unit_width, unit_length = device_size(*UNIT, folder=folder)

    def units(cell, name):
        width, length = device_size(cell, name, folder)
        if length != unit_length:
            raise ValueError(f"{cell} {name}: L = {length} um, not the unit's {unit_length} um")
        count = width / unit_width
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"{cell} {name}: {width} um is no whole number of {unit_width} um units")
        return round(count)

    m5, m7 = device_size("haboc_gm1", "XM5", folder), device_size("haboc_gm2", "XM7", folder)
    cross = device_size("haboc_gm1", "XM5X", folder)
    if not m5[1] == m7[1] == cross[1]:
        raise ValueError("M5, M5X and M7 must share one L, since their widths split the current")

    # M5X has M5's gate voltage in auto-zero, where A and B are equal
    m5 = (m5[0] + cross[0], m5[1])
    return {
        "m1": device_size("haboc_gm1", "XM1", folder) + (units("haboc_gm1", "XMT1") / 2,),
        "m3": device_size("haboc_gm2", "XM3", folder) + (units("haboc_gm2", "XMT2") / 2,),
        "m5": m5,
        "m7": m7,
        "m9": device_size("haboc_follower", "XM9", folder) + (units("haboc_follower", "XMS"),),
        "unit": (unit_width, unit_length),
    }


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def gate_voltage(device, table, width, length, current, tables):
    ratio = gmid.gm_id_at_density(device, table, length, current / width, tables)
    return gmid.vgs(device, table, length, ratio, tables)


def saturation(device, table, width, length, current, tables):
    ratio = gmid.gm_id_at_density(device, table, length, current / width, tables)
    return gmid.vdsat(device, table, length, ratio, tables)


def rows_at(size, table, supply, kelvin, unit, tables):
    """(name, value, bound) of every inequality at one supply and unit current."""
    m1, m3, m5, m7, m9 = size["m1"], size["m3"], size["m5"], size["m7"], size["m9"]
    vgs1 = gate_voltage(NMOS, table, m1[0], m1[1], m1[2] * unit, tables)
    vgs3 = gate_voltage(NMOS, table, m3[0], m3[1], m3[2] * unit, tables)
    vgs9 = gate_voltage(NMOS, table, m9[0], m9[1], m9[2] * unit, tables)

    # A and B in auto-zero, where M5 and M7 are both diodes
    share = (m1[2] + m3[2]) * unit * m5[0] / (m5[0] + m7[0])
    node_a = supply - gate_voltage(PMOS, table, m5[0], m5[1], share, tables)

    tail = saturation(NMOS, table, size["unit"][0], size["unit"][1], unit, tables)
    return [
        ("Gm1 tail VDS at 0.65 V common mode", CM_LOW - vgs1, 0.1),
        ("M1 M2 VDS at 0.90 V common mode", node_a - (CM_HIGH - vgs1), 4 * BOLTZMANN_OVER_Q * kelvin),
        ("supply less the auto-zero Gm2 stack", node_a - vgs3 - tail, 0.0),
        ("follower sink VDS", node_a - vgs9, 0.1),
    ]


def rows(tables, folder=CELLS):
    """Every inequality at every case and supply, each at its worse unit current."""
    size = sizes(folder)
    found = []
    for case, table, supply, kelvin, currents in CASES:
        for vdd in (supply, supply - STEP_V):
            by_current = [rows_at(size, table, vdd, kelvin, unit, tables) for unit in currents]
            for index, (name, _, bound) in enumerate(by_current[0]):
                value = min(found_rows[index][1] - found_rows[index][2] for found_rows in by_current) + bound
                found.append((name, case, vdd, value, bound))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tables", default=str(gmid.DEFAULT_DIRECTORY))
    options = parser.parse_args()
    failed = 0
    print(f"{'inequality':38s} {'case':22s} {'vdd':>5s} {'value':>7s} {'bound':>7s}  margin")
    for name, case, vdd, value, bound in rows(options.tables):
        margin = value - bound
        failed += margin < 0
        print(f"{name:38s} {case:22s} {vdd:5.2f} {value:7.3f} {bound:7.3f}  {margin:+.3f} V{'  MISSED' if margin < 0 else ''}")
    print(f"headroom_misses = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
