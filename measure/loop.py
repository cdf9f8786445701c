"""Loop gain and phase margin by Tian's method (dmloop post, cmloop and booster)"""
import argparse
import os

from measure import extract, rawfile, report


def probes(plot, mode):
    """The break's voltage and its source's current in one injection run.

    dm and cm combine the two breaks brkp and brkn; se reads the single break that the file
    holds, v(brk...) and i(vi...).
    """
    if mode != "se":
        return (extract.combine(plot["v(brkp)"], plot["v(brkn)"], mode),
                extract.combine(plot["i(vip)"], plot["i(vin)"], mode))
    voltages = [name for name in plot.names if name.startswith("v(brk")]
    currents = [name for name in plot.names if name.startswith("i(vi")]
    if len(voltages) != 1 or len(currents) != 1:
        raise rawfile.RawFileError(f"a single-ended break needs one v(brk...) and one i(vi...), "
                                   f"the file has {', '.join(voltages + currents) or 'neither'}")
    return plot[voltages[0]], plot[currents[0]]


def loop_gain(path, mode):
    """The loop gain of the differential ("dm"), common-mode ("cm") or one single-ended ("se")
    loop from a file of Tian's two injection runs.

    Returns (frequency in Hz, complex loop gain), positive at low frequency for negative
    feedback.
    """
    voltage, current = rawfile.read_plots(path, "AC Analysis", 2)
    f = voltage.scale.real
    if current.points != voltage.points or (current.scale.real != f).any():
        raise rawfile.RawFileError(f"{path}: the two injection runs have different frequencies")
    v1, i1 = probes(voltage, mode)
    v2, i2 = probes(current, mode)
    return f, extract.tian_loop_gain(v1, i1, v2, i2)


def margin(figures, path, mode, suffix=""):
    """Print the loop gain at the lowest frequency, the crossover and the phase margin.

    suffix goes after each figure's stem (pm_p_deg for "_p"). Returns the margin, or None
    when the loop has none.
    """
    f, gain = loop_gain(path, mode)
    figures.say(f"read {path}: two injection runs of {len(f)} points, {f[0]:g} to {f[-1]:g} Hz")
    low = gain[0].real
    figures.put(f"loop_gain{suffix}", low)

    # read the margin at the crossover
    # A loop gain not above 1 at the lowest frequency, or one of positive feedback, has no margin.
    if low <= 1:
        figures.miss(f"pm{suffix}_deg",
                     f"the loop gain at {f[0]:g} Hz is {low:.4g}, not above 1 with negative feedback")
        return None
    pm, crossover = extract.phase_margin(f, gain)
    figures.put(f"ugf{suffix}_mhz", crossover / 1e6)
    figures.put(f"pm{suffix}_deg", pm)
    return pm


def cm_error(figures, folder):
    """Print the output common mode's distance from Vref at the operating point (mV)."""
    op = rawfile.read_plot(os.path.join(folder, "op.raw"), "Operating Point")
    error = (op["v(op)"][0] + op["v(on)"][0]) / 2 - op["v(vref)"][0]
    figures.put("cm_op_err_mv", 1000 * error)


def measure(figures, folder, mode):
    if mode == "cm":
        cm_error(figures, folder)
    margin(figures, os.path.join(folder, "loop.raw"), mode)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Print the loop figures of a Tian loop bench.")
    parser.add_argument("mode", choices=["dm", "cm", "se"])
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    report.main(f"{args.mode}loop", lambda figures, folder: measure(figures, folder, args.mode), args.folder)
