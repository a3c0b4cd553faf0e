# ============================================================================
# test_measure.py
# Tests of the benches' measurement code
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")
    return path


# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

def test_table_strips_voltage_wrapper(tmp_path):
    path = write_table(tmp_path / "w.txt", {"time": np.arange(3.0), "v(dout)": np.array([0, 1, 2.0])})
    assert list(measure.load_table(path)) == ["time", "dout"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time dout\n0 1\n1 x\n2 3\n",          # not a number
    "time dout\n0 1\n1\n2 3\n",            # short row
    "dout time\n0 1\n1 2\n2 3\n",          # time not first
    "time dout\n0 1\n2 2\n1 3\n",          # time runs backwards
    "time dout\n0 1\n1 nan\n2 3\n",        # not finite
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_table(path)


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": np.arange(3.0)}, "dout")


# ----------------------------------------------------------------------------
# Crossings, averages and worst values
# ----------------------------------------------------------------------------

def test_crossings_of_a_ramp_by_edge():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, time / 2e-9, 2 - time / 2e-9)
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.5e-9])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([3.5e-9])


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1, "both")


def test_average_of_a_square_wave():
    time = np.array([0, 1, 1, 3, 3, 4.0])
    value = np.array([3, 3, 1, 1, 3, 3.0])
    # 3 for one unit, 1 for two, 3 for one: 2 on average, 1.5 over the first two units
    assert measure.average(time, value, 0, 4) == pytest.approx(2.0)
    assert measure.average(time, value, 0, 2) == pytest.approx(2.0)
    assert measure.average(time, value, 1.5, 2.5) == pytest.approx(1.0)


def test_average_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.average(np.arange(3.0), np.arange(3.0), 1, 5)


@pytest.mark.parametrize("values", [[0.3, -1.2, 0.9], [0.9, -1.2, 0.3], [-1.2, 0.9, 0.3]])
def test_worst_keeps_sign_in_any_order(values):
    assert measure.worst(values) == -1.2


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan])


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def decision_waveform(overdrives, douts, code=32, period=100e-9, dout_at=0.85, valid_at=0.95, no_valid=()):
    """A channel waveform with one decision per period: strobe at 80 %, slot 15 from 95 %,
    dout moving at dout_at and valid from valid_at to the period's end, or absent in the
    decisions listed in no_valid."""
    step = 0.1e-9
    time = np.arange(0, period * len(overdrives) + period / 2, step)
    strobe, slot15, valid, dout, vin = (np.zeros_like(time) for _ in range(5))
    threshold = 0.65 + code * 0.25 / 64
    level = 0
    for index, (overdrive, bit) in enumerate(zip(overdrives, douts)):
        start = index * period
        inside = (time >= start) & (time < start + period)
        vin[inside] = threshold + overdrive
        strobe[(time >= start + 0.8 * period) & (time < start + period)] = VDD
        slot15[(time >= start + 0.95 * period) & (time < start + period)] = VDD
        if index not in no_valid:
            valid[(time >= start + valid_at * period) & (time < start + period)] = VDD
        dout[(time >= start + dout_at * period) & (time < start + dout_at * period + period)] = VDD * bit
        level = bit
    dout[time >= period * len(overdrives) + dout_at * period] = VDD * level
    columns = {"time": time, "strobe": strobe, "slot15": slot15, "valid": valid, "dout": dout, "vin": vin,
               "vref_lo": np.full_like(time, 0.65), "vref_hi": np.full_like(time, 0.90)}
    for bit in range(6):
        columns[f"code{bit}"] = np.full_like(time, VDD * (code >> bit & 1))
    return columns


def test_decisions_are_judged_against_the_code():
    table = decision_waveform([2e-3, -2e-3, 5e-3, -0.5e-3], [1, 0, 0, 1])
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    # the first decision has no earlier slot 15, so it is left out
    assert [one.overdrive for one in found] == pytest.approx([-2e-3, 5e-3, -0.5e-3], abs=1e-9)
    assert [one.code for one in found] == [32, 32, 32]
    wrong, judged, bad = measure.count_errors(found)
    # the -0.5 mV decision lies inside the resolution and is not judged
    assert (wrong, judged) == (1, 2)
    assert bad[0].overdrive == pytest.approx(5e-3)


def test_swapped_sign_is_an_error():
    table = decision_waveform([2e-3, 2e-3, -2e-3], [1, 0, 1])
    wrong, judged, _ = measure.count_errors(measure.decisions(table, VDD, measure.CODE_PINS))
    assert (wrong, judged) == (2, 2)


def test_decisions_need_two_slot15_pulses():
    table = decision_waveform([2e-3], [1])
    with pytest.raises(measure.MeasureError):
        measure.decisions(table, VDD, measure.CODE_PINS)


def test_decisions_need_the_slot15_vector():
    table = decision_waveform([2e-3, -2e-3, 2e-3], [1, 0, 1])
    del table["slot15"]
    with pytest.raises(measure.MeasureError):
        measure.decisions(table, VDD, measure.CODE_PINS)


# dout moves 0.5 ns after valid rises, or 0.3 ns before it falls: right in the middle of
# the pulse, wrong for a host that takes dout on valid's edge
@pytest.mark.parametrize("dout_at", [0.955, 0.997])
def test_dout_moving_while_valid_is_high_is_an_error(dout_at):
    table = decision_waveform([-0.25, 1.1e-3, 0.25, -1.1e-3], [0, 1, 1, 0], dout_at=dout_at)
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    wrong, judged, bad = measure.count_errors(found)
    # the 250 mV decision keeps dout at 1 and stays right
    assert (wrong, judged) == (2, 3)
    assert [one.overdrive for one in bad] == pytest.approx([1.1e-3, -1.1e-3], abs=1e-9)
    assert all(one.at_rise != one.at_fall for one in bad)


def test_lead_of_dout_ahead_of_valid():
    early = measure.decisions(decision_waveform([-0.25, 1.1e-3, -0.25], [0, 1, 0]), VDD, measure.CODE_PINS)
    late = measure.decisions(decision_waveform([-0.25, 1.1e-3, -0.25], [0, 1, 0], dout_at=0.955), VDD,
                             measure.CODE_PINS)
    # dout moves at 85 % and valid rises at 95 % of 100 ns: 10 ns ahead; at 95.5 %, 0.5 ns behind
    assert [one.lead for one in early] == pytest.approx([10e-9, 10e-9], abs=0.2e-9)
    assert [one.lead for one in late] == pytest.approx([-0.5e-9, -0.5e-9], abs=0.2e-9)


def test_valid_that_follows_dout_later_in_slot15_is_right():
    # valid rises 2 ns into slot 15, 0.5 ns after dout
    table = decision_waveform([-0.25, 1.1e-3, 0.25, -1.1e-3], [0, 1, 1, 0], dout_at=0.965, valid_at=0.97)
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    assert measure.count_errors(found)[:2] == (0, 3)
    assert [one.valid - one.slot15 for one in found] == pytest.approx([2e-9] * 3, abs=0.2e-9)


def test_decision_without_valid_is_an_error_and_keeps_the_others():
    table = decision_waveform([-0.25, 1.1e-3, 0.25, -1.1e-3, 0.25], [0, 1, 1, 0, 1], no_valid=(2,))
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    wrong, judged, bad = measure.count_errors(found)
    assert (wrong, judged) == (1, 4)
    assert bad[0].overdrive == pytest.approx(0.25) and measure.describe(bad[0]) == "no valid in slot 15"
    assert [one.overdrive for one in found] == pytest.approx([1.1e-3, 0.25, -1.1e-3, 0.25], abs=1e-9)


# valid rises 0.6 ns before the end of its 100 ns decision: a runt for a host clocked by it
def test_runt_valid_is_an_error():
    table = decision_waveform([-0.25, 1.1e-3, 0.25, -1.1e-3], [0, 1, 1, 0], dout_at=0.99, valid_at=0.994)
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    wrong, judged, bad = measure.count_errors(found)
    assert (wrong, judged) == (3, 3)
    assert [one.width for one in found] == pytest.approx([0.6e-9] * 3, abs=0.15e-9)
    assert all(one.at_rise == one.at_fall == one.expected for one in bad)
    # the same pulse passes against a narrower bound
    assert measure.count_errors(measure.decisions(table, VDD, measure.CODE_PINS, width=0.3e-9))[0] == 0


def test_errors_command_reports_late_dout(tmp_path, capsys):
    path = write_table(tmp_path / "decide.txt", decision_waveform([0.25, -1.1e-3, 0.25, -1.1e-3], [1, 0, 1, 0],
                                                                  dout_at=0.96))
    measure.main(["errors", str(path), "--vdd", "1.2", "--window", "1.0e-3,1.2e-3"])
    out = capsys.readouterr().out
    # the 250 mV decision after each small one moves dout late as well
    assert "errors = 3" in out and "dout 1 when valid rises, 0 before it falls, valid 5.00 ns wide" in out
    assert "lead_min_ns = -1.0" in out


def test_small_decisions_inside_the_window_pass():
    table = decision_waveform([0.25, 1.1e-3, -0.25, -1.05e-3, 0.25], [1, 1, 0, 0, 1])
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    missed, small = measure.outside_window(found, 1.0e-3, 1.2e-3)
    assert (missed, small) == ([], 2)


@pytest.mark.parametrize("order", [(1.3e-3, -1.1e-3), (-1.1e-3, 1.3e-3), (0.9e-3, -1.1e-3), (-1.1e-3, -0.9e-3)])
def test_small_decision_outside_the_window_is_caught(order):
    table = decision_waveform([0.25, order[0], 0.25, order[1]], [1, int(order[0] > 0), 1, int(order[1] > 0)])
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    missed, small = measure.outside_window(found, 1.0e-3, 1.2e-3)
    assert small == 2
    assert [round(one.overdrive * 1e4) for one in missed] == [round(value * 1e4) for value in order
                                                             if not 1.0e-3 <= abs(value) <= 1.2e-3]


def test_window_without_small_decisions_fails():
    found = measure.decisions(decision_waveform([0.25, -0.25, 0.25], [1, 0, 1]), VDD, measure.CODE_PINS)
    with pytest.raises(measure.MeasureError):
        measure.outside_window(found, 1.0e-3, 1.2e-3)


def test_errors_command_fails_outside_the_window(tmp_path, capsys):
    path = write_table(tmp_path / "decide.txt", decision_waveform([0.25, 1.1e-3, -0.25, -1.4e-3], [1, 1, 0, 0]))
    with pytest.raises(measure.MeasureError):
        measure.main(["errors", str(path), "--vdd", "1.2", "--window", "1.0e-3,1.2e-3"])
    assert "-1.400 mV" in capsys.readouterr().out


def test_errors_command_counts_small_decisions(tmp_path, capsys):
    path = write_table(tmp_path / "decide.txt", decision_waveform([0.25, 1.1e-3, -0.25, -1.15e-3], [1, 1, 0, 0]))
    measure.main(["errors", str(path), "--vdd", "1.2", "--window", "1.0e-3,1.2e-3"])
    out = capsys.readouterr().out
    assert "judged_1mv = 2" in out and "errors = 0" in out


@pytest.mark.parametrize("window", ["1.0e-3", "1.0e-3,x", "1.2e-3,1.0e-3"])
def test_errors_command_refuses_a_garbled_window(tmp_path, window):
    path = write_table(tmp_path / "decide.txt", decision_waveform([0.25, 1.1e-3, -0.25, -1.1e-3], [1, 1, 0, 0]))
    with pytest.raises(measure.MeasureError):
        measure.main(["errors", str(path), "--vdd", "1.2", "--window", window])


def test_delay_from_strobe_to_dout():
    table = decision_waveform([-0.25, 10e-3, -10e-3], [0, 1, 0])
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    # dout moves at 85% of the period, the strobe at 80%: 5 ns
    assert measure.delays(table, found, VDD, 10e-3) == pytest.approx([5e-9, 5e-9], abs=0.2e-9)


def test_delay_of_a_wrong_decision_fails():
    table = decision_waveform([-0.25, 10e-3, -10e-3], [0, 0, 0])
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    with pytest.raises(measure.MeasureError):
        measure.delays(table, found, VDD, 10e-3)


def test_decision_average_of_current():
    table = decision_waveform([1e-3] * 5, [1] * 5)
    # 10 uA in decisions 0 and 1, 20 uA afterwards
    table["idda"] = np.where(table["time"] < 195e-9, 10e-6, 20e-6)
    found = measure.decisions(table, VDD, measure.CODE_PINS)
    assert measure.decision_average(table, found, "idda", 2, 2) == pytest.approx(20e-6)
    with pytest.raises(measure.MeasureError):
        measure.decision_average(table, found, "idda", 3, 5)


# ----------------------------------------------------------------------------
# Trip search
# ----------------------------------------------------------------------------

def comparator(trip, gain=1.5):
    calls = []

    def decide(offset):
        calls.append(offset)
        return int(offset > trip), gain * (trip - offset)

    return decide, calls


def timed_comparator(turn, delay, deadline=12.5e-9, tau=1.7e-9, gain=1.5, tau_seen=None, bend=0.0, horizon=None):
    """A regenerative comparator whose growth falls through zero at turn and whose
    decision towards 1 comes at delay - tau ln((offset - turn)/1 mV), read at the deadline.

    tau_seen is the time constant that the runs report (tau unless given), and bend adds
    a share of the overdrive to the decision time, which the lateness model lacks. A
    decision later than deadline + horizon gives no time, as a run that ends first.
    """
    calls = []
    tau_seen = tau_seen or tau

    def decide(offset):
        calls.append(offset)
        growth = gain * (turn - offset)
        if offset <= turn:
            return 0, growth, math.nan
        time = delay - tau * math.log((offset - turn) / 1e-3) + bend * (offset - turn) / 1e-3 * tau
        if horizon is not None and time > deadline + horizon:
            return 0, growth, math.nan
        return int(time <= deadline), growth, math.exp((deadline - time) / tau_seen) - 1

    return decide, calls


def trip_of(turn, delay, deadline=12.5e-9, tau=1.7e-9):
    """Where the model's decision time meets the deadline, or turn when it is never late."""
    return turn + 1e-3 * math.exp((delay - deadline) / tau) if delay > deadline - 20 * tau else turn


@pytest.mark.parametrize("turn", [-6.1e-3, -0.4e-3, 0.83e-3, 4.7e-3])
def test_trip_timed_of_a_fast_comparator_takes_four_runs(turn):
    decide, calls = timed_comparator(turn, delay=6e-9)
    found = measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3)
    assert found == pytest.approx(turn, abs=0.05e-3)
    assert len(calls) <= 4


@pytest.mark.parametrize("turn, delay", [(-0.2e-3, 13.5e-9), (1.8e-3, 14.5e-9), (0.3e-3, 15.5e-9)])
def test_trip_timed_follows_late_decisions(turn, delay):
    # the deadline, not the turn of the regeneration, sets the trip point
    decide, calls = timed_comparator(turn, delay)
    trip = trip_of(turn, delay)
    assert trip - turn > 0.5e-3
    assert measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3) == pytest.approx(trip, abs=0.05e-3)
    assert len(calls) <= 8


@pytest.mark.parametrize("tau_seen, bend", [(1.2e-9, 0.0), (2.4e-9, 0.0), (1.7e-9, 0.05), (1.7e-9, -0.05)])
def test_trip_timed_survives_a_rough_lateness(tau_seen, bend):
    decide, calls = timed_comparator(0.5e-3, 14e-9, tau_seen=tau_seen, bend=bend)
    low, high = -4e-3, 8e-3
    while high - low > 1e-7:
        middle = (low + high) / 2
        low, high = (low, middle) if decide(middle)[0] else (middle, high)
    trip = (low + high) / 2
    calls.clear()
    assert measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3) == pytest.approx(trip, abs=0.05e-3)
    assert len(calls) <= 10


def test_trip_timed_bisects_when_the_growth_lies():
    # the growth turns 0.6 mV above the trip point and no run gives its time
    decide = lambda offset: (int(offset > -2.0e-3), 1.5 * (-1.4e-3 - offset), math.nan)
    assert measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3) == pytest.approx(-2.0e-3, abs=0.05e-3)


def test_trip_timed_bisects_without_figures():
    decide = lambda offset: (int(offset > 0.61e-3), math.nan, math.nan)
    assert measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3) == pytest.approx(0.61e-3, abs=0.05e-3)


@pytest.mark.parametrize("centre", [0.0, 2.3e-3])
def test_trip_timed_from_a_known_slope_saves_a_run(centre):
    decide, calls = timed_comparator(1.4e-3, delay=6e-9)
    assert measure.trip_timed(decide, centre, 1e-3, 0.05e-3, 10e-3, slope=-1.5) == pytest.approx(1.4e-3, abs=0.05e-3)
    assert len(calls) == 3


def test_trip_timed_survives_a_wrong_slope():
    decide, calls = timed_comparator(-3.0e-3, delay=6e-9)
    assert measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3, slope=-3.0) == pytest.approx(-3.0e-3, abs=0.05e-3)


def test_trip_timed_takes_the_growth_between_the_bounding_runs():
    # a slope half the true one puts the first estimate 0.6 mV low; the growth of the
    # runs on both sides of the trip point then finds it without bisection
    decide, calls = timed_comparator(-0.65e-3, delay=6e-9, gain=3.0)
    assert measure.trip_timed(decide, -0.05e-3, 1e-3, 0.05e-3, 10e-3, slope=-1.5) == pytest.approx(-0.65e-3, abs=0.05e-3)
    assert len(calls) <= 5


def test_trip_timed_estimates_again_after_a_bisection_step():
    # runs near the turn end before dout rises, so the first confirmations give no
    # time; the window's end does, and the estimates take over again from there
    decide, calls = timed_comparator(4.07e-3, 13.7e-9, horizon=4e-9)
    trip = trip_of(4.07e-3, 13.7e-9)
    assert measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3) == pytest.approx(trip, abs=0.05e-3)
    assert len(calls) <= 10


def test_trip_timed_fails_on_a_stuck_comparator():
    for answer in (0, 1):
        with pytest.raises(measure.MeasureError):
            measure.trip_timed(lambda offset: (answer, 1e-3 - offset, math.nan), 0.0, 1e-3, 0.05e-3, 10e-3)


def test_trip_timed_fails_on_a_swapped_decision():
    # dout that falls as the input rises has no trip point of the right sense
    decide = lambda offset: (int(offset < 0.5e-3), 0.5e-3 - offset, math.nan)
    with pytest.raises(measure.MeasureError):
        measure.trip_timed(decide, 0.0, 1e-3, 0.05e-3, 10e-3)


def test_trip_timed_refuses_a_span_beyond_the_window():
    decide, _ = timed_comparator(0.0, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.trip_timed(decide, 0.0, 12e-3, 0.05e-3, 10e-3)


# ----------------------------------------------------------------------------
# Loop gain, on a circuit of known loop gain
# ----------------------------------------------------------------------------

def known_loop(tmp_path, gain, first_pole, second_pole):
    deck = (CASES / "tian_loop.sp").read_text().format(
        gain=gain, c1=1 / (2 * math.pi * 1e3 * first_pole), c2=1 / (2 * math.pi * 1e3 * second_pole))
    (tmp_path / "loop.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = measure.load_table(tmp_path / "loop.txt")
    runs = [measure.column(table, f"real({part})") + 1j * measure.column(table, f"imag({part})")
            for part in ("v1", "i1", "v2", "i2")]
    return measure.column(table, "frequency"), measure.tian(*runs)


def analytic_margin(gain, first_pole, second_pole):
    frequency = np.logspace(3, 11, 200001)
    loop = gain / (1 + 1j * frequency / first_pole) / (1 + 1j * frequency / second_pole)
    index = np.argmin(abs(abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_tian_probe_gives_the_known_margin(tmp_path):
    frequency, loop = known_loop(tmp_path, 10, 1e6, 10e6)
    margin, at = measure.phase_margin(frequency, loop)
    # the probe's load of 100 kohm against 1 kohm trims the gain by 1%
    assert margin == pytest.approx(analytic_margin(9.9, 1e6, 10e6), abs=1.0)
    assert at == pytest.approx(7.4e6, rel=0.1)


@needs_ngspice
def test_loop_without_crossing_fails(tmp_path):
    frequency, loop = known_loop(tmp_path, 0.5, 1e6, 10e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def test_margin_of_a_garbled_loop_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(np.array([1.0, 2.0]), np.array([np.nan, 1.0]))


# ----------------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------------

@needs_ngspice
def test_pipe_session_reads_values_and_reports_errors(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 in 0 1.0\nR1 in out 1k\nR2 out 0 3k\n.end\n")
    spice = measure.Ngspice(deck, tmp_path / "divider.log")
    try:
        spice.command("op")
        assert spice.value("v(out)") == pytest.approx(0.75)
        with pytest.raises(measure.MeasureError):
            spice.value("v(nothere)")
    finally:
        spice.close()


RESTORER = """restorer stand-in
Vctl ctl 0 0
Vddd vddd 0 1.2
Bsn sn 0 v = v(ctl) > 0 ? 1.2 - 1.2 * min(max((time - 5n) / 0.2n, 0), 1) : 1.2
Brn rn 0 v = v(ctl) < 0 ? 1.2 - 1.2 * min(max((time - 5n) / 0.2n, 0), 1) : 1.2
Bq q 0 v = 1.2 - v(sn)
Rdout q dout 1k
Cdout dout 0 0.5p
Bab ab 0 v = v(ctl) * (1 + time / 1n)
.end
"""


@needs_ngspice
def test_pipe_decision_stops_when_the_decision_is_made(tmp_path):
    deck = tmp_path / "restorer.sp"
    deck.write_text(RESTORER)
    spice = measure.Ngspice(deck, tmp_path / "restorer.log")
    stops = [("dout", ">", 0.96), ("rn", "<", 0.6)]
    try:
        spice.command("save v(sn) v(rn) v(dout) v(ab) v(vddd)")
        # dout rises 5.1 ns plus 1.6 time constants of 0.5 ns; rn falls at 5.1 ns
        for control, expected, end in ((1e-3, 1, 5.9e-9), (-1e-3, 0, 5.1e-9)):
            decision, seen = spice.decide("vctl", control, 0.02e-9, 50e-9, [("early", "ab", 2e-9), ("late", "ab", 30e-9)],
                                          stops=stops)
            assert decision == expected
            assert seen["early"] == pytest.approx(3 * control, rel=1e-3)
            assert math.isnan(seen["late"])
            assert spice.value("time[length(time)-1]") == pytest.approx(end, abs=0.1e-9)
        # a condition that holds before the time after does not stop the run
        spice.decide("vctl", -1e-3, 0.02e-9, 50e-9, stops=stops, after=7e-9)
        assert spice.value("time[length(time)-1]") == pytest.approx(7e-9, abs=0.1e-9)
        # without a decision the run goes to its end and reads dout there
        assert spice.decide("vctl", 0.0, 0.05e-9, 20e-9, stops=stops)[0] == 0
        assert spice.value("time[length(time)-1]") == pytest.approx(20e-9)
    finally:
        spice.close()


# ----------------------------------------------------------------------------
# Run halted at its operating point
# ----------------------------------------------------------------------------

class ScriptedSpice(measure.Ngspice):
    """An Ngspice whose run lengths come from a list, with no process behind it."""

    def __init__(self, ends):
        self.ends = list(ends)
        self.sent = []
        self.end = None

    def command(self, text):
        self.sent.append(text)
        if text.startswith("tran"):
            self.end = self.ends.pop(0)
        return []

    def value(self, expression):
        if expression == "length(time)":
            return 1.0 if self.end is None else 100.0
        if expression == "time[length(time)-1]":
            if self.end is None:
                raise measure.MeasureError("indexing a scalar (time)")
            return self.end
        return 1.0


def test_run_halted_at_the_operating_point_is_repeated_without_stops():
    spice = ScriptedSpice([None, 1e-8])
    spice.decide("vos", 1e-3, 1e-11, 1e-8, stops=[("dout", ">", 0.96)], after=5e-9)
    runs = [text for text in spice.sent if text.startswith(("tran", "stop"))]
    assert runs == ["stop when time > 5e-09 when v(dout) > 0.96", "tran 1e-11 1e-08", "tran 1e-11 1e-08"]


def test_run_halted_before_the_strobe_is_repeated():
    spice = ScriptedSpice([2e-9, 1e-8])
    spice.decide("vos", 1e-3, 1e-11, 1e-8, stops=[("dout", ">", 0.96)], after=5e-9)
    assert sum(text.startswith("tran") for text in spice.sent) == 2


def test_run_stopped_after_the_strobe_is_kept():
    spice = ScriptedSpice([6e-9])
    spice.decide("vos", 1e-3, 1e-11, 1e-8, stops=[("dout", ">", 0.96)], after=5e-9)
    assert sum(text.startswith("tran") for text in spice.sent) == 1
