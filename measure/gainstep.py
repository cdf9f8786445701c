"""gainstep post: closed-loop gain at one gain step"""
import os
import sys

import numpy as np

from measure import extract, rawfile, report

STEPS = {2: (0, 0), 4: (0, 1), 8: (1, 0), 16: (1, 1)}


def measure(figures, folder):
    path = os.path.join(folder, "gainstep.raw")
    plot = rawfile.read_plot(path, "DC transfer characteristic")
    if plot.points != 3 or not np.allclose(plot.scale.real, [-1, 0, 1], rtol=0, atol=1e-9):
        raise extract.MeasureError(f"a sweep of {plot.scale.real.tolist()}, not -1, 0 and 1 of half scale")
    nominal = plot["v(nominal)"][0]
    step = int(round(nominal))
    if step not in STEPS or abs(nominal - step) > 1e-9:
        raise extract.MeasureError(f"gain {nominal:g} is not one of the steps 2, 4, 8 and 16")
    figures.say(f"read {path}: gain step {step}, half scale each way")

    # check the pins against the step
    half_supply = plot["v(vdd)"][1] / 2
    pins = tuple(int(plot[f"v({name})"][1] > half_supply) for name in ("g1", "g0"))
    if pins != STEPS[step]:
        raise extract.MeasureError(f"G1 G0 = {pins[0]}{pins[1]}, not the pins of gain {step}")

    # take the end-point slope at the pins
    dout = plot["v(outp)"] - plot["v(outn)"]
    din = plot["v(inp)"] - plot["v(inn)"]
    gain = (dout[2] - dout[0]) / (din[2] - din[0])
    figures.put("nominal", step)
    figures.put("swing_mv", 1000 * (dout[2] - dout[0]))
    figures.put("gain", gain)
    figures.put("err_pct", 100 * abs(gain / step - 1))


if __name__ == "__main__":
    report.main("gainstep", measure, sys.argv[1] if len(sys.argv) > 1 else None)
