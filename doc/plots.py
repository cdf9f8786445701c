#!/usr/bin/env python3
"""Datasheet plots from one signoff run"""
import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import extract, rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def say(text):
    print(f"plots: {text}", flush=True)


def run_dir(spec, bench, point):
    folder = os.path.join(spec, bench, point)
    if not os.path.isdir(folder):
        raise SystemExit(f"plots: no run folder {folder}")
    return folder


def label(axis, title, xlabel, ylabel, legend=8, columns=1):
    """Title, axis labels, legend and grid of one plot."""
    axis.set_title(title)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=legend, ncol=columns)
    axis.grid(True, lw=0.3)


def save(fig, name):
    path = os.path.join(ROOT, "doc", name)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    say(f"wrote {os.path.relpath(path, ROOT)}")


def open_loop(spec):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        ac = rawfile.read_plot(os.path.join(run_dir(spec, "ol", f"{corner}_vref_0.55"), "ol.raw"), "AC")
        f = ac.scale.real
        h = ac["v(op)"] - ac["v(on)"]
        top.semilogx(f, extract.magnitude_db(h), label=corner)
        bottom.semilogx(f, extract.phase_deg(h))
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("gain (dB)")
    top.set_title("Open loop, extracted core, Vref 0.55 V")
    top.legend(fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    bottom.set_xlim(1, 1e10)
    save(fig, "open_loop.png")


def cm_settling(spec):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("tt", "ss_cold", "ff_hot"):
        for start in (0, 1):
            folder = run_dir(spec, "cmstep", f"{corner}_from_vdd_{start}_vref_0.55")
            tran = rawfile.read_plot(os.path.join(folder, "cmstep.raw"), "Transient")
            error = 1000 * ((tran["v(op)"] + tran["v(on)"]) / 2 - tran["v(vref)"])
            axis.plot(tran.scale.real * 1e9, error, label=f"{corner}, from {'VDD' if start else '0 V'}")
    axis.axhspan(-1, 1, color="grey", alpha=0.3)
    axis.set_ylim(-20, 20)
    axis.set_xlim(0, 150)
    label(axis, "Output common mode from either rail, Vref 0.55 V (band: 1 mV)", "time (ns)",
          "CM error (mV)", legend=7, columns=2)
    save(fig, "cm_settling.png")


def main_transient(spec):
    tran = rawfile.read_plot(os.path.join(run_dir(spec, "main", "tt"), "main.raw"), "Transient")
    t = tran.scale.real * 1e6
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    top.plot(t, tran["v(vdd)"], label="VDD")
    top.plot(t, tran["v(en)"], label="EN")
    top.plot(t, tran["v(done)"], label="DONE")
    top.plot(t, tran["v(cmpen)"], lw=0.5, label="CMPEN")
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=4)
    code = sum(2 ** bit * (tran[f"v(m{bit})"] > tran["v(vdd)"] / 2) for bit in range(6))
    code = np.where(tran["v(sgn)"] > tran["v(vdd)"] / 2, code, -code).astype(float)
    code[tran["v(vdd)"] < 0.9 * tran["v(vdd)"].max()] = np.nan
    middle.plot(t, code, drawstyle="steps-post")
    middle.set_ylabel("trim code")
    bottom.plot(t, tran["v(outp)"], label="OUTP")
    bottom.plot(t, tran["v(outn)"], label="OUTN")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    top.set_title("Power-up, calibration and a 50 mV step at the pins, tt")
    for axis in (top, middle, bottom):
        axis.grid(True, lw=0.3)
    save(fig, "main_transient.png")


def trim_curve(spec):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        plot = rawfile.read_plot(os.path.join(run_dir(spec, "trim", corner), "trim.raw"), "DC")
        code = plot["v(code)"].real
        whole = np.abs(code - np.round(code)) < 1e-9
        axis.plot(np.round(code[whole]), 1000 * (plot["v(outp)"] - plot["v(outn)"])[whole].real / 4,
                  label=corner)
    label(axis, "Trim DAC, referred to the pins", "signed trim code", "offset at the pins (mV)")
    save(fig, "trim_curve.png")


def offsets(spec):
    before, after = [], []
    folders = sorted(glob.glob(os.path.join(spec, "main", "tt_sample_*")),
                     key=lambda path: int(path.rsplit("_", 1)[1]))
    if len(folders) != 30:
        raise SystemExit(f"plots: {len(folders)} mismatch samples of main, not 30")
    for folder in folders:
        with open(os.path.join(folder, "post.log")) as f:
            found = dict(FIGURE.findall(f.read()))
        before.append(float(found["offset_before_signed_mv"]))
        after.append(float(found["offset_after_signed_mv"]))
    index = np.arange(1, 31)
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(index, before, "o", label="before calibration (code 0)")
    axis.plot(index, after, "s", label="after calibration")
    axis.axhspan(-3, 3, color="grey", alpha=0.2)
    label(axis, "Offset over 30 mismatch samples, tt (band: 3 mV)", "mismatch sample",
          "offset at the pins (mV)")
    save(fig, "offsets.png")


def output_noise(spec):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        plot = rawfile.read_plot(os.path.join(run_dir(spec, "noiseout", f"{corner}_vref_0.55"), "noiseout.raw"),
                                 "Noise Spectral Density")
        f = plot.scale.real
        top.loglog(f, 1e9 * np.sqrt(plot["onoise_spectrum"].real), label=corner)
        bottom.semilogx(f, 1e6 * plot["v(integral)"].real, label=corner)
    bottom.axhline(400, color="grey", lw=0.8)
    top.set_ylabel("density (nV/rtHz)")
    top.set_title("Differential output noise, IP as used, gain 4, Vref 0.55 V")
    top.legend(fontsize=8)
    bottom.set_ylabel("integral from 1 Hz (uV rms)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    bottom.set_xlim(1, 1e9)
    save(fig, "output_noise.png")


def kick(spec):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("tt", "ss_hot", "ff_cold"):
        plots = rawfile.read_plots(os.path.join(run_dir(spec, "kick", f"{corner}_vref_0.55"), "kick.raw"),
                                   "Transient Analysis", 5)
        tran = plots[0]
        t = tran.scale.real
        dout = tran["v(outp)"].real - tran["v(outn)"].real
        before = extract.window_average(t, dout, t[0], 49e-9)
        axis.plot(1e9 * (t - 50e-9), 1000 * (dout - before), label=corner)
    axis.axhspan(-0.3, 0.3, color="grey", alpha=0.3)
    axis.set_ylim(-2, 2)
    axis.set_xlim(-10, 300)
    label(axis, "Kick from the positive full scale, gain 4, Vref 0.55 V (band: 0.3 mV)",
          "time after the switch closes (ns)", "differential output error (mV)")
    save(fig, "kick.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "misfold"),
                        help="the run's folder (default build/signoff/misfold)")
    spec = os.path.join(parser.parse_args().run, "spec")
    for plot in (open_loop, cm_settling, main_transient, trim_curve, offsets, output_noise, kick):
        say(f"drawing {plot.__name__}")
        plot(spec)


if __name__ == "__main__":
    main()
