#!/usr/bin/env python3
# ============================================================================
# rules.py
# Latch-up tie distance and wide-metal spacing on a GDS
# ============================================================================

import argparse
import bisect
import sys

import gdstk

# ----------------------------------------------------------------------------
# Layers and limits (um)
# ----------------------------------------------------------------------------

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

#   rule       layers                                      width  run   space
SPACING_RULES = [
    ("M1.wide",  ["Metal1"],                                0.30,  1.0,  0.22),
    ("Mx.wide",  ["Metal2", "Metal3", "Metal4", "Metal5"],  0.39,  1.0,  0.24),
    ("Mx.10um",  ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.wide", ["TopMetal2"],                             5.0,  50.0,  5.00),
]

EPS = 0.001


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def load(path, top_name=None):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:  # gdstk raises several kinds on a bad file
        raise RuleError(f"cannot read {path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if top_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --top")
        return tops[0]
    if top_name not in cells:
        raise RuleError(f"{path} has no cell {top_name}")
    return cells[top_name]


def layer(cell, key):
    polygons = cell.get_polygons(layer=key[0], datatype=key[1])
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(p.area() for p in polygons)


def edges(polygons):
    """Axis-parallel edges with their outward normal: (axis, position, low, high, normal)."""
    found = []
    for polygon in polygons:
        points = [tuple(p) for p in polygon.points]
        signed = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
        if signed < 0:
            points.reverse()
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if abs(x0 - x1) < EPS and abs(y0 - y1) > EPS:
                normal = 1 if y1 > y0 else -1
                found.append(("x", x0, min(y0, y1), max(y0, y1), normal))
            elif abs(y0 - y1) < EPS and abs(x0 - x1) > EPS:
                normal = -1 if x1 > x0 else 1
                found.append(("y", y0, min(x0, x1), max(x0, x1), normal))
            elif abs(x0 - x1) > EPS and abs(y0 - y1) > EPS:
                raise RuleError(f"edge ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not Manhattan")
    return found


# ----------------------------------------------------------------------------
# LU.b: N+ outside the n-well within 20 um of a substrate tie
# ----------------------------------------------------------------------------

def check_ties(cell, distance=TIE_DISTANCE):
    activ, psd, nwell, cont = (layer(cell, key) for key in (ACTIV, PSD, NWELL, CONT))
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    ties = [p for p in pplus if gdstk.boolean([p], cont, "and")]
    reach = gdstk.offset(ties, distance, join="round", tolerance=0.001) if ties else []
    outside = gdstk.boolean(nplus, reach, "not")
    outside = [p for p in outside if p.area() > EPS * EPS]
    violations = []
    for polygon in outside:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        violations.append(("LU.b", "Activ", x0, y0, x1, y1, polygon.area()))
    summary = {"nplus_um2": area(nplus), "ties": len(ties), "outside_um2": area(outside)}
    return violations, summary


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_part(metal, width):
    half = width / 2 + EPS
    core = gdstk.offset(metal, -half, join="miter")
    if not core:
        return []
    grown = gdstk.offset(core, half, join="miter")
    return gdstk.boolean(grown, metal, "and")


def free_runs(metal, axis, near, far, low, high):
    """Lengths of the parts of the gap near..far, low..high with no metal across it."""
    if axis == "x":
        gap = gdstk.rectangle((near + EPS, low), (far - EPS, high))
    else:
        gap = gdstk.rectangle((low, near + EPS), (high, far - EPS))
    runs = []
    for piece in gdstk.boolean([gap], metal, "not"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        across, along = ((x1 - x0), (y1 - y0)) if axis == "x" else ((y1 - y0), (x1 - x0))
        if across >= far - near - 2 * EPS - EPS and abs(piece.area() - across * along) < EPS:
            runs.append(along)
    return runs


def check_spacing(cell, rules=SPACING_RULES):
    violations = []
    counts = {}
    wide_edges = {}
    for rule, names, width, run, space in rules:
        found = 0
        wide_edges[rule] = 0
        for name in names:
            metal = layer(cell, METALS[name])
            if not metal:
                continue
            facing = {}
            for axis, position, low, high, normal in edges(metal):
                facing.setdefault((axis, normal), []).append((position, low, high))
            for key in facing:
                facing[key].sort()
            for axis, position, low, high, normal in edges(wide_part(metal, width)):
                wide_edges[rule] += 1
                candidates = facing.get((axis, -normal), [])
                keys = [c[0] for c in candidates]
                if normal > 0:
                    start = bisect.bisect_right(keys, position + EPS)
                    stop = bisect.bisect_left(keys, position + space - EPS)
                else:
                    start = bisect.bisect_right(keys, position - space + EPS)
                    stop = bisect.bisect_left(keys, position - EPS)
                for other, other_low, other_high in candidates[start:stop]:
                    overlap_low, overlap_high = max(low, other_low), min(high, other_high)
                    if overlap_high - overlap_low <= run + EPS:
                        continue
                    near, far = sorted((position, other))
                    runs = [r for r in free_runs(metal, axis, near, far, overlap_low, overlap_high)
                            if r > run + EPS]
                    if not runs:
                        continue
                    gap = far - near
                    if axis == "x":
                        box = (near, overlap_low, far, overlap_high)
                    else:
                        box = (overlap_low, near, overlap_high, far)
                    violations.append((rule, name, *box, gap, max(runs)))
                    found += 1
        counts[rule] = found
    return violations, counts, wide_edges


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        cell = load(args.gds, args.top)
        tie_violations, ties = check_ties(cell)
        spacing_violations, counts, wide_edges = check_spacing(cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"rules: {args.gds} cell {cell.name}")
    print(f"LU.b      N+ outside n-well {ties['nplus_um2']:.2f} um2, {ties['ties']} substrate ties, "
          f"{ties['outside_um2']:.3f} um2 farther than {TIE_DISTANCE:g} um")
    for rule, names, width, run, space in SPACING_RULES:
        print(f"{rule:9s} {space:g} um beside {'/'.join(names)} wider than {width:g} um "
              f"over a run above {run:g} um: {wide_edges[rule]} wide edges, {counts[rule]} violations")
    for rule, name, *rest in tie_violations:
        x0, y0, x1, y1, size = rest
        print(f"  {rule} {name} ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}): {size:.3f} um2 beyond reach")
    for rule, name, x0, y0, x1, y1, gap, length in spacing_violations:
        print(f"  {rule} {name} ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}): "
              f"space {gap:.3f} um over {length:.3f} um")
    total = len(tie_violations) + len(spacing_violations)
    print(f"rules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
