"""coreol post: open-loop gain of the drawn core"""
import os
import sys

from measure import extract, rawfile, report
from measure.ol import operating_point


def measure(figures, folder):
    path = os.path.join(folder, "coreol.raw")
    op = rawfile.read_plot(path, "Operating Point")
    ac = rawfile.read_plot(path, "AC Analysis")
    figures.say(f"read {path}: operating point and {ac.points} AC points")
    operating_point(figures, op, "coreol")
    figures.put("gain_db", extract.gain_db_at(ac.scale.real, ac["v(op)"] - ac["v(on)"], 10.0))


if __name__ == "__main__":
    report.main("coreol", measure, sys.argv[1] if len(sys.argv) > 1 else None)
