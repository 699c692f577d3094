#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# layer and datatype as in the kit's layers_def.drc and sg13g2.lyp
LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "ind": (27, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_REACH = 20.0

# required space, width a line must exceed, parallel run it must exceed (um)
METAL1_WIDE = (0.22, 0.3, 1.0)
METALN_WIDE = (0.24, 0.39, 1.0)
VERY_WIDE = (0.6, 10.0, 10.0)
WIDE_SPACE = {
    "metal1": [METAL1_WIDE, VERY_WIDE],
    "metal2": [METALN_WIDE, VERY_WIDE],
    "metal3": [METALN_WIDE, VERY_WIDE],
    "metal4": [METALN_WIDE, VERY_WIDE],
    "metal5": [METALN_WIDE, VERY_WIDE],
    "topmetal2": [(5.0, 5.0, 50.0)],
}

# the circle is inscribed, so a point it covers is never farther than the radius
CIRCLE_POINTS = 128
GDS_HEADER = b"\x00\x06\x00\x02"


class Failure(Exception):
    pass


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise Failure(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise Failure(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise Failure(f"{path} has no top cell")
    if len(tops) > 1:
        raise Failure(f"{path} has {len(tops)} top cells, so one must be named")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(ties, radius):
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle)


def lu_b(layout, cell):
    dbu = layout.dbu
    layer = {name: shapes(layout, cell, name) for name in ("activ", "cont", "nsd_block", "psd", "nwell", "pwell_block")}
    no_pwell = layer["nwell"] + layer["pwell_block"]
    nplus = layer["activ"] - layer["psd"] - layer["nsd_block"] - no_pwell
    ties = ((layer["activ"] & layer["psd"]) - no_pwell).interacting(layer["cont"])

    if nplus.is_empty():
        return 0, 0.0, []
    if ties.is_empty():
        where = [f"lu_b: N+ {box(area.bbox(), dbu)} has no substrate tie" for area in nplus.each()]
        return nplus.count(), math.inf, where

    limit = round(LU_B_REACH / dbu)
    beyond = nplus - reach(ties, limit)
    failing = nplus.interacting(beyond)
    where = [f"lu_b: N+ {box(area.bbox(), dbu)} is partly beyond {LU_B_REACH:g} um of a substrate tie"
             for area in failing.each()]

    # bisect on the reach radius until only the farthest N+ point is left uncovered
    low, high = 0, limit
    while not (nplus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    tolerance = max(1, round(0.005 / dbu))
    while high - low > tolerance:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    if failing.count():
        spot = (nplus - reach(ties, low)).bbox().center()
        where.append(f"lu_b: farthest N+ point near ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    return failing.count(), high * dbu, where


def wide_space(layout, cell, name):
    dbu = layout.dbu
    metal = shapes(layout, cell, name)
    found = {}
    for space, width, run in WIDE_SPACE[name]:
        lines = metal - shapes(layout, cell, "ind") if name == "topmetal2" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half) & lines
        # shielding is off because the edges of a wide line in metal shield that same line in wide,
        # which hides every space between two wide lines
        pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                       min_projection=round(run / dbu) + 1, shielded=False)
        for pair in pairs.each():
            # a space between two wide lines is found from both sides, and again by the 10 um tier
            key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                            for edge in (pair.first, pair.second))
            previous = found.get(key)
            if previous is None or previous[1] < space:
                found[key] = (pair, space, width, run)

    where, spaces = [], []
    for pair, space, width, run in sorted(found.values(), key=lambda item: item[0].distance()):
        spaces.append(pair.distance() * dbu)
        where.append(f"{name}_wide_space: {spaces[-1]:.3f} um at {box(pair.bbox(), dbu)} "
                     f"beside a line wider than {width:g} um over a run above {run:g} um, needs {space:g} um")
    return len(found), (min(spaces) if spaces else None), where


def box(bbox, dbu):
    return (f"({bbox.left * dbu:.3f}, {bbox.bottom * dbu:.3f})-"
            f"({bbox.right * dbu:.3f}, {bbox.top * dbu:.3f})")


def measure(path, top_name):
    layout, cell = load(path, top_name)
    results, where = [], []

    count, farthest, places = lu_b(layout, cell)
    results += [("lu_b_violations", count), ("lu_b_farthest_um", round(farthest, 2))]
    where += places

    for name in WIDE_SPACE:
        count, worst, places = wide_space(layout, cell, name)
        results.append((f"{name}_wide_space_violations", count))
        if worst is not None:
            results.append((f"{name}_wide_space_worst_um", round(worst, 3)))
        where += places

    failed = any(value for label, value in results if label.endswith("_violations"))
    return results, where, failed


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rule_checks.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        results, where, failed = measure(arguments[0], arguments[1] if len(arguments) == 2 else None)
    except Failure as error:
        print(f"rule_checks: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rule_checks: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # print only once everything has been measured, so a failed run leaves no figures behind
    for label, value in results:
        print(f"{label} = {value}")
    for line in where:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
