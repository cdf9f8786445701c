"""Shared test harness"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

results = []
out = os.path.join(ROOT, "build", "tests")


def check(name, passed, detail=""):
    results.append(bool(passed))
    print(f"{'PASS' if passed else 'FAIL'} {name}" + (f": {detail}" if detail else ""), flush=True)


def near(value, want, tolerance):
    return value is not None and abs(value - want) <= tolerance


def two_pole_loop():
    """The loop gain at 10 Hz, crossover (MHz) and margin (deg) of the Tian case decks' known loop.

    Each half has A0 = 1000, poles at 1 kHz and 10 MHz and a 10 kOhm load at the break, so
    T = 1000 (10k / 11k) / ((1 + jf/1k)(1 + jf/11 MHz)).
    """
    f1 = 1 / (2 * np.pi * 1e6 * 159.15e-12)
    load = 1e3 * 10e3 / 11e3
    f2 = 1 / (2 * np.pi * load * 15.915e-12)

    def gain(f):
        return 1e-3 * 1e6 * 1e-3 * load / ((1 + 1j * f / f1) * (1 + 1j * f / f2))

    crossover = optimize.brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e8)
    return gain(10).real, crossover / 1e6, 180 + np.degrees(np.angle(gain(crossover)))


def run_deck(name, case, edits=()):
    """Run a case deck, with text edits, in its own folder; return the folder and whether it ran clean."""
    folder = os.path.join(out, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(CASES, case)) as f:
        text = f.read()
    for old, new in edits:
        if old not in text:
            raise RuntimeError(f"{old!r} is not in {case}")
        text = text.replace(old, new)
    text = text.replace("../../benches/", os.path.join(ROOT, "benches") + "/")
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=300)
    except subprocess.TimeoutExpired:
        return folder, False
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    return folder, done.returncode == 0 and not re.search(r"^\s*Error", log, re.M)


def run_post(folder, module, *args):
    """Run a post script on a folder; return its figures, exit status and output."""
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", *args, folder], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, done.returncode, done.stdout + done.stderr


def expect(name, figures, want, ran=True, status=0, got=0, absent=()):
    """Check a post script's figures against want {figure: (value, tolerance)}, its exit status and
    the figures that must be absent."""
    wrong = [n for n, (value, tolerance) in want.items() if not near(figures.get(n), value, tolerance)]
    present = [n for n in absent if n in figures]
    detail = ", ".join(f"{n} {figures.get(n)}" for n in list(want) + list(absent))
    if not ran:
        detail = "ngspice failed; " + detail
    check(name, ran and got == status and not wrong and not present, f"exit {got}; {detail}")


def main(folder, groups):
    """Run each group of cases, then print the closing count; return the exit status."""
    global out
    if shutil.which("ngspice") is None:
        print("FAIL ngspice is not on PATH")
        print("0 passed, 1 failed")
        return 1
    out = os.path.join(ROOT, "build", "tests", folder)
    os.makedirs(out, exist_ok=True)
    for group in groups:
        print(f"== {group.__name__.replace('_cases', '').replace('_', ' ')}", flush=True)
        try:
            group()
        except Exception as error:
            check(f"{group.__name__} ran to its end", False, f"{type(error).__name__}: {error}")
    passed = sum(results)
    failed = len(results) - passed
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
