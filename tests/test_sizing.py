# ============================================================================
# test_sizing.py
# Tests of gm/ID extraction and lookup
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import gmid  # noqa: E402

VT = 0.4
SLOPE = 1.3 * 0.02585


def square_law_columns():
    vgs = np.linspace(VT + 0.02, 1.2, 400)
    current = 1e-4 * (vgs - VT) ** 2
    gds = current / 5.0
    cgg = np.full_like(vgs, 10e-15)
    return gmid.figures(vgs, current, gds, cgg, width_um=2.0)


def write_square_law(directory, device="sg13_lv_nmos", corner="typical"):
    path = gmid.table_path(device, corner, directory)
    gmid.write_table(path, {1.0: square_law_columns()})
    return path


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def test_exponential_gives_inverse_slope():
    vgs = np.linspace(0.0, 0.3, 61)
    current = 1e-9 * np.exp(vgs / SLOPE)
    assert gmid.gm_over_id(vgs, current) == pytest.approx(1 / SLOPE, rel=1e-3)


def test_square_law_gives_two_over_overdrive():
    columns = square_law_columns()
    overdrive = columns["vgs_v"] - VT
    assert columns["gm_id"][10:] == pytest.approx(2 / overdrive[10:], rel=0.01)
    assert columns["vdsat_v"][10:] == pytest.approx(overdrive[10:], rel=0.01)


def test_pmos_sign_does_not_matter():
    vgs = np.linspace(0.0, 0.3, 31)
    current = -1e-9 * np.exp(vgs / SLOPE)
    assert gmid.gm_over_id(vgs, current) == pytest.approx(1 / SLOPE, rel=1e-3)


def test_falling_sweep_is_refused():
    with pytest.raises(ValueError):
        gmid.gm_over_id(np.array([0.3, 0.2, 0.1]), np.array([3.0, 2.0, 1.0]))


def test_derived_columns():
    columns = square_law_columns()
    k = 200
    gm = columns["gm_id"][k] * columns["id_a"][k]
    assert columns["gm_gds"][k] == pytest.approx(gm / (columns["id_a"][k] / 5.0))
    assert columns["ft_hz"][k] == pytest.approx(gm / (2 * np.pi * 10e-15))
    assert columns["id_w_a_per_um"][k] == pytest.approx(columns["id_a"][k] / 2.0)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def test_lookup_inverts_square_law(tmp_path):
    write_square_law(tmp_path)
    for ratio in (4.0, 8.0, 15.0):
        overdrive = 2 / ratio
        assert gmid.vgs("sg13_lv_nmos", "typical", 1, ratio, tmp_path) == pytest.approx(VT + overdrive, rel=0.01)
        assert gmid.vdsat("sg13_lv_nmos", "typical", 1, ratio, tmp_path) == pytest.approx(overdrive, rel=0.01)
        density = 1e-4 * overdrive ** 2 / 2.0
        assert gmid.current_density("sg13_lv_nmos", "typical", 1, ratio, tmp_path) == pytest.approx(density, rel=0.02)
        assert gmid.gm_id_at_density("sg13_lv_nmos", "typical", 1, density, tmp_path) == pytest.approx(ratio, rel=0.02)


def test_lookup_outside_table_is_refused(tmp_path):
    write_square_law(tmp_path)
    with pytest.raises(ValueError):
        gmid.vgs("sg13_lv_nmos", "typical", 1, 500.0, tmp_path)
    with pytest.raises(ValueError):
        gmid.vgs("sg13_lv_nmos", "typical", 0.5, 8.0, tmp_path)


def test_usable_range_drops_leakage_floor():
    gm_id = np.array([5.0, 20.0, 30.0, 25.0, 10.0, 4.0, 4.5])
    assert gmid.usable_range(gm_id) == slice(2, 6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.vgs("sg13_lv_pmos", "fast_hot", 1, 10.0, tmp_path)


def test_garbled_table_raises(tmp_path):
    path = write_square_law(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        gmid.read_table(path)


def test_wrong_header_raises(tmp_path):
    path = write_square_law(tmp_path)
    path.write_text(path.read_text().replace("gm_id", "gmid", 1))
    with pytest.raises(ValueError):
        gmid.read_table(path)


def test_truncated_ngspice_output_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  a  b\n 0.0  1.0  2.0\n 0.1  1.0\n")
    with pytest.raises(ValueError):
        gmid.read_wrdata(path)
    with pytest.raises(FileNotFoundError):
        gmid.read_wrdata(tmp_path / "absent.txt")
