# misfold_core layout
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
NETLISTS = ["spice/misfold_core.spice", "spice/misfold_ota.spice", "spice/misfold_cmfb.spice"]
TOP = "misfold_core"
GDS = "build/layout/misfold_core.gds"

# layers
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4 = (49, 0), (50, 0)
M3_LABEL = (30, 25)

# grid (um)
TRACK_W, TRACK_SPACE = 0.24, 0.46
TRUNK_W, RAIL_TRUNK_W, TRUNK_SPACE = 0.24, 1.0, 0.8
ISLAND_GAP, GROUP_GAP = 0.6, 1.2
TIE_W, TIE_CLEAR, BLOCK_GAP = 1.0, 0.6, 2.5
SUPPLY = {"pmos": "VDD", "nmos": "VSS"}

# supply wiring (um)
# A bar that few source strips join is drawn taller. Each strip's current must spread into
# enough vias near it, at up to 20 Ohm each, and on a 1.6 um bar it sits up to 0.4 Ohm from
# the pin.
BAR_W, SPARSE_STRIPS, SPARSE_BAR_W = 1.6, 4, 6.0
PLATE_SPACE, STRIPE_W, STRIPE_GAP, BRIDGE_PITCH, BRIDGE_H = 0.8, 30.0, 1.0, 20.0, 3.0
MIN_TRACK = 0.6

# Each supply's label sits this far up its rows, from the bottom. The heights were chosen from
# the rule script's figures so that the bars farthest from the pin are served alike.
PIN_HEIGHT = {"VDD": 0.2, "VSS": 0.4}

# cuts in arrays over 3 x 3 keep 0.29 um apart in one direction (V1.b1, Vn.b1)
CUT, CUT_PITCH_X, CUT_PITCH_Y, CUT_MARGIN = 0.19, 0.48, 0.41, 0.05

# mirrored pairs: trunks left and right of the supply trunks, tracks about the channel middle
PAIRS = [("OP", "ON"), ("XP", "XN"), ("TP", "TN"), ("GP", "GN"), ("VP", "VN"), ("SA", "SB"),
         ("BSP", "BSN"), ("BDP", "BDN")]

# Placement from the top: blocks of rows, each block ringed by its ties with a tie between
# rows, and each row holding groups side by side. A group is a finger pattern with its
# letters (matched: its end dummies share diffusion) or a list of devices drawn one after
# another (compact). BOOSTER is every device that no other group names, its P side at the
# left end of the row and its N side at the right end.
BOOSTER = "booster"
PAIR = {"A": "XMINP", "B": "XMINN"}
QUAD = {"A": "XMRA", "B": "XMSA", "C": "XMSB", "D": "XMRB"}
DDA_TAILS = {"A": "XMTA", "B": "XMTB"}
BLOCKS = [
    ("pmos", [
        [("T" * 20 + "HH" + "T" * 22, {"T": "XMTAIL", "H": "XMRHT"})],
        [["XMRIP"], ("ABBA" * 3, PAIR), ["XMRIN"]],
        [("BAAB" * 3, PAIR)],
    ]),
    ("pmos", [
        [("A" + "BBAA" * 5 + "RR" + "BBAA" * 5 + "B", {"A": "XMTOPP", "B": "XMTOPN", "R": "XMRTP"})],
        [["XMCPP"], ["XMRCP"], ["XMCPN"]],
        [BOOSTER],
    ]),
    ("nmos", [
        [BOOSTER],
        [["XMCNP"], ["XMCNN"]],
        [("A" + "BBAA" * 10 + "B", {"A": "XMSNP", "B": "XMSNN"})],
    ]),
    ("nmos", [
        [["XMRSP", "XMRDD", "XMRDT"], ("RPNRRNPR", {"R": "XMRC", "P": "XMSPP", "N": "XMSPN"})],
        [("ABCDDCBA", QUAD)],
        [("DCBAABCD", QUAD)],
        # two ABAB rows, each folded into mirrored halves that sit at the top and bottom
        [("AABB" * 5 + "A", DDA_TAILS)],
        [("BBAA" * 5 + "B", DDA_TAILS)],
        [("B" + "AABB" * 5, DDA_TAILS)],
        [("A" + "BBAA" * 5, DDA_TAILS)],
    ]),
]

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


def um(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYOUT.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


# netlist
class Device:
    def __init__(self, name, kind, d, g, s, w, l, ng):
        self.name, self.kind, self.d, self.g, self.s = name, kind, d, g, s
        self.l, self.ng, self.wf = l, ng, w / ng


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_subcircuits():
    cells, current = {}, None
    for path in NETLISTS:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            tokens = line.upper().split()
            if tokens[0] == ".SUBCKT":
                current = cells[tokens[1]] = (tokens[2:], [])
            elif tokens[0] == ".ENDS":
                current = None
            elif current is not None:
                current[1].append(tokens)
    return cells


def flatten(cells):
    devices, owner = {}, {}

    def walk(cell, nets, path):
        for tokens in cells[cell][1]:
            if tokens[0][0] != "X":
                raise SystemExit(f"{cell}: {tokens[0]} is no transistor, and the drawn core holds only transistors")
            nodes = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=") for t in tokens if "=" in t)
            local = []
            for net in nodes[:-1]:
                if net not in nets:
                    if owner.setdefault(net, path) != path:
                        raise SystemExit(f"net {net} is internal to two subcircuits")
                    nets[net] = net
                local.append(nets[net])
            model = nodes[-1]
            if model in cells:
                walk(model, dict(zip(cells[model][0], local)), path + "/" + tokens[0])
            elif model in ("SG13_LV_NMOS", "SG13_LV_PMOS"):
                d, g, s, _ = local
                devices[tokens[0]] = Device(tokens[0], model[-4:].lower(), d, g, s, microns(params["W"]),
                                            microns(params["L"]), int(params.get("NG", 1)))
            else:
                raise SystemExit(f"{tokens[0]}: unknown model {model}")

    ports = cells[TOP.upper()][0]
    walk(TOP.upper(), {p: p for p in ports}, TOP)
    return ports, devices


# fingers and islands
def finger(device, gate, left, right, wf, l):
    return {"device": device, "gate": gate, "left": left, "right": right, "wf": wf, "l": l}


def orient(devices, supply):
    """Orient each finger so that neighbours share a strip; break the diffusion where none can."""
    ends = [((d.s, d.d), (d.d, d.s)) for d in devices]

    def joins(i, a, b):
        left, right = devices[i - 1], devices[i]
        return (left.wf, left.l) == (right.wf, right.l) and ends[i - 1][a][1] == ends[i][b][0]

    def end_cost(net):
        return 0.0 if net == supply else 0.5 if net in SUPPLY.values() else 1.0

    # find the fewest breaks, then the supply at both ends
    cost = [[end_cost(ends[0][b][0]) for b in (0, 1)]]
    back = [[0, 0]]
    for i in range(1, len(devices)):
        options = [[cost[-1][a] + (0 if joins(i, a, b) else 10) for a in (0, 1)] for b in (0, 1)]
        back.append([o.index(min(o)) for o in options])
        cost.append([min(o) for o in options])
    last = [cost[-1][b] + end_cost(ends[-1][b][1]) for b in (0, 1)]
    sides = [last.index(min(last))]
    for i in range(len(devices) - 1, 0, -1):
        sides.insert(0, back[i][sides[0]])

    # cut the row into islands
    islands = [[]]
    for i, (device, b) in enumerate(zip(devices, sides)):
        if i and not joins(i, sides[i - 1], b):
            islands.append([])
        islands[-1].append(finger(device, device.g, *ends[i][b], device.wf, device.l))
    return islands


def group_islands(group, devices, kind, dummies):
    if isinstance(group, tuple):
        chosen = [devices[group[1][letter]] for letter in group[0]]
    else:
        chosen = [devices[name] for name in group for _ in range(devices[name].ng)]
    for d in chosen:
        if d.kind != kind:
            raise SystemExit(f"{d.name} is {d.kind}, placed in a {kind} row")
    supply = SUPPLY[kind]
    islands = orient(chosen, supply)

    # add the end dummies: in diffusion in a matched group or on a supply strip, else apart
    for side, edge in ((0, "left"), (-1, "right")):
        end = islands[side][side]
        net, at = end[edge], 0 if side == 0 else len(islands[side])
        if isinstance(group, tuple) or net == supply:
            strips = (supply, net) if side == 0 else (net, supply)
            islands[side].insert(at, finger(None, supply, *strips, end["wf"], end["l"]))
            if net != supply:
                dummies.append((net, kind, end["wf"], end["l"]))
        else:
            islands.insert(0 if side == 0 else len(islands), [finger(None, supply, supply, supply, end["wf"], end["l"])])
    return islands


# rows
class Row:
    def __init__(self, kind, groups, devices, dummies):
        self.kind, self.islands, x = kind, [], 0.0
        for group in groups:
            for island in group_islands(group, devices, kind, dummies):
                cell = pcell(kind, island)
                strips, gates = strips_and_gates(cell)
                self.islands.append((island, cell, x, strips, gates))
                x += strips[-1] + 0.15 + ISLAND_GAP
            x += GROUP_GAP - ISLAND_GAP
        self.width = x - GROUP_GAP
        self.offset = -round(self.width / 2, 2)
        fingers = [f for island in self.islands for f in island[0]]
        supply = {SUPPLY[kind]}
        self.wf = max(f["wf"] for f in fingers)
        self.gate_y = track_positions(ordered({f["gate"] for f in fingers} - supply), self.wf + 0.8, +1)
        self.sd_y = track_positions(ordered({f[s] for f in fingers for s in ("left", "right")} - supply), -0.65, -1)
        self.top = max([self.wf + 0.4] + [y + TRACK_W / 2 for y in self.gate_y.values()])
        self.bottom = min([-0.2] + [y - TRACK_W / 2 for y in self.sd_y.values()])

        # count supply strips beside a finger that conducts: not a dummy, nor a MOS capacitor
        self.sources = 0
        for island, *_ in self.islands:
            nets = [island[0]["left"]] + [f["right"] for f in island]
            for k, net in enumerate(nets):
                beside = island[max(k - 1, 0):k + 1]
                if net in supply and any(f["device"] is not None and f["gate"] not in supply
                                         and not {f["left"], f["right"]} <= supply for f in beside):
                    self.sources += 1


def ordered(nets):
    """Channel order: other signals, then the pairs mirrored about the middle, P side first."""
    present = [(p, n) for p, n in PAIRS if p in nets or n in nets]
    sides = [p for p, _ in present] + [n for _, n in present[::-1]]
    return sorted(n for n in nets if n not in sides) + [n for n in sides if n in nets]


def track_positions(nets, start, direction):
    return {net: start + direction * i * (TRACK_W + TRACK_SPACE) for i, net in enumerate(nets)}


def pcell(kind, island):
    wf, l = island[0]["wf"], island[0]["l"]
    return LAYOUT.create_cell(kind, "SG13_dev", {"w": f"{wf * len(island):.4f}u", "l": f"{l:.4f}u", "ng": str(len(island))})


def strips_and_gates(cell):
    """Centres of the PCell's source/drain strips, and centres and lengths of its gates."""
    def centres(layer):
        region = db.Region(cell.begin_shapes_rec(LAYOUT.layer(*layer))).merged()
        return sorted(((b.left + b.right) / 2000.0, (b.right - b.left) / 1000.0) for b in (p.bbox() for p in region.each()))
    return [x for x, _ in centres(M1)], centres(POLY)


def tie(kind, w, l):
    return LAYOUT.create_cell("ntap1" if kind == "pmos" else "ptap1", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})


# drawing
def via1(cell, x, y):
    box(cell, M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(cell, x, y):
    box(cell, V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_row(top, row, y0, index):
    """Place the row with its active bottom at y0, wire strips and gates to their tracks."""
    vias, supply = {}, SUPPLY[row.kind]
    for island, cell, x, strips, gates in row.islands:
        x += row.offset
        place(top, cell, x, y0)
        wf = island[0]["wf"]

        # strips down to the source/drain channel, supply strips on to the tie below
        for sx, net in zip(strips, [island[0]["left"]] + [f["right"] for f in island]):
            if net == supply:
                box(top, M1, x + sx - 0.08, y0 + row.bottom - TIE_CLEAR - 0.1, x + sx + 0.08, y0 + 0.1)
                continue
            ty = y0 + row.sd_y[net]
            box(top, M1, x + sx - 0.08, ty, x + sx + 0.08, y0 + 0.1)
            via1(top, x + sx, ty)
            vias.setdefault(("sd", net), []).append(x + sx)

        # gate heads up to the gate channel
        for (gx, length), f in zip(gates, island):
            gx += x
            head = max(length, 0.3) / 2
            box(top, POLY, gx - head, y0 + wf, gx + head, y0 + wf + 0.37)
            box(top, CONT, gx - 0.08, y0 + wf + 0.14, gx + 0.08, y0 + wf + 0.30)
            box(top, M1, gx - 0.13, y0 + wf + 0.09, gx + 0.13, y0 + wf + 0.35)
            if f["gate"] == supply:
                box(top, M1, gx - 0.08, y0 + wf + 0.09, gx + 0.08, y0 + row.top + TIE_CLEAR + 0.1)
                continue
            ty = y0 + row.gate_y[f["gate"]]
            box(top, M1, gx - 0.08, y0 + wf + 0.09, gx + 0.08, ty)
            via1(top, gx, ty)
            vias.setdefault(("gate", f["gate"]), []).append(gx)

    # cover the row's PMOS in one implant, without notches between islands
    if row.kind == "pmos":
        box(top, PSD, row.offset - 0.18, y0 - 0.3, row.offset + row.width + 0.18, y0 + row.wf + 0.45)
    return [{"net": net, "channel": (index, channel), "x1": min(xs), "x2": max(xs),
             "y": y0 + (row.sd_y if channel == "sd" else row.gate_y)[net]}
            for (channel, net), xs in vias.items()]


def plan_rows(devices):
    named = {n for _, rows in BLOCKS for row in rows for g in row if g != BOOSTER
             for n in (g[1].values() if isinstance(g, tuple) else g)}
    rest = sorted(n for n in devices if n not in named)
    print(f"booster block: {', '.join(rest)}")
    booster = {}
    for kind in SUPPLY:
        own = [n for n in rest if devices[n].kind == kind]
        right = [n for n in own if n.endswith("N")]
        booster[kind] = ([n for n in own if n not in right], right[::-1])

    # build each row, the booster split between its ends
    dummies, blocks = [], []
    for kind, rows in BLOCKS:
        built = []
        for row in rows:
            groups = [g for g in row if g != BOOSTER]
            if BOOSTER in row:
                groups = [booster[kind][0]] + groups + [booster[kind][1]]
            groups = [g for g in groups if g]
            if groups:
                built.append(Row(kind, groups, devices, dummies))
        if built:
            blocks.append((kind, built))

    # check every finger of the netlist is placed once
    placed = {}
    for _, rows in blocks:
        for row in rows:
            for island in row.islands:
                for f in island[0]:
                    if f["device"] is not None:
                        placed[f["device"].name] = placed.get(f["device"].name, 0) + 1
    for name, d in devices.items():
        if placed.get(name, 0) != d.ng:
            raise SystemExit(f"{name}: {d.ng} fingers in the netlist, {placed.get(name, 0)} placed")
    return blocks, dummies


def bar_height(above):
    return SPARSE_BAR_W if above is not None and 0 < above.sources <= SPARSE_STRIPS else BAR_W


def draw_blocks(top, blocks):
    """Stack the blocks from y = 0 down; return the track spans and the horizontal tie bars."""
    width = max(row.width for _, rows in blocks for row in rows) + 2 * (TIE_CLEAR + 1.0)
    left, right = -width / 2 - TIE_W, width / 2
    spans, bars, count, y = [], [], 0, 0.0
    for kind, rows in blocks:
        block_top, first_bar, above = y, len(bars), None
        for row in rows:
            height = bar_height(above)
            bars.append((kind, y - height, y))
            y -= height + TIE_CLEAR + row.top
            spans += draw_row(top, row, y, count)
            count += 1
            y += row.bottom - TIE_CLEAR
            above = row
        height = bar_height(above)
        bars.append((kind, y - height, y))
        y -= height

        # close the ring at both sides, between the bars
        for upper, lower in zip(bars[first_bar:], bars[first_bar + 1:]):
            for x in (left, right):
                # inset the tie cell 0.1 um at each end: its end contacts would sit closer
                # than Cnt.b to those of the bars; the fill below keeps the diffusion whole
                place(top, tie(kind, TIE_W, upper[1] - lower[2] - 0.2), x, lower[2] + 0.1)
                box(top, M1, x, lower[2], x + TIE_W, upper[1])
                box(top, ACTIV, x, lower[2], x + TIE_W, upper[1])
                if kind == "nmos":
                    box(top, PSD, x - 0.03, lower[2] - 0.03, x + TIE_W + 0.03, upper[1] + 0.03)
        if kind == "pmos":
            box(top, NWELL, left - 0.31, y - 0.31, right + TIE_W + 0.31, block_top + 0.31)
        y -= BLOCK_GAP

    # draw the bars across the whole width
    for kind, y1, y2 in bars:
        place(top, tie(kind, width + 2 * TIE_W, y2 - y1), left, y1)
        box(top, M1, left, y1, right + TIE_W, y2)
    return spans, [(kind, y1, y2, left, right + TIE_W) for kind, y1, y2 in bars]


def draw_wiring(top, spans, bars, ports):
    """Run a Metal3 trunk for every port and every net on more than one track."""
    count = {}
    for span in spans:
        count[span["net"]] = count.get(span["net"], 0) + 1
    trunk_nets = [n for n in count if count[n] > 1 or n in ports]

    # assign columns: the supplies in the middle, the pairs mirrored, then the rest
    columns = {"VSS": -(TRUNK_SPACE + RAIL_TRUNK_W) / 2, "VDD": (TRUNK_SPACE + RAIL_TRUNK_W) / 2}
    edges = [-RAIL_TRUNK_W - 1.5 * TRUNK_SPACE, RAIL_TRUNK_W + 1.5 * TRUNK_SPACE]
    pairs = [p for p in PAIRS if p[0] in trunk_nets and p[1] in trunk_nets]
    singles = sorted(n for n in trunk_nets if n not in columns and all(n not in p for p in pairs))
    for p, n in pairs:
        columns[p], columns[n] = edges[0] - TRUNK_W / 2, edges[1] + TRUNK_W / 2
        edges = [edges[0] - TRUNK_W - TRUNK_SPACE, edges[1] + TRUNK_W + TRUNK_SPACE]
    for i, net in enumerate(singles):
        side = 1 - i % 2
        columns[net] = edges[side] + (TRUNK_W / 2 if side else -TRUNK_W / 2)
        edges[side] += TRUNK_W + TRUNK_SPACE if side else -TRUNK_W - TRUNK_SPACE
    for net in ports:
        if net not in columns:
            raise SystemExit(f"port {net} has no trunk")

    # extend each track to its trunk, the two of a pair as mirror images
    for span in spans:
        if span["net"] in columns:
            span["x1"], span["x2"] = min(span["x1"], columns[span["net"]]), max(span["x2"], columns[span["net"]])
    for p, n in pairs:
        for sp in (s for s in spans if s["net"] == p):
            for sn in (s for s in spans if s["net"] == n and s["channel"] == sp["channel"]):
                x1, x2 = min(sp["x1"], -sn["x2"]), max(sp["x2"], -sn["x1"])
                sp["x1"], sp["x2"], sn["x1"], sn["x2"] = x1, x2, -x2, -x1

    # draw tracks, no shorter than the least Metal2 area allows, and their Via2
    ends = {}
    for s in spans:
        x1, x2 = s["x1"] - 0.15, s["x2"] + 0.15
        stretch = max(0.0, MIN_TRACK - (x2 - x1)) / 2
        box(top, M2, x1 - stretch, s["y"] - TRACK_W / 2, x2 + stretch, s["y"] + TRACK_W / 2)
        if s["net"] in columns:
            via2(top, columns[s["net"]], s["y"])
            ends.setdefault(s["net"], []).append(s["y"])
    for kind, y1, y2, *_ in bars:
        ends.setdefault(SUPPLY[kind], []).extend([y1, y2])

    # draw trunks, a pair's two of equal length, and label the signal ports
    for p, n in pairs:
        ends[p] = ends[n] = ends[p] + ends[n]
    trunks = {}
    for net, x in columns.items():
        w = RAIL_TRUNK_W if net in SUPPLY.values() else TRUNK_W
        y1, y2 = min(ends[net]) - 0.2, max(ends[net]) + 0.2
        y1 = min(y1, y2 - 0.8)
        box(top, M3, x - w / 2, y1, x + w / 2, y2)
        trunks[net] = db.Region(db.Box(um(x - w / 2), um(y1), um(x + w / 2), um(y2)))
        if net in ports and net not in SUPPLY.values():
            top.shapes(LAYOUT.layer(*M3_LABEL)).insert(db.Text(net, db.Trans(um(x), um(y2 - 0.2))))
    draw_supply(top, bars, trunks, max(-edges[0], edges[1]) - TRUNK_SPACE)
    return columns


def cuts(cell, layer, area, rows):
    """Fill an area with cuts on a lattice common to the whole cell, at the given heights; return them."""
    reach, pitch, half = um(CUT_MARGIN + CUT / 2), um(CUT_PITCH_X), um(CUT / 2)
    drawn = []
    for polygon in area.each():
        for piece in polygon.decompose_trapezoids():
            b = piece.bbox()
            k = -(-(b.left + reach) // pitch)
            while k * pitch <= b.right - reach:
                for y in (um(y) for y in rows):
                    if b.bottom + reach <= y <= b.top - reach:
                        drawn.append(db.Box(k * pitch - half, y - half, k * pitch + half, y + half))
                k += 1
    if cell is not None:
        for cut_box in drawn:
            cell.shapes(LAYOUT.layer(*layer)).insert(cut_box)
    return drawn


def draw_supply(top, bars, trunks, signal_edge):
    """Strap the bars in Metal2, land Metal3 wherever it is free, cover each supply's rows in Metal4."""
    x1, x2 = bars[0][3], bars[0][4]
    inner = signal_edge + PLATE_SPACE
    extents = {}
    for kind, y1, y2, *_ in bars:
        low, high = extents.get(SUPPLY[kind], (y1, y2))
        extents[SUPPLY[kind]] = (min(low, y1), max(high, y2))

    # plates in Metal3 beside the signal trunks, over each supply's own rows
    plates = {}
    for net, (y1, y2) in extents.items():
        plates[net] = db.Region()
        for a, b in ((x1, -inner), (inner, x2)):
            box(top, M3, a, y1, b, y2)
            plates[net].insert(db.Box(um(a), um(y1), um(b), um(y2)))

    # stripes in Metal4 under the width that needs slits (Slt.c), bridged across their gaps
    stripes = {}
    for net, (y1, y2) in extents.items():
        count = math.ceil((x2 - x1 + STRIPE_GAP) / (STRIPE_W + STRIPE_GAP))
        w = (x2 - x1 - (count - 1) * STRIPE_GAP) / count
        bridges = max(1, round((y2 - y1) / BRIDGE_PITCH))
        shapes = [(x1 + i * (w + STRIPE_GAP), y1, x1 + i * (w + STRIPE_GAP) + w, y2) for i in range(count)]
        for i in range(1, count):
            a = x1 + i * (w + STRIPE_GAP)
            for k in range(bridges):
                yb = y1 + (k + 0.5) * (y2 - y1) / bridges
                shapes.append((a - STRIPE_GAP, yb - BRIDGE_H / 2, a, yb + BRIDGE_H / 2))
        stripes[net] = db.Region()
        for shape in shapes:
            box(top, M4, *shape)
            stripes[net].insert(db.Box(*(um(v) for v in shape)))

    # strap each bar, and land Metal3 on it wherever no other net's Metal3 runs. The cuts start
    # at the top edge, where the source strips of the row above join the bar.
    for kind, y1, y2, *_ in bars:
        net = SUPPLY[kind]
        count = int((y2 - y1 - 2 * CUT_MARGIN - CUT) // CUT_PITCH_Y) + 1
        rows = [y2 - CUT_MARGIN - CUT / 2 - k * CUT_PITCH_Y for k in range(count)]
        strap = db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
        box(top, M2, x1, y1, x2, y2)
        cuts(top, V1, strap, rows)
        others = sum((r for n, r in trunks.items() if n != net), db.Region())
        others += sum((r for n, r in plates.items() if n != net), db.Region())
        landing = (strap - others.sized(um(0.24))).merged().sized(-um(0.15)).sized(um(0.15))
        landing = landing.interacting(db.Region(cuts(None, V2, landing, rows)))
        for polygon in landing.each():
            top.shapes(LAYOUT.layer(*M3)).insert(polygon)
        cuts(top, V2, landing, rows)

        # keep these Via3 off the plates, whose own rows need not line up with the bar's
        cuts(top, V3, (landing - plates[net].sized(um(0.22))) & stripes[net], rows)

    # join plates to stripes all the way up, on every third row of the lattice
    for net, (y1, y2) in extents.items():
        rows = [y1 + CUT_MARGIN + CUT / 2 + k * 3 * CUT_PITCH_Y
                for k in range(int((y2 - y1 - 2 * CUT_MARGIN - CUT) // (3 * CUT_PITCH_Y)) + 1)]
        cuts(top, V3, plates[net] & stripes[net], rows)

    # label each supply on its plate
    for net, (y1, y2) in extents.items():
        x = (inner + x2) / 2 * (-1 if net == "VSS" else 1)
        y = y1 + PIN_HEIGHT[net] * (y2 - y1)
        top.shapes(LAYOUT.layer(*M3_LABEL)).insert(db.Text(net, db.Trans(um(x), um(y))))


def check_dummies(dummies, netlist_dummies):
    """End dummies on a signal net are devices: the schematic must hold each as an XDUM line."""
    drawn = sorted((n, k, round(w, 4), round(l, 4)) for n, k, w, l in dummies)
    held = sorted((d.d, d.kind, round(d.wf, 4), round(d.l, 4)) for d in netlist_dummies
                  if d.g == d.s == SUPPLY[d.kind] and d.ng == 1)
    if drawn != held:
        print("the schematic's XDUM lines differ from the drawn end dummies, which are:")
        for net, kind, wf, l in drawn:
            rail = SUPPLY[kind]
            print(f"  XDUM.. {net} {rail} {rail} {rail} sg13_lv_{kind} w={wf:g}u l={l:g}u ng=1")
        raise SystemExit(1)
    print(f"{len(drawn)} end dummies on signal nets, as in the schematic")


def build():
    # read the netlists
    ports, devices = flatten(read_subcircuits())
    netlist_dummies = [devices.pop(n) for n in [n for n in devices if n.startswith("XDUM")]]
    print(f"{len(devices)} devices and {len(netlist_dummies)} dummies from {', '.join(NETLISTS)}")

    # place, wire and check
    blocks, dummies = plan_rows(devices)
    top = LAYOUT.create_cell(TOP)
    spans, bars = draw_blocks(top, blocks)
    columns = draw_wiring(top, spans, bars, ports)
    size = top.dbbox()
    print(f"{sum(len(rows) for _, rows in blocks)} rows, {len(columns)} trunks, {size.width():.1f} x {size.height():.1f} um")
    check_dummies(dummies, netlist_dummies)

    # write the GDS
    os.makedirs(os.path.join(ROOT, os.path.dirname(GDS)), exist_ok=True)
    LAYOUT.write(os.path.join(ROOT, GDS))
    print(f"wrote {GDS}")


def write_png(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    for key, value in (("text-visible", "false"), ("background-color", "#ffffff"), ("grid-visible", "false")):
        view.set_config(key, value)
    view.load_layout(os.path.join(ROOT, GDS))
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    extent = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(extent)
    view.save_image(os.path.join(ROOT, path), 400, int(400 * extent.height() / extent.width()))
    print(f"wrote {path}")


if __name__ == "__main__":
    # register the kit's PCells (library SG13_dev) from plain Python
    sys.modules["pya"] = db
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

    build()
    if "--png" in sys.argv:
        write_png(sys.argv[sys.argv.index("--png") + 1])
