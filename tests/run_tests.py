#!/usr/bin/env python3
"""The project's own tests of its measurements (the ngspice control code in benches/*.inc).

Each case runs a deck from tests/cases (or a copy of one with a stated change) in a fresh
folder under build/tests and holds the printed figures to values worked out by hand from the
case's circuit. A run that errors, or prints no figure where one is expected, fails.
Prints 'N passed, N failed' last; exits 1 on any failure.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
OUT = os.path.join(ROOT, "build", "tests")
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(name, text):
    """Runs one deck; returns (figures, log, ok)."""
    folder = os.path.join(OUT, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    # decks include ../../benches/...: lay the folder out like tests/cases
    text = text.replace("../../benches/", os.path.join(ROOT, "benches") + "/")
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write(text)
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                           text=True, timeout=300)
    except subprocess.TimeoutExpired:
        return {}, "time-out", False
    log = p.stdout + p.stderr
    figs = {}
    for line in log.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    bad = p.returncode != 0 or re.search(r"^\s*Error", log, re.M) is not None
    return figs, log, not bad


def read(case):
    with open(os.path.join(CASES, case)) as f:
        return f.read()


def near(value, want, tol):
    return value is not None and abs(value - want) <= tol


RESULTS = []


def check(name, cond, detail):
    RESULTS.append((name, cond))
    print(("PASS " if cond else "FAIL ") + name + ": " + detail)


def tian_cases():
    base = read("tian_two_pole.sp")
    figs, log, ok = run_deck("tian_dm", base)
    check("tian differential: loop gain 909.1, ugf 0.906 MHz, pm 85.4 deg",
          ok and near(figs.get("loop_gain"), 909.1, 5) and near(figs.get("ugf_mhz"), 0.906, 0.01)
          and near(figs.get("pm_deg"), 85.4, 0.5), str(figs))
    # common-mode injection on the same (uncoupled) halves gives the same half-circuit loop
    cm = base.replace("ac 1 180", "ac 1").replace("set hs = -1", "set hs = 1")
    figs, log, ok = run_deck("tian_cm", cm)
    check("tian common mode: the same loop gain and margin",
          ok and near(figs.get("loop_gain"), 909.1, 5) and near(figs.get("pm_deg"), 85.4, 0.5), str(figs))
    # a differential measurement of halves driven in common mode must not agree: with hs = -1
    # but both injections in phase, vx and ix cancel and the run fails or gives no margin
    # (swapped sign of the feedback: positive feedback has no phase margin)
    pos = base.replace("G1p 0 n1p 0 brkp 1m", "G1p 0 n1p brkp 0 1m").replace(
        "G1n 0 n1n 0 brkn 1m", "G1n 0 n1n brkn 0 1m")
    figs, log, ok = run_deck("tian_positive", pos)
    check("tian positive feedback: loop gain -909, pm_deg 0",
          ok and near(figs.get("loop_gain"), -909.1, 5) and figs.get("pm_deg") == 0.0, str(figs))
    # a garbled deck (the n half's voltage injection missing) must fail
    garbled = base.replace("Vin brkn on dc 0 ac 1 180\n", "")
    figs, log, ok = run_deck("tian_garbled", garbled)
    check("tian garbled deck fails", (not ok) and "pm_deg" not in figs, "ok=%s figs=%s" % (ok, figs))


def settle_cases():
    base = read("settle_rc.sp")
    figs, log, ok = run_deck("settle_from0", base)
    check("settle from 0 V: 63.1 ns", ok and near(figs.get("settle_ns"), 63.1, 0.5), str(figs))
    figs, log, ok = run_deck("settle_fromvdd", base.replace(".param start = 0", ".param start = 1.2"))
    check("settle from 1.2 V: 64.8 ns", ok and near(figs.get("settle_ns"), 64.8, 0.5), str(figs))
    figs, log, ok = run_deck("settle_slow", base.replace(".param tau = 10n", ".param tau = 200n"))
    check("settle never within 1 mV: lower bound 400 ns, said",
          ok and figs.get("settle_ns") == 400.0 and "lower bound" in log, str(figs))
    figs, log, ok = run_deck("settle_inband", base.replace(".param start = 0", ".param start = 0.5502"))
    check("settle starting inside the band: 0 ns", ok and figs.get("settle_ns") == 0.0, str(figs))
    garbled = base.replace("Rp vref op", "Rp vref opx").replace("Cp op 0", "Cp opx 0").replace(
        ".ic v(op)=", ".ic v(opx)=")
    figs, log, ok = run_deck("settle_garbled", garbled)
    check("settle garbled deck (no node op) fails", not ok and "settle_ns" not in figs,
          "ok=%s figs=%s" % (ok, figs))


def main():
    if shutil.which("ngspice") is None:
        print("FAIL: ngspice is not on PATH")
        print("0 passed, 1 failed")
        return 1
    os.makedirs(OUT, exist_ok=True)
    tian_cases()
    settle_cases()
    passed = sum(1 for _, c in RESULTS if c)
    failed = len(RESULTS) - passed
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
