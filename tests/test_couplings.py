# ============================================================================
# test_couplings.py
# Tests of the floating-node coupling report
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "couplings")
SCRIPT = os.path.join(HERE, "..", "layout", "couplings.py")

sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import couplings  # noqa: E402


def run(case, *options):
    path = case if os.path.isabs(case) else os.path.join(CASES, case)
    return subprocess.run([sys.executable, SCRIPT, path, *options],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name.strip()] = float(value)
    return values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_sums_in_both_orders():
    table = couplings.couplings(couplings.capacitors(os.path.join(CASES, "sums.spice"), "haboc_core"))
    assert table[("e", "x")] == pytest.approx(0.06)
    assert table[("q", "azs")] == pytest.approx(0.05)
    assert table[("f", "eqsb")] == pytest.approx(0.0025)
    assert table[("p", "x")] == 0.0


def test_sums_printed():
    result = run("sums.spice")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["coupling_max_ff"] == pytest.approx(0.06)
    assert values["coupling_max_e_ff"] == pytest.approx(0.06)
    assert values["coupling_max_q_ff"] == pytest.approx(0.05)
    assert values["coupling_max_p_ff"] == 0.0


def test_lookalike_cell_left_out():
    caps = couplings.capacitors(os.path.join(CASES, "sums.spice"), "haboc_core")
    assert len(caps) == 10
    assert 5e-15 not in [value for _, _, value in caps]


@pytest.mark.parametrize("text, farad", [
    ("2e-17", 2e-17), ("0.03f", 3e-17), ("10a", 1e-17), ("0.005fF", 5e-18),
    ("2.5E-18", 2.5e-18), ("1p", 1e-12), ("c=4f", 4e-15), ("1meg", 1e6),
])
def test_values(text, farad):
    assert couplings.value_of(text) == pytest.approx(farad)


# ----------------------------------------------------------------------------
# Against the 0.1 fF budget
# ----------------------------------------------------------------------------

def test_below_budget():
    values = figures(run("below.spice").stdout)
    assert values["coupling_max_ff"] == pytest.approx(0.08)
    assert values["coupling_max_ff"] <= 0.1


def test_above_budget():
    values = figures(run("above.spice").stdout)
    assert values["coupling_max_ff"] == pytest.approx(0.12)
    assert values["coupling_max_p_ff"] == pytest.approx(0.12)
    assert values["coupling_max_ff"] > 0.1


def test_own_coupling_left_out():
    result = run("own.spice", "--less-own")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["coupling_total_max_ff"] == pytest.approx(0.244)
    assert values["coupling_max_ff"] == pytest.approx(0.030, abs=1e-6)
    assert values["coupling_max_p_ff"] == pytest.approx(0.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("absent.spice", "cannot read"),
    ("no_core.spice", "no subcircuit haboc_core"),
    ("no_floating.spice", "no capacitor on floating node q"),
    ("garbled.spice", "is not a number"),
    ("no_value.spice", "has no value"),
])
def test_bad_input_fails(case, message):
    result = run(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "coupling_max_ff" not in result.stdout


def test_directory_fails():
    result = run(CASES)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
