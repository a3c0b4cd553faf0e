# ============================================================================
# test_supply_step.py
# Core swap, trip search and deck of the supply-step testbench
# ============================================================================

import importlib.util
import math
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


# ----------------------------------------------------------------------------
# Trip search at the testbench's resolution
# ----------------------------------------------------------------------------

def channel(trip, turn, curve=1.15):
    """decide() of a channel whose regeneration turns at turn and whose decision at the
    deadline changes at trip; the lateness is slightly curved, as a run's is."""
    calls = []

    def decide(offset):
        calls.append(offset)
        growth = 40.0 * (turn - offset)
        lateness = ((offset - turn) / (trip - turn)) ** curve - 1 if offset > turn else math.nan
        return int(offset > trip), growth, lateness
    return decide, calls


def search(supply_step, decide, centre=0.0):
    answers = {}
    supply_step.coarse_trip(decide, answers, centre, supply_step.SPAN_MV * 1e-3, supply_step.WINDOW_MV * 1e-3)
    return supply_step.fine_trip(decide, answers)


@pytest.mark.parametrize("trip", [0.537e-3, -1.234e-3, 2.0151e-3])
def test_trip_found_to_resolution(supply_step, trip):
    decide, calls = channel(trip, trip - 0.3e-3)
    found = search(supply_step, decide)
    assert supply_step.RESOLUTION_MV <= 0.02
    assert found == pytest.approx(trip, abs=supply_step.RESOLUTION_MV * 1e-3 / 2)
    assert len(calls) == len(set(calls)) and len(calls) <= 10


def test_late_channel_stays_in_bracket(supply_step):
    # strongly curved lateness, as near the restorer's deadline at slow_cold
    decide, calls = channel(-0.254e-3, -0.60e-3, curve=2.5)
    found = search(supply_step, decide, centre=-0.383e-3)
    assert found == pytest.approx(-0.254e-3, abs=supply_step.RESOLUTION_MV * 1e-3 / 2)
    assert len(calls) == len(set(calls)) and len(calls) <= 12
    assert max(abs(offset + 0.254e-3) for offset in calls[-3:]) <= supply_step.COARSE_MV * 1e-3


def test_shift_keeps_sign(supply_step):
    base, _ = channel(0.40e-3, 0.10e-3)
    stepped, _ = channel(-1.60e-3, -1.90e-3)
    shift = search(supply_step, stepped, centre=0.40e-3) - search(supply_step, base)
    assert shift == pytest.approx(-2.00e-3, abs=supply_step.RESOLUTION_MV * 1e-3)


def test_trip_outside_window_fails(supply_step):
    decide, _ = channel(-20e-3, -20.3e-3)
    with pytest.raises(supply_step.measure.MeasureError):
        search(supply_step, decide)


def test_garbled_search_settings_fail(supply_step):
    decide, _ = channel(0.5e-3, 0.2e-3)
    with pytest.raises(supply_step.measure.MeasureError):
        supply_step.measure.trip_timed(decide, 0.0, 1e-3, 0.0, 8e-3)
    with pytest.raises(supply_step.measure.MeasureError):
        supply_step.measure.trip_timed(decide, 0.0, 9e-3, 2e-5, 8e-3)


def test_contenders_by_size_not_sign(supply_step):
    moves = [0.30e-3, -1.55e-3, 1.40e-3, -1.00e-3, 1.30e-3]
    assert supply_step.contenders(moves) == [1, 2]
    assert supply_step.contenders([-move for move in moves]) == [1, 2]
    assert supply_step.contenders([2 * move for move in moves]) == [1]


def test_contenders_of_nothing_fail(supply_step):
    with pytest.raises(ValueError):
        supply_step.contenders([])


def test_fine_search_needs_both_answers(supply_step):
    decide, _ = channel(0.5e-3, 0.2e-3)
    with pytest.raises(ValueError):
        supply_step.fine_trip(decide, {0: (0.0, (0, 1.0, math.nan))})


def test_deck_feeds_the_decoupled_channel(supply_step):
    deck = supply_step.DECK
    assert "Rsup sup_src sup_pad 2\n" in deck and "Lsup sup_pad vsup 1n\n" in deck
    assert "Csup sup_pad 0 10p\n" in deck
    assert "XDEC  vsup vsup 0 haboc_decap" in deck
    assert "Rdamp" not in deck


# ----------------------------------------------------------------------------
# One group on a simulated channel
# ----------------------------------------------------------------------------

class FakeSpice:
    """Stands in for ngspice: a channel whose trip point moves with the step and its time."""

    SHIFTS = {"slot12": (0.30e-3, -0.20e-3), "late": (0.65e-3, -0.52e-3), "strobe": (-1.60e-3, 1.40e-3)}
    BASE = -0.061e-3

    def __init__(self, deck, log):
        self.params = {}
        self.log = log

    def command(self, text):
        if text.startswith("alterparam "):
            key, value = text.split()[1].split("=")
            self.params[key] = float(value)
        return []

    def trip(self, slot):
        step = self.params["step"]
        if step == 0:
            return self.BASE
        start = (FakeSpice.start + 2) * slot
        label = min(self.WHEN, key=lambda name: abs(start + self.WHEN[name] * slot - self.params["when"]))
        up, down = self.SHIFTS[label]
        return self.BASE + (up if step > 0 else down)

    def decide_timed(self, source, offset, *arguments, **options):
        trip = self.trip(self.params["slot"])
        turn = trip - 0.3e-3
        lateness = ((offset - turn) / (trip - turn)) ** 1.15 - 1 if offset > turn else math.nan
        return int(offset > trip), {"growth_a": 0.0, "growth_b": 40.0 * (turn - offset)}, lateness

    def close(self):
        pass


def test_group_finds_largest_shift(supply_step, tmp_path, monkeypatch):
    FakeSpice.start = supply_step.START
    FakeSpice.WHEN = {label: slots - 2 + offset / 6.25e-9 for label, (slots, offset) in supply_step.TIMES.items()}
    monkeypatch.setattr(supply_step.measure, "Ngspice", FakeSpice)
    lines, moves = supply_step.group(tmp_path / "deck.sp", tmp_path, 1.08, "fast", 6.25e-9, 0)
    worst = supply_step.measure.worst(moves)
    assert worst == pytest.approx(-1.60e-3, abs=supply_step.RESOLUTION_MV * 1e-3)
    stepped = {line.split(": trip moves ")[0]: line.split(": trip moves ")[1] for line in lines if "trip moves" in line}
    assert float(stepped["fast code 0 step +50 mV strobe"].split()[0]) == pytest.approx(-1.60, abs=0.02)
    assert "to 0.2 mV" not in stepped["fast code 0 step +50 mV strobe"]
    assert float(stepped["fast code 0 step -50 mV slot12"].split()[0]) == pytest.approx(-0.20, abs=0.1)
    assert "to 0.2 mV" in stepped["fast code 0 step -50 mV slot12"]
    base = float(next(line for line in lines if line.startswith("trip_fast_code0_mv")).split("=")[1])
    assert base == pytest.approx(-0.061, abs=0.01)
