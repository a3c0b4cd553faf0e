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


def offsets(run, out):
    values = {"fast": [], "lp": []}
    for log in sorted((run / "spec/offset").glob("typical_sample_*/command.log")):
        text = log.read_text()
        for name in values:
            found = re.search(rf"^residual_{name}_mv = (\S+)$", text, re.M)
            if found:
                values[name].append(float(found[1]))
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    bins = np.arange(-6, 6.25, 0.25)
    axis.hist(values["fast"], bins=bins, alpha=0.6, label=f"fast range, {len(values['fast'])} samples")
    axis.hist(values["lp"], bins=bins, alpha=0.6, label=f"low-power range, {len(values['lp'])} samples")
    for edge in (-2, 2):
        axis.axvline(edge, color="red", linewidth=0.8)
    axis.set_xlabel("residual offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Offset testbench, extracted core, typical, mismatch samples", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "offset_typical.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build/signoff/haboc"))
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    options = parser.parse_args()
    run, out = Path(options.run), Path(options.out)
    channel(run, out)
    offsets(run, out)


if __name__ == "__main__":
    main()
