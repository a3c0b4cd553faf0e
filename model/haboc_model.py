# ============================================================================
# haboc_model.py
# Residual offset, delay and noise of the core
# ============================================================================

import json
import math
from pathlib import Path

BOLTZMANN = 1.380649e-23
RANGES = ("fast", "lp")

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Every parameter is written by the model testbench from block runs at one corner.
RANGE_KEYS = ("gm1", "gm2", "gm3", "gm4", "gm5", "gm6", "gm5x", "gm6x", "gm7", "gm8", "a", "a1", "noise_out")
POSITIVE = ("temperature_k", "storage_c", "load_c", "v_restorer", "t_restorer", "t_latch", "deadline")
SIGNED = ("t0", "regeneration_turn", "ef_eq_opening", "cross_charge", "ef_changeover", "tap_error",
          "ab_common_step", "common_conversion")


class ModelError(Exception):
    """A parameter file or a parameter that the model cannot use."""


def number(value, name, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"parameter {name} must be positive, not {value!r}")
    return float(value)


def check(parameters):
    """The parameters as floats, or ModelError naming the first one missing or unusable."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters are not a table of names")
    checked = {}
    for name in POSITIVE + SIGNED:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        checked[name] = number(parameters[name], name, name in POSITIVE)
    for band in RANGES:
        table = parameters.get(band)
        if not isinstance(table, dict):
            raise ModelError(f"the {band} range's parameters are missing")
        checked[band] = {}
        for name in RANGE_KEYS:
            if name not in table:
                raise ModelError(f"parameter {band}.{name} is missing")
            checked[band][name] = number(table[name], f"{band}.{name}", True)
    return checked


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from None
    try:
        parameters = json.loads(text)
    except ValueError as error:
        raise ModelError(f"the parameter file {path} is not JSON: {error}") from None
    return check(parameters)


# ----------------------------------------------------------------------------
# Transconductance ratios
# ----------------------------------------------------------------------------

def gm12(stage):
    return stage["gm1"] + stage["gm2"]


def gm34_78(stage):
    return stage["gm3"] + stage["gm4"] + stage["gm7"] + stage["gm8"]


def gd56(stage):
    """gm56 less the cross-coupled loads: the differential conductance on A and B."""
    conductance = stage["gm5"] + stage["gm6"] - stage["gm5x"] - stage["gm6x"]
    if conductance <= 0:
        raise ModelError(f"the loads' differential conductance is {conductance:.4g} S, so A and B latch")
    return conductance


def gm_ratio(stage):
    """(gm34 + gm78)/gm12: an error on Gm2's gates referred to Gm1's input."""
    return gm34_78(stage) / gm12(stage)


def loop_gain(stage):
    """K = (gm34 + gm78)/gd56."""
    return gm34_78(stage) / gd56(stage)


def loop_excess(stage):
    """aK - 1, which must be positive for the loop to regenerate."""
    excess = stage["a"] * loop_gain(stage) - 1
    if excess <= 0:
        raise ModelError(f"aK - 1 is {excess:.4g}, so the loop does not regenerate")
    return excess


def loop_referral(stage):
    """(aK - 1)/(a gm12/gd56): an error on E - F while S9 S10 still close the loop."""
    return loop_excess(stage) / (stage["a"] * gm12(stage) / gd56(stage))


# ----------------------------------------------------------------------------
# Residual offset, fast range
# ----------------------------------------------------------------------------

# An error that raises E against F pulls A below B, as a positive input does, so it
# moves the trip point down.

def offset_cross_charge(parameters):
    """S9 S10 charge absorption: dQ/C times (gm34 + gm78)/gm12."""
    return -parameters["cross_charge"] / parameters["storage_c"] * gm_ratio(parameters["fast"])


def offset_eq_opening(parameters):
    """E - F left at EQ's opening, referred through the loop that S9 S10 still close."""
    return -parameters["ef_eq_opening"] * loop_referral(parameters["fast"])


def offset_changeover(parameters):
    """S1 S2 change-over: E - F moved while E and F float, from S9 S10 opening to the strobe."""
    return -parameters["ef_changeover"] * gm_ratio(parameters["fast"])


def offset_tap_charge(parameters):
    """Tap error at the strobe, left by S1's charge on the hold capacitor."""
    return parameters["tap_error"]


def offset_late_decision(parameters):
    """A decision towards 1 that reaches dout after the deadline reads 0."""
    stage = parameters["fast"]
    budget = parameters["deadline"] - parameters["t0"] - parameters["t_restorer"] - parameters["t_latch"]
    return parameters["v_restorer"] / stage["a1"] * math.exp(-budget / regeneration_tau(parameters))


def offset_stored_shift(parameters):
    """Common-mode step of A and B while E and F float, made differential by the loads
    that the stored offset leaves unequal, over A1."""
    return parameters["ab_common_step"] * parameters["common_conversion"] / parameters["fast"]["a1"]


OFFSET_TERMS = {
    "cross_charge": offset_cross_charge,
    "eq_opening": offset_eq_opening,
    "changeover": offset_changeover,
    "tap_charge": offset_tap_charge,
    "late_decision": offset_late_decision,
    "stored_shift": offset_stored_shift,
}


def residual_offset(parameters):
    return sum(term(parameters) for term in OFFSET_TERMS.values())


# ----------------------------------------------------------------------------
# Delay, fast range
# ----------------------------------------------------------------------------

def regeneration_tau(parameters):
    """tau = C_A/(gd56 (aK - 1))."""
    stage = parameters["fast"]
    return parameters["load_c"] / (gd56(stage) * loop_excess(stage))


def load_capacitance(parameters, tau):
    """C_A that gives a measured tau, the inverse of regeneration_tau."""
    stage = parameters["fast"]
    return tau * gd56(stage) * loop_excess(stage)


def regeneration_time(parameters, overdrive):
    """tau ln(V_restorer/(A1 Vin)); none once the preamplifier alone passes the restorer level.

    Vin counts from the input at which the regeneration turns, so a small overdrive
    against the core's own offset takes longer on one side than on the other.
    """
    effective = overdrive - parameters["regeneration_turn"]
    if effective == 0:
        raise ModelError("the delay at the regeneration's turn is unbounded")
    start = parameters["fast"]["a1"] * abs(effective)
    return max(0.0, regeneration_tau(parameters) * math.log(parameters["v_restorer"] / start))


def delay(parameters, overdrive):
    """Strobe to dout: t0, regeneration, restorer and latch."""
    return (parameters["t0"] + regeneration_time(parameters, overdrive)
            + parameters["t_restorer"] + parameters["t_latch"])


def start_delay(parameters, crossing, overdrive):
    """t0 from the time at which a regeneration of the given overdrive reached V_restorer."""
    return crossing - regeneration_time(parameters, overdrive)


# ----------------------------------------------------------------------------
# Input noise, an estimate from .noise
# ----------------------------------------------------------------------------

def noise_preamplifier(parameters, band):
    """Output noise of A - B in the slot-12 state over the strobe's band, over A1."""
    stage = parameters[band]
    return stage["noise_out"] / stage["a1"]


def noise_storage(parameters, band):
    """kT/C of C1 and C2, left on E - F as EQ opens, referred to the input."""
    held = math.sqrt(2 * BOLTZMANN * parameters["temperature_k"] / parameters["storage_c"])
    return held * loop_referral(parameters[band])


def input_noise(parameters, band):
    return math.hypot(noise_preamplifier(parameters, band), noise_storage(parameters, band))


def noise_band(t_hold, t_rise):
    """Lowest and highest frequency of the integration.

    Noise slower than the hold from EQ's opening to the strobe is stored with the
    zero-input state and cancels; the strobe's edge sets the aperture.
    """
    if t_hold <= 0 or t_rise <= 0:
        raise ModelError("the hold and the strobe's rise time must be positive")
    return 1 / (2 * math.pi * t_hold), 1 / (2 * t_rise)
