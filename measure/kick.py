"""kick post: recovery from a hold capacitor's full-scale kick"""
import os
import sys

import numpy as np

from measure import extract, rawfile, report

BAND = 0.3e-3
FINAL_WINDOW = 250e-9
SHIFT_LIMIT = BAND / 10
SIGNS = ("pos", "neg")
OTHER_GAINS = (2, 8, 16)


def recovery(figures, plot, sign, judged=True):
    """Print one kick's figures and return its settling time (s).

    A judged kick settles to its final window, which must lie within a tenth of the band of
    the level before the kick. Any other kick settles to the level before the kick, which is
    the output's own DC level; one that has not settled by the end of the run gives no time.
    """
    t = plot.scale.real
    dout = plot["v(outp)"] - plot["v(outn)"]
    hold = plot["v(holdp)"] - plot["v(holdn)"]

    # find the closing edge and its rise time
    gate = plot["v(con)"]
    top = gate[-1]
    edge = extract.crossing(t, gate, top / 2, direction=1)
    start = extract.crossing(t, gate, 0.1 * top, direction=1)
    rise = extract.crossing(t, gate, 0.9 * top, direction=1, after=start) - start
    falling = extract.crossing(t, plot["v(conb)"], plot["v(conb)"][0] / 2, direction=-1)
    if abs(falling - edge) > 1e-9:
        raise extract.MeasureError(f"the switch's two gates pass half supply {abs(falling - edge) * 1e9:.3g} ns apart")
    if t[-1] - edge < 4 * FINAL_WINDOW:
        raise extract.MeasureError(f"the run ends {(t[-1] - edge) * 1e9:.4g} ns after the edge, too soon for the "
                                   f"final window")

    # take the level before the edge and the final one
    before = extract.window_average(t, dout, t[0], edge - 1e-9)
    final = extract.window_average(t, dout, t[-1] - FINAL_WINDOW, t[-1])
    step = extract.value_at(t, hold, start) - before
    after = t >= edge
    dip = np.max(np.abs(dout[after] - final))
    figures.put(f"edge_{sign}_ps", 1e12 * rise)
    figures.put(f"kick_step_{sign}_mv", 1000 * step)
    figures.put(f"dip_{sign}_mv", 1000 * dip)
    figures.put(f"final_shift_{sign}_uv", 1e6 * (final - before))

    # compare the final level with the one before the kick
    # The output returns to its own DC level, so a final window more than a tenth of the band
    # away from it still holds a slower tail, and the run is too short.
    if not judged:
        try:
            settle = extract.settling_time(t, dout, before, BAND, start=edge)
        except extract.NotSettled as error:
            figures.say(f"no kick_{sign}_ns: not within {BAND * 1e3:g} mV of the level before the kick by the end "
                        f"of the run ({error})")
            return None
        figures.put(f"kick_{sign}_ns", 1e9 * settle)
        return settle
    if abs(final - before) > SHIFT_LIMIT:
        raise extract.MeasureError(f"the final window is {1e6 * (final - before):.4g} uV from the level before the "
                                   f"kick: a slower tail is still settling")
    try:
        settle = extract.settling_time(t, dout, final, BAND, start=edge)
    except extract.NotSettled as error:
        raise extract.MeasureError(f"{sign}: {error}") from None
    figures.put(f"kick_{sign}_ns", 1e9 * settle)
    return settle


def measure(figures, folder):
    path = os.path.join(folder, "kick.raw")
    plots = rawfile.read_plots(path, "Transient Analysis", 2 + len(OTHER_GAINS))
    figures.say(f"read {path}: {len(plots)} runs of {plots[0].points} to {plots[-1].points} points to "
                f"{plots[0].scale[-1] * 1e6:.4g} us; final level from the last {FINAL_WINDOW * 1e9:.0f} ns")
    if not np.mean(plots[0]["v(outp)"] - plots[0]["v(outn)"]) > 0 > np.mean(plots[1]["v(outp)"] - plots[1]["v(outn)"]):
        raise extract.MeasureError("the first run is not the positive full scale and the second the negative")
    settle = [recovery(figures, plot, sign) for plot, sign in zip(plots, SIGNS)]
    figures.put("kick_ns", 1e9 * extract.worse(*settle))

    # the other gain steps, positive full scale
    for plot, gain in zip(plots[2:], OTHER_GAINS):
        if not np.mean(plot["v(outp)"] - plot["v(outn)"]) > 0:
            raise extract.MeasureError(f"the run at gain {gain} is not at the positive full scale")
        recovery(figures, plot, f"g{gain}", judged=False)


if __name__ == "__main__":
    report.main("kick", measure, sys.argv[1] if len(sys.argv) > 1 else None)
