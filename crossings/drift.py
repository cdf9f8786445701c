#!/usr/bin/env python3
"""misfold trim drift record"""
import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from common import ROOT, say, tree_state
CONFIG = "crossings/misfold_crossings.toml"
OFFSETS_MV = [5.0, 10.0, -5.0]
HOLD_CORNERS = ["tt_cold", "tt", "tt_hot"]
TEMPS = {"tt_cold": -40, "tt": 27, "tt_hot": 85}
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+)")


def sim(bench, corners, params, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", "1", "--out", out]
    for name, value in params.items():
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        head, _, tail = line.partition(": ")
        words = head.split()
        if len(words) >= 2 and words[0] == bench and words[1] in corners:
            figures[words[1]] = {k: float(v) for k, v in FIGURE.findall(tail)}
    return done.returncode, figures, done.stdout + done.stderr


def has_bench(name):
    done = subprocess.run(["signoff", "sim", CONFIG, "no_such_bench"], cwd=ROOT,
                          capture_output=True, text=True)
    listed = (done.stdout + done.stderr).partition("there are:")[2]
    return name in [b.strip() for b in listed.split(",")]


def calibrate(vos_mv, given):
    tag = f"{vos_mv:+g} mV"
    if vos_mv in given:
        say(f"calibration at {tag}: code {given[vos_mv]:+d} given on the command line")
        return {"code": given[vos_mv], "source": "given", "after_mv": None, "note": ""}
    say(f"calibration at {tag}: mainos at tt started")
    out = os.path.join("build", "drift", f"cal_{vos_mv:+g}mV")
    code, figures, log = sim("mainos", ["tt"], {"vos": vos_mv / 1000}, out)
    got = figures.get("tt", {})
    if "code_sgn" not in got or "code_mag" not in got:
        say(f"calibration at {tag}: failed (exit {code}), no final code printed")
        return {"code": None, "source": "mainos", "after_mv": None,
                "note": f"mainos printed no final code (exit {code})"}
    signed = int(round(got["code_mag"])) * (1 if got["code_sgn"] > 0.5 else -1)
    say(f"calibration at {tag}: code {signed:+d}")
    return {"code": signed, "source": "mainos", "after_mv": got.get("offset_after_signed_mv"),
            "note": ""}


def hold(vos_mv, cal):
    tag = f"{vos_mv:+g} mV"
    if cal["code"] is None:
        return {}
    say(f"hold at {tag}: code {cal['code']:+d} at {', '.join(HOLD_CORNERS)} started")
    out = os.path.join("build", "drift", f"hold_{vos_mv:+g}mV")
    code, figures, log = sim("drift", HOLD_CORNERS, {"code": cal["code"], "vos": vos_mv / 1000},
                             out)
    residual = {c: figures.get(c, {}).get("offset_mv") for c in HOLD_CORNERS}
    for line in log.splitlines():
        if line.startswith("Not a sign-off. "):
            residual["netlist"] = line[len("Not a sign-off. "):].split("; runs in")[0]
    shown = ", ".join(f"{c} {fmt(residual[c])}" for c in HOLD_CORNERS)
    say(f"hold at {tag}: residual in mV {shown} (exit {code})")
    return residual


def fmt(value):
    return "failed" if value is None else f"{value:.3f}"


def write_record(path, rows, started, commit, dirty):
    lines = []
    add = lines.append
    add("# Drift of a trim code")
    add("")
    add("The trim DAC's unit current is set by the bias reference, while the input pair's gm "
        "follows temperature. A code found at 27 C therefore corrects a different offset at "
        "-40 C and at 85 C. This record calibrates the IP at tt, 1.2 V and 27 C against an "
        "offset of the source, reads the final code, then holds that code and reads the "
        "residual offset at the pins at -40, 27 and 85 C (tt, 1.2 V, corners tt_cold, tt and "
        "tt_hot). Re-calibrate after a change of temperature.")
    add("")
    add("You make the record with `make drift` from the project's root. The "
        "calibration is the whole-IP transient `mainos` (comparator and logic included). The "
        "residual comes from the DC deck `benches/drift.sp`, which holds a signed code and the "
        "source offset and prints `offset_mv`, the differential output / 4 with its sign. You "
        "can run it alone with `signoff sim crossings/misfold_crossings.toml drift --corner "
        "tt_hot --samples 0 -j 1 --at code=C --at vos=V`, with C a signed integer code and V "
        "in volts. Each parameter needs its own `--at`, because a comma makes a sweep.")
    add("")
    add("## Run")
    add("")
    tree = "with uncommitted changes" if dirty else "clean"
    netlists = sorted({r[2]["netlist"] for r in rows if r[2].get("netlist")})
    add(f"Run on {started:%Y-%m-%d %H:%M} at commit {commit} (working tree {tree}), without "
        "mismatch. The netlists, as signoff reported them: "
        + ("; ".join(netlists) or "not reported") + ".")
    add("")
    add("| source offset (mV) | code found | offset after calibration (mV) | residual at -40 C (mV) "
        "| residual at 27 C (mV) | residual at 85 C (mV) |")
    add("|---|---|---|---|---|---|")
    for vos_mv, cal, residual in rows:
        found = "not found" if cal["code"] is None else f"{cal['code']:+d}"
        if cal["source"] == "given":
            found += " (given)"
        after = "" if cal["after_mv"] is None else f"{cal['after_mv']:.3f}"
        add(f"| {vos_mv:+g} | {found} | {after} | {fmt(residual.get('tt_cold'))} | "
            f"{fmt(residual.get('tt'))} | {fmt(residual.get('tt_hot'))} |")
    notes = [(vos_mv, cal["note"]) for vos_mv, cal, _ in rows if cal["note"]]
    if notes:
        add("")
        for vos_mv, note in notes:
            add(f"At {vos_mv:+g} mV the calibration failed: {note}.")
    add("")
    add("The offset after calibration is the transient's own reading (comparator idle after "
        "DONE); the residuals are operating points at the held code, both referred to the pins.")
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Calibrate at 27 C, hold the code, read the drift.")
    parser.add_argument("--offsets", default=",".join(f"{v:g}" for v in OFFSETS_MV),
                        help="source offsets in mV, INP above INN")
    parser.add_argument("--code", action="append", default=[], metavar="VOS_MV:CODE",
                        help="use this code for that offset instead of calibrating")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", default="doc/drift.md")
    args = parser.parse_args()
    offsets = [float(v) for v in args.offsets.split(",")]
    given = {}
    for item in args.code:
        vos, _, code = item.partition(":")
        given[float(vos)] = int(code)
    jobs = max(1, min(args.jobs, 2))

    # note the tree before anything runs
    started = datetime.datetime.now()
    commit, dirty = tree_state()
    say(f"drift: offsets {', '.join(f'{v:+g}' for v in offsets)} mV, commit {commit}"
        f"{' (uncommitted changes)' if dirty else ''}")

    # check that the calibration bench exists
    if any(v not in given for v in offsets) and not has_bench("mainos"):
        say(f"drift: {CONFIG} has no bench mainos, so no calibration can run; give the codes "
            "with --code VOS_MV:CODE")
        return 1

    # calibrate, then hold each code at the three temperatures
    def one(vos_mv):
        cal = calibrate(vos_mv, given)
        return vos_mv, cal, hold(vos_mv, cal)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(one, offsets))

    write_record(args.record, rows, started, commit, dirty)
    failed = [r for r in rows if r[1]["code"] is None
              or any(r[2].get(c) is None for c in HOLD_CORNERS)]
    say(f"drift: {len(rows) - len(failed)} of {len(rows)} offsets complete; record in {args.record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
