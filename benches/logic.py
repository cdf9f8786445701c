#!/usr/bin/env python3
# misfold logic bench

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "misfold_cal.sv", ROOT / "rtl" / "misfold_cal_cosim.sv"]
OBJECT = ROOT / "build" / "rtl" / "misfold_cal.so"
MODEL = ROOT / "model" / "misfold_ota.va"
SO_LINE = '"$ROOT/build/rtl/misfold_cal.so"'

# offsets in trim steps, near both ends of chosen codes and past the range
CODES = [0, 1, 2, 5, 10, 15, 16, 21, 31, 32, 42, 47, 48, 53, 62, 63]
FRACTIONS = [0.1, 0.9]
BEYOND = [64.5, 70.3, 81.9]

MEASURES = ["t_done", "done_end", "sgn_end", "m5_end", "m4_end", "m3_end", "m2_end", "m1_end",
            "m0_end"]


def fail(message):
    print(f"logic: FAILED: {message}", flush=True)
    sys.exit(1)


def say(message):
    print(f"logic: {message}", flush=True)


def reset_test(run):
    # compile the testbench with the RTL and run it
    vvp_file = run / "logic_reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(vvp_file),
                                  str(ROOT / "benches" / "logic_reset_tb.sv"), str(RTL[0])],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"iverilog could not compile the reset test:\n{compile_run.stderr}")
    log = run / "logic_reset_tb.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["vvp", "-n", str(vvp_file)], cwd=run, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if line.startswith("reset test:"):
                say(line.strip())
        status = process.wait()
    if status != 0:
        fail(f"vvp exited with {status} (log {log})")

    # read its counts
    text = log.read_text()
    figures = {}
    for name in ("reset_checks", "reset_done", "reset_unknown"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"no {name} in the reset test's log {log}")
        figures[name] = int(found[0])
    if figures["reset_checks"] == 0 or figures["reset_done"] == 0:
        fail("the reset test checked nothing or never finished a calibration")
    return figures["reset_unknown"]


def stage(run):
    # use a logic object built from the current RTL
    if not OBJECT.is_file():
        fail(f"{OBJECT} is missing: run make rtl")
    if any(source.stat().st_mtime > OBJECT.stat().st_mtime for source in RTL):
        fail(f"{OBJECT} is older than the RTL: run make rtl")

    # Copy the object into the run folder and name it by a relative path, because ngspice
    # lowercases the deck and a path with capitals would not load.
    shutil.copy(OBJECT, run / "misfold_cal.so")
    logic = (ROOT / "benches" / "cal_logic.inc").read_text()
    if SO_LINE not in logic:
        fail("benches/cal_logic.inc no longer names the object as expected")
    (run / "cal_logic.inc").write_text(logic.replace(SO_LINE, '"./misfold_cal.so"'))

    # compile the model
    compile_run = subprocess.run(["openvaf", str(MODEL), "-o", str(run / "misfold_ota.osdi")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"openvaf could not compile the model:\n{compile_run.stdout}{compile_run.stderr}")

    # corner header, the network's netlist and the model's values
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ[variable])
        if not source.is_file():
            fail(f"{variable} names no file")
        if not (run / name).exists() or not (run / name).samefile(source):
            shutil.copy(source, run / name)
    shutil.copy(ROOT / "benches" / "logic_model.inc", run / "logic_model.inc")
    shutil.copy(ROOT / "benches" / "logic_cal.sp", run / "logic_cal.sp")

    found = re.search(r"\btstep=([0-9.eE+-]+)", (run / "logic_model.inc").read_text())
    if not found:
        fail("no tstep in benches/logic_model.inc")
    return float(found.group(1))


def offsets(tstep):
    # take each offset with both signs
    steps = [code + fraction for code in CODES for fraction in FRACTIONS] + BEYOND
    return [sign * step * tstep for step in steps for sign in (-1, 1)]


def best_code(vos, tstep):
    # The search keeps a bit while the output has not crossed, so it ends on the largest
    # correction that leaves the residual on the offset's own side.
    magnitude = min(63, math.floor(abs(vos) / tstep))
    return magnitude if vos < 0 else -magnitude


def simulate(run, index, vos, vdd):
    deck = run / f"logic_case{index:02d}.sp"
    text = (run / "logic_cal.sp").read_text()
    text, count = re.subn(r"^\.param vos = .*$", f".param vos = {vos:.6e}", text,
                          flags=re.MULTILINE)
    if count != 1:
        fail("benches/logic_cal.sp has no line '.param vos = ...'")
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if "d_cosim failed to load" in output:
        fail(f"the logic object did not load in case {index} (log {log})")
    if re.search(r"^\s*\.meas tran t_done .* failed!", output, re.MULTILINE | re.IGNORECASE):
        fail(f"DONE never rose in case {index} (log {log})")
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|failed!", output,
                                re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice failed on case {index}, vos = {vos * 1e3:.4f} mV (log {log})")

    # read the final code while DONE is high
    values = {}
    for name in MEASURES:
        found = set(re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE))
        if len(found) != 1:
            fail(f"no single {name} in {log}: DONE never rose or the object did not load")
        values[name] = float(found.pop())
    if values["done_end"] < vdd / 2:
        fail(f"DONE is low at the end of case {index} (log {log})")
    bits = [values[f"m{bit}_end"] > vdd / 2 for bit in range(6)]
    magnitude = sum(1 << bit for bit in range(6) if bits[bit])
    code = magnitude if values["sgn_end"] > vdd / 2 else -magnitude
    return code, values["t_done"]


def main():
    for tool in ("iverilog", "vvp", "ngspice", "openvaf"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if variable not in os.environ:
            fail(f"{variable} is not set: run the bench through signoff")
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # reset test in Icarus
    say("reset test in Icarus")
    unknown = reset_test(run)

    # calibration cases around the model
    tstep = stage(run)
    cases = offsets(tstep)
    say(f"calibration of the model, {len(cases)} offsets, trim step {tstep * 1e6:.1f} uV")
    failures = 0
    for index, vos in enumerate(cases):
        code, t_done = simulate(run, index, vos, vdd)
        expected = best_code(vos, tstep)
        verdict = "ok" if code == expected else "WRONG"
        if code != expected:
            failures += 1
        say(f"case {index + 1}/{len(cases)}: vos {vos * 1e3:+.4f} mV, code {code:+d}, "
            f"best {expected:+d}, done at {t_done * 1e6:.3f} us, {verdict}")

    print(f"reset_unknown = {unknown}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    main()
