#!/usr/bin/env python3
# Latch-up, wide-metal spacing and tie-bar resistance rules
import math
import os
import sys

import klayout.db as db

# Keep BLAS on one thread: the mesh's blocks are small, and its threads only contend
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

# Layers as GDS (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
POLY = (5, 0)

# LU.b reach of a substrate tie (um)
TIE_REACH = 20.0

# Tie-bar resistance: Metal1 over the ties, the metals above it and the vias between them
METALS = [(8, 0), (10, 0), (30, 0), (50, 0)]
VIAS = [(19, 0), (29, 0), (49, 0)]
PIN_TEXTS = [((30, 25), 2), ((30, 0), 2)]

# Sheet resistance (Ohm/sq, target) and resistance of one via (Ohm, target and maximum), from
# the SG13G2 Process Specification, Rev. 1.2: section 2.13, Resistances, Line Width Deltas,
# Temperature Coefficients (RSMET1 to RSMET4), and section 2.14, Contact & Via Resistances
# (RVIA1 to RVIA3). The maximum via resistance is the binding case.
SHEET = [0.110, 0.088, 0.088, 0.088]
VIA = [(9.0, 20.0), (9.0, 20.0), (9.0, 20.0)]

# A bar's figure is the mean voltage where its source strips join it, when they share one ampere
# and the pin is held at 0 V: how far that current moves the sources of the row beside it
TIE_LIMIT = 0.2

# Tie pieces this long or longer are bars; mesh cells are no longer than MESH_STEP, and cut to
# NECK_DEPTH and twice that around each strip's join (um)
BAR_LENGTH = 10.0
MESH_STEP, NECK_DEPTH = 0.5, 0.16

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


def rectangles(metal):
    boxes = []
    for polygon in metal.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise ValueError(f"metal off the Manhattan grid near {piece.bbox().center()}")
            boxes.append(piece.bbox())
    return boxes


def grid_lines(boxes, step):
    # Cut at every edge, then split each gap into equal cells no longer than the step
    for sides in (lambda b: (b.left, b.right), lambda b: (b.bottom, b.top)):
        edges = sorted({edge for b in boxes for edge in sides(b)})
        lines = [edges[0]]
        for low, high in zip(edges, edges[1:]):
            count = math.ceil((high - low) / step)
            lines += [low + (high - low) * k / count for k in range(1, count + 1)]
        yield np.array(lines, dtype=float)


def pin_texts(layout, cell):
    texts = []
    for spec, layer in PIN_TEXTS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text
                point = shapes.trans() * db.Point(text.trans.disp.x, text.trans.disp.y)
                texts.append((text.string, layer, point))
            shapes.next()
    return texts


class Mesh:
    """Cells of a tensor grid on each metal of one supply net, joined by their sheets and vias."""

    def __init__(self, metals, vias, step, necks):
        boxes = [rectangles(metal) for metal in metals]
        self.xs, self.ys = grid_lines([b for layer in boxes for b in layer] + necks, step)
        self.cx, self.cy = (self.xs[:-1] + self.xs[1:]) / 2, (self.ys[:-1] + self.ys[1:]) / 2
        self.metal = np.zeros((len(metals), len(self.cy), len(self.cx)), dtype=bool)
        for layer, layer_boxes in enumerate(boxes):
            for b in layer_boxes:
                self.metal[layer, self.row(b.bottom):self.row(b.top), self.column(b.left):self.column(b.right)] = True

        # Place each via in the cell under its centre, where both its metals are drawn
        self.vias = []
        for layer, cuts in enumerate(vias):
            centres = np.array([[p.bbox().center().x, p.bbox().center().y] for p in cuts.each()]).reshape(-1, 2)
            iy = np.searchsorted(self.ys, centres[:, 1]) - 1
            ix = np.searchsorted(self.xs, centres[:, 0]) - 1
            inside = (ix >= 0) & (ix < len(self.cx)) & (iy >= 0) & (iy < len(self.cy))
            iy, ix = iy[inside], ix[inside]
            landed = self.metal[layer, iy, ix] & self.metal[layer + 1, iy, ix]
            self.vias.append((iy[landed], ix[landed]))

    def row(self, y):
        return int(np.searchsorted(self.cy, y))

    def column(self, x):
        return int(np.searchsorted(self.cx, x))

    def cell(self, layer, point):
        # A point on a grid line may take the metal cell on either side
        rows = {int(np.searchsorted(self.ys, point.y, side)) - 1 for side in ("left", "right")}
        columns = {int(np.searchsorted(self.xs, point.x, side)) - 1 for side in ("left", "right")}
        for y in sorted(rows):
            for x in sorted(columns):
                if 0 <= y < len(self.cy) and 0 <= x < len(self.cx) and self.metal[layer, y, x]:
                    return y, x
        return None

    def edges(self, sheets, via_ohms):
        dx, dy = np.diff(self.xs), np.diff(self.ys)
        found = []
        for layer, sheet in enumerate(sheets):
            iy, ix = np.nonzero(self.metal[layer, :, :-1] & self.metal[layer, :, 1:])
            found.append((layer, iy, ix, layer, iy, ix + 1, dy[iy] / (sheet * (dx[ix] + dx[ix + 1]) / 2)))
            iy, ix = np.nonzero(self.metal[layer, :-1, :] & self.metal[layer, 1:, :])
            found.append((layer, iy, ix, layer, iy + 1, ix, dx[ix] / (sheet * (dy[iy] + dy[iy + 1]) / 2)))
        for layer, (iy, ix) in enumerate(self.vias):
            found.append((layer, iy, ix, layer + 1, iy, ix, np.full(len(iy), 1.0 / via_ohms[layer])))
        return found

    def solve(self, pin, joins, sheets, via_ohms):
        """Resistance from each set of joins, sharing one ampere equally, to the grounded pin cells."""
        ground = np.zeros_like(self.metal)
        ground[pin] = True
        free = self.metal & ~ground

        # Number the free cells row by row, so that each grid row is one block
        cells = np.argwhere(free.transpose(1, 0, 2))
        index = -np.ones(self.metal.shape, dtype=int)
        index[cells[:, 1], cells[:, 0], cells[:, 2]] = np.arange(len(cells))
        row_of = cells[:, 0]
        rows = len(self.cy)
        starts = np.searchsorted(row_of, np.arange(rows + 1))

        # Sum each cell's conductances, and keep the couplings between free cells
        diagonal = np.zeros(len(cells))
        first, second, conductance = [], [], []
        for layer_a, iy_a, ix_a, layer_b, iy_b, ix_b, g in self.edges(sheets, via_ohms):
            a, b = index[layer_a, iy_a, ix_a], index[layer_b, iy_b, ix_b]
            np.add.at(diagonal, a[a >= 0], g[a >= 0])
            np.add.at(diagonal, b[b >= 0], g[b >= 0])
            both = (a >= 0) & (b >= 0)
            first.append(np.minimum(a, b)[both])
            second.append(np.maximum(a, b)[both])
            conductance.append(g[both])
        first, second, conductance = np.concatenate(first), np.concatenate(second), np.concatenate(conductance)
        order = np.argsort(first, kind="stable")
        first, second, conductance = first[order], second[order], conductance[order]
        bounds = np.searchsorted(first, starts)

        # One ampere per bar, in the Metal1 cells where its strips join it
        loads = np.zeros((len(cells), len(joins)))
        for k, points in enumerate(joins):
            np.add.at(loads[:, k], index[0, points[:, 0].astype(int), points[:, 1].astype(int)], points[:, 2])

        # Eliminate row by row down the block-tridiagonal system, then substitute back up
        factors, carried, carried_load = [], None, None
        for r in range(rows):
            low, high = starts[r], starts[r + 1]
            size, following = high - low, starts[min(r + 2, rows)] - high
            block = np.diag(diagonal[low:high])
            coupling = np.zeros((size, following))
            a, b, g = (v[bounds[r]:bounds[r + 1]] for v in (first, second, conductance))
            same = b < high
            np.add.at(block, (a[same] - low, b[same] - low), -g[same])
            np.add.at(block, (b[same] - low, a[same] - low), -g[same])
            np.add.at(coupling, (a[~same] - low, b[~same] - high), -g[~same])
            load = loads[low:high]
            if carried is not None:
                block, load = block - carried, load - carried_load
            if size:
                solved = np.linalg.solve(block, np.hstack([coupling, load]))
            else:
                solved = np.zeros((0, following + len(joins)))
            weight, partial = solved[:, :following], solved[:, following:]
            factors.append((weight, partial))
            carried, carried_load = coupling.T @ weight, coupling.T @ partial
        voltages, below = [], None
        for weight, partial in reversed(factors):
            below = partial if below is None else partial - weight @ below
            voltages.append(below)
        voltages = np.vstack(voltages[::-1])
        return (loads * voltages).sum(axis=0)


def tie_resistance(layout, cell, report):
    """Resistance from each tie bar's source strips to its supply pin, solved on a mesh of the metal."""
    dbu = layout.dbu
    activ, psd, nwell, cont = (region(layout, cell, spec) for spec in (ACTIV, PSD, NWELL, CONT))
    metals = [region(layout, cell, spec).merged() for spec in METALS]
    vias = [region(layout, cell, spec).merged() for spec in VIAS]

    # Bars are the horizontal pieces of the substrate and well ties at least BAR_LENGTH long
    ties = (((activ & psd) - nwell) + ((activ & nwell) - psd)).merged().interacting(cont)
    half = round(BAR_LENGTH / 2 / dbu)
    bars = sorted(ties.sized(-half, 0, 2).sized(half, 0, 2).each(), key=lambda p: -p.bbox().top)
    print(f"tie resistance: {len(bars)} tie bars", flush=True)
    if not bars:
        report["errors"].append(f"no tie bar {BAR_LENGTH} um long or longer")
        return None

    # The ties' Metal1 is what covers them and every long horizontal band of Metal1 over them.
    # Joins are where source and drain strips, off that Metal1, touch it. A strip carries current
    # only beside a channel that conducts: one whose gate is off the rail and that has a source
    # or drain off the rail, so the strips of dummies and of MOS capacitors are left out.
    bands = metals[0].interacting(ties).sized(-half, 0, 2).sized(half, 0, 2).interacting(ties)
    tie_metal = ((metals[0] & ties) + (bands & metals[0])).merged()
    rail_metal = (metals[0] - tie_metal).merged().interacting(tie_metal)
    poly = region(layout, cell, POLY).merged()
    diffusion = activ - ties
    terminals = (diffusion - poly).merged()
    on_rail = terminals.interacting(cont & rail_metal)
    rail_gates = poly.interacting(cont.interacting(rail_metal) - activ)
    channels = (poly & diffusion).not_interacting(rail_gates).interacting(terminals - on_rail)
    strips = rail_metal.interacting(cont & on_rail.interacting(channels))
    necks = strips.sized(5) & tie_metal

    # Collect each net from its bars' Metal1 through the vias, and find its pin
    texts, nets = pin_texts(layout, cell), []
    for bar in bars:
        owner = [net for net in nets if not (net["metal"][0] & db.Region(bar)).is_empty()]
        if owner:
            owner[0]["bars"].append(bar)
            continue
        metal = [tie_metal.interacting(db.Region(bar))] + [db.Region() for _ in METALS[1:]]
        size = None
        while size != [m.area() for m in metal]:
            size = [m.area() for m in metal]
            for k in range(1, len(metal)):
                metal[k] = metal[k] | metals[k].interacting(vias[k - 1].overlapping(metal[k - 1]))
            for k in range(len(metal) - 2, 0, -1):
                metal[k] = metal[k] | metals[k].interacting(vias[k].overlapping(metal[k + 1]))
            metal[0] = metal[0] | tie_metal.interacting(vias[0].overlapping(metal[1]))
        pins = [(name, layer, point) for name, layer, point in texts
                if not metal[layer].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()]
        nets.append({"metal": metal, "bars": [bar], "pins": pins})

    worst = []
    for net in nets:
        where = ", ".join(f"{b.bbox().center().y * dbu:.2f}" for b in net["bars"])
        if len(net["pins"]) != 1:
            names = ", ".join(name for name, *_ in net["pins"]) or "none"
            report["errors"].append(f"tie bars at y = {where} um reach {len(net['pins'])} pin labels"
                                    f" ({names}), not one")
            continue
        name, layer, point = net["pins"][0]

        # Build the mesh, cut finer where strips join, and take the pin as the whole width of its
        # metal at the label. A join is as wide as its strip: taken as a point, its spreading
        # resistance would depend on the cell size.
        cuts = [vias[k] & net["metal"][k] & net["metal"][k + 1] for k in range(len(VIAS))]
        depth = round(NECK_DEPTH / dbu)
        joined = [n.bbox() for n in necks.interacting(net["metal"][0]).each()]
        grading = [b.enlarged(0, depth) for b in joined] + [b.enlarged(2 * depth, 2 * depth) for b in joined]
        try:
            mesh = Mesh(net["metal"], cuts, MESH_STEP / dbu, grading)
        except ValueError as error:
            report["errors"].append(f"tie resistance of {name}: {error}")
            continue
        found = mesh.cell(layer, point)
        if found is None:
            report["errors"].append(f"pin {name} falls in no metal cell")
            continue
        iy, left = found
        right = left
        while left > 0 and mesh.metal[layer, iy, left - 1]:
            left -= 1
        while right < len(mesh.cx) and mesh.metal[layer, iy, right]:
            right += 1
        pin = (np.full(right - left, layer), np.full(right - left, iy), np.arange(left, right))

        # Share each bar's ampere equally between its strips, and each strip's across its width
        joins, strip_count = {}, {}
        for k, bar in enumerate(net["bars"]):
            reach = db.Region(bar) + bands.interacting(db.Region(bar))
            found = [n.bbox() for n in necks.interacting(reach).each()]
            cells = []
            for neck in found:
                inside = mesh.cell(0, neck.center())
                if inside is None:
                    report["errors"].append(f"a strip joins the {name} bar at y = {bar.bbox().center().y * dbu:.2f} um"
                                            f" off its Metal1")
                    cells = []
                    break
                columns = [ix for ix in range(mesh.column(neck.left), mesh.column(neck.right))
                           if mesh.metal[0, inside[0], ix]]
                width = sum(mesh.xs[ix + 1] - mesh.xs[ix] for ix in columns)
                cells += [(inside[0], ix, (mesh.xs[ix + 1] - mesh.xs[ix]) / width / len(found)) for ix in columns]
            if cells:
                joins[k], strip_count[k] = np.array(cells), len(found)

        # Solve at the target and at the maximum via resistance
        print(f"tie resistance: {name} pin at ({point.x * dbu:.2f}, {point.y * dbu:.2f}) um,"
              f" mesh of {int(mesh.metal.sum())} cells", flush=True)
        figures = {}
        if joins:
            try:
                typical = mesh.solve(pin, list(joins.values()), SHEET, [v[0] for v in VIA])
                maximum = mesh.solve(pin, list(joins.values()), SHEET, [v[1] for v in VIA])
            except np.linalg.LinAlgError:
                report["errors"].append(f"part of the {name} mesh has no path to its pin")
                continue
            figures = dict(zip(joins, zip(typical, maximum)))
        for k, bar in enumerate(net["bars"]):
            y = bar.bbox().center().y * dbu
            if k not in figures:
                print(f"tie resistance: {name} bar at y = {y:.2f} um, no strip that carries current joins it",
                      flush=True)
                continue
            typ, top = figures[k]
            worst.append((typ, top))
            print(f"tie resistance: {name} bar at y = {y:.2f} um, {strip_count[k]} strips,"
                  f" {typ:.3f} Ohm typical, {top:.3f} Ohm maximum", flush=True)
            if top > TIE_LIMIT:
                report["violations"].append(f"tie resistance: {name} bar at y = {y:.2f} um,"
                                            f" {top:.3f} Ohm > {TIE_LIMIT} Ohm to its pin")
    if not worst:
        if not report["errors"]:
            report["errors"].append("no strip that carries current joins a tie bar")
        return None
    return max(typ for typ, _ in worst), max(top for _, top in worst)

def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py GDS [CELL]")
    layout, cell = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    print(f"checking {cell.name} from {sys.argv[1]}, flattened", flush=True)
    report = {"errors": [], "violations": []}

    lu_margin = latch_up(layout, cell, report)
    space_margin = wide_space(layout, cell, report)
    tie_ohms = tie_resistance(layout, cell, report)

    # Report margins, violations and the verdict
    if lu_margin is not None:
        print(f"lu_margin_um = {lu_margin:.3f}")
    if space_margin is not None:
        print(f"wide_space_margin_um = {space_margin:.3f}")
    if tie_ohms is not None:
        print(f"tie_res_ohm = {tie_ohms[1]:.4f}")
        print(f"tie_res_typ_ohm = {tie_ohms[0]:.4f}")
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
