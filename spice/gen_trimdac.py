#!/usr/bin/env python3
"""Trim DAC netlist writer."""

NBITS = 6
VDD, VSS = "VDD", "VSS"

# Diffusion lengths in um, at an outer end and between two gates
Z1, Z2 = 0.34, 0.38


def outer(w):
    """Area and perimeter of an outer diffusion."""
    return f"{w * Z1:.4g}p", f"{2 * (w + Z1):.4g}u"


def shared(w):
    """This device's half of a diffusion shared with a neighbouring gate."""
    return f"{w * Z2 / 2:.4g}p", f"{w + Z2:.4g}u"


def mos(name, d, g, s, b, typ, w, l, src, drn):
    a_s, p_s = src
    a_d, p_d = drn
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{typ} w={w:g}u l={l:g}u ng=1 "
            f"as={a_s} ad={a_d} ps={p_s} pd={p_d}")


# Half-unit source, 0.08 uA. The long L gives output resistance and about 0.7 mV of
# VT sigma per device.
W_SRC, L_SRC = 1.0, 10.0
# Steering switch. The width keeps the half's drain low enough for the sources to stay
# saturated at 1.08 V, and the minimum L gives the most current per area.
W_SW, L_SW = 2.0, 0.13
# Steering logic
W_LN, W_LP, L_L = 0.3, 0.6, 0.13
W_NAND_N = 0.6

# Estimated drain wire load (fF) of a half, by cell weight
CW_D = {1: 2, 2: 2, 4: 3, 8: 4, 16: 6, 32: 10}


def inverter(tag, a, y):
    return [
        mos(f"MN_{tag}", y, a, VSS, VSS, "nmos", W_LN, L_L, outer(W_LN), outer(W_LN)),
        mos(f"MP_{tag}", y, a, VDD, VDD, "pmos", W_LP, L_L, outer(W_LP), outer(W_LP)),
    ]


def nand2(tag, a, b, y):
    mid = f"s_{tag}"
    return [
        # Draw the NMOS stack as one two-finger device
        mos(f"MNA_{tag}", y, a, mid, VSS, "nmos", W_NAND_N, L_L, shared(W_NAND_N), outer(W_NAND_N)),
        mos(f"MNB_{tag}", mid, b, VSS, VSS, "nmos", W_NAND_N, L_L, outer(W_NAND_N), shared(W_NAND_N)),
        # Share the output drain between the two PMOS
        mos(f"MPA_{tag}", y, a, VDD, VDD, "pmos", W_LP, L_L, outer(W_LP), shared(W_LP)),
        mos(f"MPB_{tag}", y, b, VDD, VDD, "pmos", W_LP, L_L, outer(W_LP), shared(W_LP)),
    ]


TITLE = "* misfold_trimdac: trim DAC, typed out by spice/gen_trimdac.py"

NOTE = """\
* Every half-unit source is its own instance (no m=), so that each draws its own
* mismatch. An off cell sends half a to XP and half b to XN, so the two folding nodes
* always share 63 units and the code does not move the common mode.
"""


def build():
    out = [TITLE, ".subckt misfold_trimdac VDD VSS XP XN SGN M0 M1 M2 M3 M4 M5 VBD", NOTE]

    # Invert SGN once for every cell
    out.append("* SGN inverter")
    out += inverter("sgn", "SGN", "sgnb")
    out.append("Cw_sgnb sgnb VSS 2f")
    out.append("")

    for k in range(NBITS):
        wt = 2 ** k
        m = f"M{k}"
        out.append(f"* cell {k}, weight {wt}")

        # Add the sources of both halves
        for h in ("a", "b"):
            d = f"d{k}{h}"
            out.append(f"* half {h} sources")
            for j in range(1, wt + 1):
                out.append(mos(f"MS{k}{h}_{j}", d, "VBD", VDD, VDD, "pmos", W_SRC, L_SRC,
                               outer(W_SRC), outer(W_SRC)))
            out.append(f"Cw_{d} {d} VSS {CW_D[wt]}f")

        # Add the switches, gate low for on
        out.append("* steering switches")
        sw = outer(W_SW)
        out.append(mos(f"MSW{k}aP", "XP", f"pa{k}", f"d{k}a", VDD, "pmos", W_SW, L_SW, sw, sw))
        out.append(mos(f"MSW{k}aN", "XN", f"na{k}", f"d{k}a", VDD, "pmos", W_SW, L_SW, sw, sw))
        out.append(mos(f"MSW{k}bP", "XP", f"nb{k}", f"d{k}b", VDD, "pmos", W_SW, L_SW, sw, sw))
        out.append(mos(f"MSW{k}bN", "XN", f"pb{k}", f"d{k}b", VDD, "pmos", W_SW, L_SW, sw, sw))

        # Drive each pair from a NAND and an inverter. A half that changes side floats
        # for one inverter delay at most, which moves its drain by millivolts only.
        out.append("* steering logic")
        out += nand2(f"a{k}", m, "sgnb", f"na{k}")
        out += inverter(f"a{k}", f"na{k}", f"pa{k}")
        out += nand2(f"b{k}", m, "SGN", f"nb{k}")
        out += inverter(f"b{k}", f"nb{k}", f"pb{k}")
        for n in (f"na{k}", f"pa{k}", f"nb{k}", f"pb{k}"):
            out.append(f"Cw_{n} {n} VSS 1f")
        out.append("")

    out.append(".ends misfold_trimdac")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    # Write the netlist to stdout: python3 spice/gen_trimdac.py > spice/misfold_trimdac.spice
    print(build(), end="")
