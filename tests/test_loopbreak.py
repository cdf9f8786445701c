#!/usr/bin/env python3
"""Loop-break tests"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import loop, loopbreak, rawfile  # noqa: E402
from measure.loopbreak import Break, LoopBreakError  # noqa: E402
from tests import harness  # noqa: E402
from tests.harness import CASES, check, run_deck, run_post, two_pole_loop  # noqa: E402

SCHEMATIC = os.path.join(CASES, "loopbreak_schematic.spice")
EXTRACTED = os.path.join(CASES, "loopbreak_extracted.spice")
BREAKS = [Break("BRKP", "INP", ("xs_s", "xs_sa"), "sg13_lv_nmos", SCHEMATIC, "XMSA"),
          Break("BRKN", "INN", ("xs_sb", "xs_s"), "sg13_lv_nmos", SCHEMATIC, "XMSB")]

def refusal(function, *args, **kwargs):
    """The message of the LoopBreakError that function raises, or None."""
    try:
        function(*args, **kwargs)
    except LoopBreakError as error:
        return str(error)
    return None


def extracted():
    with open(EXTRACTED) as f:
        return f.read()


def variant(name, text):
    """Write an edited copy of a case file and return its path."""
    path = os.path.join(harness.out, name)
    with open(path, "w") as f:
        f.write(text)
    return path


# netlist copy

def copy_cases():
    text = extracted()
    copy, moved = loopbreak.break_copy(text, "sense", "sense_break", BREAKS, ["xs_s"])
    check("devices found: X0 X1 on BRKP, X4 X5 X6 on BRKN",
          moved == {"BRKP": ["X0", "X1"], "BRKN": ["X4", "X5", "X6"]}, str(moved))

    # compare the copy with the original line by line
    original = loopbreak.logical_lines(text)
    first, last = loopbreak.subcircuit(original, "sense")
    body = [" ".join(line.split()) for line in original[first + 1:last]]
    lines = copy.splitlines()
    check("header: the copy's name, the old ports, then BRKP BRKN xs_s",
          lines[0] == ".subckt sense_break VDD VSS INP INN OUT VREF BRKP BRKN xs_s", lines[0])
    check("last line ends the copy", lines[-1] == ".ends sense_break", lines[-1])
    changed = [(a, b) for a, b in zip(body, lines[1:-1]) if a != b]
    want = {"X0": "BRKP", "X1": "BRKP", "X4": "BRKN", "X5": "BRKN", "X6": "BRKN"}
    gate_only = all(b.split()[2] == want.get(a.split()[0]) and
                    a.split()[:2] + a.split()[3:] == b.split()[:2] + b.split()[3:] for a, b in changed)
    check("five lines changed, each in its gate alone",
          len(body) == len(lines) - 2 and len(changed) == 5 and gate_only, f"{len(changed)} changed")
    capacitors = [line for line in lines if line.startswith("Cw")]
    check("every capacitor copied unchanged",
          capacitors == [line for line in body if line.startswith("Cw")] and len(capacitors) == 5)
    check("the continued line X6 is joined and broken",
          "X6 xs_s BRKN xs_sb VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u" in lines)
    check("the PMOS with the same gate and nets (X11) keeps INP",
          any(line.startswith("X11 xs_s INP xs_sa") for line in lines))
    check("the other subcircuit is left out", "other" not in copy)

    # count and width against the schematic
    schematic = open(SCHEMATIC).read()
    more = variant("schematic_ng3.spice", schematic.replace("w=6u l=0.5u ng=2", "w=6u l=0.5u ng=3", 1))
    message = refusal(loopbreak.break_copy, text, "sense", "sense_break",
                      [Break("BRKP", "INP", ("xs_s", "xs_sa"), "sg13_lv_nmos", more, "XMSA")])
    check("schematic with 3 fingers of XMSA, 2 extracted: raises", message, message)
    wider = variant("schematic_w8.spice", schematic.replace("w=6u l=0.5u ng=2", "w=8u l=0.5u ng=2", 1))
    message = refusal(loopbreak.break_copy, text, "sense", "sense_break",
                      [Break("BRKP", "INP", ("xs_s", "xs_sa"), "sg13_lv_nmos", wider, "XMSA")])
    check("schematic 8 um wide, 6 um extracted: raises", message, message)
    fewer = text.replace("X5 xs_sb INN xs_s", "X5 xs_sb VSS xs_s")
    message = refusal(loopbreak.break_copy, fewer, "sense", "sense_break", BREAKS)
    check("one XMSB finger lost from the extraction: raises", message, message)
    message = refusal(loopbreak.break_copy, text, "sense", "sense_break",
                      [Break("BRKP", "INP", ("xs_s", "xs_sa"), "sg13_lv_nmos", SCHEMATIC, "XMZZ")])
    check("a device that the schematic lacks: raises", message, message)

    # ports and cells
    message = refusal(loopbreak.break_copy, text, "sense", "sense_break",
                      [Break("xs_r", "INP", ("xs_s", "xs_sa"), "sg13_lv_nmos", SCHEMATIC, "XMSA")])
    check("a break port that is already a net: raises", message, message)
    message = refusal(loopbreak.break_copy, text, "sense", "sense_break", BREAKS, ["xs_gp"])
    check("exposing a net that does not exist: raises", message, message)
    message = refusal(loopbreak.break_copy, text, "nothere", "copy", BREAKS)
    check("a cell that the netlist lacks: raises", message, message)


# Tian's method on one break

def single_ended_cases():
    low, crossover, margin = two_pole_loop()

    folder, ok = run_deck("tian_se", "tian_single_ended.sp")
    check("single-ended deck runs", ok, folder)
    if not ok:
        return
    figures, status, _ = run_post(folder, "loop", "se")
    passed = (status == 0 and abs(figures.get("loop_gain", 0) - low) < 1e-3 * low
              and abs(figures.get("ugf_mhz", 0) - crossover) < 0.005 * crossover
              and abs(figures.get("pm_deg", 0) - margin) < 0.5)
    check(f"se post: loop gain {low:.1f}, crossover {crossover:.4f} MHz, margin {margin:.2f} deg", passed,
          f"exit {status}; {figures}")

    # read a file of two breaks, which se refuses
    folder, ok = run_deck("tian_two", "tian_two_pole.sp")
    try:
        loop.loop_gain(os.path.join(folder, "loop.raw"), "se")
        message = None
    except rawfile.RawFileError as error:
        message = str(error)
    check("se on a file with two breaks raises", ok and message, message)


def main():
    return harness.main("loopbreak", (copy_cases, single_ended_cases))


if __name__ == "__main__":
    sys.exit(main())
