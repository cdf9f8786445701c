#!/usr/bin/env python3
"""misfold crossings record"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from common import ROOT, say, tree_state
CONFIG = "crossings/misfold_crossings.toml"
BENCHES = ["ol", "cmstep", "cmdc", "trim", "dmloop", "cmloop", "main"]
CORNERS = ["ss_cold_lv", "ff_hot_lv", "ff_wcs", "ss_bcs"]

REASONS = {
    "ss_cold_lv": "slow and cold at the low supply, with typical passives (the CI corner "
                  "ss_cold takes wcs)",
    "ff_hot_lv": "fast and hot at the low supply, with typical passives",
    "ff_wcs": "cold gives rhigh its highest value and the ff OTA its widest bandwidth, so the "
              "network's pole sits nearest the crossover",
    "ss_bcs": "hot gives rhigh its lowest value, so the network loads the slow OTA hardest at its "
              "lowest supply and gm",
}

FIGURES = re.compile(r"^(\S+) (\S+)(?: (.*?))?: (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
LOGGED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def run_job(job, index, total):
    bench, corner = job
    out = os.path.join("build", "crossings", f"{bench}.{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", out]
    say(f"[{index}/{total}] {bench} at {corner}: started")
    start = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        code, stdout, stderr = done.returncode, done.stdout, done.stderr
    except OSError as error:
        code, stdout, stderr = -1, "", str(error)
    seconds = time.time() - start
    result = parse(bench, corner, code, stdout, stderr)
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    with open(os.path.join(ROOT, out, "signoff.out"), "w") as f:
        f.write(stdout + stderr)
    result["figures"] = logged_figures(os.path.join(ROOT, out, "spec", bench), corner) or \
        result["figures"]
    result["seconds"] = seconds
    say(f"[{index}/{total}] {bench} at {corner}: {result['status']} in {seconds:.0f} s "
        f"({len(result['rows'])} rows, exit {code})")
    return result


def parse(bench, corner, code, stdout, stderr):
    figures, rows, other = [], [], []
    netlist = ""
    for line in stdout.splitlines():
        line = line.rstrip()
        if line.startswith("Not a sign-off. "):
            netlist = line[len("Not a sign-off. "):].split("; runs in")[0]
            continue
        if not line:
            continue
        row = ROW.match(line)
        if row:
            rows.append((row.group(1), row.group(2), row.group(3)))
            continue
        fig = FIGURES.match(line)
        if fig and fig.group(1) == bench and fig.group(2) == corner:
            figures.append((fig.group(3) or "", fig.group(4)))
            if "ngspice" not in fig.group(4) and "=" in fig.group(4):
                continue
        other.append(line)
    other += [line for line in stderr.splitlines() if line.strip()]

    # classify: only a clean exit with every row met is a pass
    verdicts = [status for _, status, _ in rows]
    if code not in (0, 1) or not rows:
        status = "failed"
    elif any(v.startswith("not measured") for v in verdicts):
        status = "failed"
    elif any(v.startswith("missed") for v in verdicts):
        status = "missed"
    elif code == 0 and all(v.startswith("met") for v in verdicts):
        status = "met"
    else:
        status = "failed"
    return {"bench": bench, "corner": corner, "code": code, "status": status,
            "figures": figures, "rows": rows, "other": other, "netlist": netlist}


def point_name(folder, corner):
    words = folder[len(corner):].strip("_").split("_")
    pairs, name = [], []
    for word in words:
        try:
            float(word)
        except ValueError:
            name.append(word)
            continue
        pairs.append(f"{'_'.join(name)}={word}")
        name = []
    return " ".join(pairs)


def logged_figures(folder, corner):
    # read every figure from the run logs, since signoff's summary line shortens long lists
    if not os.path.isdir(folder):
        return []
    figures = []
    for point in sorted(os.listdir(folder)):
        logs = [os.path.join(folder, point, name) for name in ("run.log", "post.log")]
        if not point.startswith(corner) or not os.path.isfile(logs[0]):
            continue
        found = []
        for log in filter(os.path.isfile, logs):
            with open(log, errors="replace") as f:
                found += [f"{m.group(1)}={m.group(2)}" for m in map(LOGGED.match, f) if m]
        if found:
            figures.append((point_name(point, corner), ", ".join(found)))
    return figures


def tt_only_rows():
    # follow the includes to the rows that the specification states at fewer corners
    rows, queue, seen = {}, [CONFIG], set()
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(os.path.join(ROOT, path), "rb") as f:
            data = tomllib.load(f)
        include = data.get("include", [])
        queue += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            if "corners" in spec:
                rows[spec["name"]] = spec["corners"]
    return rows


def cell(text):
    return text.replace("|", "\\|")


def write_record(path, results, started, commit, dirty):
    lines = []
    add = lines.append
    fewer = tt_only_rows()

    def label(name):
        if name in fewer:
            return f"{name} (stated at {', '.join(fewer[name])} only)"
        return name

    add("# Crossings")
    add("")
    add("The CI corners hold each row at typical, at ss with 1.08 V and at ff with 1.32 V, each "
        "with its paired passives. The crossings below are the other corners that the "
        "specification's ranges allow. Each block's shortest bench runs once at each of them, "
        "outside CI, and is judged against the same locked rows. Note that `signoff sim "
        "--corner` judges every row of a bench at the corner given, also a row that the "
        "specification states at fewer corners; such a row is marked, and its verdict at a "
        "crossing is for reading only. You run the record with "
        "`make crossings` from the project's root, and one bench at one crossing "
        "with `signoff sim crossings/misfold_crossings.toml BENCH --corner C --samples 0 -j 1`.")
    add("")
    add("| corner | MOS | VDD (V) | temperature (C) | rhigh and cap_cmim | reason |")
    add("|---|---|---|---|---|---|")
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f).get("corner", [])}
    for name in sorted({r["corner"] for r in results}, key=lambda n: (n not in corners, n)):
        c = corners.get(name)
        if c is None:
            add(f"| {name} | | | | | a CI corner, as in signoff/misfold.limits.toml |")
            continue
        add(f"| {name} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} | "
            f"{REASONS.get(name, '')} |")
    add("")
    add("## Run")
    add("")
    tree = "with uncommitted changes" if dirty else "clean"
    netlists = sorted({r["netlist"] for r in results if r["netlist"]})
    add(f"Run on {started:%Y-%m-%d %H:%M} at commit {commit} (working tree {tree}), without "
        "mismatch. A run that crashed or printed no verdict counts as failed, never as met. "
        "The netlists, as signoff reported them: " + ("; ".join(netlists) or "not reported") + ".")
    add("")
    counts = {}
    for result in results:
        counts[result["status"]] = counts.get(result["status"], 0) + 1
    add("| runs | met | missed | failed |")
    add("|---|---|---|---|")
    add(f"| {len(results)} | {counts.get('met', 0)} | {counts.get('missed', 0)} | "
        f"{counts.get('failed', 0)} |")
    add("")

    add("## Rows not met")
    add("")
    misses = [(r, row) for r in results for row in r["rows"] if not row[1].startswith("met")]
    failed_runs = [r for r in results if r["status"] == "failed" and not r["rows"]]
    if not misses and not failed_runs:
        add("Every row was met at every crossing.")
    else:
        add("| bench | corner | row | verdict as printed |")
        add("|---|---|---|---|")
        for r, (name, status, detail) in misses:
            add(f"| {r['bench']} | {r['corner']} | {label(name)} | {cell(status + ': ' + detail)} |")
        for r in failed_runs:
            add(f"| {r['bench']} | {r['corner']} | (none) | failed, exit {r['code']}: "
                f"{cell(' / '.join(r['other'][-3:]) or 'no output')} |")
    add("")

    add("## Figures and verdicts")
    add("")
    for bench in BENCHES:
        runs = [r for r in results if r["bench"] == bench]
        if not runs:
            continue
        add(f"### {bench}")
        add("")
        add("| corner | point | figures printed by the bench |")
        add("|---|---|---|")
        for r in runs:
            if not r["figures"]:
                add(f"| {r['corner']} | | none printed |")
            for point, text in r["figures"]:
                add(f"| {r['corner']} | {point} | {cell(text)} |")
        add("")
        add("| corner | row | verdict as printed | run |")
        add("|---|---|---|---|")
        for r in runs:
            run = f"{r['status']}, exit {r['code']}, {r['seconds']:.0f} s"
            if not r["rows"]:
                add(f"| {r['corner']} | (none) | no verdict printed | {run} |")
            for name, status, detail in r["rows"]:
                add(f"| {r['corner']} | {label(name)} | {cell(status + ': ' + detail)} | {run} |")
        notes = [(r["corner"], line) for r in runs for line in r["other"]]
        if notes:
            add("")
            add("Other lines that signoff printed:")
            add("")
            for corner, line in notes:
                add(f"- {corner}: {line}")
        add("")

    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run the crossings and write their record.")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", default="doc/crossings.md")
    args = parser.parse_args()
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    jobs = max(1, min(args.jobs, 2))

    # note the tree before anything runs
    started = datetime.datetime.now()
    commit, dirty = tree_state()
    say(f"crossings: {len(benches)} benches at {len(corners)} corners, {jobs} at once, "
        f"commit {commit}{' (uncommitted changes)' if dirty else ''}")

    # run the longest benches first
    order = sorted(((b, c) for b in benches for c in corners),
                   key=lambda job: (job[0] != "main", job[0] != "trim"))
    total = len(order)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_job, job, i + 1, total) for i, job in enumerate(order)]
        done = [f.result() for f in futures]

    # keep the record in bench and corner order
    rank = {(b, c): (benches.index(b), corners.index(c)) for b in benches for c in corners}
    done.sort(key=lambda r: rank[(r["bench"], r["corner"])])
    write_record(args.record, done, started, commit, dirty)
    failed = [r for r in done if r["status"] != "met"]
    say(f"crossings: {total - len(failed)} of {total} runs met every row; record in {args.record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
