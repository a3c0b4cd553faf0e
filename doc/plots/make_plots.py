#!/usr/bin/env python3
# ============================================================================
# make_plots.py
# Datasheet plots from a sign-off run
# ============================================================================
"""Draw the datasheet's plots from the files that 'signoff run signoff/haboc.toml' leaves.

It needs matplotlib, which the rest of the project does not. The plots name the run
they come from in their titles (the testbench and corner); the core is extracted
from its layout and every other block is schematic.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def channel(run, out):
    table = measure.load_table(run / "spec/channel/typical/channel.txt")
    found = measure.decisions(table, 1.2, measure.CODE_PINS)
    time = np.array([one.strobe for one in found]) * 1e6
    overdrive = np.array([one.overdrive for one in found]) * 1e3
    right = np.array([one.dout == one.expected or abs(one.overdrive) < 1e-3 for one in found])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.axhline(0, color="grey", linewidth=0.5)
    for level, colour, label in ((1, "tab:blue", "dout = 1"), (0, "tab:orange", "dout = 0")):
        chosen = np.array([one.dout == level for one in found])
        axis.scatter(time[chosen], overdrive[chosen], s=12, color=colour, label=label)
    if not right.all():
        axis.scatter(time[~right], overdrive[~right], s=60, facecolors="none", edgecolors="red", label="wrong")
    axis.set_xlabel("strobe time (us)")
    axis.set_ylabel("vin - threshold (mV)")
    axis.set_title("Channel testbench, extracted core, typical", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "channel_typical.png")


def read_offsets(run, corner):
    """Raw and residual offsets of every sample of one corner, in mV, by sample number."""
    found = {}
    for log in (run / "spec/offset").glob(f"{corner}_sample_*/command.log"):
        text = log.read_text()
        values = {}
        for name in ("raw", "residual_fast", "residual_lp"):
            match = re.search(rf"^{name}_mv = (\S+)$", text, re.M)
            if match:
                values[name] = float(match[1])
        found[int(log.parent.name.rsplit("_", 1)[1])] = values
    return [found[key] for key in sorted(found)]


def offsets(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3), dpi=100, sharey=True)
    for axis, corner in zip(axes, ("typical", "slow_cold")):
        samples = read_offsets(run, corner)
        for name, colour, label in (("residual_fast", "tab:blue", "fast range"),
                                    ("residual_lp", "tab:orange", "low-power range")):
            chosen = [one for one in samples if "raw" in one and name in one]
            axis.scatter([one["raw"] for one in chosen], [one[name] for one in chosen], s=10,
                         color=colour, label=f"{label}, {len(chosen)} samples")
        for edge in (-2, 2):
            axis.axhline(edge, color="red", linewidth=0.8)
        axis.set_xlabel("offset before auto-zero (mV)")
        axis.set_title(f"Offset testbench, extracted core, {corner}", fontsize=9)
    axes[0].set_ylabel("residual offset (mV)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "offset.png")


def delay(records, out):
    found = json.loads(Path(records).read_text())["delay"]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for sign, colour, label in ((1, "tab:blue", "vin above the threshold"), (-1, "tab:orange", "vin below")):
        curve = sorted((abs(float(key)), value) for key, value in found["model_ns"].items() if sign * float(key) > 0)
        axis.plot([x for x, _ in curve], [y for _, y in curve], color=colour, label=f"model, {label}")
        points = sorted((abs(float(key)), value) for key, value in found["transistor_ns"].items() if sign * float(key) > 0)
        axis.scatter([x for x, _ in points], [y for _, y in points], color=colour, s=18, marker="o",
                     label=f"transistors, {label}")
    axis.set_xscale("log")
    axis.set_ylim(0, 20)
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("strobe to dout (ns)")
    axis.set_title(f"Model records, typical, fast range, extracted core (turn at {found['turn_mv']:+.2f} mV)", fontsize=9)
    axis.legend(fontsize=6.5)
    figure.tight_layout()
    figure.savefig(out / "delay_typical.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build/signoff/haboc"))
    parser.add_argument("--records", default=str(ROOT / "build/model_records/records.json"))
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    options = parser.parse_args()
    run, out = Path(options.run), Path(options.out)
    channel(run, out)
    offsets(run, out)
    delay(options.records, out)


if __name__ == "__main__":
    main()
