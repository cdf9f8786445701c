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
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

results = []


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def line_pair(spec, x, y, width, length, space, other=0.2, run=None):
    # Draw a horizontal line and a neighbour above it, facing it over the run
    return [(spec, (x, y, x + length, y + width)),
            (spec, (x, y + width + space, x + (run or length), y + width + space + other))]


def write(name, shapes, child=(), cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, box in shapes:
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


def case(name, path, code, figures=None, nearest=None, lines=(), cell=None):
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

# Clean layout with the margins it was drawn with
near = [(ACTIV, (9, 9, 10, 10))]
decoys = [(NWELL, (30, -5, 50, 5)), (ACTIV, (40, 0, 41, 1)),
          (ACTIV, (35, 0, 36, 1)), (PSD, (34.9, -0.1, 36.1, 1.1)), (CONT, (35.4, 0.4, 35.56, 0.56)),
          (ACTIV, (11, 9, 12, 10)), (PSD, (10.9, 8.9, 12.1, 10.1))]
metals = (line_pair(METAL1, 0, 20, 0.5, 2, 0.3) + line_pair(METAL2, 0, 30, 12, 12, 0.7, other=0.3)
          + line_pair(METAL3, 0, 50, 0.5, 2, 0.3) + line_pair(TOPMETAL2, 0, 100, 6, 60, 5.2, other=2))
case("clean", write("clean", near + decoys + metals, child=tie(-5, -5)), 0,
     figures={"lu_margin_um": 20 - 9 * 2 ** 0.5, "wide_space_margin_um": 0.06},
     nearest={("Metal1", 0.3): 0.3, ("Metal2", 10.0): 0.7, ("Metal3", 0.39): 0.3, ("TopMetal2", 5.0): 5.2},
     lines=[r"^rules: PASS$"])

# N+ reaching 25 um from the only tie
far = [(ACTIV, (24, 0, 26, 1)), (METAL1, (0, 20, 5, 20.2))]
case("lu_far", write("lu_far", tie(0, 0) + far), 1,
     figures={"lu_margin_um": -5.0}, lines=[r"^violation: LU\.b: N\+ beyond 20\.0 um"])

# N+ at the centre of a tie ring 60 um across, 29 um from its inner edge
ring = []
for box in [(0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)]:
    ring += [(ACTIV, box), (PSD, box)]
middle = [(ACTIV, (29.5, 29.5, 30.5, 30.5)), (METAL1, (0, 70, 5, 70.2))]
case("lu_ring", write("lu_ring", ring + [(CONT, (0.42, 0.42, 0.58, 0.58))] + middle), 1,
     figures={"lu_margin_um": -9.0}, lines=[r"^violation: LU\.b: N\+ beyond 20\.0 um"])

# Metal1 at 0.2 um beside a 0.5 um line over 2 um
tight = line_pair(METAL1, 0, 20, 0.5, 2, 0.2)
case("metal1_space", write("metal1_space", tie(0, 0) + near + tight), 1,
     figures={"lu_margin_um": 20 - 9 * 2 ** 0.5, "wide_space_margin_um": -0.02},
     lines=[r"^violation: Metal1: space 0\.200 um < 0\.22 um"])

# Metal2 at 0.3 um beside a 12 um square
square = line_pair(METAL2, 0, 20, 12, 12, 0.3, other=0.3)
case("metal2_wide", write("metal2_wide", tie(0, 0) + near + square), 1,
     figures={"wide_space_margin_um": -0.3},
     lines=[r"^violation: Metal2: space 0\.300 um < 0\.6 um beside a line wider than 10\.0 um"])

# Wide lines at exactly their space, and pairs just short of the width or run
exact = (line_pair(METAL1, 0, 20, 0.5, 2, 0.22) + line_pair(METAL4, 0, 30, 12, 12, 0.6, other=0.3)
         + line_pair(TOPMETAL2, 0, 100, 6, 60, 5.0, other=2)
         + line_pair(METAL1, 20, 20, 0.3, 2, 0.2) + line_pair(METAL1, 30, 20, 0.5, 2, 0.2, run=1.0))
case("exact", write("exact", tie(0, 0) + near + exact), 0,
     figures={"wide_space_margin_um": 0.0},
     nearest={("Metal4", 10.0): 0.6, ("TopMetal2", 5.0): 5.0}, lines=[r"^rules: PASS$"])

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

failed = results.count(False)
print(f"{len(results) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
