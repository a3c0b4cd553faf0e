#!/usr/bin/env python3
# ============================================================================
# haboc_core.py
# Layout of haboc_core from the kit's PCells
# ============================================================================

import argparse
import json
import math
import os
import subprocess
import sys

try:
    import gdstk
except ImportError:  # the PCell pass runs under the kit's KLayout Python
    gdstk = None

# ----------------------------------------------------------------------------
# Device table, from cells/haboc_*.spice
# ----------------------------------------------------------------------------

# W and ng are totals as in the schematic. A device of several units is split
# evenly, or by the finger counts given as units, and every unit keeps the
# finger width W/ng. The drain takes the bar at the lower end of the fingers in
# the N rows.
#   name    kind    w      l     ng units  drain   gate    source
DEVICES = [
    ("S1N",  "nmos",  1.0, 0.13,  1, 1, "tap",   "s1",    "g1"),
    ("S1P",  "pmos",  2.0, 0.13,  1, 1, "tap",   "s1b",   "g1"),
    ("S2N",  "nmos",  1.0, 0.13,  1, 1, "vin",   "s2",    "g1"),
    ("S2P",  "pmos",  2.0, 0.13,  1, 1, "vin",   "s2b",   "g1"),
    ("D1N",  "nmos",  0.5, 0.13,  1, 1, "tap",   "s1b",   "tap"),
    ("D1P",  "pmos",  1.0, 0.13,  1, 1, "tap",   "s1",    "tap"),
    ("M1",   "nmos",  8.0, 0.50,  2, 2, "a",     "g1",    "t1"),
    ("M2",   "nmos",  8.0, 0.50,  2, 2, "b",     "tap",   "t1"),
    ("M5",   "pmos", 10.0, 0.25,  2, 2, "a",     "a",     "vdda"),
    ("M6",   "pmos", 10.0, 0.25,  2, 2, "b",     "b",     "vdda"),
    ("M5X",  "pmos",  7.0, 0.25,  2, 2, "a",     "b",     "vdda"),
    ("M6X",  "pmos",  7.0, 0.25,  2, 2, "b",     "a",     "vdda"),
    ("MT1",  "nmos", 24.0, 1.00,  6, 2, "t1",    "nbias", "vss"),
    ("M3",   "nmos", 24.0, 0.35,  4, 4, "a",     "e",     "t2"),
    ("M4",   "nmos", 24.0, 0.35,  4, 4, "b",     "f",     "t2"),
    ("M7",   "pmos",  4.0, 0.25,  1, 1, "a",     "e",     "vdda"),
    ("M8",   "pmos",  4.0, 0.25,  1, 1, "b",     "f",     "vdda"),
    ("MT2",  "nmos", 28.0, 1.00,  7, (4, 3), "t2",    "nbias", "vss"),
    ("M9A",  "nmos", 24.0, 0.50,  4, 4, "vdda",  "a",     "a1"),
    ("M9B",  "nmos", 24.0, 0.50,  4, 4, "vdda",  "b",     "b1"),
    ("MSA",  "nmos", 16.0, 1.00,  4, 1, "a1",    "nbias", "vss"),
    ("MSB",  "nmos", 16.0, 1.00,  4, 1, "b1",    "nbias", "vss"),
    ("S5N",  "nmos",  4.0, 0.50,  1, 1, "e",     "azs",   "sa"),
    ("S5P",  "pmos",  4.0, 0.13,  1, 1, "e",     "azsb",  "sa"),
    ("S6N",  "nmos",  4.0, 0.50,  1, 1, "f",     "azs",   "sb"),
    ("S6P",  "pmos",  4.0, 0.13,  1, 1, "f",     "azsb",  "sb"),
    ("S7",   "nmos",  1.0, 0.13,  1, 1, "p",     "azs",   "a1"),
    ("S8",   "nmos",  1.0, 0.13,  1, 1, "q",     "azs",   "b1"),
    ("S9",   "nmos",  2.0, 0.13,  1, 1, "p",     "x",     "b1"),
    ("S10",  "nmos",  2.0, 0.13,  1, 1, "q",     "x",     "a1"),
    ("EQN",  "nmos",  8.0, 0.50,  2, 2, "e",     "eqs",   "f"),
    ("EQP",  "pmos", 12.0, 0.13,  2, 2, "e",     "eqsb",  "f"),
]

# MIM capacitors: the top plate comes first, as in the schematic.
#   name    w      l      top    bottom
CAPACITORS = [
    ("CT",   31.6,  31.6,  "tap", "vss"),
    ("C1A",   9.15,  9.15, "e",   "p"),
    ("C1B",   9.15,  9.15, "e",   "p"),
    ("C2A",   9.15,  9.15, "f",   "q"),
    ("C2B",   9.15,  9.15, "f",   "q"),
    ("CP",   10.0,  10.0,  "p",   "vss"),
    ("CQ",   10.0,  10.0,  "q",   "vss"),
]

PORTS = ("vin tap a b sa sb a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb "
         "eqs eqsb vdda vss").split()
INTERNAL = ["g1", "t1", "t2"]

# The two halves of the core are mirror images about x = 0 with these nets
# exchanged; every other net maps to itself.
PAIRS = [("a", "b"), ("sa", "sb"), ("a1", "b1"), ("e", "f"), ("p", "q"), ("g1", "tap")]
MIRROR = {**dict(PAIRS), **{b: a for a, b in PAIRS}}

# E F and P Q float from the opening of EQ and S9 S10 until the strobe, so no
# line that moves in that window may run beside them. Their drops leave each
# row on the side away from the switch gates, so the N1 and capacitor channels
# carry the storage nets and the N2 and P channels the switching lines.
# The inputs sit at the far side of a channel, away from the gates, because a
# gate edge on the tap or G1 is an offset of its own.
QUIET     = ["e", "f", "p", "q"]
SWITCHING = ["s1", "s1b", "s2", "s2b", "azs", "azsb", "x", "xb", "eqs", "eqsb"]
INPUTS    = ["vin", "g1", "tap"]
SHIELD    = {"n1": "vss", "n2": "vss", "p": "vdda", "c": "vss"}

# Partners move in opposite directions while the latch regenerates and in
# slot 11, so a capacitance between them weighs twice. The storage tracks are
# ordered so that E lies next to P and F next to Q, and the two slots of a pair
# stand apart by the tracks below, keyed by the pair's first net or by channel
# and net. None leaves a track empty and SHIELD_TRACK lays the channel's
# shield supply there.
QUIET_ORDER  = ["f", "e", "p", "q"]
SHIELD_TRACK = "shield"
SPACERS = {
    "a":        [None, SHIELD_TRACK, None],
    "a1":       [None, SHIELD_TRACK, None],
    "f":        [None, None],
    "p":        [None, None],
    ("p", "a"): [None, None, None],
    ("c", "f"): [None, None, None, None],
    ("c", "p"): [None, None, None, None],
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Rows from the bottom up, each as (left, right) units from the outer edge to
# the axis; a tuple is an array with dummy gates at both ends, and the right
# side is drawn as the mirror image of the left.
ROW_N1 = [
    ("MSA.0", "MSB.0"),
    ("MT1.0", "MT1.1"),
    ("MT2.0", "MT2.1"),
    (("M3.0", "M4.0", "M4.1", "M3.1"), ("M4.2", "M3.2", "M3.3", "M4.3")),
    (("M2.1",), ("M1.1",)),
]
ROW_N2 = [
    ("S2N.0", None),
    ("S1N.0", "D1N.0"),
    ("S7.0", "S8.0"),
    ("S9.0", "S10.0"),
    ("S5N.0", "S6N.0"),
    (("M9A.0", "M9B.0", "M9B.1", "M9A.1"), ("M9B.2", "M9A.2", "M9A.3", "M9B.3")),
    ("EQN.0", "EQN.1"),
    (("M1.0",), ("M2.0",)),
]

# The differential conductance of the loads is gm5 - gm5x, a small difference,
# so the diode and cross-coupled units stand as one array. With one unit a side,
# no order puts a centroid on the axis. This one puts M5 and M5X half a pitch
# off it on the same side, so a gradient moves gm5 and gm5x together.
ROW_P = [
    ("S2P.0", None),
    ("S1P.0", "D1P.0"),
    ("S5P.0", "S6P.0"),
    (("M7.0",), ("M8.0",)),
    (("M6X.0", "M5X.0", "M6.0", "M5.0"), ("M5X.1", "M6X.1", "M5.1", "M6.1")),
    ("EQP.0", "EQP.1"),
]

# Storage units as A B / B A about the axis, the plate holds of P and Q beside
# them and the tap hold capacitor left of it all.
CAPS_TOP = ("C1A.0", "C2A.0")
CAPS_BOTTOM = ("C2B.0", "C1B.0")
CAPS_PLATE = ("CP.0", "CQ.0")
CAP_HOLD = "CT.0"

# ----------------------------------------------------------------------------
# Layers and drawing rules (um)
# ----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT_METAL2 = (10, 25)

VIA_SIZE      = 0.19
PAD           = 0.38
WIRE          = 0.20
TRACK_PITCH   = 0.60
JUMPER_PITCH  = 0.80
UNIT_GAP      = 1.20
ARRAY_GAP     = 1.80
DUMMY_SPACE   = 0.30
RING_WIDTH    = 0.60
RING_SPACE    = 0.90
CHANNEL_SPACE = 1.00
AXIS_GAP      = 4.00
CROSS_STEP    = 1.20
SHIELD_WIDTH  = 1.35
CAP_GAP       = 5.00
CAP_AXIS_GAP  = 8.00
CAP_TAB_M5    = 4.00
CAP_TAB_TM1   = 7.00
CAP_PLATE_GAP = 3.00
CAP_STRIP_GAP = 3.00
CAP_HOLD_GAP  = 4.00
CAP_HOLD_TAB  = 6.10

# Units whose drain and gate, or drain and source, are partners: the drain bar
# runs on past the gate drop by this much and drops at its end, away from the
# other terminal's drop. The loads all take it, to keep the array's pitch.
DRAIN_REACH = {"EQN": 1.00, "EQP": 1.00, "M5": 1.50, "M6": 1.50, "M5X": 1.50, "M6X": 1.50}


# ----------------------------------------------------------------------------
# PCell generation (runs under the kit's KLayout Python)
# ----------------------------------------------------------------------------

def generate_pcells(out_path, requests):
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = kdb.Layout()
    layout.dbu = 0.001
    keep = []
    for cell_name, pcell, params in requests:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"haboc_core: PCell {pcell} {params} not made")
        cell = layout.create_cell(cell_name)
        cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
        cell.flatten(True)
        keep.append(cell.cell_index())
    options = kdb.SaveLayoutOptions()
    options.clear_cells()
    for index in keep:
        options.add_this_cell(index)
    layout.write(out_path, options)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def fmt(value):
    return f"{round(value, 3):g}u"


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, low, high):
    """Vias from metal `low` up to metal `high` at one point, with pads."""
    for level in range(low, high):
        square(cell, VIA[level], x, y, VIA_SIZE)
    for level in range(low + 1, high):
        square(cell, METAL[level], x, y, PAD)


def bbox_of(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons
             if (p.layer, p.datatype) == layer]
    return sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3))
                   for a, b in boxes})


# ----------------------------------------------------------------------------
# Units: a PCell with its gate strap and source and drain bars
# ----------------------------------------------------------------------------

class Unit:
    def __init__(self, name, kind, w, l, ng, drain, gate, source):
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.nets = {"d": drain, "g": gate, "s": source}

    def pcell_request(self):
        return [self.name, self.kind, {"w": fmt(self.w), "l": fmt(self.l), "ng": str(self.ng)}]

    def build(self, library, pcell):
        finger = self.w / self.ng
        self.finger = finger
        cell = gdstk.Cell("u_" + self.name)
        cell.add(gdstk.Reference(pcell))

        stripes = [b for b in bbox_of(pcell, METAL[1])]
        stripe_x = sorted({round((b[0] + b[2]) / 2, 3) for b in stripes})
        gates = bbox_of(pcell, GATPOLY)
        gate_x = sorted({round((b[0] + b[2]) / 2, 3) for b in gates})
        active = bbox_of(pcell, ACTIV)
        self.width = max(b[2] for b in active)

        # gate strap above the channel
        contact_y = finger + 0.33
        poly_x0 = min(min(b[0] for b in gates), gate_x[0] - 0.15)
        poly_x1 = max(max(b[2] for b in gates), gate_x[-1] + 0.15)
        rect(cell, GATPOLY, poly_x0, finger + 0.12, poly_x1, finger + 0.48)
        for x in gate_x:
            square(cell, CONT, x, contact_y, 0.16)
        gate_drop = self.width + 0.5
        rect(cell, METAL[1], gate_x[0] - 0.13, finger + 0.18, gate_drop + 0.145, finger + 0.48)
        square(cell, VIA[1], gate_drop, contact_y, VIA_SIZE)
        square(cell, METAL[2], gate_drop, contact_y, PAD)
        self.drops = {"g": (gate_drop, contact_y)}

        # source bar on the even stripes, drain bar on the odd ones
        if self.nets["s"] == self.nets["d"]:
            bars = {"s": (finger / 2, stripe_x)}
        else:
            if finger < 0.9:
                raise SystemExit(f"haboc_core: {self.name} finger {finger} um too short for two bars")
            bars = {"s": (finger - 0.25, stripe_x[0::2]), "d": (0.25, stripe_x[1::2])}
        reach = DRAIN_REACH.get(self.name.rsplit("_", 1)[0], 0.0)
        for terminal, (y, xs) in bars.items():
            for x in xs:
                rect(cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                square(cell, VIA[1], x, y, VIA_SIZE)
            end = max(xs[-1] + 0.145, xs[0] + 0.62)
            drop = xs[0]
            if terminal == "d" and reach:
                end = gate_drop + reach
                drop = end - 0.145
            rect(cell, METAL[2], xs[0] - 0.145, y - WIRE / 2, end, y + WIRE / 2)
            self.drops[terminal] = (drop, y)

        self.top = finger + 0.48
        self.bottom = -0.18
        self.right = max(gate_drop, self.drops.get("d", (0.0, 0.0))[0]) + PAD / 2
        library.add(cell)
        self.cell = cell
        return cell


class CapUnit:
    def __init__(self, name, w, l, top, bottom):
        self.name, self.w, self.l = name, w, l
        self.nets = {"top": top, "bottom": bottom}

    def pcell_request(self):
        return [self.name, "cmim", {"w": fmt(self.w), "l": fmt(self.l)}]


def split_devices():
    units = {}
    for name, kind, w, l, ng, count, drain, gate, source in DEVICES:
        fingers = count if isinstance(count, tuple) else (ng // count,) * count
        if sum(fingers) != ng:
            raise SystemExit(f"haboc_core: {name} ng={ng} does not split into {count} units")
        for k, part in enumerate(fingers):
            units[f"{name}.{k}"] = Unit(f"{name}_{k}", kind, w * part / ng, l, part,
                                        drain, gate, source)
    for name, w, l, top, bottom in CAPACITORS:
        units[f"{name}.0"] = CapUnit(f"{name}_0", w, l, top, bottom)
    return units


def mirror_net(net):
    return MIRROR.get(net, net)


def slot_of(net, x):
    """Track slot of a net at x: slots are named after the net they carry left of the axis."""
    return net if x < 0 else mirror_net(net)


def pair_nets(left, right):
    """Gives a split device's right unit the drain and source of the mirrored left unit."""
    expected = {t: mirror_net(n) for t, n in left.nets.items()}
    exchanged = dict(right.nets, d=right.nets["s"], s=right.nets["d"])
    if right.nets != expected and exchanged == expected:
        right.nets = exchanged


def row_slots(units, row):
    slots = set()
    for left, right in row:
        for keys, x in ((left, -1), (right, 1)):
            for key in keys if isinstance(keys, tuple) else (keys,):
                if key:
                    slots |= {slot_of(units[key].nets[t], x) for t in units[key].drops}
    return slots


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

class Core:
    def __init__(self, library, units, pcells):
        self.units = units
        self.top = gdstk.Cell("haboc_core")
        library.add(self.top)
        for key, unit in units.items():
            if isinstance(unit, Unit):
                unit.build(library, pcells[unit.name])
            else:
                unit.cell = pcells[unit.name]
        self.drops = {}
        self.stacks = {}
        self.channels = {}
        self.spans = {}
        self.placed = []

    # device rows

    def place_row(self, row, channel, mirror, y_base, quiet=None):
        """Places a MOS row about x = 0 above y_base; mirrored rows face their gates down.

        Drops of the storage nets go to the channel `quiet` when one is given.
        """
        slots, dummies = [], []
        x = 0.0
        for left, right in row:
            array = isinstance(left, tuple)
            lefts = left if array else (left,)
            rights = right if array else (right,)
            if array:
                x += ARRAY_GAP - UNIT_GAP
                first = self.units[lefts[0]]
                dummies.append((x - DUMMY_SPACE - first.l, first))
            for key_left, key_right in zip(lefts, rights):
                pair = [self.units[k] if k else None for k in (key_left, key_right)]
                slots.append((x, *pair))
                x += max(u.right for u in pair if u) + UNIT_GAP
            if array:
                last_x, last, _ = slots[-1]
                dummies.append((last_x + last.width + DUMMY_SPACE, last))
                x += ARRAY_GAP - UNIT_GAP
        shift = -AXIS_GAP / 2 - (x - UNIT_GAP)

        drops = self.drops.setdefault(channel, [])
        span = 0.0
        for x, left, right in slots:
            x += shift
            if left and right:
                pair_nets(left, right)
            for unit, side in ((left, 1), (right, -1)):
                if unit is None:
                    continue
                origin_x = side * x
                origin_y = y_base + unit.top if mirror else y_base - unit.bottom
                unit.origin = (origin_x, origin_y)
                if side > 0:
                    ref = gdstk.Reference(unit.cell, (origin_x, origin_y), x_reflection=mirror)
                else:
                    ref = gdstk.Reference(unit.cell, (origin_x, origin_y), rotation=math.pi,
                                          x_reflection=not mirror)
                self.top.add(ref)
                for terminal, (dx, dy) in unit.drops.items():
                    gy = origin_y - dy if mirror else origin_y + dy
                    net = unit.nets[terminal]
                    target = self.drops.setdefault(quiet, []) if quiet and net in QUIET else drops
                    target.append((origin_x + side * dx, gy, net))
                span = max(span, unit.top - unit.bottom)
                reach = sorted((origin_x, origin_x + side * unit.right))
                self.placed.append((channel, reach[0], reach[1], set(unit.nets.values())))
        for x, unit in dummies:
            x += shift
            for x0 in (x, -x - unit.l):
                self.dummy_gate(unit, x0, y_base, mirror)
        return -(slots[0][0] + shift), y_base, y_base + span

    def dummy_gate(self, unit, x0, y_base, mirror):
        x1 = x0 + unit.l
        if mirror:
            origin_y = y_base + unit.top
            rect(self.top, GATPOLY, x0, origin_y - unit.finger - 0.18, x1, origin_y + 0.18)
        else:
            rect(self.top, GATPOLY, x0, y_base, x1, y_base + unit.finger + 0.36)

    # guard rings

    def ring(self, half, y0, y1, kind, tie_y, channel):
        """Tie ring about the axis, on the centre line -half..half, y0..y1, tied at both ends of tie_y."""
        x0, x1 = -half, half
        width = RING_WIDTH / 2
        sides = [(x0 - width, y0 - width, x1 + width, y0 + width), (x0 - width, y1 - width, x1 + width, y1 + width),
                 (x0 - width, y0 - width, x0 + width, y1 + width), (x1 - width, y0 - width, x1 + width, y1 + width)]
        for sx0, sy0, sx1, sy1 in sides:
            rect(self.top, ACTIV, sx0, sy0, sx1, sy1)
            rect(self.top, METAL[1], sx0 + 0.1, sy0 + 0.1, sx1 - 0.1, sy1 - 0.1)
            if kind == "p":
                rect(self.top, PSD, sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03)
        pitch = 0.5
        for (ax, ay), (bx, by) in [((x0, y0), (x1, y0)), ((x0, y1), (x1, y1)),
                                   ((x0, y0 + pitch), (x0, y1 - pitch)),
                                   ((x1, y0 + pitch), (x1, y1 - pitch))]:
            count = int(round(max(abs(bx - ax), abs(by - ay)) / pitch))
            for k in range(count + 1):
                t = k / count if count else 0
                square(self.top, CONT, snap(ax + (bx - ax) * t, 0.005), snap(ay + (by - ay) * t, 0.005), 0.16)
        if kind == "n":
            margin = width + 0.6
            rect(self.top, NWELL, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        net = "vss" if kind == "p" else "vdda"
        for x in (x0 + 0.6, x1 - 0.6):
            square(self.top, VIA[1], x, tie_y, VIA_SIZE)
            square(self.top, METAL[2], x, tie_y, PAD)
            self.drops[channel].append((x, tie_y, net))

    # channels of horizontal Metal2 tracks

    def channel(self, name, nets, y0, row_above=False):
        """One track a slot; a slot carries its net left of the axis and the mirror net right of it.

        A pair takes two adjacent slots only where one of its nets lies on the
        far side of the axis from its jumper.
        """
        nets = set(nets) | {SHIELD[name]}
        nets |= {left for left, right in PAIRS if right in nets}

        # The lower slot of a pair takes the Metal3 leg of the crossover, so the
        # pair's order alternates from channel to channel to share that leg out.
        flip = len(self.channels) % 2 == 1
        order = []
        supplies = [SHIELD[name], "vdda" if SHIELD[name] == "vss" else "vss"]
        rest = [n for n in PORTS + INTERNAL if n not in QUIET + SWITCHING + INPUTS + supplies]
        # The driven nodes come next to the shield supply, one empty track
        # away, so that their drops stay short and do not run beside each
        # other across the switching tracks. In the capacitor channel vss
        # lies next to the plates and away from the storage tracks.
        groups = [QUIET_ORDER, supplies[:1], [None], rest, SWITCHING, supplies[1:], INPUTS]
        if name == "c":
            groups[:2] = groups[1::-1]
        for group in groups:
            placed = []
            for net in group:
                if net is None:
                    placed.append(None)
                elif net in nets and net not in order + placed:
                    if MIRROR.get(net) in nets:
                        kinds = SPACERS.get((name, net), SPACERS.get(net, [None]))
                        spacers = [f"{SHIELD[name]}.{len(order) + len(placed) + k}"
                                   if kind == SHIELD_TRACK else None for k, kind in enumerate(kinds)]
                        placed += [net, *spacers, MIRROR[net]]
                    else:
                        placed.append(net)
            order += placed[::-1] if flip else placed
        if row_above:
            order.reverse()
        self.channels[name] = {net: y0 + k * TRACK_PITCH for k, net in enumerate(order) if net}
        return y0 + (len(order) - 1) * TRACK_PITCH

    def track_y(self, channel, net, x):
        return self.channels[channel][slot_of(net, x)]

    def draw_drops(self, channel):
        landed = []
        for x, y, net in self.drops.get(channel, []):
            track = self.track_y(channel, net, x)
            square(self.top, VIA[2], x, y, VIA_SIZE)
            # Two drops of one net that land within a via of each other share
            # the first one's via, because overlapping vias break the size rule.
            near = [dx for dx, dy in landed if dy == track and abs(dx - x) < 0.5]
            if near:
                rect(self.top, METAL[3], min(x, near[0]) - WIRE / 2, track - 0.145,
                     max(x, near[0]) + WIRE / 2, track + 0.145)
            else:
                square(self.top, VIA[2], x, track, VIA_SIZE)
                landed.append((x, track))
            low, high = sorted((y, track))
            rect(self.top, METAL[3], x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)

    def draw_tracks(self, jumpers):
        for channel, slots in self.channels.items():
            reach = {net: 0.0 for net in slots}
            inner = {net: math.inf for net in slots}
            points = self.drops.get(channel, []) + self.stacks.get(channel, [])
            for x, _, net in points:
                slot = slot_of(net, x)
                reach[slot] = max(reach[slot], abs(x))
                inner[slot] = min(inner[slot], abs(x))
            for net, x in jumpers.items():
                if net in slots:
                    reach[net] = max(reach[net], x)
                    inner[net] = min(inner[net], x)
            # shield tracks between partners run out to their supply's jumpers
            for net in slots:
                if "." in net:
                    reach[net] = jumpers[net.split(".")[0]]

            # A pair in one slot needs no crossover, so its tracks end at their
            # innermost point rather than at the axis.
            one_sided = {net for net in slots if net in MIRROR and MIRROR[net] not in slots}
            done = set()
            for net in MIRROR:
                if net in reach and net not in one_sided:
                    reach[net] = max(reach[net], CROSS_STEP + 0.4)
            for net, y in slots.items():
                end = reach[net] + 0.4
                if net == "xb":
                    end = 1.0
                if net in one_sided:
                    start = max(inner[net] - 0.4, 0.4)
                    for side in (-1, 1):
                        rect(self.top, METAL[2], side * start, y - WIRE / 2, side * end, y + WIRE / 2)
                elif net not in MIRROR:
                    rect(self.top, METAL[2], -end, y - WIRE / 2, end, y + WIRE / 2)
                elif net not in done:
                    self.crossover(net, MIRROR[net], y, slots[MIRROR[net]], reach)
                    done |= {net, MIRROR[net]}
                self.spans[(net, channel)] = end

    def crossover(self, low_net, high_net, y_low, y_high, reach):
        """Swaps a pair's slots at the axis, so each net keeps its own net's mirror image."""
        if y_high < y_low:
            low_net, high_net, y_low, y_high = high_net, low_net, y_high, y_low
        step = CROSS_STEP
        end_low, end_high = reach[low_net] + 0.4, reach[high_net] + 0.4
        # low_net: low slot on the left, high slot on the right, through Metal3 on the axis
        rect(self.top, METAL[2], -end_low, y_low - WIRE / 2, 0.4, y_low + WIRE / 2)
        rect(self.top, METAL[2], -0.4, y_high - WIRE / 2, end_high, y_high + WIRE / 2)
        for y in (y_low, y_high):
            square(self.top, VIA[2], 0.0, y, VIA_SIZE)
        rect(self.top, METAL[3], -WIRE / 2, y_low - 0.145, WIRE / 2, y_high + 0.145)
        # high_net: high slot on the left, low slot on the right, through Metal4
        rect(self.top, METAL[2], -end_high, y_high - WIRE / 2, -step + 0.4, y_high + WIRE / 2)
        rect(self.top, METAL[2], step - 0.4, y_low - WIRE / 2, end_low, y_low + WIRE / 2)
        for x, y in ((-step, y_high), (step, y_low)):
            via_stack(self.top, x, y, 2, 4)
            square(self.top, METAL[4], x, y, PAD)
        rect(self.top, METAL[4], -step - WIRE / 2, y_low - WIRE / 2, -step + WIRE / 2, y_high + 0.145)
        rect(self.top, METAL[4], -step - WIRE / 2, y_low - WIRE / 2, step + 0.145, y_low + WIRE / 2)

    def draw_jumpers(self, jumpers):
        for net, x in jumpers.items():
            stops = [(y, channel) for channel, slots in self.channels.items()
                     for slot, y in slots.items() if slot.split(".")[0] == net]
            ys = sorted(y for y, _ in stops)
            # storage jumpers run on Metal5, over the Metal4 shields
            level = 5 if net in QUIET else 4
            for side in (-x, x):
                for y, channel in stops:
                    # A jumper beside a drop of its own net shares the drop's via,
                    # because two overlapping vias break the via size rule.
                    near = [dx for dx, _, n in self.drops.get(channel, [])
                            if slot_of(n, dx) == net and 0 < abs(dx - side) < 0.5]
                    at = near[0] if near else side
                    via_stack(self.top, at, y, 2, level)
                    if near or level == 5:
                        square(self.top, METAL[level], at, y, PAD)
                rect(self.top, METAL[level], side - WIRE / 2, ys[0] - 0.145, side + WIRE / 2, ys[-1] + 0.145)

    def quiet_jumper_x(self, net, low, high, crossed, exposed, taken):
        """Left x of the jumper of a storage net from channel low to channel high.

        The jumper keeps clear of every drop in the channels that it crosses,
        where its shield stands, 2 um clear of every switching drop, and off
        the units with a switching terminal in the rows that it crosses
        unshielded. Tabs of the inputs stay 3 um away.
        """
        own = [x for x, _, n in self.drops[low] if slot_of(n, x) == net and x < 0]
        target = sum(own) / len(own)
        busy = set(SWITCHING)

        def clear(x):
            if any(abs(x - t) < 1.6 for t in taken):
                return False
            for side in (x, -x):
                for channel in crossed:
                    points = self.drops.get(channel, []) + self.stacks.get(channel, [])
                    if any(abs(dx - side) < 1.0 for dx, _, _ in points):
                        return False
                for points in self.drops.values():
                    if any(n in SWITCHING and abs(dx - side) < 2.0 for dx, _, n in points):
                        return False
                for points in self.stacks.values():
                    if any(n in INPUTS and abs(dx - side) < 3.0 for dx, _, n in points):
                        return False
                for channel, x0, x1, nets in self.placed:
                    if channel in exposed and nets & busy and x0 - 1.5 < side < x1 + 1.5:
                        return False
                for channel in (low, high):
                    track = self.channels[channel][net]
                    for dx, y, n in self.drops.get(channel, []):
                        ends = sorted((y, self.track_y(channel, n, dx)))
                        if ends[0] - 0.3 <= track <= ends[1] + 0.3 and abs(dx - side) < 0.7:
                            return False
                    if any(abs(dx - side) < 1.2 for dx, _, _ in self.stacks.get(channel, [])):
                        return False
            return True

        candidates = [x for x in (-snap(2.5 + 0.05 * k) for k in range(1000))
                      if clear(x) and x > min(taken)]
        if not candidates:
            raise SystemExit(f"haboc_core: no clear place for the jumper of {net}")
        return min(candidates, key=lambda x: abs(x - target))

    def shield(self, x, spans):
        """Metal4 strips under a storage jumper, each (y0, y1, channel) tied to the channel's shield track."""
        for y0, y1, channel in spans:
            rect(self.top, METAL[4], x - SHIELD_WIDTH / 2, y0, x + SHIELD_WIDTH / 2, y1)
            via_stack(self.top, x, self.channels[channel][SHIELD[channel]], 2, 4)

    # capacitors

    def cap(self, unit, x, y):
        self.top.add(gdstk.Reference(unit.cell, (x, y)))

    def plate_tab(self, x, y_from, net, top_plate, channel="c"):
        """Metal5 tab (bottom plate) or TopMetal1 tab (top plate) from y_from down to its track."""
        track = self.track_y(channel, net, x)
        if top_plate:
            rect(self.top, TOPMETAL1, x - 1.0, track - 1.0, x + 1.0, y_from)
            square(self.top, TOPVIA1, x, track, 0.42)
            square(self.top, METAL[5], x, track, 1.0)
        else:
            rect(self.top, METAL[5], x - 0.5, track - 0.5, x + 0.5, y_from)
        via_stack(self.top, x, track, 2, 5)
        self.stacks.setdefault(channel, []).append((x, track, net))

    def label(self, net, x, y):
        self.top.add(gdstk.Label(net, (x, y), layer=TEXT_METAL2[0], texttype=TEXT_METAL2[1]))


def build(out_path, work):
    units = split_devices()

    # PCells, one at a time, through the kit's KLayout Python
    requests = [u.pcell_request() for u in units.values()]
    pcell_gds = os.path.join(work, "haboc_core_pcells.gds")
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.abspath(__file__), "--pcells", pcell_gds, json.dumps(requests)],
                   check=True)
    source = gdstk.read_gds(pcell_gds)
    pcells = {c.name: c for c in source.cells}
    missing = [u.name for u in units.values() if u.name not in pcells]
    if missing:
        raise SystemExit(f"haboc_core: PCells missing from {pcell_gds}: {missing}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    core = Core(library, units, pcells)
    rim = RING_SPACE + 0.3

    # N1 row, its ring and channel, which also takes the storage drops of the N2 row
    half1, y0, y1 = core.place_row(ROW_N1, "n1", False, 0.0)
    ring_top = y1 + RING_SPACE
    core.ring(half1 + rim, y0 - RING_SPACE, ring_top, "p", ring_top, "n1")
    n1_nets = {slot_of(n, x) for x, _, n in core.drops["n1"]} | (row_slots(units, ROW_N2) & set(QUIET))
    n1_top = core.channel("n1", n1_nets, ring_top + RING_WIDTH / 2 + CHANNEL_SPACE, row_above=True)

    # N2 row above it, with its own ring and channel
    ring_low = n1_top + CHANNEL_SPACE + RING_WIDTH / 2
    half2, y0, y1 = core.place_row(ROW_N2, "n2", False, ring_low + RING_SPACE, quiet="n1")
    ring_top = y1 + RING_SPACE
    core.ring(half2 + rim, ring_low, ring_top, "p", ring_top, "n2")
    n2_nets = {slot_of(n, x) for x, _, n in core.drops["n2"]} | {"xb"}
    n2_top = core.channel("n2", n2_nets, ring_top + RING_WIDTH / 2 + CHANNEL_SPACE)

    # PMOS row above its channel, gates facing down, storage drops up
    p_nets = row_slots(units, ROW_P) - set(QUIET)
    p_top = core.channel("p", p_nets, n2_top + CHANNEL_SPACE + 0.5, row_above=True)
    ring_low = p_top + CHANNEL_SPACE + RING_WIDTH / 2
    half3, y0, y1 = core.place_row(ROW_P, "p", True, ring_low + RING_SPACE, quiet="c")
    ring_top = y1 + RING_SPACE
    core.ring(half3 + rim, ring_low, ring_top, "n", ring_low, "p")

    # capacitor channel, the storage array above it, the plate holds beside it
    # and the tap hold capacitor left of them
    width = units[CAPS_TOP[0]].w
    inner, outer = CAP_AXIS_GAP / 2, CAP_AXIS_GAP / 2 + width
    plate = units[CAPS_PLATE[0]]
    plate_x = outer + CAP_TAB_TM1 + CAP_PLATE_GAP
    strip_x = plate_x + plate.w + CAP_STRIP_GAP
    hold = units[CAP_HOLD]
    hold_x = -strip_x - 1.0 - CAP_HOLD_GAP - hold.w
    placed = [(CAPS_BOTTOM[0], -1), (CAPS_BOTTOM[1], 1), (CAPS_TOP[0], -1), (CAPS_TOP[1], 1),
              (CAPS_PLATE[0], -1), (CAPS_PLATE[1], 1), (CAP_HOLD, -1)]
    cap_nets = {slot_of(n, side) for key, side in placed for n in units[key].nets.values()} - set(INPUTS)
    cap_nets |= {slot_of(n, x) for x, _, n in core.drops["c"]}
    c_top = core.channel("c", cap_nets, ring_top + RING_WIDTH / 2 + CHANNEL_SPACE, row_above=True)
    low_y = c_top + CAP_GAP + 0.6
    high_y = low_y + width + CAP_GAP
    for (key, side), y in zip(placed, (low_y, low_y, high_y, high_y)):
        core.cap(units[key], inner if side > 0 else -outer, y)

    # lower units: both tabs straight down
    for key, side in placed[:2]:
        nets = units[key].nets
        core.plate_tab(side * (outer - 0.5), low_y, nets["bottom"], False)
        core.plate_tab(side * (inner + 1.5), low_y + 1.0, nets["top"], True)

    # upper units: tabs down the outer edges, past the lower units
    for key, side in placed[2:4]:
        nets = units[key].nets
        rect(core.top, METAL[5], side * (outer + 0.5), high_y, side * (outer + CAP_TAB_M5 + 0.5), high_y + 1.0)
        core.plate_tab(side * (outer + CAP_TAB_M5), high_y + 1.0, nets["bottom"], False)
        stub = high_y + width - 1.0
        rect(core.top, TOPMETAL1, side * (outer - 1.0), stub - 2.0, side * (outer + CAP_TAB_TM1), stub)
        core.plate_tab(side * (outer + CAP_TAB_TM1), stub, nets["top"], True)

    # plate holds of P and Q, tabs straight down
    for key, side in placed[4:6]:
        nets = units[key].nets
        core.cap(units[key], plate_x if side > 0 else -plate_x - plate.w, low_y)
        core.plate_tab(side * (plate_x + 1.5), low_y + 1.0, nets["top"], True)
        core.plate_tab(side * (plate_x + plate.w - 0.5), low_y, nets["bottom"], False)

    # A vss strip stands on both sides, outside the plate holds, so that the
    # hold capacitor couples to neither storage side.
    for side in (-1, 1):
        core.plate_tab(side * strip_x, high_y + width, "vss", True)
    core.cap(hold, hold_x, low_y)
    core.plate_tab(hold_x + hold.w - 8.0, low_y, hold.nets["bottom"], False)
    # The tap reaches the hold capacitor from the P channel, which keeps the
    # inputs out of the capacitor channel and away from the storage plates.
    core.plate_tab(hold_x + hold.w - CAP_HOLD_TAB, low_y + 1.0, hold.nets["top"], True, "p")

    # jumpers between channels, mirrored at both edges
    ranked = ["vss", "vdda"] + SWITCHING + PORTS + INTERNAL
    jumper_nets = [n for n in dict.fromkeys(ranked) if n not in MIRROR or n in dict(PAIRS)]
    jumper_nets = [n for n in jumper_nets if sum(n in s for s in core.channels.values()) > 1]
    jumper_nets = [n for n in jumper_nets if n not in QUIET]
    edge = max(half1, half2, half3) + rim + RING_WIDTH / 2 + 2.0
    # The tab of the tap runs 0.55 um inside the vss jumper, whatever the rows' width.
    edge = max(edge, -(hold_x + hold.w - CAP_HOLD_TAB) + 0.55)
    jumpers = {n: edge + k * JUMPER_PITCH for k, n in enumerate(jumper_nets)}

    # E and P rise from the N1 channel to the capacitor channel on Metal5, inside
    # the edge jumpers, over a shield in every channel that they cross.
    def extent(channel):
        ys = core.channels[channel].values()
        return min(ys) - 0.4, max(ys) + 0.4

    spans = [(*extent("n2"), "n2"), (*extent("p"), "p")]
    taken = [-edge + 0.6]
    for net in [n for n in QUIET if n in dict(PAIRS)]:
        x = core.quiet_jumper_x(net, "n1", "c", ["n2", "p"], ["n2", "p"], taken)
        taken.append(x)
        jumpers[net] = -x
        for side in (x, -x):
            core.shield(side, spans)

    for channel in core.channels:
        core.draw_drops(channel)
    core.draw_tracks(jumpers)
    core.draw_jumpers(jumpers)

    # port labels on the outer end of the lowest track of each net
    for net in PORTS:
        for channel, slots in core.channels.items():
            if net in slots:
                core.label(net, -core.spans[(net, channel)] + 0.1, slots[net])
                break
            if MIRROR.get(net) in slots:
                core.label(net, core.spans[(MIRROR[net], channel)] - 0.1, slots[MIRROR[net]])
                break

    library.write_gds(out_path)
    return core.top.bounding_box()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/haboc_core.gds")
    parser.add_argument("--pcells", nargs=2, metavar=("GDS", "JSON"))
    args = parser.parse_args()
    if args.pcells:
        generate_pcells(args.pcells[0], json.loads(args.pcells[1]))
        return
    out_dir = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(out_dir, exist_ok=True)
    (x0, y0), (x1, y1) = build(args.out, out_dir)
    print(f"haboc_core: {args.out}, {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
