#!/usr/bin/env python3
"""misfold model bench"""
import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import extract, modelfit, rawfile, report  # noqa: E402
from measure.loopbreak import flatten  # noqa: E402
from measure.ol import read_open_loop  # noqa: E402

ERROR = re.compile(r"^\s*(Error|.*simulation\(s\) aborted)", re.I | re.M)

# the model's parameters, in the order of the .model line
PARAMETERS = ("cin", "gm", "vlin", "fp2", "ro", "vk", "cout", "gmcm", "islew", "tstep", "vlo", "vhead",
              "gclamp", "vramp")


# the block deck's source resistance in each input
SOURCE_OHMS = 1e3


class SimulationFailed(extract.MeasureError):
    """An ngspice run that stopped, or wrote an error."""


def stage(deck, folder):
    """Write a bench deck into the run folder with the corner's header and the blocks' netlists."""
    lines = flatten(os.path.join(ROOT, "benches", deck))
    lines[1:1] = [".include header.spice", ".include cells.spice"]
    with open(os.path.join(folder, deck), "w") as f:
        f.write("\n".join(lines) + "\n")


def simulate(figures, deck, folder):
    """Run one staged deck in batch mode; raise when ngspice fails."""
    stage(deck, folder)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if done.returncode != 0 or ERROR.search(text):
        raise SimulationFailed(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    figures.say(f"ran {deck}")


def prepare(folder):
    """Compile the model and write the run folder's ngspice start-up file."""
    done = subprocess.run(["openvaf", os.path.join(ROOT, "model", "misfold_ota.va"), "-o",
                           os.path.join(folder, "misfold_ota.osdi")], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationFailed(f"openvaf failed on the model: {done.stdout}{done.stderr}")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "ngspice", "osdi")
    osdi = sorted(glob.glob(os.path.join(kit, "*.osdi")))
    if not osdi:
        raise SimulationFailed(f"no compiled device models in {kit}")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        f.writelines(f"osdi {path}\n" for path in osdi)
        f.write("osdi misfold_ota.osdi\n")


def block_parameters(figures, folder, vdd, vref):
    """Extract the model's parameters from the block simulations' raw files."""
    path = lambda name: os.path.join(folder, name)
    p = {}

    # transconductor, outputs held at Vref
    sweep = rawfile.read_plot(path("model_gm.raw"), "DC")
    idiff = -(sweep["i(vhp)"] - sweep["i(vhn)"])
    p["gm"], p["vlin"], vos = modelfit.transconductor(sweep["v(vid)"], idiff)

    # output resistance, its compression and the swing limits
    sweep = rawfile.read_plot(path("model_ro.raw"), "DC")
    dv = sweep["v(od)"] / 2
    iside = (sweep["i(vhp)"] - sweep["i(vhn)"]) / 2
    p["ro"], p["vk"] = modelfit.output_conductance(dv, iside, 0.15)
    p["vk"] = min(p["vk"], 10.0)
    limit, p["gclamp"], p["vramp"] = modelfit.swing_limit(dv, iside)
    p["vlo"], p["vhead"] = vref - limit, vdd - vref - limit

    # CM transconductance and limit
    sweep = rawfile.read_plot(path("model_cm.raw"), "DC")
    p["gmcm"], p["islew"] = modelfit.cm_loop(sweep["v(oc)"], (sweep["i(vhp)"] + sweep["i(vhn)"]) / 2)

    # output capacitance, and the next stage's
    ac = rawfile.read_plot(path("model_yout.raw"), "AC")
    f = ac.scale.real
    p["cout"] = modelfit.capacitance(f, ac["i(vhp)"] - ac["i(vhn)"], 1e6)
    cload = modelfit.capacitance(f, -(ac["i(vlp)"] - ac["i(vln)"]), 1e6)

    # input capacitance and the second pole at the crossover
    # The input's admittance rings with the boosters near the crossover, so a capacitance
    # cannot follow it there: cin is its value at 1 MHz, and fp2 gives the model, driven like
    # the block from 1 kOhm a side, the block's fall from the source at the crossover.
    ac = rawfile.read_plot(path("model_gm_ac.raw"), "AC")
    f = ac.scale.real
    vsource = ac["v(vp_s)"] - ac["v(vn_s)"]
    vin = ac["v(vp)"] - ac["v(vn)"]
    p["cin"] = modelfit.capacitance(f, (vsource - vin) / SOURCE_OHMS / vin, 1e6)
    gsource = -(ac["i(vhp)"] - ac["i(vhn)"]) / vsource
    fu = modelfit.crossover(f, gsource, p["cout"] + cload)
    p["fp2"] = modelfit.pole_at(f, gsource * (1 + 2j * np.pi * f * SOURCE_OHMS * p["cin"]), fu)

    # trim step from codes +63 and -63
    pos = rawfile.read_plot(path("model_trim_pos.raw"), "Operating Point")
    neg = rawfile.read_plot(path("model_trim_neg.raw"), "Operating Point")
    p["tstep"] = modelfit.trim_step(-(pos["i(vhp)"][0] - pos["i(vhn)"][0]),
                                    -(neg["i(vhp)"][0] - neg["i(vhn)"][0]), p["gm"])

    for name, value, scale in (("cin_ff", p["cin"], 1e15), ("gm_ms", p["gm"], 1e3), ("vlin_mv", p["vlin"], 1e3),
                               ("vos_uv", vos, 1e6), ("ro_mohm", p["ro"], 1e-6),
                               ("vk_v", p["vk"], 1), ("cout_ff", p["cout"], 1e15),
                               ("cload_ff", cload, 1e15), ("fu_blocks_mhz", fu, 1e-6),
                               ("fp2_mhz", p["fp2"], 1e-6), ("gmcm_ms", p["gmcm"], 1e3),
                               ("islew_ua", p["islew"], 1e6), ("tstep_uv", p["tstep"], 1e6),
                               ("vlo_v", p["vlo"], 1), ("vhead_v", p["vhead"], 1),
                               ("gclamp_ms", p["gclamp"], 1e3), ("vramp_v", p["vramp"], 1)):
        figures.put("model_" + name, value * scale)
    with open(path("model_params.inc"), "w") as f:
        f.write("* model parameters at corner %s, from the block simulations\n"
                % os.environ.get("SIGNOFF_CORNER", "?"))
        f.write(".model misfold_ota misfold_ota_model\n")
        f.writelines(f"+ {name}={p[name]:.6e}\n" for name in PARAMETERS)
    return p


def open_loop(folder, raw):
    """Gain at 10 Hz (dB) and unity-gain frequency (Hz) of an open-loop AC run."""
    f, adm = read_open_loop(os.path.join(folder, raw))
    return extract.gain_db_at(f, adm, 10.0), extract.unity_gain_frequency(f, adm)


def measure(figures, folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    prepare(folder)

    # characterise the blocks
    simulate(figures, "model_blocks.sp", folder)
    block_parameters(figures, folder, vdd, vref)

    # compare the model's open loop with the extracted core's
    simulate(figures, "model_ol.sp", folder)
    simulate(figures, "ol.sp", folder)
    gain_model, ugb_model = open_loop(folder, "model_ol.raw")
    gain_core, ugb_core = open_loop(folder, "ol.raw")
    figures.put("gain_model_db", gain_model)
    figures.put("gain_core_db", gain_core)
    figures.put("ugb_model_mhz", ugb_model / 1e6)
    figures.put("ugb_core_mhz", ugb_core / 1e6)
    figures.put("ugb_err_pct", 100 * abs(ugb_model - ugb_core) / ugb_core)

    # third harmonic at 0.6 Vpp differential, 10 kHz, last four periods
    simulate(figures, "model_hd3.sp", folder)
    tran = rawfile.read_plot(os.path.join(folder, "model_hd3.raw"), "Transient")
    figures.put("hd3_dbc", extract.harmonic_dbc(tran.scale.real, tran["v(op)"] - tran["v(on)"],
                                                10e3, harmonic=3, periods=4))


if __name__ == "__main__":
    report.main("model", measure)
