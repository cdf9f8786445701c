#!/usr/bin/env python3
"""Measurement tests."""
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
    """Run one deck and return its figures, its log and whether it ran clean."""
    folder = os.path.join(OUT, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    # Point the relative includes at benches/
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
    # Inject in common mode, which sees the same half-circuit loop
    cm = base.replace("ac 1 180", "ac 1").replace("set hs = -1", "set hs = 1")
    figs, log, ok = run_deck("tian_cm", cm)
    check("tian common mode: the same loop gain and margin",
          ok and near(figs.get("loop_gain"), 909.1, 5) and near(figs.get("pm_deg"), 85.4, 0.5), str(figs))
    # Reverse the feedback, which leaves no phase margin
    pos = base.replace("G1p 0 n1p 0 brkp 1m", "G1p 0 n1p brkp 0 1m").replace(
        "G1n 0 n1n 0 brkn 1m", "G1n 0 n1n brkn 0 1m")
    figs, log, ok = run_deck("tian_positive", pos)
    check("tian positive feedback: loop gain -909, pm_deg 0",
          ok and near(figs.get("loop_gain"), -909.1, 5) and figs.get("pm_deg") == 0.0, str(figs))
    # Drop the n half's voltage injection, which must fail
    garbled = base.replace("Vin brkn on dc 0 ac 1 180\n", "")
    figs, log, ok = run_deck("tian_garbled", garbled)
    check("tian garbled deck fails", (not ok) and "pm_deg" not in figs, "ok=%s figs=%s" % (ok, figs))


def settle_cases():
    base = read("settle_rc.sp")
    figs, log, ok = run_deck("settle_from0", base)
    check("settle from 0 V: 63.1 ns", ok and near(figs.get("settle_ns"), 63.1, 0.5), str(figs))
    # Start from 1.2 V
    figs, log, ok = run_deck("settle_fromvdd", base.replace(".param start = 0", ".param start = 1.2"))
    check("settle from 1.2 V: 64.8 ns", ok and near(figs.get("settle_ns"), 64.8, 0.5), str(figs))
    # Slow the RC so that the run ends outside the band
    figs, log, ok = run_deck("settle_slow", base.replace(".param tau = 10n", ".param tau = 200n"))
    check("settle never within 1 mV: lower bound 400 ns, said",
          ok and figs.get("settle_ns") == 400.0 and "lower bound" in log, str(figs))
    # Start inside the band
    figs, log, ok = run_deck("settle_inband", base.replace(".param start = 0", ".param start = 0.5502"))
    check("settle starting inside the band: 0 ns", ok and figs.get("settle_ns") == 0.0, str(figs))
    # Rename node op, which must fail
    garbled = base.replace("Rp vref op", "Rp vref opx").replace("Cp op 0", "Cp opx 0").replace(
        ".ic v(op)=", ".ic v(opx)=")
    figs, log, ok = run_deck("settle_garbled", garbled)
    check("settle garbled deck (no node op) fails", not ok and "settle_ns" not in figs,
          "ok=%s figs=%s" % (ok, figs))


def trim_cases():
    base = read("trim_linear.sp")
    figs, log, ok = run_deck("trim_linear", base)
    check("trim: odd step 0.5, positive end the smaller (16.0 of 16.0 / 17.325), slope -1",
          ok and near(figs.get("step_max_mv"), 0.5, 1e-6) and near(figs.get("range_mv"), 16.0, 1e-6)
          and near(figs.get("range_neg_mv"), 17.325, 1e-6) and figs.get("slope_sign") == -1.0, str(figs))
    # Mirror the stretch and the odd step
    mirror = base.replace("  if c < 0\n    let o = -0.275*c", "  if c > 0\n    let o = -0.275*c").replace(
        "  if c > 9\n    let o = o - 0.25", "  if c < -9\n    let o = o + 0.25")
    figs, log, ok = run_deck("trim_mirror", mirror)
    check("trim mirrored: negative end the smaller (16.0 of 17.325 / 16.0), step 0.5",
          ok and near(figs.get("range_mv"), 16.0, 1e-6) and near(figs.get("range_pos_mv"), 17.325, 1e-6)
          and near(figs.get("step_max_mv"), 0.5, 1e-6), str(figs))
    # Flip the DAC's sign
    flipped = base.replace("  let off_mv[c + 63] = o", "  let off_mv[c + 63] = -o")
    figs, log, ok = run_deck("trim_flipped", flipped)
    check("trim of the other sign: slope_sign +1", ok and figs.get("slope_sign") == 1.0, str(figs))
    # Stop one code short
    short = base.replace("while c < 64", "while c < 63")
    figs, log, ok = run_deck("trim_short", short)
    check("trim with 126 codes prints no figure", "range_mv" not in figs and "step_max_mv" not in figs,
          str(figs))


def cm_error_cases():
    base = read("cm_errors_linear.sp")
    figs, log, ok = run_deck("cm_errors", base)
    check("cm errors: 1 mV at rest, 4 mV at the positive end (ends 2 and 4)",
          ok and near(figs.get("err_mv"), 1.0, 1e-6) and near(figs.get("err_swing_mv"), 4.0, 1e-6)
          and near(figs.get("err_swing_neg_mv"), 2.0, 1e-6), str(figs))
    # Mirror the CM slope
    mirror = base.replace("0.040*v(vdiff)", "-0.040*v(vdiff)")
    figs, log, ok = run_deck("cm_errors_mirror", mirror)
    check("cm errors mirrored: 4 mV at the negative end (ends 4 and 2)",
          ok and near(figs.get("err_swing_mv"), 4.0, 1e-6) and near(figs.get("err_swing_pos_mv"), 2.0, 1e-6),
          str(figs))
    # Sweep five points
    five = base.replace("dc vdiff -0.075 0.075 0.075", "dc vdiff -0.075 0.075 0.0375")
    figs, log, ok = run_deck("cm_errors_five", five)
    check("cm errors on a five-point sweep print no figure", "err_mv" not in figs, str(figs))


def main_cases():
    base = read("main_synthetic.sp")
    figs, log, ok = run_deck("main_synthetic", base)
    check("main figures: gain 4.024, offsets 2.0 / 0.3 mV, done 3.77 us, 500 uA, code +37, settled in 99.9 ns",
          ok and near(figs.get("gain"), 4.024, 1e-3) and near(figs.get("offset_before_mv"), 2.0, 1e-3)
          and near(figs.get("offset_after_mv"), 0.3, 1e-3) and near(figs.get("done_us"), 3.77, 2e-3)
          and near(figs.get("settle_step_ns"), 99.9, 0.5)
          and near(figs.get("idd_ua"), 500.0, 0.5) and figs.get("code_mag") == 37.0
          and figs.get("code_sgn") == 1.0, str(figs))
    # Mirror the offsets
    mirror = base.replace(
        "Vop outp 0 pwl(0 0.554 3.8u 0.554 4.5u 0.5494 5.6u 0.5494 5.7u 0.65)",
        "Vop outp 0 pwl(0 0.546 3.8u 0.546 4.5u 0.5506 5.6u 0.5506 5.7u 0.6512)").replace(
        "Von outn 0 pwl(0 0.546 3.8u 0.546 4.5u 0.5506 5.6u 0.5506 5.7u 0.45)",
        "Von outn 0 pwl(0 0.554 3.8u 0.554 4.5u 0.5494 5.6u 0.5494 5.7u 0.4512)")
    figs, log, ok = run_deck("main_mirror", mirror)
    check("main figures mirrored: the same magnitudes, signs swapped",
          ok and near(figs.get("offset_before_mv"), 2.0, 1e-3) and near(figs.get("offset_after_mv"), 0.3, 1e-3)
          and near(figs.get("offset_before_signed_mv"), -2.0, 1e-3)
          and near(figs.get("offset_after_signed_mv"), 0.3, 1e-3), str(figs))
    # Raise DONE too late for the step
    late = base.replace("pwl(0 0 4.9995u 0 5.0005u 1.2)", "pwl(0 0 5.3495u 0 5.3505u 1.2)")
    figs, log, ok = run_deck("main_late_done", late)
    check("main with DONE at 5.35 us: done_us 4.12 only, no gain or offsets",
          ok and near(figs.get("done_us"), 4.12, 2e-3) and "gain" not in figs
          and "offset_after_mv" not in figs, str(figs))
    # Never raise DONE
    never = base.replace("pwl(0 0 4.9995u 0 5.0005u 1.2)", "0")
    figs, log, ok = run_deck("main_no_done", never)
    check("main with no DONE: the run fails and prints no gain or done_us",
          (not ok) and "gain" not in figs and "done_us" not in figs, "ok=%s figs=%s" % (ok, figs))


def main():
    if shutil.which("ngspice") is None:
        print("FAIL: ngspice is not on PATH")
        print("0 passed, 1 failed")
        return 1
    os.makedirs(OUT, exist_ok=True)
    tian_cases()
    settle_cases()
    trim_cases()
    cm_error_cases()
    main_cases()
    passed = sum(1 for _, c in RESULTS if c)
    failed = len(RESULTS) - passed
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
