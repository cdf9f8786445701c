#!/usr/bin/env python3
"""Tests of the noiseout, kick and gainstep posts"""
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import noiseout  # noqa: E402
from tests import harness  # noqa: E402
from tests.harness import check, expect, near, run_deck, run_post  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

def one_pole_power(resistance, capacitance, start, stop):
    """The integral (V^2) of 4kTR / (1 + (f/fp)^2) from start to stop (Hz)."""
    pole = 1 / (2 * np.pi * resistance * capacitance)
    return 4 * BOLTZMANN * KELVIN * resistance * pole * (np.arctan(stop / pole) - np.arctan(start / pole))


# the integral on its own

def integral_cases():
    f = 10 ** np.linspace(0, 9, 451)
    pole = 1e6
    density = 1e-16 / (1 + (f / pole) ** 2)
    want = 1e-16 * pole * (np.arctan(1e9 / pole) - np.arctan(1.0 / pole))
    got = noiseout.cumulative_power(f, density)[-1]
    check("one pole at 1 MHz, 50 points a decade: within 0.05 %", near(got / want, 1, 5e-4), f"{got / want:.6f} of exact")
    flicker = noiseout.cumulative_power(f, 1e-12 / f)[-1]
    check("1/f from 1 Hz to 1 GHz: 9 ln 10 times its 1 Hz value", near(flicker / (1e-12 * 9 * np.log(10)), 1, 1e-12),
          f"{flicker:.6g}")
    white = noiseout.band_power(f, np.full_like(f, 1e-16), 1e6)
    check("white density up to 1 MHz, between grid points as well", near(white / (1e-16 * (1e6 - 1)), 1, 1e-12),
          f"{white:.6g}")


# noiseout post

def noise_cases():
    total = 2 * one_pole_power(150e3, 1e-12, 1, 1e9)
    band = 2 * one_pole_power(150e3, 1e-12, 1, 1e6)
    white = np.sqrt(2 * 4 * BOLTZMANN * KELVIN * 150e3)
    want = {"noise_out_uv": (1e6 * np.sqrt(total), 1e-3 * 1e6 * np.sqrt(total)),
            "noise_1mhz_uv": (1e6 * np.sqrt(band), 1e-3 * 1e6 * np.sqrt(band)),
            "network_uv": (1e6 * np.sqrt(total * 100 / 150), 1e-3 * 1e6 * np.sqrt(total)),
            "density_10hz_nv": (1e9 * white, 1e-3 * 1e9 * white), "network_units": (2, 0)}
    for gain, farads in ((2, 2e-12), (8, 0.5e-12), (16, 0.25e-12)):
        step = 1e6 * np.sqrt(2 * one_pole_power(150e3, farads, 1, 1e9))
        want[f"noise_g{gain}_uv"] = (step, 1e-3 * step)
        want[f"noise_in_g{gain}_uv"] = (step / gain, 1e-3 * step / gain)
    folder, ok = run_deck("noise", "noise_one_pole.sp")
    figures, status, _ = run_post(folder, "noiseout")
    expect(f"two 150 kOhm, 1 pF low-passes: {1e6 * np.sqrt(total):.3f} uV, {1e6 * np.sqrt(band):.3f} uV to 1 MHz, "
           f"the 100 kOhm parts {1e6 * np.sqrt(total * 100 / 150):.3f} uV", figures, want, ok, 0, status)

    # read one side alone, which halves the power
    folder, ok = run_deck("noise_one_side", "noise_one_pole.sp", (("noise v(outp,outn)", "noise v(outp)"),))
    half, status, _ = run_post(folder, "noiseout")
    figure = half.get("noise_out_uv")
    expect("one output alone: the figure falls by sqrt(2)", half,
           {"noise_out_uv": (1e6 * np.sqrt(total / 2), 1e-3 * 1e6 * np.sqrt(total))}, ok, 0, status)
    check("a factor of 2 in power lies outside the tolerance of the closed form",
          figure is not None and not near(figure, *want["noise_out_uv"]), f"{figure} against {want['noise_out_uv'][0]:.4f}")

    # refuse a coarse grid and amplitude densities
    folder, ok = run_deck("noise_coarse", "noise_one_pole.sp", (("dec 50", "dec 10"),))
    figures, status, output = run_post(folder, "noiseout")
    expect("10 points a decade: no figure, exit 1", figures, {}, ok and "points a decade" in output, 1, status,
           ["noise_out_uv"])
    folder, ok = run_deck("noise_amplitude", "noise_one_pole.sp", (("set sqrnoise\n", ""),))
    figures, status, output = run_post(folder, "noiseout")
    expect("densities in V/rtHz: no figure, exit 1", figures, {}, ok and "sqrnoise" in output, 1, status,
           ["noise_out_uv"])


# kick post

def kick_cases():
    positive = 20 * np.log(0.1 / 0.3e-3)
    negative = 25 * np.log(0.1 / 0.3e-3)
    folder, ok = run_deck("kick", "kick_exponential.sp")
    figures, status, _ = run_post(folder, "kick")
    expect(f"exponentials of 20 and 25 ns from 0.1 V: {positive:.2f} and {negative:.2f} ns, the worse {negative:.2f}",
           figures, {"kick_pos_ns": (positive, 0.05), "kick_neg_ns": (negative, 0.05), "kick_ns": (negative, 0.05),
                     "kick_step_pos_mv": (-600, 1e-3), "kick_step_neg_mv": (600, 1e-3),
                     "kick_g2_ns": (58.09, 0.05), "kick_g8_ns": (232.38, 0.05), "kick_g16_ns": (464.75, 0.05)},
           ok, 0, status)

    # add 0.5 mV from 600 to 620 ns
    # The disturbance falls through 0.3 mV at 620.4 ns, 570.35 ns after the edge, in both runs.
    late = 620.4 - 50.05
    edits = (("Vlate late 0 0", "Vlate late 0 pwl(0 0 600n 0 601n 0.5m 620n 0.5m 621n 0)"),)
    folder, ok = run_deck("kick_late", "kick_exponential.sp", edits)
    figures, status, _ = run_post(folder, "kick")
    expect(f"a late 0.5 mV disturbance: {late:.2f} ns for both signs", figures,
           {"kick_pos_ns": (late, 0.05), "kick_neg_ns": (late, 0.05), "kick_ns": (late, 0.05)}, ok, 0, status)

    # leave a tail slower than the run
    folder, ok = run_deck("kick_slow", "kick_exponential.sp", (("Vslow slow 0 0", "Vslow slow 0 1m"),))
    figures, status, output = run_post(folder, "kick")
    expect("a 1 mV tail of 2 us: no kick_ns, exit 1", figures, {}, ok and "slower tail" in output, 1, status,
           ["kick_ns", "kick_pos_ns"])

    # leave a slow tail in the last step's run alone
    edits = (("alter vtaup dc = 80\n", "alter vtaup dc = 80\nalter vslow dc = 3m\n"),)
    folder, ok = run_deck("kick_slow_step", "kick_exponential.sp", edits)
    figures, status, output = run_post(folder, "kick")
    expect("a 3 mV tail of 2 us at gain 16 alone: no kick_g16_ns, the rest as before, exit 0", figures,
           {"kick_ns": (negative, 0.05), "kick_g8_ns": (232.38, 0.05)}, ok and "no kick_g16_ns" in output, 0, status,
           ["kick_g16_ns"])

    # run one sign only
    edits = (("alter vsign dc = -1\ntran 0.1n 2.05u 0 0.5n\n", ""),)
    folder, ok = run_deck("kick_one_sign", "kick_exponential.sp", edits)
    figures, status, _ = run_post(folder, "kick")
    expect("one sign only: no figure, exit 1", figures, {}, ok and not figures, 1, status, ["kick_ns"])


# gainstep post

def gainstep_cases():
    folder, ok = run_deck("gainstep", "gainstep_synthetic.sp")
    figures, status, _ = run_post(folder, "gainstep")
    expect("gain 3.9 at step 4: error 2.5 %", figures, {"gain": (3.9, 1e-6), "err_pct": (2.5, 1e-4), "nominal": (4, 0)},
           ok, 0, status)
    edits = ((".param gain = 4", ".param gain = 16"), (".param actual = 3.9", ".param actual = 16.4"))
    folder, ok = run_deck("gainstep_16", "gainstep_synthetic.sp", edits)
    figures, status, _ = run_post(folder, "gainstep")
    expect("gain 16.4 at step 16: error 2.5 %", figures, {"gain": (16.4, 1e-5), "err_pct": (2.5, 1e-4)}, ok, 0, status)
    for step, actual, error in ((2, 2.0, 0.0), (8, 7.8, 2.5)):
        edits = ((".param gain = 4", f".param gain = {step}"), (".param actual = 3.9", f".param actual = {actual}"))
        folder, ok = run_deck(f"gainstep_{step}", "gainstep_synthetic.sp", edits)
        figures, status, _ = run_post(folder, "gainstep")
        expect(f"gain {actual} at step {step}: error {error} %", figures,
               {"gain": (actual, 1e-5), "err_pct": (error, 1e-4), "nominal": (step, 0)}, ok, 0, status)

    # refuse pins that do not match the step, and a step that does not exist
    folder, ok = run_deck("gainstep_pins", "gainstep_synthetic.sp", (("Vnominal nominal 0 {gain}", "Vnominal nominal 0 8"),))
    figures, status, output = run_post(folder, "gainstep")
    expect("step 8 recorded with the pins of step 4: no figure, exit 1", figures, {}, ok and "pins" in output, 1, status,
           ["err_pct"])
    folder, ok = run_deck("gainstep_3", "gainstep_synthetic.sp", ((".param gain = 4", ".param gain = 3"),))
    figures, status, _ = run_post(folder, "gainstep")
    expect("gain 3: no figure, exit 1", figures, {}, ok, 1, status, ["err_pct", "gain"])


# missing and garbled raw files

def broken_input_cases():
    for module, case, raw in (("noiseout", "noise", "noiseout.raw"), ("kick", "kick", "kick.raw"),
                              ("gainstep", "gainstep", "gainstep.raw")):
        empty = os.path.join(harness.out, f"{module}_missing")
        shutil.rmtree(empty, ignore_errors=True)
        os.makedirs(empty)
        figures, status, _ = run_post(empty, module)
        expect(f"{module} post without its raw file: no figure, exit 1", figures, {}, not figures, 1, status)

        with open(os.path.join(harness.out, case, raw), "rb") as f:
            data = f.read()
        for name, broken in (("cut", data[:-100]), ("field", data.replace(b"No. Points:", b"No. Pints:", 1))):
            folder = os.path.join(harness.out, f"{module}_{name}")
            shutil.rmtree(folder, ignore_errors=True)
            os.makedirs(folder)
            with open(os.path.join(folder, raw), "wb") as f:
                f.write(broken)
            figures, status, _ = run_post(folder, module)
            what = "cut short" if name == "cut" else "with a garbled header"
            expect(f"{module} post on a raw file {what}: no figure, exit 1", figures, {}, not figures, 1, status)


def main():
    return harness.main("network", (integral_cases, noise_cases, kick_cases, gainstep_cases, broken_input_cases))


if __name__ == "__main__":
    sys.exit(main())
