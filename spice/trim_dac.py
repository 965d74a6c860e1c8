#!/usr/bin/env python3
# Trim DAC netlist writer

"""Types out spice/trim_dac.spice: the unit array, steering switches and dividers are regular."""

import pathlib


def nfet(name, d, g, s, w, l):
    return mos(name, d, g, s, "vss", "nfet", w, l)


def pfet(name, d, g, s, w, l, body="vdd"):
    return mos(name, d, g, s, body, "pfet", w, l)


def mos(name, d, g, s, b, kind, w, l):
    # junctions of a single finger, 0.29 um diffusion
    area = round(w * 0.29, 4)
    perimeter = round(2 * w + 0.58, 4)
    return (f"XM{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w:g} l={l:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def inverter(name, out, inp):
    return [nfet(f"i{name}n", out, inp, "vss", 0.42, 0.5),
            pfet(f"i{name}p", out, inp, "vdd", 0.84, 0.5)]


UNIT = (0.7, 7)       # unit: moderate to strong inversion at about 73 nA, 4.9 um2 for the mid-scale step
DIVIDER = (1, 1)      # divider leg, wide enough to escape the narrow-width threshold rise
DIVIDE = 32           # summing-node current over delivered current


def write():
    lines = ["* Six-bit current trim DAC", "* Typed out by spice/trim_dac.py; change the script, then run it.", "",
             ".subckt trim_dac vdd vss pd ref ibias t5 t4 t3 t2 t1 t0 rounding outp outn"]
    add = lines.append

    add("* power-down inverters")
    add("* Inverters use l=0.5 because minimum-length ones leak about 1 uA in total at ff, 125 C.")
    lines += inverter("pd", "pdb", "pd") + inverter("pdx", "pdx", "pdb")
    add("")
    add("* code inverters")
    for bit in ["t5", "t4", "t3", "t2", "t1", "t0"]:
        lines += inverter(bit, f"{bit}b", bit) + inverter(f"{bit}x", f"{bit}x", f"{bit}b")
    lines += inverter("round", "roundb", "rounding") + inverter("roundx", "roundx", "roundb")

    add("")
    add("* bias diode, two units at 0.5 uA")
    for k in (1, 2):
        add(pfet(f"bd{k}", "ibias", "ibias", "vdd", 2, 2))
    add("* pull the bias line up in power-down")
    add(pfet("bu", "ibias", "pdb", "vdd", 0.42, 1))

    add("")
    add("* reference amplifier tail, four units: 2 uA for slew on the drive node")
    for k in range(1, 5):
        add(pfet(f"tail{k}", "tail", "ibias", "vdd", 2, 2))
    add("* 150 kOhm degeneration a side: a wide linear range, so the drive node slews briefly")
    add("* One bar each: the joins of a series string, loaded by gmin stepping, kept the operating point from converging at ss_cold.")
    for side in ("r", "f"):
        add(f"XRs{side} tail s{side} vss sky130_fd_pr__res_high_po w=0.35 l=150")
    add("* input pair, 16 um2 each: offset on force is an error of the unit current")
    add("* W/L of 4 and 150 kOhm give the tail about 0.15 V more at ss, 1.62 V, -40 C")
    add(pfet("pr", "nl", "ref", "sr", 8, 2, body="sr"))
    add(pfet("pf", "drive", "force", "sf", 8, 2, body="sf"))
    add("* mirror load")
    add(nfet("nl", "nl", "nl", "vss", 1, 2))
    add(nfet("no", "drive", "nl", "vss", 1, 2))
    add("* dominant pole of the reference loop, 0.6 pF: 60 degrees at the cold corners")
    add("XCd drive vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17")
    add("* Hold the drive node on ref in power-down: it then starts 0.3 V closer to the sinks' threshold.")
    add(nfet("doff", "drive", "pdx", "ref", 0.42, 1))

    add("")
    add("* line buffer: three sinks for the line diode, degenerated to keep the loop gain low")
    add(nfet("b1", "line", "drive", "nb", 1, 2))
    add(nfet("b2", "line", "drive", "nb", 1, 2))
    add(nfet("b3", "line", "drive", "nb", 1, 2))
    add("XRb nb vss vss sky130_fd_pr__res_high_po w=0.35 l=42")
    add("* cascode diode's sink, 1 uA mirrored from the bias input")
    add("* It stays outside the reference loop: fed from drive, it gave the loop a second path that kept")
    add("* gmin stepping from reaching the operating point at ss_cold.")
    add(pfet("vp1", "vcs", "ibias", "vdd", 2, 2))
    add(pfet("vp2", "vcs", "ibias", "vdd", 2, 2))
    add(nfet("vd", "vcs", "vcs", "vss", 1, 2))
    add(nfet("bc", "vcas", "vcs", "vss", 1, 2))
    add("* line diode: its gm sets the line pole, which the reference loop's margin needs")
    add(pfet("ld", "line", "line", "vdd", 16, 1))
    add(pfet("lu", "line", "pdb", "vdd", 0.42, 1))
    add("* cascode gate diode, strong inversion: the units keep 0.3 to 0.5 V across them")
    add(pfet("cb", "vcas", "vcas", "ncb", 0.5, 6))
    add("* Cut the diode and hold vcas at vss in power-down: the diode then pulls it up fast at wake-up.")
    add(pfet("cs", "ncb", "pdx", "vdd", 1, 0.5))
    add(nfet("cd", "vcas", "pdx", "vss", 0.42, 1))

    add("")
    add("* replica of eight units, cascoded like the summing nodes, on 510 kOhm")
    for k in range(1, 9):
        add(pfet(f"rep{k}", "rd", "line", "vdd", *UNIT))
    add(pfet("repc1", "force", "vcas", "rd", *DIVIDER))
    add(pfet("repc2", "force", "vcas", "rd", *DIVIDER))
    add("* reference resistor, 510 kOhm in one bar")
    add("XRforce force vss vss sky130_fd_pr__res_high_po w=0.35 l=505")

    add("")
    add("* unary cells of eight units; t5 owns four, t4 two, t3 one")
    cells = [("t5", 8)] * 4 + [("t4", 8)] * 2 + [("t3", 8), ("t2", 4), ("t1", 2), ("t0", 1)]
    for index, (bit, units) in enumerate(cells, start=1):
        if index == 8:
            add("* binary cells")
        for k in range(1, units + 1):
            add(pfet(f"u{index}_{k}", f"c{index}", "line", "vdd", *UNIT))
        add(pfet(f"s{index}p", f"c{index}", f"{bit}b", "sump", 0.42, 0.15))
        add(pfet(f"s{index}n", f"c{index}", f"{bit}x", "sumn", 0.42, 0.15))

    add("")
    add("* rounding cell of one unit: it feeds outn alone, so it lowers the difference by half a step")
    add(pfet("ur", "cr", "line", "vdd", *UNIT))
    add(pfet("srp", "cr", "roundb", "sumn", 0.42, 0.15))
    add("* dump to vss when off, long so it leaks little at 125 C")
    add(pfet("srd", "cr", "roundx", "vss", 0.42, 1))

    add("")
    add("* keepers: one unit on each summing node, so neither node empties at the end codes")
    add(pfet("kp", "sump", "line", "vdd", *UNIT))
    add(pfet("kn", "sumn", "line", "vdd", *UNIT))

    add("")
    add(f"* dividers: one leg of {DIVIDE} delivers, the rest go to vss; the leg is also the output cascode")
    for side in ("p", "n"):
        add(pfet(f"o{side}", f"out{side}", "vcas", f"sum{side}", *DIVIDER))
        for k in range(1, DIVIDE):
            add(pfet(f"d{side}{k}", "vss", "vcas", f"sum{side}", *DIVIDER))
    add(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_suffix(".spice")
    target.write_text(write())
    print(f"trim_dac: wrote {target}")
