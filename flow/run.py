#!/usr/bin/env python3
# misfold_cal place and route, timed at slow and fast

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "misfold_cal"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB_DIR = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {lib}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
"""


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def run_logged(command, log_path, env, progress=None):
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if progress and progress.match(line):
                print(f"flow: {line.strip()}", flush=True)
        return process.wait()


def route_violations(logs, reports):
    # take the detailed router's last count, and check it against the marker report
    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    if not route_log.is_file() or not drc_report.is_file():
        fail("the detailed router's log or its DRC report is missing")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log.read_text())
    if not counts:
        fail(f"no violation count (DRT-0199) in {route_log}")
    markers = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    last = int(counts[-1])
    if last != markers:
        fail(f"the router counts {last} violations but its report lists {markers}")
    return last


def corner_slacks(corner, results, env):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(lib=CORNER_LIBS[corner], results=results,
                                        design=DESIGN))
    log = WORK / f"sta_{corner}.log"
    print(f"flow: OpenSTA at the {corner} corner (log {log.relative_to(ROOT)})", flush=True)
    status = run_logged(["sta", "-no_init", "-exit", str(script)], log, env)
    text = log.read_text()
    if status != 0:
        fail(f"OpenSTA exited with {status} at the {corner} corner")
    if re.search(r"^(Error|Warning: .*(not found|unannotated))", text, re.MULTILINE):
        fail(f"OpenSTA reported an error or an unread input at the {corner} corner")
    setup = re.findall(r"^worst slack max (\S+)$", text, re.MULTILINE)
    hold = re.findall(r"^worst slack min (\S+)$", text, re.MULTILINE)
    if len(setup) != 1 or len(hold) != 1:
        fail(f"no worst slack in the {corner} corner's report")
    try:
        values = float(setup[0]), float(hold[0])
    except ValueError:
        fail(f"unreadable slack at the {corner} corner: {setup[0]}, {hold[0]}")
    if not all(abs(value) < 1e3 for value in values):
        fail(f"no constrained path at the {corner} corner")
    return values


def main():
    for tool in ("make", "openroad", "yosys", "sta"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for lib in CORNER_LIBS.values():
        if not lib.is_file():
            fail(f"missing Liberty {lib}")

    # start from an empty work folder, the GUI's runtime folder inside it
    shutil.rmtree(WORK, ignore_errors=True)
    runtime = WORK / "runtime"
    runtime.mkdir(parents=True)
    runtime.chmod(0o700)
    env = dict(os.environ, FLOW_HOME=FLOW_HOME, PDK_ROOT=PDK_ROOT,
               XDG_RUNTIME_DIR=str(runtime))

    # run the stock flow to the final stage
    make_log = WORK / "make.log"
    print(f"flow: stock flow for {DESIGN} (log {make_log.relative_to(ROOT)})", flush=True)
    command = ["make", "-f", f"{FLOW_HOME}/Makefile", "DESIGN_CONFIG=flow/config.mk",
               "WORK_HOME=build/flow", "NUM_CORES=2", "finish"]
    status = run_logged(command, make_log, env, re.compile(r"^Running \S+\.tcl, stage "))
    if status != 0:
        fail(f"the flow exited with {status}")

    # check its results
    tail = Path("ihp-sg13g2") / DESIGN / "base"
    results = WORK / "results" / tail
    for name in ("6_final.v", "6_final.sdc", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")
    violations = route_violations(WORK / "logs" / tail, WORK / "reports" / tail)

    # time each corner alone
    slacks = {corner: corner_slacks(corner, results, env) for corner in CORNER_LIBS}

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
