# ============================================================================
# test_offset_budget.py
# Pairs, arithmetic and parsing of the offset budget
# ============================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import offset_budget as budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_budget"


@pytest.fixture
def cells():
    return budget.read_cells(CASES / "cells")


# ----------------------------------------------------------------------------
# Cell files and pairs
# ----------------------------------------------------------------------------

def test_numbers():
    assert budget.number("8u") == pytest.approx(8e-6)
    assert budget.number("0.13u") == pytest.approx(0.13e-6)
    assert budget.number("2") == 2.0
    with pytest.raises(budget.BudgetError):
        budget.number("8 um")


def test_continuation_line_is_joined(cells):
    device = cells["haboc_pair"].element("XM1")
    assert device.params["as"] == "2.32p"
    assert device.nets == ["a", "g1", "t1", "vss"]


def test_pairs_found_from_the_cells(cells):
    found = {budget.label(first, second): (first, second) for first, second, _ in budget.find_pairs(cells)}
    assert set(found) == {"M1 M2", "M5 M6", "MTA MTB", "S5N S6N", "S5P S6P", "S7 S8", "S9 S10",
                          "M9 of FA FB", "MS of FA FB"}
    assert found["M1 M2"] == (("XG1", "XM1"), ("XG1", "XM2"))
    assert found["M9 of FA FB"] == (("XFA", "XM9"), ("XFB", "XM9"))


def test_switches_of_other_lines_are_not_paired(cells):
    labels = {budget.label(first, second) for first, second, _ in budget.find_pairs(cells)}
    assert not labels & {"S7 S9", "S7 S10", "S8 S9", "S8 S10", "EQN EQP"}


def test_switch_groups(cells):
    _, sigmas = budget.port_symmetries(cells, budget.hierarchy(cells))
    groups = budget.switch_groups(cells, sigmas["haboc_core"])
    assert groups == {"S5 S6": ["XS5N", "XS5P", "XS6N", "XS6P"], "S7 S8": ["XS7", "XS8"],
                      "S9 S10": ["XS9", "XS10"], "EQ": ["XEQN", "XEQP"]}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_cells(tmp_path / "none")


def test_unclosed_subcircuit_fails():
    with pytest.raises(budget.BudgetError, match="no .ends"):
        budget.read_cells(CASES / "garbled")


def test_folder_without_core_fails(tmp_path):
    shutil.copy(CASES / "cells" / "haboc_pair.spice", tmp_path)
    with pytest.raises(budget.BudgetError, match="no haboc_core"):
        budget.read_cells(tmp_path)


def test_missing_base_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.base_files(str(tmp_path / "base_{corner}"), "typical")


# ----------------------------------------------------------------------------
# Mismatch arithmetic
# ----------------------------------------------------------------------------

def test_pair_sigma_nmos_and_pmos(cells):
    # sqrt(2) 3.9 / sqrt(8 x 0.5) and sqrt(2) 2.2 / sqrt(8 x 0.25)
    assert budget.pair_sigma(cells["haboc_pair"].element("XM1")) == pytest.approx(2.7577, abs=1e-4)
    assert budget.pair_sigma(cells["haboc_pair"].element("XM5")) == pytest.approx(2.2000, abs=1e-4)


def test_pair_sigma_counts_m(cells):
    # m=2 doubles the area: sqrt(2) 3.9 / sqrt(2 x 16 x 1)
    assert budget.pair_sigma(cells["haboc_pair"].element("XMTA")) == pytest.approx(0.97500, abs=1e-5)


def test_per_mv_sign_and_scale():
    plus = {"residual_fast_mv": 1.81, "residual_lp_mv": 1.06, "raw_mv": 15.87}
    minus = {"residual_fast_mv": -2.08, "residual_lp_mv": -1.01, "raw_mv": -15.94}
    slope = budget.per_mv(plus, minus, 10.0)
    assert slope["residual_fast_mv"] == pytest.approx(0.1945)
    assert slope["residual_lp_mv"] == pytest.approx(0.1035)
    assert slope["raw_mv"] == pytest.approx(1.5905)
    assert budget.per_mv(minus, plus, 10.0)["residual_fast_mv"] == pytest.approx(-0.1945)


def test_rss():
    assert budget.rss([3.0, -4.0]) == pytest.approx(5.0)
    assert budget.rss([]) == 0.0


def test_largest_in_both_orders():
    assert budget.largest([("M1 M2", 0.5), ("M5 M6", -0.8)]) == ("M5 M6", -0.8)
    assert budget.largest([("M5 M6", -0.8), ("M1 M2", 0.5)]) == ("M5 M6", -0.8)
    assert budget.largest([("M3 M4", 0.2), ("M7 M8", 0.3)])[0] == "M7 M8"
    assert budget.largest([("M7 M8", 0.3), ("M3 M4", 0.2)])[0] == "M7 M8"
    with pytest.raises(budget.BudgetError):
        budget.largest([])


def test_budget_sums():
    pairs = {
        "M1 M2": {"sigma": 2.0, "per_mv": {"raw_mv": 1.5, "residual_fast_mv": 0.2, "residual_lp_mv": -0.1}},
        "M5 M6": {"sigma": 3.0, "per_mv": {"raw_mv": -1.0, "residual_fast_mv": -0.1, "residual_lp_mv": 0.1}},
    }
    nominal = {"residual_fast_mv": -0.15, "residual_lp_mv": 0.05, "raw_mv": 0.02}
    rows, totals = budget.budget(pairs, nominal)
    assert rows["M1 M2"]["raw_mv"] == pytest.approx(3.0)
    assert rows["M5 M6"]["residual_fast_mv"] == pytest.approx(0.3)
    assert totals["raw_mv"]["sigma"] == pytest.approx(math.sqrt(18.0))
    assert totals["raw_mv"]["limit_figure"] == pytest.approx(0.02 + 3 * math.sqrt(18.0))
    fast = totals["residual_fast_mv"]
    assert fast["sigma"] == pytest.approx(0.5)
    assert fast["limit_figure"] == pytest.approx(0.15 + 1.5)
    assert fast["largest"] == "M1 M2"
    assert totals["residual_lp_mv"]["largest"] == "M5 M6"


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def test_result_parsed():
    values = budget.parse_result((CASES / "result.txt").read_text())
    assert values["residual_fast_mv"] == pytest.approx(1.805)
    assert values["residual_lp_mv"] == pytest.approx(1.0587)
    assert values["raw_mv"] == pytest.approx(15.8745)


def test_garbled_result_fails():
    with pytest.raises(budget.BudgetError, match="raw_mv"):
        budget.parse_result((CASES / "result_garbled.txt").read_text())


def test_missing_figure_fails():
    text = "\n".join(line for line in (CASES / "result.txt").read_text().splitlines()
                     if not line.startswith("residual_lp_mv"))
    with pytest.raises(budget.BudgetError, match="residual_lp_mv"):
        budget.parse_result(text)


# ----------------------------------------------------------------------------
# Scratch copies
# ----------------------------------------------------------------------------

def test_plant_in_one_instance(cells):
    planted = budget.plant(cells, ("XFB", "XM9"))
    core = planted["haboc_core"]
    assert core.element("XFA").model == "haboc_follower"
    assert core.element("XFB").model == "haboc_follower_plant0"
    clone = planted["haboc_follower_plant0"]
    assert clone.element("XM9").nets[1] == "in_planted"
    assert "Vplant in_planted in {plant}" in clone.text()
    assert cells["haboc_follower"].element("XM9").nets[1] == "in"
    assert cells["haboc_core"].element("XFB").model == "haboc_follower"


def test_plant_rejects_a_capacitor(cells):
    with pytest.raises(budget.BudgetError):
        budget.plant(cells, ("XC1",))


def test_duplicate_and_couple(cells):
    twin = budget.duplicate(cells, ["XEQN", "XEQP"])["haboc_core"]
    assert twin.element("XEQN_twin").nets == ["e", "eqs", "f", "vss"]
    lined = budget.couple(cells, [("x", "p", 0.98)])["haboc_core"].text()
    assert "Cline_x_p x p 0.98f" in lined
    assert "Cline" not in cells["haboc_core"].text()


def test_netlist_takes_the_core_from_the_cells(cells):
    base = (".subckt haboc_core a b\nXM1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends haboc_core\n"
            ".subckt haboc_bias vdda vss\nR1 vdda vss 1k\n.ends haboc_bias\n")
    text = budget.netlist(base, budget.plant(cells, ("XG1", "XM2")))
    parsed = budget.parse_cells(text)
    assert parsed["haboc_core"].element("XG1").model == "haboc_pair_plant0"
    assert "haboc_bias" in parsed
    assert len(parsed["haboc_core"].ports) == 18


def test_shared_tail_is_planted_alone(tmp_path):
    (tmp_path / "haboc_core.spice").write_text(
        ".subckt haboc_core g1 g2 a b nbias vdda vss\n"
        "XM1 a g1 t vss sg13_lv_nmos w=8u l=0.5u\n"
        "XM2 b g2 t vss sg13_lv_nmos w=8u l=0.5u\n"
        "XMT t nbias vss vss sg13_lv_nmos w=32u l=1u\n"
        "XMB nbias nbias vss vss sg13_lv_nmos w=4u l=1u\n"
        ".ends haboc_core\n")
    cells = budget.read_cells(tmp_path)
    pairs = budget.find_pairs(cells)
    assert [budget.label(first, second) for first, second, _ in pairs] == ["M1 M2"]
    tails = budget.find_tails(cells, pairs)
    assert [path for path, _ in tails] == [("XMT",)]
    # one device, no sqrt(2): 3.9 / sqrt(32 x 1)
    assert budget.device_sigma(tails[0][1]) == pytest.approx(0.68943, abs=1e-5)


def test_signed_shows_no_negative_zero():
    assert budget.signed(-0.00004, 3) == "0.000"
    assert budget.signed(-0.0004, 3) == "0.000"
    assert budget.signed(-0.0006, 3) == "-0.001"
    assert budget.signed(0.25, 2) == "+0.25"


def test_report_tables():
    figures = {"residual_fast_mv": 0.1, "residual_lp_mv": 0.05, "raw_mv": 1.0}
    slope = {"residual_fast_mv": 0.2, "residual_lp_mv": 0.1, "raw_mv": 1.6}
    steps = {f"{pair}_{name}": -1.0 for pair in ("ef", "pq", "ab") for name in ("fast", "lp")}
    corner = {"folder": "plant", "steps_folder": "step", "nominal": figures, "beta_lines": slope,
              "pairs": {"M1 M2": {"planted": "XG1.XM2", "model": "sg13_lv_nmos", "w": 8.0, "l": 0.5,
                                  "sigma": 2.0, "per_mv": slope}},
              "steps": {"nominal": steps, "EQ": {**steps, "ef_fast": -1.5, "ef_lp": -0.5}}}
    text = budget.report({"cells": "cells", "plant_mv": 10.0, "date": "2026-12-26", "input_pair": "M1 M2",
                          "corners": {"typical": corner}})
    assert "M1 M2  XG1.XM2    nmos  8/0.5    2.00       +1.600  3.20     +0.2000  0.400" in text
    assert "residual, fast       +0.100       0.400      1.30" in text
    # the E F step with EQ doubled against the nominal one
    assert "EQ     -0.50     +0.50" in text
    assert "typical  +0.2000  +0.1000    +0.2000      +0.1000" in text


def test_rewrite_without_results_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="budget.json"):
        budget.main(["--rewrite", "--out", str(tmp_path)])
    (tmp_path / "budget.json").write_text("{\"corners\": ")
    with pytest.raises(budget.BudgetError, match="budget.json"):
        budget.main(["--rewrite", "--out", str(tmp_path)])
