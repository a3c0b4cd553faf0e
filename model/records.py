#!/usr/bin/env python3
# ============================================================================
# records.py
# Long offset, delay and noise records on the model
# ============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import haboc_model as model  # noqa: E402
import measure  # noqa: E402
import model as bench  # noqa: E402

CONFIG = "signoff/haboc.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
MISMATCH_CORNERS = ("typical", "slow_cold")
SAMPLES = 8
DRAWS = 1000
SEED = 20261226
CURVE_MV = np.logspace(math.log10(0.1), math.log10(250), 31)
TRANSISTOR_MV = (0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 250.0)


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(bench_name, corner, out, samples=None, reuse=False):
    """One signoff sim of a bench; the run's folder, whatever its rows decide. With
    reuse, a run whose folder is there already is read again instead."""
    if reuse and (out / "spec" / bench_name).is_dir():
        print(f"reusing {out}", flush=True)
        return out / "spec" / bench_name
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner, "-j", "2" if samples else "1",
               "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.out").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise RecordError(f"signoff sim {bench_name} at {corner} ended with {result.returncode}")
    return out / "spec" / bench_name


def figures(log):
    """name = number lines of a run's command log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{log}: {match[1]} is not a number ({match[2]})") from None
    return found


def sample_folders(folder, corner):
    return sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))


# ----------------------------------------------------------------------------
# Residual offset over the fitted parameter spread
# ----------------------------------------------------------------------------

# Mismatch moves these parameters by their own size, and the transconductances and
# gains by a few percent, which stay at the nominal run's values. So do the times of the
# late-decision term, whose spread the draws therefore leave out.
DRAWN = ("ef_eq_opening", "cross_charge", "ef_changeover", "tap_error", "ab_common_step", "common_conversion")


def spread(nominal, samples, draws, seed):
    """Residual offsets of draws from the normal spread that the samples' errors fit."""
    table = np.array([[one[name] for name in DRAWN] for one in samples])
    mean, scale = table.mean(axis=0), table.std(axis=0, ddof=1)
    if not np.all(scale > 0):
        raise RecordError("a drawn parameter has no spread over the samples")
    # drawn in units of each parameter's own sigma, since the charge is some 1e13 times
    # smaller than the voltages and the covariance would be ill-conditioned
    rng = np.random.default_rng(seed)
    drawn = mean + scale * rng.multivariate_normal(np.zeros(len(DRAWN)), np.corrcoef(table, rowvar=False), size=draws)
    offsets = []
    for values in drawn:
        parameters = dict(nominal)
        parameters.update(zip(DRAWN, values))
        offsets.append(model.residual_offset(parameters))
    return np.array(offsets)


def statistics(values):
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean_mv": mean * 1e3, "sigma_mv": sigma * 1e3, "figure_mv": (abs(mean) + 3 * sigma) * 1e3,
            "count": len(values)}


def offset_records(out, nominal, reuse):
    found = {}
    for corner in MISMATCH_CORNERS:
        model_runs = simulate("model", corner, out / f"model_{corner}_samples", SAMPLES, reuse)
        offset_runs = simulate("offset", corner, out / f"offset_{corner}_samples", SAMPLES, reuse)
        samples, rows = [], []
        for folder in sample_folders(model_runs, corner):
            index = int(folder.name.rsplit("_", 1)[1])
            row = {"sample": index}
            try:
                parameters = model.load(folder / bench.PARAMETER_FILE)
            except model.ModelError as error:
                row["model_error"] = str(error)
                rows.append(row)
                continue
            samples.append(parameters)
            row["model_mv"] = model.residual_offset(parameters) * 1e3
            row["terms_mv"] = {name: term(parameters) * 1e3 for name, term in model.OFFSET_TERMS.items()}
            row["turn_mv"] = parameters["regeneration_turn"] * 1e3
            transistor = offset_runs / f"{corner}_sample_{index}" / "command.log"
            if transistor.is_file():
                row["transistor_mv"] = figures(transistor).get("residual_fast_mv")
            rows.append(row)
        if len(samples) < len(DRAWN) + 1:
            raise RecordError(f"{corner}: only {len(samples)} samples gave parameters")
        drawn = spread(model.load(Path(nominal[corner]["folder"]) / bench.PARAMETER_FILE), samples, DRAWS, SEED)
        transistor = [row["transistor_mv"] * 1e-3 for row in rows if row.get("transistor_mv") is not None]
        found[corner] = {"samples": rows, "model_samples": statistics([model.residual_offset(one) for one in samples]),
                         "model_draws": statistics(drawn),
                         "turn_samples": statistics([one["regeneration_turn"] for one in samples]),
                         "transistor_samples": statistics(transistor) if len(transistor) > 2 else None}
    return found


# ----------------------------------------------------------------------------
# Delay against overdrive, and noise
# ----------------------------------------------------------------------------

def transistor_delays(folder, vdd):
    """Decision times of the core deck at a few overdrives, both signs, from a nominal run's files."""
    os.environ["SPICE_USERINIT_DIR"] = str(folder.parent.parent.parent / "spice")
    header, netlist = folder / "header.spice", folder / "cells.spice"
    found = {}
    for sign, latch in ((+1, 0.0), (-1, vdd)):
        deck = folder / f"records_delay_{'up' if sign > 0 else 'down'}.sp"
        deck.write_text(bench.TRAN_DECK.format(header=header, netlist=netlist, slot=f"{bench.FAST_SLOT:.6g}",
                                               latch=f"{latch:.6g}", latchb=f"{vdd - latch:.6g}"))
        spice = measure.Ngspice(deck, deck.with_suffix(".log"))
        stops = [("dout", ">", 0.8 * vdd)] if sign > 0 else [("dout", "<", 0.2 * vdd)]
        end = (bench.DEADLINE_SLOTS + 2) * bench.FAST_SLOT
        try:
            bench.prepare(spice)
            for overdrive in TRANSISTOR_MV:
                name = f"records_delay_{sign * overdrive:+g}mv"
                try:
                    table = bench.transient(spice, folder, name, sign * overdrive * 1e-3, bench.FAST_SLOT, end,
                                            stops, bench.STROBE_SLOTS * bench.FAST_SLOT)
                    found[sign * overdrive] = bench.decision_time(table, vdd, bench.FAST_SLOT, sign) * 1e9
                except (measure.MeasureError, bench.BenchError) as error:
                    found[sign * overdrive] = f"no decision: {error}"
        finally:
            spice.close()
    return found


def reread_delays(folder, vdd):
    found = {}
    for sign in (+1, -1):
        for overdrive in TRANSISTOR_MV:
            path = folder / f"records_delay_{sign * overdrive:+g}mv.txt"
            try:
                found[sign * overdrive] = bench.decision_time(measure.load_table(path), vdd, bench.FAST_SLOT,
                                                              sign) * 1e9
            except (measure.MeasureError, bench.BenchError) as error:
                found[sign * overdrive] = f"no decision: {error}"
    return found


def delay_records(folder, vdd, reuse):
    parameters = model.load(folder / bench.PARAMETER_FILE)
    curve = {}
    for sign in (+1, -1):
        for overdrive in CURVE_MV:
            try:
                curve[float(sign * overdrive)] = model.delay(parameters, sign * overdrive * 1e-3) * 1e9
            except model.ModelError as error:
                curve[float(sign * overdrive)] = f"no figure: {error}"
    transistor = transistor_delays(folder, vdd) if not reuse else reread_delays(folder, vdd)
    return {"model_ns": curve, "transistor_ns": transistor,
            "turn_mv": parameters["regeneration_turn"] * 1e3}


def nominal_records(out, reuse):
    found = {}
    for corner in CORNERS:
        folder = simulate("model", corner, out / f"model_{corner}", reuse=reuse) / corner
        found[corner] = {"figures": figures(folder / "command.log"), "folder": str(folder)}
    return found


def main():
    parser = argparse.ArgumentParser(description="Offset, delay and noise records on the HABOC model.")
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder again")
    options = parser.parse_args()
    out = (ROOT / options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    records = {"nominal": nominal_records(out, options.reuse)}
    typical = Path(records["nominal"]["typical"]["folder"])
    vdd = float(re.search(r"\.param vdd=(\S+)", (typical / "header.spice").read_text())[1])
    records["delay"] = delay_records(typical, vdd, options.reuse)
    records["offset"] = offset_records(out, records["nominal"], options.reuse)
    (out / "records.json").write_text(json.dumps(records, indent=2) + "\n")

    for corner, values in records["nominal"].items():
        shown = {name: values["figures"].get(name) for name in
                 ("delay_error_pct", "noise_fast_uv", "noise_lp_uv", "offset_model_mv", "offset_turn_mv")}
        print(f"{corner}: {shown}")
    print("delay, transistor:", records["delay"]["transistor_ns"])
    for corner, values in records["offset"].items():
        print(f"offset {corner}: model over samples {values['model_samples']}, "
              f"model over {DRAWS} draws {values['model_draws']}, regeneration turn {values['turn_samples']}, "
              f"offset testbench {values['transistor_samples']}")
    print(f"records in {out / 'records.json'}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, model.ModelError, bench.BenchError, measure.MeasureError) as error:
        sys.exit(f"records: {error}")
