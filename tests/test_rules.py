#!/usr/bin/env python3
# Known-answer tests of the layout rule script
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
OUT = os.path.join(ROOT, "build", "tests", "rules")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.M)
NEAREST = re.compile(r"^(\w+): \d+ lines wider than ([0-9.]+) um, nearest space (?:at least )?([0-9.]+) um", re.M)
TOLERANCE = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

# Via resistance (Ohm, target and maximum) and sheet resistance (Ohm/sq) that the rule script takes
VIA_OHMS = (9.0, 20.0)
METAL2_SHEET = METAL3_SHEET = 0.088

results = []


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def line_pair(spec, x, y, width, length, space, other=0.2, run=None):
    # Draw a horizontal line and a neighbour above it, facing it over the run
    return [(spec, (x, y, x + length, y + width)),
            (spec, (x, y + width + space, x + (run or length), y + width + space + other))]


def cut(spec, x, y):
    return (spec, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))


def label(name, x, y):
    return (METAL3_LABEL, (name, x, y))


def tie_bar(x, y, length, height, sources):
    """A substrate tie bar with its Metal1, and NMOS fingers above it whose sources join it."""
    shapes = [(ACTIV, (x, y, x + length, y + height)),
              (PSD, (x - 0.1, y - 0.1, x + length + 0.1, y + height + 0.1)),
              (METAL1, (x, y, x + length, y + height))]
    shapes += [(CONT, (x + k + 0.42, y + 0.42, x + k + 0.58, y + 0.58)) for k in range(int(length))]
    for xs in sources:
        # a finger with its gate left free, its source strip down to the bar
        bottom = y + height + 1.0
        shapes += [(ACTIV, (xs - 0.4, bottom, xs + 0.6, bottom + 2)),
                   (POLY, (xs + 0.05, bottom - 0.2, xs + 0.18, bottom + 2.2)),
                   (CONT, (xs - 0.08, bottom + 0.9, xs + 0.08, bottom + 1.06)),
                   (METAL1, (xs - 0.08, y + height, xs + 0.08, bottom + 1.2)),
                   (CONT, (xs + 0.32, bottom + 0.9, xs + 0.48, bottom + 1.06)),
                   (METAL1, (xs + 0.26, bottom + 0.8, xs + 0.54, bottom + 1.16))]
    return shapes


def via_rows(spec, x1, x2, rows):
    # cuts 0.48 um apart along, 0.41 um across
    count = int((x2 - x1 - 0.29) // 0.48) + 1
    return [cut(spec, x1 + 0.145 + k * 0.48, y) for k in range(count) for y in rows]


def strapped_bar(x, y):
    """A 40 um bar that 20 strips join, strapped in Metal2 and landed on a Metal3 plate with its pin."""
    rows = [y + 0.185 + k * 0.41 for k in range(4)]
    return (tie_bar(x, y, 40, 1.6, [x + 1 + 2 * k for k in range(20)]) + [(METAL2, (x, y, x + 40, y + 1.6))]
            + via_rows(VIA1, x, x + 40, rows) + [(METAL3, (x, y - 10, x + 40, y + 1.6))]
            + via_rows(VIA2, x, x + 40, rows) + [label("VSS", x + 20, y - 8)])


def write(name, shapes, child=(), cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, box in shapes:
        if spec == METAL3_LABEL:
            text, tx, ty = box
            top.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(tx, ty))))
            continue
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))

    # Place the child shapes through a shifted instance to check flattening
    if child:
        sub = layout.create_cell("ptap")
        for spec, box in child:
            sub.shapes(layout.layer(*spec)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(5, 5))))
    path = os.path.join(OUT, name + ".gds")
    layout.write(path)
    return path


def case(name, path, code, figures=None, nearest=None, lines=(), cell=None, close=None):
    command = [sys.executable, SCRIPT, path] + ([cell] if cell else [])
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        print(f"FAIL {name}: time-out", flush=True)
        results.append(False)
        return
    output = result.stdout + result.stderr
    with open(os.path.join(OUT, name + ".log"), "w") as log:
        log.write(output)

    # Compare exit code, figures, nearest spaces and listed lines
    found = {key: float(value) for key, value in FIGURE.findall(output)}
    spaces = {(layer, float(width)): float(space) for layer, width, space in NEAREST.findall(output)}
    problems = [] if result.returncode == code else [f"exit {result.returncode}, expected {code}"]
    for key, value in (figures or {}).items():
        if key not in found:
            problems.append(f"no {key}")
        elif abs(found[key] - value) > TOLERANCE:
            problems.append(f"{key} = {found[key]}, expected {value:.3f}")
    for key, (value, fraction) in (close or {}).items():
        if key not in found:
            problems.append(f"no {key}")
        elif abs(found[key] - value) > fraction * value:
            problems.append(f"{key} = {found[key]}, expected {value:.3f} within {fraction:.0%}")
    for key, value in (nearest or {}).items():
        if abs(spaces.get(key, -1) - value) > TOLERANCE:
            problems.append(f"{key[0]} nearest space {spaces.get(key)}, expected {value}")
    for pattern in lines:
        if not re.search(pattern, output, re.M):
            problems.append(f"no line matching '{pattern}'")
    shown = ", ".join(f"{key} = {value}" for key, value in found.items()) or "no figures"
    print(f"{'FAIL' if problems else 'PASS'} {name}: {'; '.join(problems) or shown}", flush=True)
    results.append(not problems)


os.makedirs(OUT, exist_ok=True)

# Every layout below that should measure gets this bar, far from its own shapes
bar = strapped_bar(200, 200)

# Clean layout with the margins it was drawn with
near = [(ACTIV, (9, 9, 10, 10))]
decoys = [(NWELL, (30, -5, 50, 5)), (ACTIV, (40, 0, 41, 1)),
          (ACTIV, (35, 0, 36, 1)), (PSD, (34.9, -0.1, 36.1, 1.1)), (CONT, (35.4, 0.4, 35.56, 0.56)),
          (ACTIV, (11, 9, 12, 10)), (PSD, (10.9, 8.9, 12.1, 10.1))]
metals = (line_pair(METAL1, 0, 20, 0.5, 2, 0.3) + line_pair(METAL2, 0, 30, 12, 12, 0.7, other=0.3)
          + line_pair(METAL3, 0, 50, 0.5, 2, 0.3) + line_pair(TOPMETAL2, 0, 100, 6, 60, 5.2, other=2))
case("clean", write("clean", near + decoys + metals + bar, child=tie(-5, -5)), 0,
     figures={"lu_margin_um": 20 - 9 * 2 ** 0.5, "wide_space_margin_um": 0.06},
     nearest={("Metal1", 0.3): 0.3, ("Metal2", 10.0): 0.7, ("Metal3", 0.39): 0.3, ("TopMetal2", 5.0): 5.2},
     lines=[r"^rules: PASS$"])

# N+ reaching 25 um from the only tie
far = [(ACTIV, (24, 0, 26, 1)), (METAL1, (0, 20, 5, 20.2))]
case("lu_far", write("lu_far", tie(0, 0) + far + bar), 1,
     figures={"lu_margin_um": -5.0}, lines=[r"^violation: LU\.b: N\+ beyond 20\.0 um"])

# N+ at the centre of a tie ring 60 um across, 29 um from its inner edge
ring = []
for box in [(0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)]:
    ring += [(ACTIV, box), (PSD, box)]
middle = [(ACTIV, (29.5, 29.5, 30.5, 30.5)), (METAL1, (0, 70, 5, 70.2))]
pinned = [(METAL1, box) for _, box in ring[::2]] + [cut(VIA1, 30, 0.5), (METAL2, (29.6, 0.1, 30.4, 0.9)),
                                                    cut(VIA2, 30, 0.5), (METAL3, (29.5, -3, 30.5, 0.95)),
                                                    label("VSS", 30, -2)]
case("lu_ring", write("lu_ring", ring + [(CONT, (0.42, 0.42, 0.58, 0.58))] + middle + pinned + bar), 1,
     figures={"lu_margin_um": -9.0}, lines=[r"^violation: LU\.b: N\+ beyond 20\.0 um"])

# Metal1 at 0.2 um beside a 0.5 um line over 2 um
tight = line_pair(METAL1, 0, 20, 0.5, 2, 0.2)
case("metal1_space", write("metal1_space", tie(0, 0) + near + tight + bar), 1,
     figures={"lu_margin_um": 20 - 9 * 2 ** 0.5, "wide_space_margin_um": -0.02},
     lines=[r"^violation: Metal1: space 0\.200 um < 0\.22 um"])

# Metal2 at 0.3 um beside a 12 um square
square = line_pair(METAL2, 0, 20, 12, 12, 0.3, other=0.3)
case("metal2_wide", write("metal2_wide", tie(0, 0) + near + square + bar), 1,
     figures={"wide_space_margin_um": -0.3},
     lines=[r"^violation: Metal2: space 0\.300 um < 0\.6 um beside a line wider than 10\.0 um"])

# Wide lines at exactly their space, and pairs just short of the width or run
exact = (line_pair(METAL1, 0, 20, 0.5, 2, 0.22) + line_pair(METAL4, 0, 30, 12, 12, 0.6, other=0.3)
         + line_pair(TOPMETAL2, 0, 100, 6, 60, 5.0, other=2)
         + line_pair(METAL1, 20, 20, 0.3, 2, 0.2) + line_pair(METAL1, 30, 20, 0.5, 2, 0.2, run=1.0))
case("exact", write("exact", tie(0, 0) + near + exact + bar), 0,
     figures={"wide_space_margin_um": 0.0},
     nearest={("Metal4", 10.0): 0.6, ("TopMetal2", 5.0): 5.0}, lines=[r"^rules: PASS$"])

# A bar strapped along its length and landed on a wide Metal3 plate
case("bar_strapped", write("bar_strapped", strapped_bar(0, 0)), 0,
     lines=[r"^tie resistance: VSS bar .* 20 strips", r"^rules: PASS$"])

# The same bar reaching a Metal3 trunk through one Via1 and one Via2 at its middle
single = (tie_bar(0, 0, 40, 1.6, [1 + 2 * k for k in range(20)])
          + [(METAL2, (19.6, 0.4, 20.4, 1.2)), cut(VIA1, 20, 0.8), cut(VIA2, 20, 0.8)]
          + [(METAL3, (19.5, -10, 20.5, 1.3)), label("VSS", 20, -9)])
case("bar_single_via", write("bar_single_via", single), 1,
     lines=[r"^violation: tie resistance: VSS bar at y = 0\.80 um, [0-9.]+ Ohm > 0\.2 Ohm"])

# One strip into a bar whose only way out is a Metal2 strip 1 um wide and 100 um long between
# two 2 x 2 via arrays, then 3.25 squares of Metal3 trunk up to the pin
SQUARES, TRUNK_SQUARES = 100, 3.25
strip = (tie_bar(0, 0, 12, 1, [1.0]) + [cut(VIA1, x, y) for x in (0.76, 1.24) for y in (0.295, 0.705)]
         + [(METAL2, (0.4, 0, 101.6, 1))] + [cut(VIA2, x, y) for x in (100.76, 101.24) for y in (0.295, 0.705)]
         + [(METAL3, (100.5, 0, 101.5, 4.5)), label("VSS", 101, 0.5 + TRUNK_SQUARES)])
wires = SQUARES * METAL2_SHEET + TRUNK_SQUARES * METAL3_SHEET
case("bar_strip", write("bar_strip", strip), 1,
     close={"tie_res_typ_ohm": (wires + 2 * VIA_OHMS[0] / 4, 0.03), "tie_res_ohm": (wires + 2 * VIA_OHMS[1] / 4, 0.03)})

# Bars that cannot be measured: no pin label, a pin the bar does not reach, two pins
unlabelled = [s for s in strapped_bar(0, 0) if s[0] != METAL3_LABEL]
case("bar_no_pin", write("bar_no_pin", unlabelled), 2, lines=[r"^error: tie bars at y = 0\.80 um reach 0 pin labels"])
apart = unlabelled + [(METAL3, (0, 20, 5, 21)), label("VSS", 2, 20.5)]
case("bar_apart", write("bar_apart", apart), 2, lines=[r"^error: tie bars at y = 0\.80 um reach 0 pin labels"])
twice = strapped_bar(0, 0) + [label("VDD", 30, -8)]
case("bar_two_pins", write("bar_two_pins", twice), 2, lines=[r"^error: tie bars at y = 0\.80 um reach 2 pin labels"])

# A bar that only dummies join: each gate is tied to its source strip
dummies = strapped_bar(0, 0)
for k in range(20):
    xs = 1 + 2 * k
    dummies += [(CONT, (xs + 0.035, 2.42, xs + 0.195, 2.58)), (METAL1, (xs - 0.08, 2.36, xs + 0.25, 2.64))]
case("bar_dummies", write("bar_dummies", dummies), 2, lines=[r"no strip that carries current joins it",
                                                              r"^error: no strip that carries current joins a tie bar"])

# A bar that only MOS capacitors join: each drain is tied to the bar beside its source
capacitors = strapped_bar(0, 0)
for k in range(20):
    xs = 1 + 2 * k
    capacitors += [(METAL1, (xs + 0.32, 1.6, xs + 0.48, 3.5))]
case("bar_capacitors", write("bar_capacitors", capacitors), 2,
     lines=[r"^error: no strip that carries current joins a tie bar"])

# Inputs with nothing to measure
case("missing_gds", os.path.join(OUT, "absent.gds"), 2, lines=[r"^error: no GDS"])
clean = os.path.join(OUT, "clean.gds")
with open(clean, "rb") as source, open(os.path.join(OUT, "truncated.gds"), "wb") as target:
    data = source.read()
    target.write(data[:len(data) // 2])
case("truncated_gds", os.path.join(OUT, "truncated.gds"), 2, lines=[r"^error: cannot read"])
case("missing_cell", clean, 2, cell="nosuch", lines=[r"^error: no cell nosuch"])
case("no_nplus", write("no_nplus", tie(0, 0) + tight), 2, lines=[r"^error: no N\+ area"])
case("no_metal", write("no_metal", tie(0, 0) + near), 2, lines=[r"^error: no metal"])
case("no_bar", write("no_bar", tie(0, 0) + near + metals), 2, lines=[r"^error: no tie bar"])

failed = results.count(False)
print(f"{len(results) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
