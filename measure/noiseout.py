"""noiseout post: integrated output noise"""
import os
import sys

import numpy as np

from measure import extract, rawfile, report

BAND = (1.0, 1e9)
LEAST_PER_DECADE = 20
SPOTS = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
AGREE = 0.02
OTHER_GAINS = (2, 8, 16)


def cumulative_power(f, density):
    """The running integral (V^2) of a power density (V^2/Hz) from the first frequency.

    Each interval is integrated exactly as the power law through its two ends, as ngspice
    integrates its own noise; an interval with a zero end is a trapezoid.
    """
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise extract.MeasureError("a negative power density")
    ratio = f[1:] / f[:-1]
    low, high = density[:-1], density[1:]
    area = (low + high) / 2 * (f[1:] - f[:-1])
    both = (low > 0) & (high > 0)
    slope = np.zeros_like(area)
    slope[both] = np.log(high[both] / low[both]) / np.log(ratio[both])
    power = both & (np.abs(slope + 1) > 1e-9)
    area[power] = low[power] * f[:-1][power] / (slope[power] + 1) * (ratio[power] ** (slope[power] + 1) - 1)
    flat = both & ~power
    area[flat] = low[flat] * f[:-1][flat] * np.log(ratio[flat])
    return np.concatenate(([0.0], np.cumsum(area)))


def band_power(f, density, stop):
    """The integral (V^2) of a power density from the first frequency up to stop (Hz)."""
    if not f[0] < stop <= f[-1] * (1 + 1e-9):
        raise extract.MeasureError(f"{stop:g} Hz is outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    keep = f < stop
    edge = 10 ** np.interp(np.log10(stop), np.log10(f), np.log10(np.maximum(density, 1e-300)))
    return cumulative_power(np.append(f[keep], stop), np.append(density[keep], edge))[-1]


def density_nv(f, density, at):
    """The noise density in nV/rtHz at one frequency, interpolated log-log."""
    value = np.interp(np.log10(at), np.log10(f), np.log10(np.maximum(density, 1e-300)))
    return 1e9 * np.sqrt(10 ** value)


def spectrum(figures, path):
    """The frequencies and output power density of one noise run, with the sweep checked."""
    plot = rawfile.read_plot(path, "Noise Spectral Density")
    f = plot.scale.real
    figures.say(f"read {path}: {plot.points} points, {f[0]:g} to {f[-1]:g} Hz")
    if plot.types[plot.names.index("onoise_spectrum")] != "voltage^2-density":
        raise extract.MeasureError("onoise_spectrum is not a power density (the deck must set sqrnoise)")
    if not (abs(f[0] / BAND[0] - 1) < 1e-6 and abs(f[-1] / BAND[1] - 1) < 1e-6):
        raise extract.MeasureError(f"the sweep runs from {f[0]:g} to {f[-1]:g} Hz, not 1 Hz to 1 GHz")
    per_decade = (plot.points - 1) / np.log10(f[-1] / f[0])
    if per_decade < LEAST_PER_DECADE:
        raise extract.MeasureError(f"{per_decade:.3g} points a decade, {LEAST_PER_DECADE} needed for the integral")
    density = plot["onoise_spectrum"].real
    if not np.all(np.isfinite(density)):
        raise extract.MeasureError("the density holds a value that is not finite")
    return plot, f, density


def measure(figures, folder):
    path = os.path.join(folder, "noiseout.raw")
    plot, f, density = spectrum(figures, path)
    total = rawfile.read_plot(path, "Integrated Noise")

    # integrate, then compare with ngspice's own integrals
    running = cumulative_power(f, density)
    rms = np.sqrt(running[-1])
    spice = np.sqrt(total["onoise_total"][0])
    if abs(rms / spice - 1) > AGREE:
        raise extract.MeasureError(f"the integral, {1e6 * rms:.4g} uV, is not within {100 * AGREE:g} % of "
                                   f"ngspice's own, {1e6 * spice:.4g} uV")
    end = plot["v(integral)"][-1]
    if abs(rms / end - 1) > AGREE:
        raise extract.MeasureError(f"the running integral in the file ends at {1e6 * end:.4g} uV, not near "
                                   f"{1e6 * rms:.4g} uV")
    figures.put("noise_out_uv", 1e6 * rms)
    figures.put("noise_1mhz_uv", 1e6 * np.sqrt(band_power(f, density, 1e6)))
    figures.put("noise_spice_uv", 1e6 * spice)
    for label, at in SPOTS.items():
        figures.put(f"density_{label}_nv", density_nv(f, density, at))

    # sum the network's resistors
    network = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not network:
        figures.miss("network_uv", "the file holds no device's share")
        return
    share = np.sum([plot[name] for name in network], axis=0)
    figures.put("network_units", len(network))
    figures.put("network_uv", 1e6 * np.sqrt(cumulative_power(f, share)[-1]))
    figures.put("network_100khz_nv", density_nv(f, share, 1e5))

    # integrate the other gain steps, at the output and referred to the pins
    for gain in OTHER_GAINS:
        _, f, density = spectrum(figures, os.path.join(folder, f"noiseout_g{gain}.raw"))
        rms = np.sqrt(cumulative_power(f, density)[-1])
        figures.put(f"noise_g{gain}_uv", 1e6 * rms)
        figures.put(f"noise_in_g{gain}_uv", 1e6 * rms / gain)
    figures.put("noise_in_g4_uv", 1e6 * np.sqrt(running[-1]) / 4)


if __name__ == "__main__":
    report.main("noiseout", measure, sys.argv[1] if len(sys.argv) > 1 else None)
