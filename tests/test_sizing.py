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


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

import headroom  # noqa: E402

CELL_LINES = {
    "haboc_bias": "Xmu nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit",
    "haboc_gm1": "\n".join([
        "XM1 a  g1 t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u $ pair",
        "XM5 a a vdda vdda sg13_lv_pmos w=10u l=0.25u ng=2 ad=1.4p as=2.9p pd=10.6u ps=21.2u $ load",
        "XM5X a b vdda vdda sg13_lv_pmos w=6u l=0.25u ng=2 ad=0.9p as=1.7p pd=6.6u ps=13.2u $ cross load",
        "XMT1 t1 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=2.3p as=2.9p pd=20u ps=26u $ tail",
    ]),
    "haboc_gm2": "\n".join([
        "XM3 a e t2 vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u",
        "XM7 a e vdda vdda sg13_lv_pmos w=20u l=0.25u ng=5 ad=3.5p as=3.5p pd=25.8u ps=25.8u",
        "XMT2 t2 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=1.16p as=1.74p pd=10u ps=14.6u",
    ]),
    "haboc_follower": "\n".join([
        "XM9  vdda in out vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=2.6p as=3.5p pd=20u ps=27u",
        "XMS  out nbias vss vss sg13_lv_nmos w=12u l=1u ng=3 ad=1.16p as=1.74p pd=10u ps=14.6u",
    ]),
}


def write_cells(folder, replace=None):
    for cell, text in CELL_LINES.items():
        if replace and replace[0] in text:
            text = text.replace(*replace)
        (folder / f"{cell}.spice").write_text(f".subckt {cell}\n{text}\n.ends\n")
    return folder


def test_sizes_come_from_the_cells(tmp_path):
    size = headroom.sizes(write_cells(tmp_path))
    assert size["m1"] == (8.0, 0.13, 4.0)
    assert size["m3"] == (24.0, 0.5, 2.0)
    # M5X shares M5's gate voltage in auto-zero, so the two count as one load
    assert size["m5"] == (16.0, 0.25)
    assert size["m7"] == (20.0, 0.25)
    assert size["m9"] == (24.0, 0.5, 3)


def test_sizes_of_the_project_cells_are_read():
    size = headroom.sizes()
    assert size["unit"] == (4.0, 1.0)
    assert size["m5"][1] == size["m7"][1]


def test_unit_fraction_is_refused(tmp_path):
    write_cells(tmp_path, ("w=16u l=1u ng=4", "w=18u l=1u ng=4"))
    with pytest.raises(ValueError):
        headroom.sizes(tmp_path)


def test_missing_device_is_refused(tmp_path):
    write_cells(tmp_path, ("XM7 a e", "XM17 a e"))
    with pytest.raises(ValueError):
        headroom.sizes(tmp_path)


def test_unequal_load_lengths_are_refused(tmp_path):
    write_cells(tmp_path, ("w=20u l=0.25u ng=5", "w=20u l=0.5u ng=5"))
    with pytest.raises(ValueError):
        headroom.sizes(tmp_path)


def fixed_levels(monkeypatch, vgs_n, vsg_p, vdsat):
    def gate_voltage(device, table, width, length, current, tables):
        return vgs_n(current) if device == headroom.NMOS else vsg_p(current)
    monkeypatch.setattr(headroom, "gate_voltage", gate_voltage)
    monkeypatch.setattr(headroom, "saturation", lambda *arguments: vdsat)


def test_inequalities_known_levels(tmp_path, monkeypatch):
    fixed_levels(monkeypatch, lambda current: 0.40, lambda current: 0.50, 0.10)
    size = headroom.sizes(write_cells(tmp_path))
    found = {name: (value, bound) for name, value, bound in headroom.rows_at(size, "slow_cold", 1.08, 233.15, 5e-6, None)}
    assert found["Gm1 tail VDS at 0.65 V common mode"][0] == pytest.approx(0.25)
    assert found["M1 M2 VDS at 0.90 V common mode"][0] == pytest.approx(1.08 - 0.50 - 0.90 + 0.40)
    assert found["M1 M2 VDS at 0.90 V common mode"][1] == pytest.approx(4 * 8.617e-5 * 233.15)
    assert found["supply less the auto-zero Gm2 stack"][0] == pytest.approx(1.08 - 0.50 - 0.40 - 0.10)
    assert found["follower sink VDS"][0] == pytest.approx(1.08 - 0.50 - 0.40)


@pytest.mark.parametrize("worse_low", [True, False])
def test_worse_current_and_lower_supply_are_kept(tmp_path, monkeypatch, worse_low):
    # M1 carries four units, 10.4 or 16.8 uA at slow_cold; its gate voltage
    # falls with current in one case and rises in the other
    def vgs_n(current):
        low = current < 13e-6
        return 0.35 if low == worse_low else 0.45
    fixed_levels(monkeypatch, vgs_n, lambda current: 0.50, 0.10)
    write_cells(tmp_path)
    found = [row for row in headroom.rows(None, tmp_path) if row[1] == "slow_cold"]
    pair = [row for row in found if row[0].startswith("M1 M2")]
    assert [row[2] for row in pair] == pytest.approx([1.08, 1.03])
    assert pair[0][3] == pytest.approx(1.08 - 0.50 - 0.90 + 0.35)
    assert pair[1][3] == pytest.approx(1.03 - 0.50 - 0.90 + 0.35)
    tail = [row for row in found if row[0].startswith("Gm1 tail")]
    assert tail[0][3] == pytest.approx(0.65 - 0.45)


# ----------------------------------------------------------------------------
# Operating point figures
# ----------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import operating_point  # noqa: E402

GM = {"gm1": 300e-6, "gm2": 310e-6, "gm5": 100e-6, "gm6": 120e-6, "gm5x": 60e-6, "gm6x": 70e-6,
      "gm3": 200e-6, "gm4": 220e-6, "gm7": 340e-6, "gm8": 360e-6}


def op_log(values, extra=""):
    lines = ["Circuit: HABOC core operating point in auto-zero", extra]
    for name in operating_point.RANGES:
        lines += [f"{label}_{name} = {value:.10e}" for label, value in values.items()]
    return "\n".join(lines) + "\n"


def test_ratio_and_k_known_answer():
    found = operating_point.ratios(operating_point.parse(op_log(GM)))
    regenerative = 200e-6 + 220e-6 + 340e-6 + 360e-6
    for name in operating_point.RANGES:
        assert found[f"ratio_{name}"] == pytest.approx(regenerative / 610e-6)
        assert found[f"k_{name}"] == pytest.approx(regenerative / 90e-6)


def test_ranges_are_kept_apart():
    text = op_log(GM).replace("gm5_lp = 1.0000000000e-04", "gm5_lp = 2.0000000000e-04")
    found = operating_point.ratios(operating_point.parse(text))
    assert found["k_fast"] == pytest.approx(1120e-6 / 90e-6)
    assert found["k_lp"] == pytest.approx(1120e-6 / 190e-6)


def test_latched_loads_fail():
    values = dict(GM, gm5x=100e-6, gm6x=120e-6)
    with pytest.raises(operating_point.OperatingPointError, match="differential conductance"):
        operating_point.ratios(operating_point.parse(op_log(values)))


def test_missing_value_fails():
    values = dict(GM)
    del values["gm7"]
    with pytest.raises(operating_point.OperatingPointError):
        operating_point.ratios(operating_point.parse(op_log(values)))


def test_garbled_value_fails():
    text = op_log(GM).replace("gm3_fast = 2.0000000000e-04", "gm3_fast = 2.0000000000x-04")
    with pytest.raises(operating_point.OperatingPointError):
        operating_point.parse(text)


def test_dead_device_fails():
    values = dict(GM, gm1=0.0)
    with pytest.raises(operating_point.OperatingPointError):
        operating_point.ratios(operating_point.parse(op_log(values)))


def test_simulator_error_fails():
    with pytest.raises(operating_point.OperatingPointError):
        operating_point.parse(op_log(GM, "Error: no convergence in operating point"))


def test_unit_current_known_answer():
    text = op_log(GM) + "tail_fast = 4.2000000000e-05\ntail_lp = 6.4000000000e-06\n"
    values = operating_point.parse(text)
    assert operating_point.unit_current(values, 8) == pytest.approx(5.25e-6)


def test_unit_current_takes_the_fast_range():
    text = op_log(GM) + "tail_lp = 4.2000000000e-05\ntail_fast = 6.4000000000e-06\n"
    assert operating_point.unit_current(operating_point.parse(text), 8) == pytest.approx(0.8e-6)


def test_tail_repeats_six_units():
    assert operating_point.tail_units() == 6


def test_missing_or_dead_tail_fails():
    with pytest.raises(operating_point.OperatingPointError):
        operating_point.unit_current(operating_point.parse(op_log(GM)), 8)
    text = op_log(GM) + "tail_fast = 0.0000000000e+00\n"
    with pytest.raises(operating_point.OperatingPointError):
        operating_point.unit_current(operating_point.parse(text), 8)
