"""noise post: input-referred noise density"""
import os
import sys

from measure import rawfile, report


def measure(figures, folder):
    path = os.path.join(folder, "noise.raw")
    plot = rawfile.read_plot(path, "Noise Spectral Density")
    figures.say(f"read {path}: {plot.points} noise point")
    if plot.points != 1:
        raise rawfile.RawFileError(f"{path} holds {plot.points} noise points, not the one at 100 kHz")
    figures.put("noise_freq_hz", plot.scale.real[0])
    figures.put("out_noise_nv", plot["onoise_spectrum"][0] * 1e9)
    figures.put("vn_nv", plot["inoise_spectrum"][0] * 1e9)


if __name__ == "__main__":
    report.main("noise", measure, sys.argv[1] if len(sys.argv) > 1 else None)
