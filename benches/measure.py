# ============================================================================
# measure.py
# Decision, crossing, average and trip-point measurements
# ============================================================================

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

def load_table(path, scales=("time", "frequency")):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames, whose
    first column is one of scales."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if names[0] not in scales or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header of distinct names and {' or '.join(scales)} first")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path} holds a value that is not finite, or its scale runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no vector {name}") from None


# ----------------------------------------------------------------------------
# Crossings and averages
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    """Time average of value between start and stop, trapezoidal on the simulator's own steps."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is empty or outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError("no finite values to pick the worst from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Decisions of the channel
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Decision:
    strobe: float
    slot15: float
    end: float
    valid: float
    code: int
    threshold: float
    overdrive: float
    dout: int
    at_rise: int = -1
    at_fall: int = -1
    width: float = math.nan
    lead: float = math.nan
    tap_error: float = math.nan

    @property
    def expected(self):
        return int(self.overdrive > 0)


def decisions(table, vdd, code_names, strobe="strobe", slot15="slot15", valid="valid", dout="dout", vin="vin",
              vref_lo="vref_lo", vref_hi="vref_hi", tap=None, before=0.0, settle=0.05e-9, width=1e-9):
    """Every decision of the sequencer, judged on dout as the valid pin presents it.

    Each decision is framed by the sequencer's slot 15 (slot15 high). The code pins are
    taken at the slot-15 edge of the decision before, so the first decision has no code
    and is left out. The input, references and tap are read a time before the strobe's
    50 % point, given in s. dout is read settle after valid rises and settle before it
    falls, and both must agree; a decision whose valid does not rise within its slot 15
    or is narrower than width has dout -1, as has one whose dout moves while valid is
    high. lead is the time by which dout's last edge before valid falls comes ahead of
    valid's rise, negative when dout moves after valid has risen, and nan when dout did
    not move.
    """
    time = column(table, "time")
    half = vdd / 2
    strobes = crossings(time, column(table, strobe), half, "rise")
    frames = crossings(time, column(table, slot15), half, "rise")
    frame_ends = crossings(time, column(table, slot15), half, "fall")
    rises = crossings(time, column(table, valid), half, "rise")
    falls = crossings(time, column(table, valid), half, "fall")
    level = column(table, dout)
    edges = np.sort(np.concatenate((crossings(time, level, half, "rise"), crossings(time, level, half, "fall"))))
    if len(frames) < 2:
        raise MeasureError("fewer than two slot-15 pulses in the waveform")
    bits = [column(table, name) for name in code_names]
    found = []
    for previous, now in zip(frames[:-1], frames[1:]):
        earlier = strobes[(strobes > previous) & (strobes < now)]
        if len(earlier) == 0:
            raise MeasureError(f"no strobe between the slot-15 pulses at {previous:.4g} and {now:.4g} s")
        moment = earlier[-1]
        later = frame_ends[frame_ends > now]
        if len(later) == 0:
            raise MeasureError(f"the slot-15 pulse at {now:.4g} s does not end in the waveform")
        end = later[0]
        code = 0
        for bit in bits:
            code = 2 * code + int(value_at(time, bit, previous) > half)
        sample = moment - before
        low = value_at(time, column(table, vref_lo), sample)
        high = value_at(time, column(table, vref_hi), sample)
        threshold = low + code * (high - low) / 2 ** len(bits)
        overdrive = value_at(time, column(table, vin), sample) - threshold
        error = value_at(time, column(table, tap), sample) - threshold if tap else math.nan
        one = Decision(moment, now, end, math.nan, code, threshold, overdrive, -1, tap_error=error)
        # valid is gated by slot 15, so it rises inside it; its fall follows slot 15's
        inside = rises[(rises >= now) & (rises < end)]
        if len(inside) > 0:
            one.valid = inside[0]
            after = falls[falls > one.valid]
            if len(after) == 0:
                raise MeasureError(f"the valid pulse at {one.valid:.4g} s does not end in the waveform")
            one.width = after[0] - one.valid
            one.at_rise = int(value_at(time, level, one.valid + settle) > half)
            one.at_fall = int(value_at(time, level, max(after[0] - settle, one.valid)) > half)
            if one.at_rise == one.at_fall and one.width >= width:
                one.dout = one.at_rise
            moved = edges[(edges > moment) & (edges < after[0])]
            if len(moved) > 0:
                one.lead = one.valid - moved[-1]
        found.append(one)
    return found


def describe(one):
    """How a wrong decision was presented on dout."""
    if math.isnan(one.valid):
        return "no valid in slot 15"
    return f"dout {one.at_rise} when valid rises, {one.at_fall} before it falls, valid {one.width * 1e9:.2f} ns wide"


def count_errors(found, resolution=1e-3):
    """Wrong decisions among those whose overdrive is at least the resolution."""
    judged = [one for one in found if abs(one.overdrive) >= resolution]
    wrong = [one for one in judged if one.dout != one.expected]
    return len(wrong), len(judged), wrong


def outside_window(found, low, high, near=10e-3):
    """The decisions meant as small ones (overdrive below near) whose overdrive magnitude
    lies outside low to high, and the count of those meant as small."""
    if not 0 < low < high < near:
        raise MeasureError(f"the window {low:g} to {high:g} V is empty or not below {near:g} V")
    small = [one for one in found if abs(one.overdrive) < near]
    if not small:
        raise MeasureError(f"no decision has an overdrive below {near:g} V")
    return [one for one in small if not low <= abs(one.overdrive) <= high], len(small)


def delays(table, found, vdd, overdrive, dout="dout"):
    """Strobe to dout crossing vdd/2 for each decision within 20% of the given overdrive.

    The crossing must go the way that the overdrive asks and come before the decision's
    valid pulse; anything else is a wrong or late decision and fails.
    """
    time, level = column(table, "time"), column(table, dout)
    found = [one for one in found if abs(abs(one.overdrive) - overdrive) <= 0.2 * overdrive]
    if not found:
        raise MeasureError(f"no decision with an overdrive of {overdrive * 1e3:g} mV")
    result = []
    for one in found:
        if math.isnan(one.valid):
            raise MeasureError(f"the decision strobed at {one.strobe * 1e9:.2f} ns has no valid pulse")
        edges = crossings(time, level, vdd / 2, "rise" if one.overdrive > 0 else "fall")
        inside = edges[(edges > one.strobe) & (edges < one.valid)]
        if len(inside) == 0:
            raise MeasureError(f"dout does not {'rise' if one.overdrive > 0 else 'fall'} between the strobe at "
                               f"{one.strobe * 1e9:.2f} ns and valid")
        result.append(inside[0] - one.strobe)
    return result


def decision_average(table, found, name, first, count):
    """Average of a vector over count whole decisions, from the slot 15 before decision first."""
    if first < 1 or first + count > len(found):
        raise MeasureError(f"decisions {first} to {first + count - 1} are not all in the waveform")
    time = column(table, "time")
    return average(time, column(table, name), found[first - 1].slot15, found[first + count - 1].slot15)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian(v1, i1, v2, i2):
    """Loop gain from the two runs of Tian's probe (series voltage, then shunt current).

    v is the node where both sources meet, i the current of the series source.
    """
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    """Least phase margin over the 0 dB crossings of a loop gain, in degrees, and its frequency."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or len(magnitude) < 2:
        raise MeasureError("the loop gain holds values that are not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a loop of positive real gain at the lowest frequency is negative feedback
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude >= 1
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) == 0:
        raise MeasureError("the loop gain has no 0 dB crossing, so it has no phase margin")
    margins = []
    for place in index:
        level = np.log(magnitude[place:place + 2])
        share = -level[0] / (level[1] - level[0])
        at = np.exp(np.log(frequency[place]) + share * np.log(frequency[place + 1] / frequency[place]))
        margins.append((180 + phase[place] + share * (phase[place + 1] - phase[place]), at))
    return min(margins)


# ----------------------------------------------------------------------------
# Trip search
# ----------------------------------------------------------------------------

def trip_timed(decide, centre, span, resolution, window, limit=6, slope=None, steps=40):
    """Trip point of a decision read at a deadline, from the regeneration and its timing.

    decide(offset) returns (decision, growth, lateness). The decision is dout at the
    deadline, where a decision still to come reads 0. growth is linear in the offset and
    falls through zero at v0, where the regeneration turns from 0 to 1. lateness is
    exp((deadline - t)/tau) - 1 for a run that regenerates towards 1 and sets dout at t,
    with tau its regeneration time constant, and nan for a run towards 0. Since
    regeneration gives t = t0 - tau ln(offset - v0), 1 + lateness is proportional to
    offset - v0: lateness is linear in the offset, -1 at v0 and zero at the trip point.
    A figure that a run cannot give is nan.

    The first runs are at centre - span and centre + span, or at centre alone when the
    slope of growth is given, and give v0; once runs bound the trip point on both sides,
    v0 comes from the growth of the two nearest. Each estimate comes from the two runs of
    finite lateness nearest the trip point, or from one such run and v0, or is v0 itself,
    and is confirmed by decide half a resolution below and above it, where no earlier
    answer settles that side already. The result stands once a 0 and a 1 lie at most a
    resolution apart, and is their midpoint. Where an estimate is missing, leaves centre
    +- window or the known bounds, or repeats an earlier one, and after limit estimates,
    the search takes one bisection step between the nearest known answers instead,
    running the window's end first where no answer bounds that side, and then estimates
    again from what that run gave. It fails after steps such rounds.
    """
    if resolution <= 0 or not 0 < span < window:
        raise MeasureError("the resolution, span or window is not positive, or the span exceeds the window")
    low, high = centre - window, centre + window
    zero, one = None, None
    points = []

    def run(offset):
        nonlocal zero, one
        decision, growth, lateness = decide(offset)
        if decision == 0 and (zero is None or offset > zero):
            zero = offset
        if decision == 1 and (one is None or offset < one):
            one = offset
        if zero is not None and one is not None and zero > one:
            raise MeasureError(f"the decision is 0 at {zero:g} above a 1 at {one:g}, so it has no single trip point")
        points.append((offset, growth, lateness))
        return decision

    def closed():
        return zero is not None and one is not None and one - zero <= resolution * (1 + 1e-9)

    if slope:
        run(centre)
        start, growth, _ = points[0]
        v0 = start - growth / slope if math.isfinite(growth) else None
    else:
        run(centre - span)
        run(centre + span)
        (first, before, _), (second, after, _) = points
        v0 = second - after * (second - first) / (after - before) \
            if math.isfinite(after - before) and after != before else None

    def turn():
        # the growth's zero from the runs that bound the trip point, once both sides are known
        if zero is not None and one is not None:
            (first, before, _), (second, after, _) = (next(point for point in points if point[0] == offset)
                                                      for offset in (zero, one))
            if math.isfinite(after - before) and after != before:
                return second - after * (second - first) / (after - before)
        return v0

    def estimate():
        timed = sorted((point for point in points if math.isfinite(point[2])), key=lambda point: abs(point[2]))
        if len(timed) >= 2 and timed[0][2] != timed[1][2]:
            (first, before), (second, after) = (timed[0][0], timed[0][2]), (timed[1][0], timed[1][2])
            return second - after * (second - first) / (after - before)
        start = turn()
        if start is None:
            return None
        if timed and timed[0][0] > start and timed[0][2] > -1:
            return start + (timed[0][0] - start) / (1 + timed[0][2])
        return start

    guesses = []
    for _ in range(steps):
        if closed():
            return (zero + one) / 2
        guess = estimate() if len(guesses) < limit else None
        fresh = guess is not None and math.isfinite(guess) and low < guess - resolution / 2 \
            and guess + resolution / 2 < high and not any(abs(guess - earlier) < resolution / 2 for earlier in guesses) \
            and not (zero is not None and guess <= zero or one is not None and guess >= one)
        if fresh:
            guesses.append(guess)
            for offset in (guess - resolution / 2, guess + resolution / 2):
                if not (zero is not None and offset <= zero or one is not None and offset >= one):
                    run(offset)
        elif zero is None:
            if run(low) != 0:
                raise MeasureError(f"the decision is 1 at the window's lower end {low:g}")
        elif one is None:
            if run(high) != 1:
                raise MeasureError(f"the decision is 0 at the window's upper end {high:g}")
        else:
            run((zero + one) / 2)
    raise MeasureError(f"the trip search did not reach {resolution:g} in {steps} steps")


# ----------------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------------

class Ngspice:
    """One ngspice process that keeps its circuit, models and mismatch between commands."""

    MARK = "end_of_command_output"

    def __init__(self, deck, log):
        self.log = open(log, "w")
        # Without line buffering ngspice holds its answer in the pipe and both sides wait.
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.command("echo loaded")

    def command(self, text, tolerate=None):
        """Send one command and return its output lines; an error line fails, unless it
        matches the regular expression tolerate."""
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasureError(f"ngspice stopped during '{text}'; see {self.log.name}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()
        bad = [line for line in lines if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line)
               and not (tolerate and re.search(tolerate, line))]
        if bad:
            raise MeasureError(f"ngspice: {bad[0].strip()} during '{text}'; see {self.log.name}")
        return lines

    def value(self, expression):
        """A scalar that the circuit's vectors give, read from 'print'."""
        for line in self.command(f"print {expression}"):
            match = re.match(r"^\s*\S+\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    return float(match[1])
                except ValueError:
                    break
        raise MeasureError(f"ngspice printed no number for {expression}; see {self.log.name}")

    def decide(self, source, offset, step, stop, probes=(), vectors=None, threshold=0.5, supply="vddd", stops=None,
               after=0.0):
        """One decision: set the offset source, run the transient and read dout at its end.

        probes are (name, vector, time) triples read on the way, from vectors, a dict of
        let expressions; a probe after the end of the run reads nan. stops are (node,
        sense, level) triples, sense "<" or ">": the run halts as soon as one holds after
        the time after, and otherwise runs to stop. threshold is a share of the supply.
        """
        self.command(f"alter {source} dc={offset:.9g}")
        # An operating point can leave the restorer's outputs anywhere, so the
        # conditions count only from the strobe on.
        for node, sense, level in stops or ():
            self.command(f"stop when time > {after:.6g} when v({node}) {sense} {level:.6g}")
        self.command(f"tran {step:.4g} {stop:.6g}")
        end = self.value("time[length(time)-1]") if self.value("length(time)") > 1 else 0.0
        if stops:
            self.clear_stops()
            if end <= after:
                # ngspice can judge a stop condition at the operating point against the
                # previous run's values and halt there. Such a run is repeated once
                # without the conditions, to its full length.
                self.command(f"tran {step:.4g} {stop:.6g}")
                end = self.value("time[length(time)-1]")
        values = {}
        for name, expression in (vectors or {}).items():
            self.command(f"let {name} = {expression}")
        for name, vector, when in probes:
            if when > end:
                values[name] = math.nan
                continue
            self.command(f"meas tran probe_{name} find {vector} at={when:.6g}")
            values[name] = self.value(f"probe_{name}")
        level = self.value("v(dout)[length(v(dout))-1]")
        supply = self.value(f"v({supply})[length(v({supply}))-1]")
        return int(level > threshold * supply), values

    def measure(self, name, clause):
        """A 'meas tran' result, or nan where the measure finds nothing: ngspice then prints
        that the measure is out of interval, or that it failed."""
        failed = rf"(?i)\bmeasure\s+{name}\b.*out of interval|\bmeas tran {name}\b.*failed"
        lines = self.command(f"meas tran {name} {clause}", tolerate=failed)
        if any(re.search(failed, line) for line in lines):
            return math.nan
        return self.value(name)

    def decide_timed(self, source, offset, step, strobe, deadline, stop, probes=(), vectors=None, threshold=0.5,
                     supply="vddd", stops=None, levels=(0.02, 0.08), hold=None):
        """One decision read at the deadline, with its lateness.

        The run starts at the operating point and halts once one of stops holds after the
        strobe, or after hold where that is later (as in decide), or at stop, which lies
        after the deadline so that a late decision towards 1 still gives its time. The
        decision is dout at the deadline, or at the end of a run that halted before it; a
        run whose dout is already high at the strobe fails. Probes are read as in decide.

        A - B falls from its value at the strobe as the core regenerates towards 1, and
        the time constant tau comes from the times at which it has fallen by the two
        levels, in V. The lateness is exp((deadline - t)/tau) - 1, with t the time at
        which dout rose, and nan where the run shows no rise or no tau (trip_timed).
        Returns the decision, the probes and the lateness.
        """
        decision, values = self.decide(source, offset, step, stop, probes, vectors, threshold, supply,
                                       stops=stops, after=max(strobe, hold or strobe))
        end = self.value("time[length(time)-1]")
        level = self.value(f"v({supply})[length(v({supply}))-1]") * threshold

        def dout_at(name, when):
            value = self.measure(name, f"find v(dout) at={when:.6g}")
            if not math.isfinite(value):
                raise MeasureError(f"ngspice gave no value of dout at {when:.6g} s; see {self.log.name}")
            return value

        # The deck sets the latch to 0 at the operating point, and the restorer cannot
        # move it before the strobe. A pseudo-transient operating point can leave it set
        # (offset testbench, slow_cold), and such a run has no decision of its own.
        if dout_at("dout_strobe", strobe) > level:
            raise MeasureError(f"dout is high at the strobe, so the operating point left the latch set; "
                               f"see {self.log.name}")
        if end > deadline:
            decision = int(dout_at("dout_deadline", deadline) > level)
        rise = self.measure("dout_rise", f"when v(dout)={level:.6g} rise=1 td={strobe:.6g}")
        self.command("let dab = v(a) - v(b)")
        start = self.measure("dab_strobe", f"find dab at={strobe:.6g}")
        near, far = (self.measure(f"dab_fall{index}", f"when dab={start - drop:.6g} fall=1 td={strobe:.6g}")
                     for index, drop in enumerate(levels))
        tau = (far - near) / math.log(levels[1] / levels[0]) if far > near else math.nan
        lateness = math.exp((deadline - rise) / tau) - 1 if math.isfinite(rise) and math.isfinite(tau) else math.nan
        return decision, values, lateness

    def clear_stops(self):
        for line in self.command("status"):
            match = re.match(r"^\s*(\d+)\s+stop\b", line)
            if match:
                self.command(f"delete {match[1]}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


# ----------------------------------------------------------------------------
# Command line for the benches' post scripts
# ----------------------------------------------------------------------------

CODE_PINS = ["code5", "code4", "code3", "code2", "code1", "code0"]


def main(arguments=None):
    import argparse
    parser = argparse.ArgumentParser(description="Figures from a HABOC bench's waveform file.")
    parser.add_argument("what", choices=["errors", "decisions", "delay", "current", "loop"])
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--resolution", type=float, default=1e-3)
    parser.add_argument("--overdrive", type=float, default=10e-3, help="delay: the overdrive to time")
    parser.add_argument("--ranges", default="", help="current: first,count,name for each range")
    # The strobe's own edge kicks vin by up to 0.25 mV through Gm1 within 1 ns, so the
    # input is read before that edge, where S2's kick has settled.
    parser.add_argument("--before", type=float, default=0.5e-9, help="read the input this long before the strobe, in s")
    # A host takes dout on valid's rising edge, so dout is read just after that edge
    parser.add_argument("--settle", type=float, default=0.05e-9,
                        help="read dout this long after valid rises and before it falls, in s")
    # A host clocked by valid needs a whole pulse; a runt counts as a wrong decision
    parser.add_argument("--width", type=float, default=1e-9, help="narrowest valid pulse that counts, in s")
    parser.add_argument("--window", default="", help="errors: low,high overdrive of the small decisions, in V")
    options = parser.parse_args(arguments)
    window = None
    if options.window:
        try:
            window = [float(part) for part in options.window.split(",")]
        except ValueError:
            window = []
        if len(window) != 2:
            raise MeasureError(f"--window takes two numbers, not '{options.window}'")
    table = load_table(options.file)
    if options.what == "loop":
        for name in ("fast", "lp"):
            runs = [column(table, f"real({name}_{part})") + 1j * column(table, f"imag({name}_{part})")
                    for part in ("v1", "i1", "v2", "i2")]
            margin, at = phase_margin(column(table, "frequency"), tian(*runs))
            print(f"crossing_{name}_mhz = {at / 1e6:.4f}")
            print(f"pm_deg = {margin:.3f}")
        return
    found = decisions(table, options.vdd, CODE_PINS, tap="tap" if "tap" in table else None, before=options.before,
                      settle=options.settle, width=options.width)
    if options.what == "decisions":
        print(f"{'strobe ns':>10s} {'code':>4s} {'threshold V':>11s} {'overdrive mV':>12s} {'dout':>4s} {'lead ns':>8s}  judged")
        for one in found:
            judged = "yes" if abs(one.overdrive) >= options.resolution else "no"
            verdict = "" if judged == "no" or one.dout == one.expected else f"  wrong, {describe(one)}"
            print(f"{one.strobe * 1e9:10.1f} {one.code:4d} {one.threshold:11.5f} {one.overdrive * 1e3:12.3f} "
                  f"{one.dout:4d} {one.lead * 1e9:8.3f}  {judged}{verdict}")
        return
    if options.what == "errors":
        wrong, judged, bad = count_errors(found, options.resolution)
        for one in bad:
            print(f"wrong decision at {one.strobe * 1e9:.1f} ns: code {one.code}, "
                  f"overdrive {one.overdrive * 1e3:.3f} mV, {describe(one)}")
        print(f"errors = {wrong}")
        print(f"judged = {judged}")
        leads = [one.lead for one in found if abs(one.overdrive) >= options.resolution and math.isfinite(one.lead)]
        if leads:
            print(f"lead_min_ns = {min(leads) * 1e9:.4f}")
        if "tap" in table:
            print(f"tap_error_mv = {worst(one.tap_error for one in found) * 1e3:.4f}")
        if window:
            missed, small = outside_window(found, *window)
            sizes = [abs(one.overdrive) for one in found if abs(one.overdrive) < 10e-3]
            print(f"judged_1mv = {small - len(missed)}")
            print(f"smallest_1mv = {min(sizes) * 1e3:.4f}")
            print(f"largest_1mv = {max(sizes) * 1e3:.4f}")
            if missed:
                for one in missed:
                    print(f"overdrive out of window at {one.strobe * 1e9:.1f} ns: code {one.code}, "
                          f"{one.overdrive * 1e3:.3f} mV")
                raise MeasureError(f"{len(missed)} of {small} small decisions lie outside "
                                   f"{window[0] * 1e3:g} to {window[1] * 1e3:g} mV")
    elif options.what == "delay":
        for value in delays(table, found, options.vdd, options.overdrive):
            print(f"strobe_ns = {value * 1e9:.4f}")
    else:
        for part in options.ranges.split(";"):
            first, count, name = part.split(",")
            value = decision_average(table, found, "idda", int(first), int(count))
            print(f"{name} = {value * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"measure: {error}")
