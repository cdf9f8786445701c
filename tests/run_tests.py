#!/usr/bin/env python3
"""Measurement tests"""
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import extract, rawfile  # noqa: E402
from tests import harness  # noqa: E402
from tests.harness import check, expect, near, run_deck, run_post, two_pole_loop  # noqa: E402

OUT = os.path.join(ROOT, "build", "tests", "measure")


def raises(function, *args, **kwargs):
    """The message of the error that function raises, or None."""
    try:
        function(*args, **kwargs)
    except (rawfile.RawFileError, extract.MeasureError) as error:
        return str(error)
    return None


# raw file reader

def write_copy(name, data):
    path = os.path.join(OUT, "raw_broken", name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "wb") as f:
        f.write(data)
    return path


def refused(name, data):
    message = raises(rawfile.read, write_copy(name, data))
    return message, message


def reader_cases():
    folder, ok = run_deck("raw_formats", "raw_formats.sp")
    check("raw formats deck runs", ok, folder)
    if not ok:
        return
    binary_path = os.path.join(folder, "binary.raw")
    ascii_path = os.path.join(folder, "ascii.raw")
    binary = rawfile.read(binary_path)
    text = rawfile.read(ascii_path)

    # compare the two formats plot by plot
    names = [p.plotname for p in binary]
    check("binary file holds the operating point, transient and AC plots",
          names == ["Operating Point", "Transient Analysis", "AC Analysis"], str(names))
    same = len(binary) == len(text) and all(
        a.plotname == b.plotname and a.names == b.names and a.is_complex == b.is_complex
        and a.data.shape == b.data.shape and np.allclose(a.data, b.data, rtol=1e-14, atol=0)
        for a, b in zip(binary, text))
    check("binary and ASCII files read equal", same, f"{binary} / {text}")

    # check the values against the circuit
    op, transient, ac = binary
    check("transient plot is real, AC plot complex", not transient.is_complex and ac.is_complex)
    check("operating point: v(a) = v(b) = 0.5 V, no current",
          near(op["v(a)"][0], 0.5, 1e-12) and near(op["v(b)"][0], 0.5, 1e-9)
          and abs(op["i(v1)"][0]) < 1e-12, str(op.data))
    pole = 1 / (2 * np.pi * 1e3 * 100e-12)
    want = 1 / (1 + 1j * ac.scale.real / pole)
    check("AC plot: the RC low-pass at 1.59 MHz", np.allclose(ac["v(b)"], want, rtol=1e-9, atol=1e-12))

    # refuse a missing, cut or garbled file
    check("missing file raises", raises(rawfile.read, os.path.join(folder, "none.raw")))
    with open(binary_path, "rb") as f:
        data = f.read()
    with open(ascii_path, "rb") as f:
        lines = f.read().split(b"\n")
    check("binary file cut short raises", *refused("cut.raw", data[:-100]))
    check("ASCII file with fewer points than its header raises",
          *refused("cut_ascii.raw", b"\n".join(lines[:-12]) + b"\n"))
    last = data.rindex(b"No. Points: ")
    end = data.index(b"\n", last)
    more = str(int(data[last + 12:end]) + 1).encode()
    check("header counting one point more than the binary block raises",
          *refused("more.raw", data[:last + 12] + more + data[end:]))
    check("unknown header field raises", *refused("field.raw", data.replace(b"No. Points:", b"No. Pints:", 1)))
    check("missing header field raises", *refused("flags.raw", data.replace(b"Flags: real\n", b"", 1)))
    check("bad variable count raises",
          *refused("count.raw", data.replace(b"No. Variables: 3", b"No. Variables: 3x", 1)))
    check("unparsable number raises",
          *refused("number.raw", b"\n".join(lines).replace(b"e+00\n", b"q+00\n", 1)))

    # read a variable whose name has a space, as a device's noise source does
    spaced = data.replace(b"\tv(b)\t", b"\tv(b) body noise\t", 1)
    check("a variable name with a space reads whole",
          "v(b) body noise" in rawfile.read(write_copy("spaced.raw", spaced))[0].names)


# extractors on synthetic data

def waveform_cases():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([np.linspace(0, 400e-9, 3001), rng.uniform(0, 400e-9, 500)]))
    y = 0.55 - 0.55 * np.exp(-t / 10e-9)
    settle = extract.settling_time(t, y, 0.55, 1e-3)
    check("exponential: within 1 mV after 10 ns ln(550) = 63.10 ns",
          near(settle, 10e-9 * np.log(550), 0.02e-9), f"{settle * 1e9:.4f} ns")
    tau = extract.time_constant(t, y)
    check("exponential: time constant 10 ns", near(tau, 10e-9, 1e-12), f"{tau * 1e9:.5f} ns")
    inside = 0.55 + 0.5e-3 * np.exp(-t / 10e-9)
    check("exponential inside the band throughout: 0", extract.settling_time(t, inside, 0.55, 1e-3) == 0.0)
    slow = 0.55 - 0.55 * np.exp(-t / 200e-9)
    check("exponential still outside the band at the end raises",
          raises(extract.settling_time, t, slow, 0.55, 1e-3))
    ramp = extract.window_average(t, 2 * t, 100e-9, 200e-9)
    check("window average of a ramp is its midpoint value", near(ramp, 300e-9, 1e-15), f"{ramp:g}")
    rise = extract.crossing(t, y, 0.55 * (1 - np.exp(-1)), direction=1)
    check("rising crossing of 63.2 % at one time constant", near(rise, 10e-9, 0.01e-9), f"{rise * 1e9:.4f} ns")

    # add a third harmonic at -60 dBc, on an uneven time grid
    tt = np.sort(np.concatenate([[0, 1e-3], rng.uniform(0, 1e-3, 20000)]))
    tone = np.sin(2 * np.pi * 1e4 * tt) + 1e-3 * np.sin(2 * np.pi * 3e4 * tt + 0.3)
    hd3 = extract.harmonic_dbc(tt, tone, 1e4, 3)
    check("third harmonic of a known tone: -60 dBc", near(hd3, -60, 0.1), f"{hd3:.3f} dBc")


def ac_cases():
    # build a one-pole table, 1 kHz and 1000, on a grid off the decades
    f = 1.3 * 10 ** np.arange(0, 8.01, 0.1)
    h = 1000 / (1 + 1j * f / 1e3)
    gain = extract.dc_gain(f, h)
    check("one pole: DC gain 1000", near(gain, 1000, 0.01), f"{gain:.4f}")
    corner = extract.corner_frequency(f, h)
    check("one pole: -3 dB at 1 kHz", near(corner, 1e3, 10), f"{corner:.2f} Hz")
    a0, poles = extract.fit_poles(f, h, 1)
    check("one pole: fitted pole 1 kHz, gain 1000",
          near(poles[0], 1e3, 1e-3) and near(abs(a0), 1000, 1e-6), f"{poles}, {abs(a0)}")
    crossover = extract.unity_gain_frequency(f, h)
    check("one pole: unity gain at 1 MHz", near(crossover, 1e6 * np.sqrt(1 - 1e-6), 100), f"{crossover:.1f} Hz")
    check("one pole: 60 dB at 10 Hz", near(extract.gain_db_at(f, h, 10.0), 60, 0.001))
    check("gain below 1 has no unity-gain frequency, raises", raises(extract.unity_gain_frequency, f, h / 2000))

    # put the second pole at the crossover, for 45 deg
    # The crossover, 3.3 MHz, falls between the grid's points at 3.16 and 3.98 MHz.
    f = 10 ** np.arange(0, 9.01, 0.1)
    crossover = 3.3e6
    a0 = 1e5
    first = crossover / np.sqrt((a0 / np.sqrt(2)) ** 2 - 1)
    h = a0 / ((1 + 1j * f / first) * (1 + 1j * f / crossover))
    want = 180 - np.degrees(np.arctan(crossover / first)) - 45
    margin, found = extract.phase_margin(f, h)
    check("two poles, the second at the crossover: margin 45 deg within 0.5",
          near(margin, want, 0.5) and near(margin, 45, 0.5), f"{margin:.3f} deg (exact {want:.4f})")
    check("two poles: crossover 3.3 MHz within 1 %", near(found, crossover, 0.01 * crossover), f"{found:.4g} Hz")
    fitted_gain, poles = extract.fit_poles(f, h, 2)
    check("two poles: fitted poles 46.7 Hz and 3.3 MHz",
          np.allclose(poles, [first, crossover], rtol=1e-6) and near(abs(fitted_gain), a0, 1e-3 * a0), f"{poles}")
    check("negative loop gain (positive feedback) has no margin, raises", raises(extract.phase_margin, f, -h))


def worse_cases():
    check("worse of 2 and 4 mV errors, both orders: 4",
          extract.worse(2.0, 4.0) == 4.0 and extract.worse(4.0, 2.0) == 4.0)
    check("worse of gains 3.95 and 3.97, both orders: 3.95",
          extract.worse(3.95, 3.97, larger_is_worse=False) == 3.95
          and extract.worse(3.97, 3.95, larger_is_worse=False) == 3.95)


def trim_offsets(c, mirror=False, flip=False):
    # Offsets in mV: -0.25 mV a code, 0.5 mV from code 9 to 10, the negative end stretched by 10 %
    if mirror:
        return -trim_offsets(-c)
    o = -0.275 * c if c < 0 else -0.25 * c
    o = o - 0.25 if c > 9 else o
    return -o if flip else o


def trim_cases():
    codes = np.arange(-63, 64)
    base = extract.trim_figures(codes, [trim_offsets(c) for c in codes])
    check("trim: step 0.5, range 16.0 of 16.0 / 17.325, slope -1",
          near(base["step_max"], 0.5, 1e-9) and near(base["range"], 16.0, 1e-9)
          and near(base["range_neg"], 17.325, 1e-9) and near(base["step_min"], 0.25, 1e-9)
          and base["slope_sign"] == -1, str(base))
    mirror = extract.trim_figures(codes, [trim_offsets(c, mirror=True) for c in codes])
    check("trim mirrored: range 16.0 of 17.325 / 16.0",
          near(mirror["range"], 16.0, 1e-9) and near(mirror["range_pos"], 17.325, 1e-9), str(mirror))
    flipped = extract.trim_figures(codes, [trim_offsets(c, flip=True) for c in codes])
    check("trim of the other sign: slope +1", flipped["slope_sign"] == 1, str(flipped))
    shuffled = np.random.default_rng(3).permutation(codes)
    again = extract.trim_figures(shuffled, [trim_offsets(c) for c in shuffled])
    check("trim codes in any order give the same figures", again == base)
    short = codes[:-1]
    check("trim with 126 codes raises", raises(extract.trim_figures, short, [trim_offsets(c) for c in short]))


# post scripts on decks with known answers

def cmstep_cases():
    for name, start, settle in (("from 0 V", "0", 10 * np.log(550)), ("from 1.2 V", "1.2", 10 * np.log(650))):
        edits = ((".param start = 0", f".param start = {start}"),)
        folder, ok = run_deck(f"settle_{start}", "settle_rc.sp", edits)
        figures, status, _ = run_post(folder, "cmstep")
        expect(f"cmstep post {name}: {settle:.2f} ns", figures, {"settle_ns": (settle, 0.1)}, ok, 0, status)
    folder, ok = run_deck("settle_inband", "settle_rc.sp", ((".param start = 0", ".param start = 0.5502"),))
    figures, status, _ = run_post(folder, "cmstep")
    expect("cmstep post starting inside the band: 0 ns", figures, {"settle_ns": (0, 0)}, ok, 0, status)
    folder, ok = run_deck("settle_slow", "settle_rc.sp", ((".param tau = 10n", ".param tau = 200n"),))
    figures, status, output = run_post(folder, "cmstep")
    expect("cmstep post never within 1 mV: no settle_ns, exit 1", figures, {}, ok and "not within 1 mV" in output,
           1, status, ["settle_ns"])


def tian_cases():
    low, crossover, margin = two_pole_loop()
    want = {"loop_gain": (low, 1e-3 * low), "ugf_mhz": (crossover, 0.005 * crossover), "pm_deg": (margin, 0.5)}
    folder, ok = run_deck("tian_dm", "tian_two_pole.sp")
    figures, status, _ = run_post(folder, "loop", "dm")
    expect(f"tian differential: loop gain {low:.1f}, crossover {crossover:.4f} MHz, margin {margin:.2f} deg",
           figures, want, ok, 0, status)

    # inject in common mode, which sees the same half-circuit loop
    edits = (("Vin brkn on dc 0 ac 1 180", "Vin brkn on dc 0 ac 1"),
             ("Iin 0 brkn dc 0 ac 1 180", "Iin 0 brkn dc 0 ac 1"))
    folder, ok = run_deck("tian_cm", "tian_two_pole.sp", edits)
    figures, status, _ = run_post(folder, "loop", "cm")
    expect("tian common mode: the same loop gain and margin", figures, want, ok, 0, status)

    # reverse the feedback, which leaves no margin
    edits = (("G1p 0 n1p 0 brkp 1m", "G1p 0 n1p brkp 0 1m"), ("G1n 0 n1n 0 brkn 1m", "G1n 0 n1n brkn 0 1m"))
    folder, ok = run_deck("tian_positive", "tian_two_pole.sp", edits)
    figures, status, _ = run_post(folder, "loop", "dm")
    expect(f"tian positive feedback: loop gain {-low:.1f}, no pm_deg, exit 1", figures,
           {"loop_gain": (-low, 1e-3 * low)}, ok, 1, status, ["pm_deg", "ugf_mhz"])

    # drop the n half's voltage injection
    folder, ok = run_deck("tian_garbled", "tian_two_pole.sp", (("Vin brkn on dc 0 ac 1 180\n", ""),))
    figures, status, _ = run_post(folder, "loop", "dm")
    expect("tian deck without Vin: no figure, exit 1", figures, {}, True, 1, status, ["loop_gain", "pm_deg"])


def cmdc_cases():
    folder, ok = run_deck("cmdc", "cmdc_synthetic.sp")
    figures, status, _ = run_post(folder, "cmdc")
    expect("cmdc post: 1 mV at rest, 4 mV at the positive end, gain 3.7 at the negative end", figures,
           {"err_mv": (1, 1e-6), "err_swing_mv": (4, 1e-6), "err_swing_neg_mv": (2, 1e-6),
            "gain_swing": (3.7, 1e-4), "gain_swing_pos": (4.3, 1e-4), "source_sink_ua": (0.6, 1e-6)},
           ok, 0, status)
    edits = (("0.040*v(vdiff) + 2*v(vdiff) + v(vdiff)*v(vdiff)",
              "-0.040*v(vdiff) + 2*v(vdiff) - v(vdiff)*v(vdiff)"),
             ("0.040*v(vdiff) - 2*v(vdiff) - v(vdiff)*v(vdiff)",
              "-0.040*v(vdiff) - 2*v(vdiff) + v(vdiff)*v(vdiff)"))
    folder, ok = run_deck("cmdc_mirror", "cmdc_synthetic.sp", edits)
    figures, status, _ = run_post(folder, "cmdc")
    expect("cmdc post mirrored: 4 mV at the negative end, gain 3.7 at the positive end", figures,
           {"err_swing_mv": (4, 1e-6), "err_swing_pos_mv": (2, 1e-6), "gain_swing": (3.7, 1e-4),
            "gain_swing_neg": (4.3, 1e-4)}, ok, 0, status)
    edits = (("dc vdiff -0.075 0.075 0.075", "dc vdiff -0.075 0.075 0.0375"),)
    folder, ok = run_deck("cmdc_five", "cmdc_synthetic.sp", edits)
    figures, status, _ = run_post(folder, "cmdc")
    expect("cmdc post on a five-point sweep: no figure, exit 1", figures, {}, ok and not figures, 1, status)


def trim_deck_cases():
    folder, ok = run_deck("trim", "trim_synthetic.sp")
    figures, status, _ = run_post(folder, "trim")
    expect("trim post: 127 codes, step 0.5, range 16.0, slope -1", figures,
           {"trim_codes": (127, 0), "step_max_mv": (0.5, 1e-6), "range_mv": (16, 1e-6),
            "range_neg_mv": (17.325, 1e-6), "slope_sign": (-1, 0)}, ok, 0, status)
    folder, ok = run_deck("trim_short", "trim_synthetic.sp", (("dc vcode -63 63", "dc vcode -63 62"),))
    figures, status, _ = run_post(folder, "trim")
    expect("trim post with 126 codes: no step or range, exit 1", figures, {"trim_codes": (126, 0)}, ok, 1, status,
           ["step_max_mv", "range_mv"])


def main_cases():
    folder, ok = run_deck("main", "main_synthetic.sp")
    figures, status, _ = run_post(folder, "main")
    expect("main post: gain 4.024, offsets 2.0 / 0.3 mV, done 3.77 us, 500 uA, code +37, 99.9 ns, "
           "decision 1.5 ns, biases 0.3125 %", figures,
           {"gain": (4.024, 1e-4), "offset_before_mv": (2, 1e-4), "offset_after_mv": (0.3, 1e-4),
            "done_us": (3.77, 1e-4), "idd_ua": (500, 0.01), "settle_step_ns": (99.9, 0.01),
            "settle_step_1pct_ns": (99.0, 0.01),
            "cmp_last_ns": (1.5, 0.001), "bias_settle_pct": (0.3125, 1e-4), "code_mag": (37, 0),
            "code_sgn": (1, 0)}, ok, 0, status)

    # mirror the offsets
    edits = (("Vop outp 0 pwl(0 0.554 3.8u 0.554 4.5u 0.5494 5.6u 0.5494 5.7u 0.65)",
              "Vop outp 0 pwl(0 0.546 3.8u 0.546 4.5u 0.5506 5.6u 0.5506 5.7u 0.6512)"),
             ("Von outn 0 pwl(0 0.546 3.8u 0.546 4.5u 0.5506 5.6u 0.5506 5.7u 0.45)",
              "Von outn 0 pwl(0 0.554 3.8u 0.554 4.5u 0.5494 5.6u 0.5494 5.7u 0.4512)"))
    folder, ok = run_deck("main_mirror", "main_synthetic.sp", edits)
    figures, status, _ = run_post(folder, "main")
    expect("main post mirrored: the same magnitudes, signs swapped", figures,
           {"offset_before_mv": (2, 1e-4), "offset_after_mv": (0.3, 1e-4),
            "offset_before_signed_mv": (-2, 1e-4), "offset_after_signed_mv": (0.3, 1e-4)}, ok, 0, status)

    # read a run that ends before the step, with and without the step expected
    edits = (("tran 1n 10.1u 0 1n", "tran 1n 5.55u 0 1n"),)
    folder, ok = run_deck("main_no_step", "main_synthetic.sp", edits)
    figures, status, _ = run_post(folder, "main", "--no-step")
    expect("main post --no-step on a run to 5.55 us: offsets and done, no gain, exit 0", figures,
           {"offset_after_mv": (0.3, 1e-4), "done_us": (3.77, 1e-4), "idd_ua": (500, 0.01)},
           ok, 0, status, ["gain", "settle_step_ns"])
    figures, status, output = run_post(folder, "main")
    expect("main post on a run to 5.55 us that should hold the step: no gain, exit 1", figures, {},
           ok and "before the step's window" in output, 1, status, ["gain"])

    # raise DONE too late for the windows
    edits = (("pwl(0 0 4.9995u 0 5.0005u 1.2)", "pwl(0 0 5.3495u 0 5.3505u 1.2)"),)
    folder, ok = run_deck("main_late_done", "main_synthetic.sp", edits)
    figures, status, _ = run_post(folder, "main")
    expect("main post with DONE at 5.35 us: done_us 4.12, no gain or offsets, exit 1", figures,
           {"done_us": (4.12, 1e-4)}, ok, 1, status, ["gain", "offset_after_mv", "idd_ua"])

    # never raise DONE
    folder, ok = run_deck("main_no_done", "main_synthetic.sp", (("pwl(0 0 4.9995u 0 5.0005u 1.2)", "0"),))
    figures, status, output = run_post(folder, "main")
    said = "DONE never rose" in output
    expect("main post with no DONE: no figure, exit 1", figures, {}, ok and not figures and said, 1, status,
           ["done_us", "gain"])


def missing_input_cases():
    folder = os.path.join(OUT, "empty")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for module in (["ol"], ["coreol"], ["noise"], ["cmstep"], ["cmdc"], ["trim"], ["loop", "dm"], ["loop", "cm"],
                   ["main"]):
        figures, status, _ = run_post(folder, *module)
        name = " ".join(module)
        expect(f"{name} post without its raw file: no figure, exit 1", figures, {}, not figures, 1, status)


def main():
    return harness.main("measure", (reader_cases, waveform_cases, ac_cases, worse_cases, trim_cases, cmstep_cases,
                                    tian_cases, cmdc_cases, trim_deck_cases, main_cases, missing_input_cases))


if __name__ == "__main__":
    sys.exit(main())
