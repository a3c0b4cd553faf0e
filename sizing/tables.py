#!/usr/bin/env python3
# ============================================================================
# tables.py
# gm/ID tables from ngspice sweeps
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------

CORNERS = {
    # name         process  temp  vdd
    "typical":   ("tt",     27,   1.20),
    "slow_cold": ("ss",    -40,   1.08),
    "fast_hot":  ("ff",    105,   1.32),
    # crossings of the headroom inequalities, all at the lowest supply
    "slow_hot_low":  ("ss", 105, 1.08),
    "fast_cold_low": ("ff", -40, 1.08),
    "fast_hot_low":  ("ff", 105, 1.08),
}
LENGTHS_UM = (0.13, 0.25, 0.35, 0.5, 1, 2)
WIDTH_UM = 4
STEP_V = 0.005
KIT = "ihp-sg13g2"

# Numeric gm must track the model's own gm where the table is used.
GM_TOLERANCE = 0.03


def device_name(device, length):
    return f"{device[8]}{str(length).replace('.', 'p')}"


def deck(corner):
    process, temp, vdd = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
    diffusion = WIDTH_UM * 0.29
    perimeter = 2 * (WIDTH_UM + 0.29)
    geometry = f"w={WIDTH_UM}u ng=1 ad={diffusion:.3f}p as={diffusion:.3f}p pd={perimeter:.2f}u ps={perimeter:.2f}u"
    lines = [
        f"* gm/ID sweep, {corner}",
        f".lib {models} mos_{process}",
        f".temp {temp}",
        "",
        "* PMOS mirrored below ground, so one sweep drives both",
        "Vgs gate 0 0",
        f"Vds drain 0 {vdd / 2}",
        "Egp pgate 0 gate 0 -1",
        "Edp pdrain 0 drain 0 -1",
    ]
    saves = []
    for device in gmid.DEVICES:
        gate, drain = ("gate", "drain") if device.endswith("nmos") else ("pgate", "pdrain")
        for length in LENGTHS_UM:
            name = device_name(device, length)
            lines.append(f"X{name} {drain} {gate} 0 0 {device} l={length}u {geometry}")
            inner = f"@n.x{name}.n{device}"
            saves += [f"{inner}[{quantity}]" for quantity in ("ids", "gm", "gds", "cgg")]
    lines += [
        "",
        ".control",
        "save " + " ".join(saves),
        f"dc vgs 0 {vdd} {STEP_V}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "sweep.sp").write_text(deck(corner))
    output = folder / "sweep.txt"
    if output.exists():
        output.unlink()
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'sweep.log'}")
    return gmid.read_wrdata(output)


def tables_for(corner, data):
    vdd = CORNERS[corner][2]
    result = {}
    for device in gmid.DEVICES:
        sweeps = {}
        for length in LENGTHS_UM:
            inner = f"@n.x{device_name(device, length)}.n{device}"
            vgs = data["v-sweep"]
            columns = gmid.figures(vgs, data[f"{inner}[ids]"], data[f"{inner}[gds]"],
                                   data[f"{inner}[cgg]"], WIDTH_UM)
            check_gm(device, corner, length, columns, data[f"{inner}[gm]"])
            sweeps[length] = columns
        result[device] = sweeps
    return result


def check_gm(device, corner, length, columns, model_gm):
    gm = columns["gm_id"] * columns["id_a"]
    used = (columns["gm_id"] > 3) & (columns["gm_id"] < 25)
    error = np.max(np.abs(gm[used] / np.abs(model_gm[used]) - 1))
    if error > GM_TOLERANCE:
        raise RuntimeError(f"{device} L={length} {corner}: numeric gm off the model's by {100 * error:.1f}%")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Build gm/ID tables for sg13_lv devices.")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV files")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    for corner in CORNERS:
        data = run_corner(corner, out / "spice" / corner)
        for device, sweeps in tables_for(corner, data).items():
            path = gmid.table_path(device, corner, out)
            gmid.write_table(path, sweeps)
            print(f"wrote {path}")

    summary(out)


def summary(out):
    print("\nunit NMOS w=4u l=1u at 5 uA")
    for corner in CORNERS:
        density = 5e-6 / WIDTH_UM
        ratio = gmid.gm_id_at_density("sg13_lv_nmos", corner, 1, density, out)
        print(f"  {corner:10s} gm/ID {ratio:5.1f} /V   2ID/gm {2 / ratio:.3f} V   "
              f"VGS {gmid.vgs('sg13_lv_nmos', corner, 1, ratio, out):.3f} V")


if __name__ == "__main__":
    main()
