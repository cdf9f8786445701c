"""trim post: trim DAC step and range at the pins"""
import os
import sys

import numpy as np

from measure import extract, rawfile, report

FULL_SCALE = 63


def measure(figures, folder):
    path = os.path.join(folder, "trim.raw")
    plot = rawfile.read_plot(path, "DC transfer characteristic")
    code = plot["v(code)"].real
    figures.say(f"read {path}: {plot.points} sweep points from code {code[0]:g} to {code[-1]:g}")

    # keep the integer codes
    # Between integers the decoder's pins sit on their sweep path, so those steps are no codes.
    whole = np.abs(code - np.round(code)) < 1e-9
    codes = np.round(code[whole]).astype(int)
    offsets_mv = 1000 * (plot["v(outp)"] - plot["v(outn)"])[whole].real / 4
    figures.put("trim_codes", len(codes))
    figures.say("code offset_mv")
    for c, o in zip(codes, offsets_mv):
        figures.say(f"{c:+d} {o:.5f}")

    # take step and range from the curve
    try:
        found = extract.trim_figures(codes, offsets_mv, FULL_SCALE)
    except extract.MeasureError as error:
        for name in ("step_max_mv", "range_mv"):
            figures.miss(name, str(error))
        return
    for name in ("off_code0", "range_pos", "range_neg", "step_min"):
        figures.put(f"{name}_mv", found[name])
    figures.put("slope_sign", found["slope_sign"])
    figures.put("step_max_mv", found["step_max"])
    figures.put("range_mv", found["range"])


if __name__ == "__main__":
    report.main("trim", measure, sys.argv[1] if len(sys.argv) > 1 else None)
