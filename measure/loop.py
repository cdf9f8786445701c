"""dmloop and cmloop post: loop gain and phase margin by Tian's method"""
import argparse
import os

from measure import extract, rawfile, report


def loop_gain(path, mode):
    """The loop gain of the differential ("dm") or common-mode ("cm") loop from loop.raw.

    Returns (frequency in Hz, complex loop gain), positive at low frequency for negative
    feedback.
    """
    voltage, current = rawfile.read_plots(path, "AC Analysis", 2)
    f = voltage.scale.real
    if current.points != voltage.points or (current.scale.real != f).any():
        raise rawfile.RawFileError(f"{path}: the two injection runs have different frequencies")
    v1 = extract.combine(voltage["v(brkp)"], voltage["v(brkn)"], mode)
    i1 = extract.combine(voltage["i(vip)"], voltage["i(vin)"], mode)
    v2 = extract.combine(current["v(brkp)"], current["v(brkn)"], mode)
    i2 = extract.combine(current["i(vip)"], current["i(vin)"], mode)
    return f, extract.tian_loop_gain(v1, i1, v2, i2)


def measure(figures, folder, mode):
    if mode == "cm":
        op = rawfile.read_plot(os.path.join(folder, "op.raw"), "Operating Point")
        error = (op["v(op)"][0] + op["v(on)"][0]) / 2 - op["v(vref)"][0]
        figures.put("cm_op_err_mv", 1000 * error)

    path = os.path.join(folder, "loop.raw")
    f, gain = loop_gain(path, mode)
    figures.say(f"read {path}: two injection runs of {len(f)} points, {f[0]:g} to {f[-1]:g} Hz")
    low = gain[0].real
    figures.put("loop_gain", low)

    # read the margin at the crossover
    # A loop gain not above 1 at the lowest frequency, or one of positive feedback, has no margin.
    if low <= 1:
        figures.miss("pm_deg", f"the loop gain at {f[0]:g} Hz is {low:.4g}, not above 1 with negative feedback")
        return
    margin, crossover = extract.phase_margin(f, gain)
    figures.put("ugf_mhz", crossover / 1e6)
    figures.put("pm_deg", margin)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Print the loop figures of a Tian loop bench.")
    parser.add_argument("mode", choices=["dm", "cm"])
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    report.main(f"{args.mode}loop", lambda figures, folder: measure(figures, folder, args.mode), args.folder)
