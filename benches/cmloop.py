#!/usr/bin/env python3
# misfold cmloop bench

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import loop, loopbreak, report  # noqa: E402
from measure.loopbreak import Break  # noqa: E402

CMFB = os.path.join(ROOT, "spice", "misfold_cmfb.spice")

# the DDA sense devices, between the summing node S and their pair's tail node
BREAKS = [Break("BRKP", "OP", ("xcmfb_s", "xcmfb_sa"), "sg13_lv_nmos", CMFB, "XMSA"),
          Break("BRKN", "ON", ("xcmfb_s", "xcmfb_sb"), "sg13_lv_nmos", CMFB, "XMSB")]


def measure(figures, folder):
    # copy the extracted core with the sense gates on BRKP and BRKN
    cells = loopbreak.prepare(folder)
    text, moved = loopbreak.break_copy(cells, "misfold_core", "misfold_core_cmbreak", BREAKS)
    for port, names in moved.items():
        figures.say(f"{port}: gates of {len(names)} fingers ({' '.join(names)})")
    with open(os.path.join(folder, "core_cmbreak.spice"), "w") as f:
        f.write(text)

    # inject at the break and read the loop
    loopbreak.simulate(figures, "cmloop.sp", folder, ["core_cmbreak.spice"])
    loop.cm_error(figures, folder)
    loop.margin(figures, os.path.join(folder, "loop.raw"), "cm")


if __name__ == "__main__":
    report.main("cmloop", measure)
