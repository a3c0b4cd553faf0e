#!/usr/bin/env python3
# ============================================================================
# headroom.py
# Core headroom inequalities from the gm/ID tables
# ============================================================================
"""Print the core's headroom inequalities, each at its own worst case.

Currents are those of the fast range. The unit current is 5 uA, and 7.5 uA at the
fast corners, which is what the bias testbench gives there; a larger current
only takes headroom away. The tables are swept at |VDS| = vdd/2 with the bulk on
its rail, so the follower's body effect is not in them and its figure is optimistic.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# Sizes in cells/ (W and L in um, current in units)
# ----------------------------------------------------------------------------

M1 = (8, 0.5, 4)        # input pair device, half the Gm1 tail
M3 = (24, 0.5, 2)       # regenerative pair device, half the Gm2 tail
M5 = (6, 0.25)          # diode load
M7 = (24, 0.25)         # push-pull injection, diode-connected in auto-zero
M9 = (24, 0.5, 4)       # follower, four-unit sink
UNIT = (4, 1)           # bias unit device; tails and sinks repeat it

SUPPLY = {"typical": 1.2, "slow_cold": 1.08, "fast_hot": 1.32,
          "slow_hot_low": 1.08, "fast_cold_low": 1.08, "fast_hot_low": 1.08}
KELVIN = {"typical": 300.15, "slow_cold": 233.15, "fast_hot": 378.15,
          "slow_hot_low": 378.15, "fast_cold_low": 233.15, "fast_hot_low": 378.15}
BOLTZMANN_OVER_Q = 8.617e-5


def unit_current(corner):
    return 7.5e-6 if corner.startswith("fast") else 5e-6


def gate_voltage(device, corner, width, length, current, tables):
    ratio = gmid.gm_id_at_density(device, corner, length, current / width, tables)
    return gmid.vgs(device, corner, length, ratio, tables)


def saturation(device, corner, width, length, current, tables):
    ratio = gmid.gm_id_at_density(device, corner, length, current / width, tables)
    return gmid.vdsat(device, corner, length, ratio, tables)


def node_a(corner, tables):
    """Level of A and B in auto-zero, where M5 and M7 are both diodes."""
    unit = unit_current(corner)
    total = (M1[2] + M3[2]) * unit
    share = total * M5[0] / (M5[0] + M7[0])
    return SUPPLY[corner] - gate_voltage(PMOS, corner, M5[0], M5[1], share, tables)


def rows(tables):
    found = []

    def vgs1(corner):
        return gate_voltage(NMOS, corner, M1[0], M1[1], M1[2] * unit_current(corner), tables)

    # Gm1 tail at the low end of the input range
    corner = "slow_cold"
    tail = 0.65 - vgs1(corner)
    found.append(("Gm1 tail VDS at 0.65 V common mode", corner, tail, 0.1))

    # input pair at the high end of the input range, cold and hot at 1.08 V
    for corner in ("slow_cold", "slow_hot_low", "fast_cold_low", "fast_hot_low"):
        vds = node_a(corner, tables) - (0.90 - vgs1(corner))
        thermal = BOLTZMANN_OVER_Q * KELVIN[corner]
        found.append(("M1 M2 VDS at 0.90 V common mode", corner, vds, 4 * thermal))

    # Gm2 stack in auto-zero: diode load, M3 with E = A, and its tail
    corner = "slow_cold"
    unit = unit_current(corner)
    stack = (SUPPLY[corner] - node_a(corner, tables)
             + gate_voltage(NMOS, corner, M3[0], M3[1], M3[2] * unit, tables)
             + saturation(NMOS, corner, UNIT[0], UNIT[1], unit, tables))
    found.append(("supply less the auto-zero Gm2 stack", corner, SUPPLY[corner] - stack, 0.0))

    # follower sink
    follower = node_a(corner, tables) - gate_voltage(NMOS, corner, M9[0], M9[1], M9[2] * unit, tables)
    found.append(("follower sink VDS", corner, follower, 0.1))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tables", default=str(gmid.DEFAULT_DIRECTORY))
    options = parser.parse_args()
    failed = 0
    print(f"{'inequality':40s} {'corner':14s} {'value':>8s} {'bound':>8s}  margin")
    for name, corner, value, bound in rows(options.tables):
        margin = value - bound
        failed += margin < 0
        print(f"{name:40s} {corner:14s} {value:8.3f} {bound:8.3f}  {margin:+.3f} V{'  MISSED' if margin < 0 else ''}")
    print(f"headroom_misses = {failed}")


if __name__ == "__main__":
    main()
