"""cmdc post: static common-mode error and gain at the swing"""
import os
import sys

import numpy as np

from measure import extract, rawfile, report

SWEEPS = ([-0.075, 0.0, 0.075], [-0.076, -0.074], [0.074, 0.076])
SOURCE_OHMS = 1e3


def incremental_gain(plot):
    """Gain at the pins (V/V) between the two points of a sweep."""
    dout = plot["v(outp)"] - plot["v(outn)"]
    din = plot["v(inp)"] - plot["v(inn)"]
    return (dout[1] - dout[0]) / (din[1] - din[0])


def measure(figures, folder):
    path = os.path.join(folder, "cmdc.raw")
    plots = rawfile.read_plots(path, "DC transfer characteristic", 3)
    for plot, sweep in zip(plots, SWEEPS):
        if plot.points != len(sweep) or not np.allclose(plot.scale.real, sweep, rtol=0, atol=1e-9):
            raise extract.MeasureError(f"a sweep of {plot.scale.real.tolist()} V, not {sweep}")
    figures.say(f"read {path}: the swing and the two gain steps")

    # read the errors at rest and at both ends
    swing = plots[0]
    cm_mv = 1000 * ((swing["v(outp)"] + swing["v(outn)"]) / 2 - swing["v(vref)"])
    dout_mv = 1000 * (swing["v(outp)"] - swing["v(outn)"])
    figures.put("cm_signed_mv", cm_mv[1])
    figures.put("dout_neg_mv", dout_mv[0])
    figures.put("dout_0_mv", dout_mv[1])
    figures.put("dout_pos_mv", dout_mv[2])
    figures.put("err_swing_neg_mv", abs(cm_mv[0]))
    figures.put("err_swing_pos_mv", abs(cm_mv[2]))
    figures.put("err_mv", abs(cm_mv[1]))
    figures.put("err_swing_mv", extract.worse(abs(cm_mv[0]), abs(cm_mv[2])))

    # read the current that the source sinks at rest, per pin
    sink = ((swing["v(inp)"] - swing["v(inp_s)"]) + (swing["v(inn)"] - swing["v(inn_s)"])) / 2 / SOURCE_OHMS
    figures.put("source_sink_ua", 1e6 * sink[1])

    # take the gain at both ends
    gain_neg = incremental_gain(plots[1])
    gain_pos = incremental_gain(plots[2])
    figures.put("gain_swing_neg", gain_neg)
    figures.put("gain_swing_pos", gain_pos)
    figures.put("gain_swing", extract.worse(gain_neg, gain_pos, larger_is_worse=False))


if __name__ == "__main__":
    report.main("cmdc", measure, sys.argv[1] if len(sys.argv) > 1 else None)
