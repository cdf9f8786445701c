"""ol post: open-loop gain and bandwidth"""
import os
import sys

from measure import extract, rawfile, report


def operating_point(figures, plot, prefix):
    """Print the outputs' common-mode error and differential voltage (mV) at the operating point."""
    op, on, vref = plot["v(op)"][0], plot["v(on)"][0], plot["v(vref)"][0]
    figures.put(f"{prefix}_op_cm_err_mv", 1000 * ((op + on) / 2 - vref))
    figures.put(f"{prefix}_op_diff_mv", 1000 * (op - on))


def read_open_loop(path):
    """The AC run of an open-loop raw file: frequency (Hz) and V(op) - V(on)."""
    ac = rawfile.read_plot(path, "AC Analysis")
    return ac.scale.real, ac["v(op)"] - ac["v(on)"]


def read_bench(figures, folder, bench):
    """Print the operating point's figures of BENCH.raw and return its AC run."""
    path = os.path.join(folder, f"{bench}.raw")
    operating_point(figures, rawfile.read_plot(path, "Operating Point"), bench)
    f, adm = read_open_loop(path)
    figures.say(f"read {path}: operating point and {len(f)} AC points")
    return f, adm


def measure(figures, folder):
    f, adm = read_bench(figures, folder, "ol")

    # read the gain at 10 Hz, the crossover and its phase
    figures.put("gain_db", extract.gain_db_at(f, adm, 10.0))
    ugb = extract.unity_gain_frequency(f, adm)
    figures.put("ugb_mhz", ugb / 1e6)
    figures.put("ol_pm_deg", 180 + extract.phase_deg_at(f, adm, ugb))


if __name__ == "__main__":
    report.main("ol", measure, sys.argv[1] if len(sys.argv) > 1 else None)
