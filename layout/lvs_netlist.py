#!/usr/bin/env python3
# ============================================================================
# lvs_netlist.py
# Schematic netlist for the kit's KLayout LVS
# ============================================================================

# The kit's LVS reader takes MOS and MIM devices as M and C elements, and
# reads an inline "$" comment as more nets, so the cells are rewritten here
# with their includes inlined.

import argparse
import os
import re
import sys

ELEMENT = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C"}


def read_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            lines += read_lines(os.path.join(os.path.dirname(path), match.group(1)), seen)
            continue
        lines.append(line)
    return lines


def convert(lines):
    out = []
    for line in lines:
        line = re.sub(r"\s\$\s.*$", "", line).rstrip()
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            models = [f for f in fields[1:] if "=" not in f]
            if models and models[-1].lower() in ELEMENT:
                line = ELEMENT[models[-1].lower()] + line
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("out")
    args = parser.parse_args()
    if not os.path.isfile(args.schematic):
        sys.exit(f"lvs_netlist: no file {args.schematic}")
    lines = convert(read_lines(args.schematic))
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"lvs_netlist: no .subckt in {args.schematic}")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
