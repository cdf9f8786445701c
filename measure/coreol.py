"""coreol post: open-loop gain of the drawn core"""
import sys

from measure import extract, report
from measure.ol import read_bench


def measure(figures, folder):
    f, adm = read_bench(figures, folder, "coreol")
    figures.put("gain_db", extract.gain_db_at(f, adm, 10.0))


if __name__ == "__main__":
    report.main("coreol", measure, sys.argv[1] if len(sys.argv) > 1 else None)
