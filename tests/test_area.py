# ============================================================================
# test_area.py
# Block area from cell files
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import area  # noqa: E402

CASES = ROOT / "tests" / "cases" / "area"


@pytest.fixture
def blocks(tmp_path):
    (tmp_path / "blocks.spice").write_text((CASES / "blocks.spice").read_text())
    return area.read_subcircuits(tmp_path)


def test_known_areas(blocks):
    sizes = area.standard_cells(CASES / "cells.lef")
    assert sizes["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78)
    # unit at wp=4u: 8 x 0.5 + 1 x 10; unit at 2u: 4 x 0.5 + 10; capacitor 100
    devices, cells, count = area.leaf_area("pair", blocks, sizes)
    assert devices == pytest.approx(14.0 + 12.0 + 100.0)
    assert cells == pytest.approx(1.44 * 3.78)
    assert count == 6


def test_parameter_reaches_expression(blocks):
    wide, _, _ = area.leaf_area("unit", blocks, {}, {"wp": 8e-6})
    narrow, _, _ = area.leaf_area("unit", blocks, {}, {"wp": 4e-6})
    assert wide - narrow == pytest.approx(4.0)


def test_missing_length_fails(blocks):
    with pytest.raises(area.AreaError):
        area.leaf_area("broken", blocks, {})


def test_unknown_model_fails(blocks):
    with pytest.raises(area.AreaError):
        area.leaf_area("stranger", blocks, {})


def test_missing_block_fails(blocks):
    with pytest.raises(area.AreaError):
        area.leaf_area("nothing", blocks, {})


def test_garbled_value_fails():
    with pytest.raises(area.AreaError):
        area.number("3x", {})
    with pytest.raises(area.AreaError):
        area.number("{wq*2}", {"wp": 1.0})


def test_lef_without_sizes_fails(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\n")
    with pytest.raises(area.AreaError):
        area.standard_cells(empty)
    with pytest.raises(OSError):
        area.standard_cells(tmp_path / "absent.lef")
