# ============================================================================
# test_rules.py
# Tests of the LU.b and wide-metal spacing script
# ============================================================================

import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# ----------------------------------------------------------------------------
# Drawn cases
# ----------------------------------------------------------------------------

def box(cell, key, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=key[0], datatype=key[1]))


def write(tmp_path, draw, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return str(path)


def tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def lines(key, width, gap, run, left_wide=True, length=5.0):
    """A wide line and a narrow neighbour to its right (or left) over a run."""
    def draw(cell):
        if left_wide:
            box(cell, key, 0, 0, width, length)
            box(cell, key, width + gap, 0, width + gap + 0.2, run)
        else:
            box(cell, key, 0, 0, 0.2, run)
            box(cell, key, 0.2 + gap, 0, 0.2 + gap + width, length)
    return draw


def spacing(tmp_path, draw):
    cell = rules.load(write(tmp_path, draw))
    violations, counts, _ = rules.check_spacing(cell)
    return violations, counts


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_tie_distance_edges(tmp_path, far_edge, expected):
    # tie at x 0..1, N+ from x 5 to 1 + far_edge on the same centre line
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 5, 0.25, 1 + far_edge, 0.75)
    violations, summary = rules.check_ties(rules.load(write(tmp_path, draw)))
    assert len(violations) == expected
    assert summary["nplus_um2"] == pytest.approx((far_edge - 4) * 0.5, abs=1e-6)
    if expected:
        assert summary["outside_um2"] == pytest.approx(0.1 * 0.5, rel=0.05)


def test_tie_distance_diagonal(tmp_path):
    # corner point at 14.2 um in x and y, 20.08 um from the tie's corner
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 14.0, 14.0, 15.2, 15.2)
    violations, _ = rules.check_ties(rules.load(write(tmp_path, draw)))
    assert len(violations) == 1


def test_nplus_in_nwell_is_exempt(tmp_path):
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 40, 0, 41, 1)
        box(cell, NWELL, 39, -1, 42, 2)
    violations, summary = rules.check_ties(rules.load(write(tmp_path, draw)))
    assert violations == []
    assert summary["nplus_um2"] == 0


@pytest.mark.parametrize("spoil", ["nwell", "no_contact"])
def test_tie_must_be_contacted_substrate(tmp_path, spoil):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 1, 1)
        box(cell, PSD, -0.03, -0.03, 1.03, 1.03)
        if spoil == "nwell":
            box(cell, CONT, 0.42, 0.42, 0.58, 0.58)
            box(cell, NWELL, -1, -1, 2, 2)
        box(cell, ACTIV, 5, 0, 6, 1)
    violations, summary = rules.check_ties(rules.load(write(tmp_path, draw)))
    assert summary["ties"] == 0
    assert len(violations) == 1


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("left_wide", [True, False])
@pytest.mark.parametrize("width, gap, run, expected", [
    (0.31, 0.21, 1.1, 1),    # wide, too close
    (0.31, 0.22, 1.1, 0),    # at the space
    (0.30, 0.21, 1.1, 0),    # not wider than 0.3
    (0.31, 0.21, 1.0, 0),    # run not above 1
    (0.31, 0.21, 1.02, 1),   # run just above 1
])
def test_metal1_wide(tmp_path, left_wide, width, gap, run, expected):
    violations, counts = spacing(tmp_path, lines(METAL1, width, gap, run, left_wide))
    assert counts["M1.wide"] == expected
    assert len(violations) == expected
    if expected:
        rule, name, *_, measured_gap, measured_run = violations[0]
        assert (rule, name) == ("M1.wide", "Metal1")
        assert measured_gap == pytest.approx(gap, abs=1e-6)
        assert measured_run == pytest.approx(run, abs=1e-6)


@pytest.mark.parametrize("width, gap, expected", [
    (0.40, 0.23, 1), (0.40, 0.24, 0), (0.39, 0.23, 0),
])
def test_metal2_wide(tmp_path, width, gap, expected):
    _, counts = spacing(tmp_path, lines(METAL2, width, gap, 2.0))
    assert counts["Mx.wide"] == expected
    assert counts["M1.wide"] == 0


def test_horizontal_lines(tmp_path):
    # wide line below a narrow one, 0.23 apart on Metal3
    def draw(cell):
        box(cell, METAL3, 0, 0, 5, 0.5)
        box(cell, METAL3, 1, 0.73, 4, 0.93)
    violations, counts = spacing(tmp_path, draw)
    assert counts["Mx.wide"] == 1
    assert violations[0][-1] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("width, run, gap, expected", [
    (10.1, 10.2, 0.59, 1), (10.1, 10.2, 0.60, 0), (10.0, 10.2, 0.59, 0), (10.1, 10.0, 0.59, 0),
])
def test_ten_micron_rule(tmp_path, width, run, gap, expected):
    _, counts = spacing(tmp_path, lines(METAL3, width, gap, run, length=12.0))
    assert counts["Mx.10um"] == expected


@pytest.mark.parametrize("width, run, gap, expected", [
    (5.1, 50.2, 4.9, 1), (5.1, 50.2, 5.0, 0), (5.0, 50.2, 4.9, 0), (5.1, 50.0, 4.9, 0),
])
def test_topmetal2(tmp_path, width, run, gap, expected):
    _, counts = spacing(tmp_path, lines(TOPMETAL2, width, gap, run, length=52.0))
    assert counts["TM2.wide"] == expected


def test_notch_in_one_shape(tmp_path):
    # a U of Metal2 whose arms are 0.5 wide and 0.2 apart
    def draw(cell):
        box(cell, METAL2, 0, 0, 1.2, 0.5)
        box(cell, METAL2, 0, 0.5, 0.5, 3)
        box(cell, METAL2, 0.7, 0.5, 1.2, 3)
    _, counts = spacing(tmp_path, draw)
    assert counts["Mx.wide"] == 2


def test_bridge_splits_the_run(tmp_path):
    # a bridge in the gap leaves two runs of 0.9 um, each under the 1 um run
    def draw(cell):
        box(cell, METAL2, 0, 0, 0.5, 2.0)
        box(cell, METAL2, 0.7, 0, 0.9, 2.0)
        box(cell, METAL2, 0.5, 0.9, 0.7, 1.1)
    _, counts = spacing(tmp_path, draw)
    assert counts["Mx.wide"] == 0


# ----------------------------------------------------------------------------
# Command and bad input
# ----------------------------------------------------------------------------

def test_command_fails_on_violation(tmp_path, capsys):
    path = write(tmp_path, lines(METAL1, 0.31, 0.21, 1.1))
    assert rules.main([path]) == 1
    assert "rules: 1 violations" in capsys.readouterr().out


def test_command_passes_clean_case(tmp_path):
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 3, 0, 4, 1)
    assert rules.main([write(tmp_path, draw)]) == 0


def test_missing_file(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert rules.main([str(path)]) == 2


def test_truncated_file(tmp_path):
    good = write(tmp_path, lines(METAL1, 0.31, 0.21, 1.1))
    data = open(good, "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    assert rules.main([str(path)]) == 2


def test_unknown_top_cell(tmp_path):
    path = write(tmp_path, lines(METAL1, 0.31, 0.21, 1.1))
    assert rules.main([path, "--top", "nocell"]) == 2


def test_diagonal_edge_is_refused(tmp_path):
    def draw(cell):
        cell.add(gdstk.Polygon([(0, 0), (2, 0), (1, 1)], layer=10, datatype=0))
    with pytest.raises(rules.RuleError):
        spacing(tmp_path, draw)
