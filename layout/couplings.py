#!/usr/bin/env python3
# ============================================================================
# couplings.py
# Switching-line couplings to the floating nodes of an extraction
# ============================================================================

import argparse
import re
import sys

FLOATING = ["e", "f", "p", "q"]
SWITCHING = ["x", "xb", "eqs", "eqsb", "azs", "azsb", "s1", "s1b", "s2", "s2b"]

# Gate to drain and source inside the switch units themselves (kit PCell,
# gate strap and terminal bars). They belong to the devices, so the wiring
# figure leaves them out. The figures come from a Magic extraction (signoff
# extract) of one unit each of S5N, S5P, S7, S9, EQN and EQP alone, drawn by
# Unit of layout/haboc_core.py with every terminal labelled on its own, at
# S5 4 um, S7 1 um, S9 2 um and EQ 2 x 4 um. They hold for these sizes and
# this unit drawing only, and must be measured again on any change to either.
#   node  line      fF      units
OWN_FF = {
    ("e", "eqs"):  0.214,   # EQN, drain of one unit and source of the other
    ("f", "eqs"):  0.214,
    ("e", "eqsb"): 0.105,   # EQP, as EQN
    ("f", "eqsb"): 0.105,
    ("e", "azs"):  0.120,   # S5N drain
    ("f", "azs"):  0.120,
    ("e", "azsb"): 0.068,   # S5P drain
    ("f", "azsb"): 0.068,
    ("p", "azs"):  0.059,   # S7 drain
    ("q", "azs"):  0.059,
    ("p", "x"):    0.058,   # S9 drain
    ("q", "x"):    0.058,
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value_of(text):
    text = text.lower()
    if text.startswith("c="):
        text = text[2:]
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"capacitor value '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines_of(path):
    """Netlist lines with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    joined = []
    for line in raw:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.split("$")[0].split(";")[0].strip() for line in joined]


def capacitors(path, cell):
    """(node, node, farad) of every C element inside the subcircuit `cell`."""
    found, inside, caps = False, False, []
    for line in lines_of(path):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            found |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor line '{line}' has no value")
            caps.append((words[1], words[2], value_of(words[3])))
    if not found:
        raise NetlistError(f"no subcircuit {cell} in {path}")
    return caps


def couplings(caps):
    """Total capacitance, in fF, between each floating node and each switching line."""
    table = {(node, line): 0.0 for node in FLOATING for line in SWITCHING}
    touched = set()
    for a, b, farad in caps:
        for node, other in ((a, b), (b, a)):
            if node in FLOATING:
                touched.add(node)
                if other in SWITCHING:
                    table[(node, other)] += farad * 1e15
    missing = [node for node in FLOATING if node not in touched]
    if missing:
        raise NetlistError(f"no capacitor on floating node {', '.join(missing)}")
    return table


def print_table(title, table):
    print(title)
    print("node  " + "".join(f"{line:>8}" for line in SWITCHING))
    for node in FLOATING:
        print(f"{node:<6}" + "".join(f"{table[(node, line)]:8.3f}" for line in SWITCHING))
    print()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="haboc_core")
    parser.add_argument("--less-own", action="store_true",
                        help="leave out the switches' own gate coupling (OWN_FF)")
    args = parser.parse_args()
    try:
        table = couplings(capacitors(args.netlist, args.cell))
    except NetlistError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    print_table("total, fF", table)
    if args.less_own:
        print(f"coupling_total_max_ff = {max(table.values()):.4f}")
        table = {key: value - OWN_FF.get(key, 0.0) for key, value in table.items()}
        print_table("wiring, switches' own coupling left out, fF", table)
    for node in FLOATING:
        worst = max(SWITCHING, key=lambda line: table[(node, line)])
        print(f"{node}: largest from {worst}")
        print(f"coupling_max_{node}_ff = {table[(node, worst)]:.4f}")
    print(f"coupling_max_ff = {max(table.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
