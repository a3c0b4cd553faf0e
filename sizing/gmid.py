# ============================================================================
# gmid.py
# gm/ID table extraction and lookup
# ============================================================================

import csv
import math
import os
from pathlib import Path

import numpy as np

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("typical", "slow_cold", "fast_hot", "slow_hot_low", "fast_cold_low", "fast_hot_low")
COLUMNS = ("l_um", "vgs_v", "id_a", "gm_id", "gm_gds", "ft_hz", "id_w_a_per_um", "vdsat_v")

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_DIRECTORY = ROOT / "build" / "tables"


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def gm_over_id(vgs, current):
    """gm/ID in 1/V from a drain current sampled against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.size < 3:
        raise ValueError("vgs and current must be equal 1-D arrays of three points or more")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs must rise strictly")
    if np.any(current <= 0):
        raise ValueError("current must be nonzero at every point")
    # d ln(ID)/dVGS is smoother than dID/dVGS / ID across weak inversion
    return np.gradient(np.log(current), vgs, edge_order=2)


def figures(vgs, current, gds, cgg, width_um):
    """Every table column for one sweep, before the gm/ID range is trimmed."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    gm_id = gm_over_id(vgs, current)
    gm = gm_id * current
    return {
        "vgs_v": vgs,
        "id_a": current,
        "gm_id": gm_id,
        "gm_gds": gm / np.abs(np.asarray(gds, dtype=float)),
        "ft_hz": gm / (2 * math.pi * np.abs(np.asarray(cgg, dtype=float))),
        "id_w_a_per_um": current / width_um,
        "vdsat_v": 2 / gm_id,
    }


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {rows.shape[1]} columns")
    return {name: rows[:, k] for k, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

def table_path(device, corner, directory=None):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    directory = Path(directory or os.environ.get("HABOC_TABLES", DEFAULT_DIRECTORY))
    return directory / f"{device}_{corner}.csv"


def write_table(path, sweeps):
    """sweeps maps L in um to a dict of columns as made by figures()."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length in sorted(sweeps):
            columns = sweeps[length]
            for k in range(len(columns["vgs_v"])):
                writer.writerow([f"{length:g}"] + [f"{columns[name][k]:.6e}" for name in COLUMNS[1:]])


def read_table(path):
    """Table file as a dict from L in um to a dict of column arrays."""
    path = Path(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        values = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[0] < 3 or values.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: too few rows or ragged columns")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values that are not finite")
    sweeps = {}
    for length in np.unique(values[:, 0]):
        block = values[values[:, 0] == length]
        sweeps[float(length)] = {name: block[:, k] for k, name in enumerate(COLUMNS) if k > 0}
    return sweeps


_cache = {}


def _sweep(device, corner, length, directory):
    path = table_path(device, corner, directory)
    key = (str(path), path.stat().st_mtime if path.exists() else None)
    if key not in _cache:
        _cache[key] = read_table(path)
    sweeps = _cache[key]
    for table_length, columns in sweeps.items():
        if math.isclose(table_length, length, rel_tol=1e-6):
            return columns
    raise ValueError(f"{path}: no sweep at L = {length} um (have {sorted(sweeps)})")


# ----------------------------------------------------------------------------
# Lookup against gm/ID
# ----------------------------------------------------------------------------

def usable_range(gm_id):
    """Slice from the gm/ID peak up to where gm/ID stops falling."""
    gm_id = np.asarray(gm_id, dtype=float)
    start = int(np.argmax(gm_id))
    stop = start + 1
    while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    return slice(start, stop)


def lookup(device, corner, length, gm_id, column, directory=None):
    """Column value at a gm/ID, by linear interpolation within one L."""
    columns = _sweep(device, corner, length, directory)
    return interpolate(columns, gm_id, column)


def interpolate(columns, gm_id, column):
    part = usable_range(columns["gm_id"])
    x = columns["gm_id"][part][::-1]
    y = columns[column][part][::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {x[0]:.2f} to {x[-1]:.2f}")
    return float(np.interp(gm_id, x, y))


def vgs(device, corner, length, gm_id, directory=None):
    return lookup(device, corner, length, gm_id, "vgs_v", directory)


def current_density(device, corner, length, gm_id, directory=None):
    """Drain current per um of width, in A/um."""
    return lookup(device, corner, length, gm_id, "id_w_a_per_um", directory)


def vdsat(device, corner, length, gm_id, directory=None):
    """2 ID/gm in V."""
    return lookup(device, corner, length, gm_id, "vdsat_v", directory)


def gm_gds(device, corner, length, gm_id, directory=None):
    return lookup(device, corner, length, gm_id, "gm_gds", directory)


def ft(device, corner, length, gm_id, directory=None):
    return lookup(device, corner, length, gm_id, "ft_hz", directory)


def gm_id_at_density(device, corner, length, density, directory=None):
    """gm/ID of a device carrying a given current per um of width (A/um)."""
    columns = _sweep(device, corner, length, directory)
    part = usable_range(columns["gm_id"])
    x = columns["id_w_a_per_um"][part]
    if not x[0] <= density <= x[-1]:
        raise ValueError(f"current density {density} A/um outside {x[0]:.3g} to {x[-1]:.3g}")
    return float(np.interp(np.log(density), np.log(x), columns["gm_id"][part]))
