"""cmstep post: output common-mode settling"""
import os
import sys

from measure import extract, rawfile, report

BAND = 1e-3
STOP = 400e-9


def measure(figures, folder):
    path = os.path.join(folder, "cmstep.raw")
    plot = rawfile.read_plot(path, "Transient Analysis")
    t = plot.scale
    figures.say(f"read {path}: {plot.points} points to {t[-1] * 1e9:.4g} ns")
    if t[-1] < STOP * (1 - 1e-6):
        raise extract.MeasureError(f"the run stopped at {t[-1] * 1e9:.4g} ns, short of {STOP * 1e9:.4g} ns")
    error = (plot["v(op)"] + plot["v(on)"]) / 2 - plot["v(vref)"]
    figures.put("cm_err_start_mv", 1000 * abs(error[0]))
    figures.put("cm_err_end_mv", 1000 * abs(error[-1]))

    # time the last exit from the 1 mV band
    try:
        figures.put("settle_ns", 1e9 * extract.settling_time(t, error, 0.0, BAND))
    except extract.NotSettled as late:
        figures.miss("settle_ns", f"the common mode is not within 1 mV of Vref by the end of the run "
                                  f"({late.end * 1e9:.4g} ns)")


if __name__ == "__main__":
    report.main("cmstep", measure, sys.argv[1] if len(sys.argv) > 1 else None)
