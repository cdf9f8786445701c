"""main and mainos post: power-up, calibration and step"""
import os
import sys

import numpy as np

from measure import extract, rawfile, report

GAIN = 4.0
STEP_AT = 5.6e-6
LATE_DONE = 5.3e-6
SIGN_DECISION = 2.52e-6
BIASES = ("vbp", "vbpc", "vbnc", "vbn", "vbt", "vbs", "vbd")
WINDOWS = {"before": (3.6e-6, 3.7e-6), "after": (5.4e-6, 5.5e-6), "step": (10.0e-6, 10.1e-6),
           "supply": (5.1e-6, 5.5e-6), "cmpen": (5.1e-6, 5.5e-6)}


def measure(figures, folder, step=True):
    path = os.path.join(folder, "main.raw")
    plot = rawfile.read_plot(path, "Transient Analysis")
    t = plot.scale
    figures.say(f"read {path}: {plot.points} points to {t[-1] * 1e6:.4g} us")
    vdd_end = plot["v(vdd)"][-1]
    half = vdd_end / 2

    # time the calibration from EN to DONE
    t_en = extract.crossing(t, plot["v(en)"], half, direction=1)
    try:
        t_done = extract.crossing(t, plot["v(done)"], half, direction=1)
    except extract.MeasureError:
        raise extract.MeasureError("DONE never rose, so the calibration logic did not run or did not "
                                   "finish (a log line 'd_cosim failed to load' means its object was "
                                   "not found)") from None

    # read the final code from the logic's pins
    pins = {name: extract.value_at(t, plot[f"v({name})"], WINDOWS["after"][1]) > half
            for name in ("sgn", "m0", "m1", "m2", "m3", "m4", "m5")}
    figures.put("code_sgn", int(pins["sgn"]))
    figures.put("code_mag", sum(int(pins[f"m{bit}"]) << bit for bit in range(6)))
    figures.put("cmpen_after_v", extract.window_max(t, plot["v(cmpen)"], *WINDOWS["cmpen"]))
    if step and t[-1] < WINDOWS["step"][1]:
        raise extract.MeasureError(f"the run ends at {t[-1] * 1e6:.4g} us, before the step's window")

    # average the windows
    vout = plot["v(outp)"] - plot["v(outn)"]
    vin = plot["v(inp)"] - plot["v(inn)"]
    reads = ("before", "after", "step") if step else ("before", "after")
    vo = {name: extract.window_average(t, vout, *WINDOWS[name]) for name in reads}
    vi = {name: extract.window_average(t, vin, *WINDOWS[name]) for name in reads}
    supply = extract.window_average(t, plot["i(vsup)"], *WINDOWS["supply"])
    figures.put("offset_before_signed_mv", 1000 * vo["before"] / GAIN)
    figures.put("offset_after_signed_mv", 1000 * vo["after"] / GAIN)

    # give the window figures only when DONE came before them
    if t_done > LATE_DONE:
        for name in ("gain", "offset_before_mv", "offset_after_mv", "idd_ua", "settle_step_ns")[0 if step else 1:]:
            figures.miss(name, f"DONE came at {t_done * 1e6:.4g} us, after 5.3 us, inside the windows "
                               "that read the offset and the step")
    else:
        figures.put("offset_before_mv", 1000 * abs(vo["before"]) / GAIN)
        figures.put("offset_after_mv", 1000 * abs(vo["after"]) / GAIN)
        figures.put("idd_ua", -1e6 * supply)
    if t_done <= LATE_DONE and step:
        figures.put("gain", (vo["step"] - vo["after"]) / (vi["step"] - vi["after"]))

        # time the step into 1 % and 0.1 % of the value read at the end
        for percent in (1, 0.1):
            band = percent / 100 * abs(vo["step"] - vo["after"])
            name = f"settle_step{'_1pct' if percent == 1 else ''}_ns"
            try:
                figures.put(name, 1e9 * extract.settling_time(t, vout, vo["step"], band, start=STEP_AT))
            except extract.NotSettled as late:
                figures.miss(name, f"the step is not within {percent} % at the end: {late}")
    figures.put("done_us", 1e6 * (t_done - t_en))

    # time the last decision, from CLK's fall to the latch nodes VDD/2 apart
    t_fall = extract.crossing(t, plot["v(clk)"] / vdd_end, 0.5, direction=-1, after=t_done - 90e-9)
    latch = np.abs(plot["v(xamp.xcmp.lp)"] - plot["v(xamp.xcmp.ln)"]) / vdd_end
    t_decision = extract.crossing(t, latch, 0.5, direction=1, after=t_fall)
    figures.put("cmp_last_ns", 1e9 * (t_decision - t_fall))

    # check each bias at the sign decision against its value at the end of the run
    worst = 0.0
    for name in BIASES:
        bias = plot[f"v(xamp.{name})"]
        distance = 100 * abs(extract.value_at(t, bias, t_en + SIGN_DECISION) - bias[-1]) / bias[-1]
        figures.put(f"bias_{name}_pct", distance)
        worst = extract.worse(worst, distance)
    figures.put("bias_settle_pct", worst)


if __name__ == "__main__":
    # mainos runs end before the step
    arguments = sys.argv[1:]
    step = "--no-step" not in arguments
    folders = [a for a in arguments if a != "--no-step"]
    report.main("main", lambda figures, folder: measure(figures, folder, step), folders[0] if folders else None)
