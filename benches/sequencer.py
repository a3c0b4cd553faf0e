#!/usr/bin/env python3
# ============================================================================
# sequencer.py
# Sequencer testbench and reset test in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ROOT / "rtl" / "haboc_seq.sv"
VERIF = ROOT / "verif"

# Testbenches: top, sources, runs as plusargs, figures read from each run
BENCH = ("haboc_seq_tb", [RTL, VERIF / "haboc_seq_ref.sv", VERIF / "haboc_seq_tb.sv"],
         [f"+seed={seed} +decisions=2000" for seed in (1, 2, 3)], ("failures", "checks"))
RESET = ("haboc_seq_reset_tb", [RTL, VERIF / "haboc_seq_reset_tb.sv"],
         [""], ("unknown_outputs", "reset_checks"))

TIMEOUT_S = 300


class SequencerError(Exception):
    pass


def parse(log, names):
    """Integer figures by name from a testbench log, each printed exactly once."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2]
        if name in values:
            raise SequencerError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", text):
            raise SequencerError(f"unreadable value for {name}: {text!r}")
        values[name] = int(text)

    missing = [name for name in names if name not in values]
    if missing:
        raise SequencerError(f"no value for {', '.join(missing)}")
    return values


def total(runs, names, count):
    """Sums the figures of several runs; a run that made no checks fails."""
    if not runs:
        raise SequencerError("no runs")
    sums = dict.fromkeys(names, 0)
    for values in runs:
        if values[count] <= 0:
            raise SequencerError(f"{count} is {values[count]}: the testbench checked nothing")
        for name in names:
            sums[name] += values[name]
    return sums


def tools():
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise SequencerError("iverilog not found on PATH")
    simulator = Path(compiler).with_name("vvp")
    if not simulator.is_file():
        raise SequencerError(f"no vvp beside {compiler}")
    return compiler, str(simulator)


def execute(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SequencerError(f"{command[0]} ran over {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise SequencerError(f"{' '.join(command)} exited with {result.returncode}; see {folder / log_name}")
    return log


def compile_bench(compiler, top, sources, folder):
    for source in sources:
        if not source.is_file():
            raise SequencerError(f"missing source {source}")

    # The RTL carries no timescale and no delays, so it takes the benches' 1 ps
    # from the command file, and the timescale warnings are left out.
    commands = folder / f"{top}.f"
    commands.write_text("+timescale+1ps/1ps\n")
    image = folder / f"{top}.vvp"
    log = execute([compiler, "-g2012", "-Wall", "-Wno-timescale", "-c", str(commands), "-s", top,
                   "-o", str(image)] + [str(source) for source in sources], folder, f"{top}_compile.log")
    if log.strip():
        raise SequencerError(f"iverilog printed on {top}: {log.strip().splitlines()[0]}")
    return image


def run_bench(bench, compiler, simulator, folder):
    top, sources, runs, names = bench
    image = compile_bench(compiler, top, sources, folder)
    results = []
    for index, plusargs in enumerate(runs):
        log = execute([simulator, "-n", str(image)] + plusargs.split(), folder, f"{top}_{index}.log")
        results.append(parse(log, names))
    return total(results, names, names[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    compiler, simulator = tools()

    figures = run_bench(BENCH, compiler, simulator, folder)
    figures.update(run_bench(RESET, compiler, simulator, folder))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except SequencerError as error:
        sys.exit(f"sequencer: {error}")
