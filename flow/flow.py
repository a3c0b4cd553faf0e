#!/usr/bin/env python3
# ============================================================================
# flow.py
# Sequencer through the stock OpenROAD flow
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
DESIGN   = "haboc_seq"
PLATFORM = "ihp-sg13g2"
CORNERS  = ("slow", "fast")
THREADS  = 2

METRICS = {
    "core_area_um2": "finish__design__core__area",
    "die_area_um2":  "finish__design__die__area",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "cell_count":    "finish__design__instance__count__stdcell",
}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+comment:.*"),
    re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+"),
)

NUMBER = r"[-+]?\d+(?:\.\d+)?"

ANTENNA_LINES = (
    re.compile(r"Net: \S+"),
    re.compile(r"\s+Pin: +\S+ \(\S+\)"),
    re.compile(r"\s+Layer: \S+"),
    re.compile(rf"\s+(?:Partial|Cumulative) area ratio: +{NUMBER}"),
    re.compile(rf"\s+Required ratio: +{NUMBER} \([A-Za-z ]+\)\s*(?:\(VIOLATED\))?\s*"),
)


def check_lines(text, patterns, name):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not any(p.fullmatch(line) for p in patterns):
            raise FlowError(f"{name}: line {number} not understood: {line.strip()[:80]}")


def drc_count(text):
    """Violations listed in a detailed-route DRC report."""
    check_lines(text, DRC_LINES, "DRC report")
    types = len(re.findall(r"^violation type: ", text, re.M))
    boxes = len(re.findall(r"^\s+bbox = ", text, re.M))
    if types != boxes:
        raise FlowError(f"DRC report: {types} violations but {boxes} boxes")
    return types


def antenna_count(text):
    """Nets with a violated ratio in an antenna report."""
    check_lines(text, ANTENNA_LINES, "antenna report")
    blocks = re.split(r"^(?=Net: )", text, flags=re.M)
    if blocks[0].strip():
        raise FlowError("antenna report: text before the first net")
    return sum("(VIOLATED)" in block for block in blocks[1:])


def last_count(text, pattern, name):
    """The integer of the last line of a log that matches pattern."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"{name}: no line matches in the log")
    return int(found[-1])


def route_violations(drc_text, antenna_text, log_text):
    """Routing DRC and antenna counts, each checked against the route log."""
    # Both reports are empty on a clean design, so each count must also match
    # the last count that the route log prints.
    drc = drc_count(drc_text)
    antenna = antenna_count(antenna_text)
    drc_log = last_count(log_text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                         "final DRC count")
    antenna_log = last_count(log_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                             "final antenna count")
    if drc != drc_log:
        raise FlowError(f"DRC report lists {drc} violations, the route log {drc_log}")
    if antenna != antenna_log:
        raise FlowError(f"antenna report lists {antenna} nets, the route log {antenna_log}")
    return drc, antenna


def worst_slacks(text):
    """Setup and hold worst slack from one report_worst_slack pair."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"worst slack {kind}: {len(found)} lines in the timing log")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind}: {found[0]} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"worst slack {kind}: {found[0]}, no path was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def corner_libraries(text):
    """Liberty files of each corner, as the flow read them."""
    libraries = {corner: [] for corner in CORNERS}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", text, re.M):
        if corner not in libraries:
            raise FlowError(f"the flow read a corner {corner}, not one of {CORNERS}")
        if path not in libraries[corner]:
            libraries[corner].append(path)
    for corner, paths in libraries.items():
        if not paths:
            raise FlowError(f"the flow log names no Liberty file for the {corner} corner")
    return libraries


def design_figures(text):
    """Area and cell count from the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: {error}") from None
    figures = {}
    for name, key in METRICS.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise FlowError(f"final metrics: {key} is {value!r}")
        figures[name] = value
    return figures


def summary(drc, antenna, slacks, figures, gds_bytes):
    """Figure lines; slack_ns is the worst setup or hold slack of any corner."""
    lines = [f"drc_violations = {drc}",
             f"antenna_violations = {antenna}",
             f"violations = {drc + antenna}"]
    for corner, (setup, hold) in slacks.items():
        lines.append(f"setup_slack_{corner}_ns = {setup:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {hold:.4f}")
    lines.append(f"slack_ns = {min(min(pair) for pair in slacks.values()):.4f}")
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    lines.append(f"gds_kb = {gds_bytes / 1024:.0f}")
    return lines


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read(path):
    return need(path).read_text(errors="replace")


def tool_environment(work):
    # The tools get a fresh home and runtime folder under the work folder, so
    # that klayout and Qt write nothing outside it.
    home = work / "home"
    runtime = work / "runtime"
    home.mkdir()
    runtime.mkdir(mode=0o700)
    env = dict(os.environ)
    env.update(HOME=str(home), XDG_RUNTIME_DIR=str(runtime), TMPDIR="/tmp",
               NUM_CORES=str(THREADS))
    return env


def run_flow(work, flow_home, env):
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def corner_timing(corner, libraries, results, work, env):
    env = dict(env)
    env.update(HABOC_LIBERTY=" ".join(libraries), HABOC_ODB=str(results / "6_final.odb"),
               HABOC_SPEF=str(results / "6_final.spef"), HABOC_SDC=str(FLOW / "haboc_seq.sdc"),
               HABOC_PATHS=str(work / f"paths_{corner}.rpt"))
    for key in ("HABOC_ODB", "HABOC_SPEF"):
        need(Path(env[key]))
    log = work / f"timing_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit",
                                 str(FLOW / "corner_slack.tcl")],
                                cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return worst_slacks(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME") or "/nonexistent")
    if not flow_home.is_absolute() or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = args.work.resolve()
    if not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"the work folder {work} is not under build/")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = tool_environment(work)

    run_flow(work, flow_home, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs    = work / "logs" / PLATFORM / DESIGN / "base"

    # Routing and antenna violations
    drc, antenna = route_violations(read(reports / "5_route_drc.rpt"),
                                    read(reports / "drt_antennas.log"),
                                    read(logs / "5_2_route.log"))

    # Slack at each corner
    libraries = corner_libraries(read(logs / "6_report.log"))
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = corner_timing(corner, libraries[corner], results, work, env)

    # Area and cell count
    figures = design_figures(read(logs / "6_report.json"))
    gds = need(results / "6_final.gds")

    for line in summary(drc, antenna, slacks, figures, gds.stat().st_size):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
