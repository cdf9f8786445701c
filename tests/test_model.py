#!/usr/bin/env python3
"""Model and model-parameter tests"""
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import extract, modelfit, rawfile  # noqa: E402

OUT = os.path.join(ROOT, "build", "tests", "model")
RESULTS = []


def check(name, ok, detail):
    RESULTS.append(ok)
    print(("PASS " if ok else "FAIL ") + name + ": " + detail, flush=True)


def near(value, want, tolerance):
    return abs(value - want) <= tolerance


def test_transconductor():
    gm, vlin, vos = 1e-3, 0.09, 1.1e-3
    vid = np.arange(-0.3, 0.3001, 0.002)
    got = modelfit.transconductor(vid, gm * vlin * np.tanh((vid + vos) / vlin))
    limit = vlin * (np.tanh((0.3 + vos) / vlin) + np.tanh((0.3 - vos) / vlin)) / 2
    check("transconductor", near(got[0], gm, 5e-7) and near(got[1], limit, 1e-4) and near(got[2], vos, 1e-7),
          f"tanh with 1 mS, 90 mV, 1.1 mV offset: {got[0] * 1e3:.5f} mS, {got[1] * 1e3:.3f} mV "
          f"(sweep limit {limit * 1e3:.3f}), {got[2] * 1e3:.4f} mV")


def test_output_conductance():
    dv = np.arange(-0.55, 0.5501, 0.005)
    ro, vk = modelfit.output_conductance(dv, dv / 2e6 * (1 + dv ** 2 / (3 * 0.4 ** 2)), 0.15)
    check("output conductance", near(ro, 2e6, 1) and near(vk, 0.4, 1e-6),
          f"2 MOhm halving at 0.4 V: {ro / 1e6:.6f} MOhm, {vk:.6f} V")
    ro, vk = modelfit.output_conductance(dv, dv / 2e6, 0.15)
    check("output conductance, linear", near(ro, 2e6, 1) and vk == float("inf"),
          f"2 MOhm: {ro / 1e6:.6f} MOhm, vk {vk}")


def test_swing_limit():
    g0, g1, knee, width = 5e-7, 1e-3, 0.45, 0.03
    dv = np.arange(-0.55, 0.5501, 0.001)
    rise = np.sign(dv) * g1 * width * (np.exp((np.abs(dv) - knee) / width) - np.exp(-knee / width))
    limit, gend, ramp = modelfit.swing_limit(dv, g0 * dv + rise)
    want = knee + width * np.log(9 * g0 / g1)
    gwant = g0 + g1 * np.exp(0.1 / width)
    check("swing limit", near(limit, want, 1e-3) and near(gend, gwant, 0.03 * gwant)
          and near(ramp, 0.55 - want, 1e-3),
          f"exponential rise: limit {limit * 1e3:.1f} mV (want {want * 1e3:.1f}), ramp {ramp * 1e3:.1f} mV")


def test_cm_loop():
    vcm = np.arange(-0.4, 0.4001, 0.005)
    gmcm, islew = modelfit.cm_loop(vcm, 50e-6 * np.tanh(4e-4 * vcm / 50e-6))
    want = 50e-6 * np.tanh(4e-4 * 0.4 / 50e-6)
    check("cm loop", near(gmcm, 4e-4, 4e-7) and near(islew, want, 1e-12),
          f"0.4 mS limited to 50 uA: {gmcm * 1e3:.4f} mS, {islew * 1e6:.3f} uA (want {want * 1e6:.3f})")


def test_capacitance():
    f = np.logspace(5, 8, 61)
    c = modelfit.capacitance(f, 4e-7 + 2j * np.pi * f * 200e-15, 1e6)
    check("capacitance", near(c, 200e-15, 1e-19), f"0.4 uS and 200 fF: {c * 1e15:.4f} fF")


def test_crossover_pole():
    f = np.logspace(3, 10, 281)
    gm, pole, ctotal = 1e-3, 150e6, 1.2e-12
    g = gm / (1 + 1j * f / pole)
    fu = modelfit.crossover(f, g, ctotal)
    fp2 = modelfit.pole_at(f, g, fu)
    # |g| = 2 pi f C with a one-pole g: f^2 (1 + f^2/p^2) = (gm / (2 pi C))^2
    a = (gm / (2 * np.pi * ctotal)) ** 2
    want = np.sqrt((-1 + np.sqrt(1 + 4 * a / pole ** 2)) * pole ** 2 / 2)
    check("crossover pole", near(fu, want, want * 1e-3) and near(fp2, pole, pole * 5e-3),
          f"1 mS, pole 150 MHz, 1.2 pF: crossover {fu / 1e6:.3f} MHz (want {want / 1e6:.3f}), "
          f"pole {fp2 / 1e6:.2f} MHz")


def test_trim_step():
    step = modelfit.trim_step(63 * 2e-4 * 1e-3, -63 * 2e-4 * 1e-3, 1e-3)
    check("trim step", near(step, 2e-4, 1e-12), f"0.2 mV a code: {step * 1e3:.6f} mV")


def test_model():
    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)
    osdi = subprocess.run(["openvaf", os.path.join(ROOT, "model", "misfold_ota.va"), "-o",
                           os.path.join(OUT, "misfold_ota.osdi")], capture_output=True, text=True)
    if osdi.returncode != 0:
        check("model compiles", False, osdi.stdout + osdi.stderr)
        return
    with open(os.path.join(OUT, ".spiceinit"), "w") as f:
        f.write("osdi misfold_ota.osdi\n")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "model_equations.sp"), OUT)
    run = subprocess.run(["ngspice", "-b", "model_equations.sp"], cwd=OUT, capture_output=True, text=True)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        check("model runs", False, (run.stdout + run.stderr)[-2000:])
        return

    op = rawfile.read_plot(os.path.join(OUT, "model_op.raw"), "Operating Point")
    cm = (op["v(op)"][0] + op["v(on)"][0]) / 2 - op["v(vref)"][0]
    check("model common mode", near(cm, 0, 1e-6), f"outputs' CM {cm * 1e6:.3f} uV from Vref")

    ac = rawfile.read_plot(os.path.join(OUT, "model_ac.raw"), "AC")
    h = ac["v(op)"] - ac["v(on)"]
    gain = extract.gain_db_at(ac.scale.real, h, 10.0)
    ugb = extract.unity_gain_frequency(ac.scale.real, h)
    want = 1e-3 / (2 * np.pi * 1e-12)
    check("model gain", near(gain, 20 * np.log10(2000), 0.01), f"{gain:.3f} dB (want 66.021)")
    check("model crossover", near(ugb, want, want * 0.005), f"{ugb / 1e6:.2f} MHz (want {want / 1e6:.2f})")

    # read the trim shift at the servo, which leaves 1/(1 + A) of it at the outputs
    pos = rawfile.read_plot(os.path.join(OUT, "model_trim_pos.raw"), "Operating Point")["v(sv)"][0]
    neg = rawfile.read_plot(os.path.join(OUT, "model_trim_neg.raw"), "Operating Point")["v(sv)"][0]
    want = 63 * 0.2e-3 * 2000 / 2001
    check("model trim", near(pos, want, 1e-7) and near(neg, -want, 1e-7),
          f"servo input {pos * 1e3:.4f} mV at +63, {neg * 1e3:.4f} mV at -63 (want +-{want * 1e3:.4f})")


def main():
    print("model tests", flush=True)
    for test in (test_transconductor, test_output_conductance, test_swing_limit, test_cm_loop,
                 test_capacitance, test_crossover_pole, test_trim_step, test_model):
        try:
            test()
        except Exception as error:  # a crash is a failed case, never a skip
            check(test.__name__, False, f"raised {type(error).__name__}: {error}")
    failed = RESULTS.count(False)
    print(f"{len(RESULTS) - failed} passed, {failed} failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
