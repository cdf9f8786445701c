#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules
import math
import os
import sys

import klayout.db as db

# Layers as GDS (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)

# LU.b reach of a substrate tie (um)
TIE_REACH = 20.0

# Wide-metal spacing as (line wider than, parallel run above, space) in um
WIDE_RULES = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

# These values are the kit's own (LU_b, M1_e, M1_f, Mn_e, Mn_f and TM2_bR in its DRC deck).
# The kit's deck checks less. It passes an N+ shape when any part of it is within 20 um of a
# tie, counts P+ Activ without contacts as a tie, and runs TM2.bR only as a recommended rule
# outside IND areas. Here every point of N+ counts, and TM2.bR is binding everywhere.

# Spaces are searched out to twice the rule, so a margin larger than the rule prints as that bound.
SEARCH = 2.0
DISK_SIDES = 256


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(2)


def load(path, name):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            fail(f"no cell {name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{len(tops)} top cells in {path}, name one")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # Keep the vertices on the circle, so a measured distance errs long by at most 0.01 %
    steps = [2 * math.pi * k / DISK_SIDES for k in range(DISK_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in steps])


def latch_up(layout, cell, report):
    dbu = layout.dbu
    layers = {spec: region(layout, cell, spec) for spec in (ACTIV, PSD, NSD_BLOCK, NWELL, CONT)}

    # The PCells draw no nSD, so N+ is every Activ that pSD leaves open, as the kit derives it
    nplus = layers[ACTIV] - layers[PSD] - layers[NSD_BLOCK] - layers[NWELL]
    ties = ((layers[ACTIV] & layers[PSD]) - layers[NWELL]).interacting(layers[CONT])
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties", flush=True)
    if nplus.is_empty():
        report["errors"].append("no N+ area outside NWell to measure")
        return None
    if ties.is_empty():
        report["violations"].append("LU.b: no substrate tie at all")
        return None

    # Bisect for the distance that brings every point of N+ within reach of a tie
    def beyond(distance):
        # Sweep the disk along each tie edge, because Region.minkowski_sum takes seconds on a ring
        circle = disk(distance)
        return nplus - ties - db.Region([circle.minkowski_sum(edge, False) for edge in ties.edges().each()])

    box = (nplus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) * 1.001) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = beyond(low).bbox().center()
    print(f"LU.b: farthest N+ point {high * dbu:.3f} um from a tie, near"
          f" ({farthest.x * dbu:.2f}, {farthest.y * dbu:.2f}) um", flush=True)

    # List each N+ piece out of reach
    for piece in beyond(round(TIE_REACH / dbu)).each():
        centre = piece.bbox().center()
        report["violations"].append(f"LU.b: N+ beyond {TIE_REACH} um of a substrate tie"
                                    f" at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um")
    return TIE_REACH - high * dbu


def wide_space(layout, cell, report):
    dbu = layout.dbu
    margins = []
    for name, spec, rules in WIDE_RULES:
        metal = region(layout, cell, spec)
        if metal.is_empty():
            continue
        for width, run, space in rules:

            # Keep the parts of lines wider than the limit
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)

            # Measure each space beside them over a long enough run
            required = round(space / dbu)
            window = round(SEARCH * space / dbu)
            pairs = metal.separation_check(wide, window, metrics=db.Metrics.Projection,
                                           min_projection=round(run / dbu) + 1)
            nearest = min([pair.distance() for pair in pairs.each()], default=window)
            margins.append((nearest - required) * dbu)
            print(f"{name}: {wide.count()} lines wider than {width} um, nearest space"
                  f" {'at least ' if nearest == window else ''}{nearest * dbu:.3f} um"
                  f" over a run above {run} um, rule {space} um", flush=True)

            # List each space below the rule once
            for pair in pairs.each():
                if pair.distance() < required:
                    centre = pair.bbox().center()
                    line = (f"{name}: space {pair.distance() * dbu:.3f} um < {space} um beside a line"
                            f" wider than {width} um at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um")
                    if line not in report["violations"]:
                        report["violations"].append(line)
    if not margins:
        report["errors"].append("no metal on any checked layer")
        return None
    return min(margins)


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py GDS [CELL]")
    layout, cell = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    print(f"checking {cell.name} from {sys.argv[1]}, flattened", flush=True)
    report = {"errors": [], "violations": []}

    lu_margin = latch_up(layout, cell, report)
    space_margin = wide_space(layout, cell, report)

    # Report margins, violations and the verdict
    if lu_margin is not None:
        print(f"lu_margin_um = {lu_margin:.3f}")
    if space_margin is not None:
        print(f"wide_space_margin_um = {space_margin:.3f}")
    for line in report["violations"]:
        print(f"violation: {line}")
    for line in report["errors"]:
        print(f"error: {line}")
    if report["errors"]:
        print("rules: FAIL, nothing to measure")
        sys.exit(2)
    if report["violations"]:
        print(f"rules: FAIL, {len(report['violations'])} violations")
        sys.exit(1)
    print("rules: PASS")


if __name__ == "__main__":
    main()
