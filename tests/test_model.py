# ============================================================================
# test_model.py
# Model equations and the model testbench's measurements
# ============================================================================

import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import haboc_model as model  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
RECORDS = importlib.util.spec_from_file_location("model_records", ROOT / "model" / "records.py")
records = importlib.util.module_from_spec(RECORDS)
RECORDS.loader.exec_module(records)

VDD = 1.2
SLOT = 6.25e-9


@pytest.fixture
def known():
    return model.load(CASES / "model_parameters.json")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(CASES / "model_garbled.json")


@pytest.mark.parametrize("name, value, message", [
    ("storage_c", None, "missing"),
    ("storage_c", -5e-13, "positive"),
    ("t0", "0.5n", "not a finite number"),
    ("tap_error", float("nan"), "not a finite number"),
    ("common_conversion", None, "missing"),
    ("ab_common_step", "50m", "not a finite number"),
])
def test_unusable_parameter_fails(tmp_path, name, value, message):
    parameters = json.loads((CASES / "model_parameters.json").read_text())
    if value is None:
        del parameters[name]
    else:
        parameters[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match=message):
        model.load(path)


def test_missing_range_parameter_fails(tmp_path):
    parameters = json.loads((CASES / "model_parameters.json").read_text())
    del parameters["lp"]["a1"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match="lp.a1"):
        model.load(path)


# ----------------------------------------------------------------------------
# Equations against known answers
# ----------------------------------------------------------------------------

def test_ratios(known):
    assert model.gm_ratio(known["fast"]) == pytest.approx(2.0)
    assert model.loop_gain(known["fast"]) == pytest.approx(4.0)
    assert model.loop_referral(known["fast"]) == pytest.approx(1.0)
    assert model.loop_referral(known["lp"]) == pytest.approx(0.25)


def test_cross_coupled_loads_raise_the_loop_gain(known):
    known["fast"]["gm5x"] = known["fast"]["gm6x"] = 1.25e-4
    assert model.loop_gain(known["fast"]) == pytest.approx(8.0)
    known["fast"]["gm6x"] = 1.5e-4
    assert model.loop_gain(known["fast"]) == pytest.approx(16.0)


def test_latched_loads_fail(known):
    known["fast"]["gm5x"] = known["fast"]["gm6x"] = 1.5e-4
    with pytest.raises(model.ModelError, match="latch"):
        model.loop_gain(known["fast"])


def test_no_regeneration_fails(known):
    known["fast"]["a"] = 0.2
    with pytest.raises(model.ModelError, match="does not regenerate"):
        model.regeneration_tau(known)


def test_offset_terms(known):
    assert model.offset_cross_charge(known) == pytest.approx(-0.4e-3)
    assert model.offset_eq_opening(known) == pytest.approx(-0.1e-3)
    assert model.offset_changeover(known) == pytest.approx(0.1e-3)
    assert model.offset_tap_charge(known) == pytest.approx(0.03e-3)
    assert model.offset_late_decision(known) == pytest.approx(0.04 * math.exp(-5))
    assert model.offset_stored_shift(known) == pytest.approx(0.5e-3)
    assert model.residual_offset(known) == pytest.approx(0.13e-3 + 0.04 * math.exp(-5))


def test_stored_shift_follows_the_loads(known):
    # A's load the stronger: A rises less than B with the common mode, as a positive
    # input would move it, so the trip point moves down
    known["common_conversion"] = -0.02
    assert model.offset_stored_shift(known) == pytest.approx(-0.5e-3)
    known["fast"]["a1"] = 4.0
    assert model.offset_stored_shift(known) == pytest.approx(-0.25e-3)


def test_delay(known):
    assert model.regeneration_tau(known) == pytest.approx(2e-9)
    assert model.delay(known, 10e-3) == pytest.approx(2.5e-9 + 2e-9 * math.log(4))
    assert model.delay(known, -10e-3) == pytest.approx(model.delay(known, 10e-3))
    # the preamplifier alone passes the restorer level
    assert model.delay(known, 50e-3) == pytest.approx(2.5e-9)


def test_delay_counts_from_the_turn(known):
    known["regeneration_turn"] = 1e-3
    assert model.delay(known, 10e-3) == pytest.approx(2.5e-9 + 2e-9 * math.log(0.08 / 0.018))
    assert model.delay(known, -10e-3) == pytest.approx(2.5e-9 + 2e-9 * math.log(0.08 / 0.022))
    with pytest.raises(model.ModelError, match="unbounded"):
        model.delay(known, 1e-3)


def test_fits_invert_the_equations(known):
    assert model.load_capacitance(known, 3e-9) == pytest.approx(3e-13)
    crossing = 3e-9
    t0 = model.start_delay(known, crossing, 10e-3)
    assert t0 == pytest.approx(crossing - 2e-9 * math.log(4))


def test_noise(known):
    held = math.sqrt(2 * model.BOLTZMANN * 300 / 5e-13)
    assert model.noise_preamplifier(known, "fast") == pytest.approx(100e-6)
    assert model.noise_storage(known, "fast") == pytest.approx(held)
    assert model.input_noise(known, "fast") == pytest.approx(math.hypot(100e-6, held))
    assert model.noise_storage(known, "lp") == pytest.approx(held / 4)


def test_noise_band():
    low, high = model.noise_band(6.25e-9, 50e-12)
    assert low == pytest.approx(1 / (2 * math.pi * 6.25e-9))
    assert high == pytest.approx(10e9)
    with pytest.raises(model.ModelError):
        model.noise_band(0.0, 50e-12)


# ----------------------------------------------------------------------------
# Core devices by connection
# ----------------------------------------------------------------------------

def test_roles_from_a_two_level_core():
    library = bench.subcircuits((CASES / "model_core.spice").read_text())
    devices = bench.flatten(library, "haboc_core", library["haboc_core"][0], "xcore")
    roles = bench.core_roles(devices)
    assert roles == {"gm1": ["xcore.xg1.xm1"], "gm2": ["xcore.xg1.xm2"], "gm3": ["xcore.xm3"],
                     "gm4": ["xcore.xm4"], "gm5": ["xcore.xg1.xm5"], "gm6": ["xcore.xg1.xm6"],
                     "gm5x": ["xcore.xg1.xm5x"], "gm6x": ["xcore.xg1.xm6x"],
                     "gm7": ["xcore.xm7"], "gm8": ["xcore.xm8"]}
    assert ("xcore.xg1.xmt", "sg13_lv_nmos", ["xg1.t1", "nbias", "vss", "vss"]) in devices
    assert bench.storage_units(devices) == {"c1": ["xcore.xc1a", "xcore.xc1b"], "c2": ["xcore.xc2a", "xcore.xc2b"]}


def test_missing_role_fails():
    text = (CASES / "model_core.spice").read_text().replace("XM7 a e vdda vdda", "XM7 a e a1 vdda")
    library = bench.subcircuits(text)
    devices = bench.flatten(library, "haboc_core", library["haboc_core"][0], "xcore")
    with pytest.raises(bench.BenchError, match="gm7"):
        bench.core_roles(devices)


def test_missing_core_fails():
    library = bench.subcircuits("* no core\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(bench.BenchError, match="haboc_core"):
        bench.flatten(library, "haboc_core", [], "xcore")


# ----------------------------------------------------------------------------
# Noise listing and the device check
# ----------------------------------------------------------------------------

DEVICES = [("xbias.xrs", "rppd", ["source", "vss", "vss"]), ("xbias.xcd", "cap_cmim", ["nbias", "vss"]),
           ("xcore.x37", "cap_cmim", ["tap", "vss"]), ("xcore.m1", "sg13_lv_nmos", ["a", "g1", "t", "vss"])]


def listing():
    return bench.noise_vectors((CASES / "model_noise_print.txt").read_text().splitlines())


def test_noise_listing_keeps_names_with_spaces():
    values = listing()
    assert values["onoise_total_n.xbias.xrs.nr1_body thermal noise"] == pytest.approx(5.4723460335e-05)
    assert values["onoise_total"] == pytest.approx(3.0622812147e-04)


def test_noisy_devices_pass():
    assert bench.noisy_devices(listing(), DEVICES) == 3


@pytest.mark.parametrize("path, message", [("xcore.x38", "not a positive"), ("xcore.x39", "not a positive"),
                                           ("xcore.x99", "lists no thermal noise")])
def test_silent_or_absent_device_fails(path, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.noisy_devices(listing(), DEVICES + [(path, "cap_cmim", ["e", "p"])])


def test_no_device_to_check_fails():
    with pytest.raises(bench.BenchError, match="no rppd or cap_cmim"):
        bench.noisy_devices(listing(), DEVICES[3:])


# ----------------------------------------------------------------------------
# Restorer levels
# ----------------------------------------------------------------------------

def test_restorer_levels():
    level = bench.restorer_level(bench.sweep_table(CASES / "model_restorer_levels.txt"), VDD)
    assert level["sn"] == pytest.approx(0.07)
    assert level["rn"] == pytest.approx(0.09)


def test_restorer_sweep_backwards_fails(tmp_path):
    lines = (CASES / "model_restorer_levels.txt").read_text().splitlines()
    path = tmp_path / "levels.txt"
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    with pytest.raises(bench.BenchError, match="backwards"):
        bench.restorer_level(bench.sweep_table(path), VDD)


def test_garbled_or_missing_sweep_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("v-sweep v(diff) v(sn) v(rn)\n0.0 0.0 1.2 1.2\n0.1 0.1 1.2 oops\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.sweep_table(path)
    with pytest.raises(bench.BenchError, match="no waveform file"):
        bench.sweep_table(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Phases and switch charge on a drawn run
# ----------------------------------------------------------------------------

TIME = np.arange(0, 32e-9, 5e-12)


def ramp(points):
    moments, levels = zip(*points)
    return np.interp(TIME, np.array(moments) * 1e-9, levels)


def phases():
    """EQ opens at 18.80 ns (50 %), S9 S10 open at 19.21 to 19.34 ns, strobe at 25.05 ns."""
    return {
        "time": TIME,
        "eqs": ramp([(0, 0), (6.25, 0), (6.35, VDD), (18.75, VDD), (18.85, 0)]),
        "eqsb": ramp([(0, VDD), (6.30, VDD), (6.40, 0), (18.80, 0), (18.90, VDD)]),
        "x": ramp([(0, 0), (12.5, 0), (12.6, VDD), (19.2, VDD), (19.3, 0), (25.0, 0), (25.1, VDD)]),
        "xb": ramp([(0, VDD), (12.55, VDD), (12.65, 0), (19.25, 0), (19.35, VDD), (25.05, VDD), (25.15, 0)]),
    }


def test_switch_charge():
    table = phases()
    table["e"] = 0.7 + ramp([(0, 0), (18.80, 0), (18.88, 0.2e-3), (19.22, 0.2e-3), (19.30, 0.25e-3),
                             (21, 0.25e-3), (22, 0.15e-3)])
    table["f"] = np.full_like(TIME, 0.7)
    table["a"], table["b"] = np.full_like(TIME, 0.8003), np.full_like(TIME, 0.8)
    table["tap"], table["thr_src"] = np.full_like(TIME, 0.77502), np.full_like(TIME, 0.775)
    for node in bench.HELD:
        table.setdefault(node, np.full_like(TIME, 0.45))
    found = bench.switch_charge(table, VDD, SLOT)
    assert found["ef_eq_opening"] == pytest.approx(0.2e-3)
    assert found["ef_cross_step"] == pytest.approx(0.05e-3)
    assert found["ef_changeover"] == pytest.approx(-0.1e-3)
    assert found["tap_error"] == pytest.approx(0.02e-3)
    assert found["ab_zero"] == pytest.approx(0.3e-3)
    assert found["t_hold"] == pytest.approx(25.05e-9 - 18.80e-9)
    assert found["t_rise"] == pytest.approx(0.1e-9)


def stored_runs(ab_kick, common_kick=10e-3):
    """A zero-input run whose A and B rise by 50 mV in common mode in slot 12, and a kicked
    run that adds common_kick to that step and ab_kick to A - B."""
    runs = []
    for extra_common, extra_ab in ((0.0, 0.0), (common_kick, ab_kick)):
        table = phases()
        common = 0.76 + ramp([(0, 0), (18.75, 0), (19.5, 0.05), (19.75, 0.05), (20.5, 0.05 + extra_common)])
        ab = 0.02 + ramp([(0, 0), (19.75, 0), (20.5, extra_ab)])
        table["a"], table["b"] = common + ab / 2, common - ab / 2
        runs.append(table)
    return runs


@pytest.mark.parametrize("ab_kick", [1e-3, -1e-3])
def test_stored_shift(ab_kick):
    found = bench.stored_shift(*stored_runs(ab_kick), VDD, SLOT)
    assert found["ab_common_step"] == pytest.approx(0.05)
    assert found["common_conversion"] == pytest.approx(ab_kick / 10e-3)
    assert found["kick_common_step"] == pytest.approx(10e-3)


def test_stored_shift_without_kick_fails():
    with pytest.raises(bench.BenchError, match="kick"):
        bench.stored_shift(*stored_runs(1e-3, 1e-3), VDD, SLOT)


def test_decision_time_needs_the_right_edge():
    table = phases()
    table["dout"] = ramp([(0, 0), (29.0, 0), (29.1, VDD)])
    assert bench.decision_time(table, VDD, SLOT, +1) == pytest.approx(29.05e-9 - 25.05e-9)
    with pytest.raises(bench.BenchError, match="dout fall"):
        bench.decision_time(table, VDD, SLOT, -1)


def test_missing_strobe_fails():
    table = phases()
    table["x"] = ramp([(0, 0), (12.5, 0), (12.6, VDD), (19.2, VDD), (19.3, 0)])
    with pytest.raises(bench.BenchError, match="strobe"):
        bench.edges(table, VDD, SLOT)


# ----------------------------------------------------------------------------
# Regeneration fit
# ----------------------------------------------------------------------------

TAU = 1.5e-9
GAIN = 1.6


def regenerating(overdrive, turn, division=0.4):
    """A run whose A - B grows from GAIN (overdrive - turn) at the strobe with TAU."""
    table = phases()
    after = np.clip(TIME - 25.05e-9, 0, None)
    growth = np.clip(GAIN * (overdrive - turn) * np.exp(after / TAU), -0.5, 0.5)
    table["a"], table["b"] = 0.8 - growth / 2, 0.8 + growth / 2
    table["e"], table["f"] = 0.7 + division * growth / 2, 0.7 - division * growth / 2
    return table


@pytest.mark.parametrize("turn", [0.3e-3, -0.3e-3])
def test_regeneration_fit(turn):
    up, down = regenerating(2e-3, turn), regenerating(-2e-3, turn)
    fit = bench.regeneration(up, down, VDD, SLOT, 0.0, 0.0, 2e-3, GAIN, 0.08)
    assert fit["tau"] == pytest.approx(TAU, rel=1e-3)
    assert fit["turn"] == pytest.approx(turn, rel=1e-3)
    assert fit["a_transient"] == pytest.approx(0.4, rel=1e-3)
    assert fit["crossing"] == pytest.approx(TAU * math.log(0.08 / (GAIN * (2e-3 - turn))), rel=1e-3)


def test_linear_turn_about_a_centre():
    up, down = regenerating(1.5e-3 + 2e-3, 1.2e-3), regenerating(1.5e-3 - 2e-3, 1.2e-3)
    assert bench.linear_turn(up, down, VDD, SLOT, 0.0, 1.5e-3, 2e-3) == pytest.approx(1.2e-3, rel=1e-3)


def test_regeneration_without_growth_fails():
    flat = regenerating(0.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.regeneration(flat, flat, VDD, SLOT, 0.0, 0.0, 2e-3, GAIN, 0.08)


# ----------------------------------------------------------------------------
# Delay error
# ----------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    assert bench.worst_error([(5e-9, 4e-9), (4e-9, 5e-9)]) == pytest.approx(25.0)
    assert bench.worst_error([(4e-9, 5e-9), (5e-9, 4e-9)]) == pytest.approx(25.0)
    assert bench.worst_error([(4.4e-9, 4e-9)]) == pytest.approx(10.0)


def test_missing_delay_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_error([])
    with pytest.raises(bench.BenchError):
        bench.worst_error([(4e-9, 0.0)])


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_statistics():
    found = records.statistics([1e-3, 2e-3, 3e-3])
    assert found["mean_mv"] == pytest.approx(2.0)
    assert found["sigma_mv"] == pytest.approx(1.0)
    assert found["figure_mv"] == pytest.approx(5.0)
    assert records.statistics([-3e-3, -2e-3, -1e-3])["figure_mv"] == pytest.approx(5.0)


def test_spread_follows_the_samples(known):
    samples = []
    for index in range(8):
        one = json.loads(json.dumps(known))
        one["ef_eq_opening"] = 1e-4 + 2e-4 * (index - 3.5) / 3.5
        samples.append(one)
    offsets = records.spread(known, [dict(one, ef_changeover=one["ef_changeover"] + 1e-7 * (i % 2),
                                          cross_charge=one["cross_charge"] * (1 + 0.01 * (i % 3)),
                                          tap_error=one["tap_error"] + 1e-7 * (i % 4),
                                          ab_common_step=one["ab_common_step"] + 1e-5 * (i % 2),
                                          common_conversion=one["common_conversion"] + 1e-6 * (i % 3))
                                     for i, one in enumerate(samples)], 4000, 1)
    # the EQ-opening term refers d with a factor of -1, so its spread dominates
    sigma = np.std([one["ef_eq_opening"] for one in samples], ddof=1)
    assert np.std(offsets) == pytest.approx(sigma, rel=0.1)
    assert np.mean(offsets) == pytest.approx(model.residual_offset(known), abs=0.1 * sigma)


def test_spread_without_spread_fails(known):
    with pytest.raises(records.RecordError):
        records.spread(known, [known] * 8, 10, 1)


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: a note\ndelay_error_pct = 2.6439\noffset_turn_mv = -0.3\nnot = a figure\n")
    assert records.figures(log) == {"delay_error_pct": 2.6439, "offset_turn_mv": -0.3}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("delay_error_pct = 2.6x\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.figures(log)
    with pytest.raises(FileNotFoundError):
        records.figures(tmp_path / "absent.log")
