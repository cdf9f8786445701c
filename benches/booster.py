#!/usr/bin/env python3
# misfold booster bench

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import loop, loopbreak, report  # noqa: E402
from measure.loopbreak import Break  # noqa: E402

OTA = os.path.join(ROOT, "spice", "misfold_ota.spice")

# the regulated NMOS cascodes, between each output and its folding node
BREAKS = [Break("BRKP", "xota_gp", ("OP", "XP"), "sg13_lv_nmos", OTA, "XMCNP"),
          Break("BRKN", "xota_gn", ("ON", "XN"), "sg13_lv_nmos", OTA, "XMCNN")]
DRIVERS = ["xota_gp", "xota_gn"]


def measure(figures, folder):
    # copy the extracted core with the cascode gates on BRKP and BRKN
    cells = loopbreak.prepare(folder)
    text, moved = loopbreak.break_copy(cells, "misfold_core", "misfold_core_gpbreak", BREAKS, DRIVERS)
    for port, names in moved.items():
        figures.say(f"{port}: gates of {len(names)} fingers ({' '.join(names)})")
    with open(os.path.join(folder, "core_gpbreak.spice"), "w") as f:
        f.write(text)

    # inject at each side's break with the other closed, then at both
    # The two boosters couple through the outputs, the CMFB and the network, so a break of one
    # side alone reads a larger margin than the boosters' common mode has.
    loopbreak.simulate(figures, "booster.sp", folder, ["core_gpbreak.spice"])
    margins = [loop.margin(figures, os.path.join(folder, f"loop_{name}.raw"), mode, f"_{name}")
               for name, mode in (("p", "se"), ("n", "se"), ("cm", "cm"), ("dm", "dm"))]
    if None in margins:
        figures.miss("pm_deg", "a booster loop has no margin")
        return
    figures.put("pm_deg", min(margins))


if __name__ == "__main__":
    report.main("booster", measure)
