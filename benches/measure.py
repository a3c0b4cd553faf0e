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

def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if names[0] not in ("time", "frequency") or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header of distinct names and time or frequency first")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path} holds a value that is not finite, or time runs backwards")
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
    valid: float
    code: int
    threshold: float
    overdrive: float
    dout: int
    tap_error: float = math.nan

    @property
    def expected(self):
        return int(self.overdrive > 0)


def decisions(table, vdd, code_names, strobe="strobe", valid="valid", dout="dout", vin="vin",
              vref_lo="vref_lo", vref_hi="vref_hi", tap=None):
    """Every decision that valid marks, judged against the code written before the previous valid.

    The sequencer takes the code pins at the edge that raises valid and applies them at the
    next slot 0, so decision n uses the pins as they stood at valid n - 1. The first decision
    has no such code and is left out.
    """
    time = column(table, "time")
    half = vdd / 2
    strobes = crossings(time, column(table, strobe), half, "rise")
    valids = crossings(time, column(table, valid), half, "rise")
    ends = crossings(time, column(table, valid), half, "fall")
    if len(valids) < 2:
        raise MeasureError("fewer than two valid pulses in the waveform")
    bits = [column(table, name) for name in code_names]
    found = []
    for previous, now in zip(valids[:-1], valids[1:]):
        before = strobes[(strobes > previous) & (strobes < now)]
        if len(before) == 0:
            raise MeasureError(f"no strobe between the valid pulses at {previous:.4g} and {now:.4g} s")
        moment = before[-1]
        code = 0
        for bit in bits:
            code = 2 * code + int(value_at(time, bit, previous) > half)
        low = value_at(time, column(table, vref_lo), moment)
        high = value_at(time, column(table, vref_hi), moment)
        threshold = low + code * (high - low) / 2 ** len(bits)
        overdrive = value_at(time, column(table, vin), moment) - threshold
        after = ends[ends > now]
        if len(after) == 0:
            raise MeasureError(f"the valid pulse at {now:.4g} s does not end in the waveform")
        level = value_at(time, column(table, dout), (now + after[0]) / 2)
        error = value_at(time, column(table, tap), moment) - threshold if tap else math.nan
        found.append(Decision(moment, now, code, threshold, overdrive, int(level > half), error))
    return found


def count_errors(found, resolution=1e-3):
    """Wrong decisions among those whose overdrive is at least the resolution."""
    judged = [one for one in found if abs(one.overdrive) >= resolution]
    wrong = [one for one in judged if one.dout != one.expected]
    return len(wrong), len(judged), wrong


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
        edges = crossings(time, level, vdd / 2, "rise" if one.overdrive > 0 else "fall")
        inside = edges[(edges > one.strobe) & (edges < one.valid)]
        if len(inside) == 0:
            raise MeasureError(f"dout does not {'rise' if one.overdrive > 0 else 'fall'} between the strobe at "
                               f"{one.strobe * 1e9:.2f} ns and valid")
        result.append(inside[0] - one.strobe)
    return result


def decision_average(table, found, name, first, count):
    """Average of a vector over count whole decisions, from the valid pulse before decision first."""
    if first < 1 or first + count > len(found):
        raise MeasureError(f"decisions {first} to {first + count - 1} are not all in the waveform")
    time = column(table, "time")
    return average(time, column(table, name), found[first - 1].valid, found[first + count - 1].valid)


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

def trip_search(decide, low, high, resolution, limit=40, checked=False):
    """Bisect for the input at which decide(offset) turns from 0 to 1.

    decide must return 0 at low and 1 at high; both ends are checked first, unless the
    caller has already seen them, so a comparator stuck at one answer fails rather than
    reporting an end of the range.
    """
    if not low < high or resolution <= 0:
        raise MeasureError("the search range is empty or the resolution is not positive")
    if not checked and (decide(low) != 0 or decide(high) != 1):
        raise MeasureError(f"the decision does not change sign between {low:g} and {high:g}")
    for _ in range(limit):
        if high - low <= resolution:
            return (low + high) / 2
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    raise MeasureError(f"the trip search did not reach {resolution:g} in {limit} steps")


def trip_bracket(decide, low, high, resolution, walk=2, limit=40):
    """Trip point from a linear estimate that dout then brackets, with bisection behind it.

    decide(offset) returns (decision, imbalance), the imbalance being any signal that
    falls through zero near the trip point (A - B just after the strobe). The estimate
    from the two ends stands once decide gives 0 half a resolution below it and 1 half a
    resolution above it. Where it does not, the pair steps towards the trip point by one
    resolution at a time, at most walk times, and then the search bisects between the
    nearest known answers.
    """
    if not low < high or resolution <= 0:
        raise MeasureError("the search range is empty or the resolution is not positive")
    (bottom, below), (top, above) = decide(low), decide(high)
    if bottom != 0 or top != 1:
        raise MeasureError(f"the decision does not change sign between {low:g} and {high:g}")
    if below != above:
        estimate = low + (high - low) * below / (below - above)
        under, over = estimate - resolution / 2, estimate + resolution / 2
        if low < under and over < high:
            first, second = decide(under)[0], decide(over)[0]
            if (first, second) == (0, 1):
                return estimate
            if (first, second) == (1, 1):
                high = under
                for _ in range(walk):
                    if high - resolution <= low:
                        break
                    if decide(high - resolution)[0] == 0:
                        return high - resolution / 2
                    high -= resolution
            elif (first, second) == (0, 0):
                low = over
                for _ in range(walk):
                    if low + resolution >= high:
                        break
                    if decide(low + resolution)[0] == 1:
                        return low + resolution / 2
                    low += resolution
    return trip_search(lambda offset: decide(offset)[0], low, high, resolution, limit, checked=True)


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

    def command(self, text):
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
        bad = [line for line in lines if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line)]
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

    def decide(self, source, offset, step, stop, probes=(), threshold=0.5, supply="vddd"):
        """One decision: set the offset source, run the transient and read dout at its end.

        probes are (name, time) pairs of A - B measured on the way; the result is
        (decision, {name: value}). threshold is a share of the supply.
        """
        self.command(f"alter {source} dc={offset:.9g}")
        self.command(f"tran {step:.4g} {stop:.6g}")
        values = {}
        if probes:
            self.command("let ab = v(a) - v(b)")
        for name, when in probes:
            self.command(f"meas tran probe_{name} find ab at={when:.6g}")
            values[name] = self.value(f"probe_{name}")
        level = self.value("v(dout)[length(v(dout))-1]")
        supply = self.value(f"v({supply})[length(v({supply}))-1]")
        return int(level > threshold * supply), values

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
    options = parser.parse_args(arguments)
    table = load_table(options.file)
    if options.what == "loop":
        for name in ("fast", "lp"):
            runs = [column(table, f"real({name}_{part})") + 1j * column(table, f"imag({name}_{part})")
                    for part in ("v1", "i1", "v2", "i2")]
            margin, at = phase_margin(column(table, "frequency"), tian(*runs))
            print(f"crossing_{name}_mhz = {at / 1e6:.4f}")
            print(f"pm_deg = {margin:.3f}")
        return
    found = decisions(table, options.vdd, CODE_PINS, tap="tap" if "tap" in table else None)
    if options.what == "decisions":
        print(f"{'strobe ns':>10s} {'code':>4s} {'threshold V':>11s} {'overdrive mV':>12s} {'dout':>4s}  judged")
        for one in found:
            judged = "yes" if abs(one.overdrive) >= options.resolution else "no"
            verdict = "" if judged == "no" or one.dout == one.expected else "  wrong"
            print(f"{one.strobe * 1e9:10.1f} {one.code:4d} {one.threshold:11.5f} {one.overdrive * 1e3:12.3f} {one.dout:4d}  {judged}{verdict}")
        return
    if options.what == "errors":
        wrong, judged, bad = count_errors(found, options.resolution)
        for one in bad:
            print(f"wrong decision at {one.strobe * 1e9:.1f} ns: code {one.code}, "
                  f"overdrive {one.overdrive * 1e3:.3f} mV, dout {one.dout}")
        print(f"errors = {wrong}")
        print(f"judged = {judged}")
        if "tap" in table:
            print(f"tap_error_mv = {worst(one.tap_error for one in found) * 1e3:.4f}")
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
