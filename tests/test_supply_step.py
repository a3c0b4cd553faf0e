# ============================================================================
# test_supply_step.py
# Schematic core swap of the supply-step testbench
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("supply_step", ROOT / "benches" / "supply_step.py")


@pytest.fixture(scope="module")
def supply_step():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


EXTRACTED = """* cells
.subckt haboc_core vin tap a b vdda vss
X0 a vin t vss sg13_lv_nmos w=4u l=0.5u
C0 a vss 1f
.ends haboc_core

.subckt haboc_bias vdda vss nbias
R1 vdda nbias 1k
.ends haboc_bias
"""


def test_extracted_core_is_replaced(supply_step, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    result = supply_step.schematic_core(netlist, Path("/project"), tmp_path)
    text = result.read_text()
    assert result != netlist
    assert ".subckt haboc_core" not in text and "X0 a vin" not in text
    assert ".include /project/cells/haboc_core.spice" in text
    assert ".subckt haboc_bias" in text and ".ends haboc_bias" in text


def test_schematic_netlist_is_kept(supply_step, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.split(".subckt haboc_bias")[0].replace("haboc_core", "haboc_other"))
    assert supply_step.schematic_core(netlist, Path("/project"), tmp_path) == netlist


def test_missing_netlist_fails(supply_step, tmp_path):
    with pytest.raises(FileNotFoundError):
        supply_step.schematic_core(tmp_path / "absent.spice", Path("/project"), tmp_path)
