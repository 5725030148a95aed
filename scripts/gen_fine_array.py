#!/usr/bin/env python3
"""Fine array netlist generator."""

import argparse
import math
import pathlib
import sys

OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "circuit" / "fine_array.spice"
COMMAND = "python3 scripts/gen_fine_array.py"

# Unit capacitor and unit switch
UNIT_CAP = "w=2u l=2u"
SWITCH_WN = 0.3
SWITCH_WP = 0.6
CA_UNITS = 192
BITS = [1, 2, 4, 8, 16, 32]

# Logic minimum and scaling per unit of switch load
MIN_WN = 0.3
DRIVE_NAND = 0.02
DRIVE_FIRST = 0.035
DRIVE_LAST = 0.05
SELECT_FIRST = 0.035
SELECT_LAST = 0.05

# Estimated wire and plate loads, in fF
SUMMING_WIRE = 40
PLATE_PER_UNIT = 0.45
BOTTOM_WIRE = 5
BOTTOM_WIRE_CA = 20


def width(value, least=MIN_WN):
    """Round a width in um to the 0.05 um grid, never below the given minimum."""
    return f"{max(least, round(value / 0.05) * 0.05):.2f}".rstrip("0").rstrip(".") + "u"


def fingers(text):
    """Fingers of at most 2 um for a width written by width()."""
    return max(1, math.ceil(float(text[:-1]) / 2))


def count_units(units):
    return f"{units} unit" if units == 1 else f"{units} units"


def nmos(name, d, g, s, b, w, ng=None):
    return f"{name} {d} {g} {s} {b} sg13_lv_nmos w={w} l=0.13u ng={ng or fingers(w)}"


def pmos(name, d, g, s, b, w, ng=None):
    return f"{name} {d} {g} {s} {b} sg13_lv_pmos w={w} l=0.13u ng={ng or fingers(w)}"


def switch_cell(units):
    count = max(1, units // 2)
    wn = f"{SWITCH_WN * units:g}u"
    wp = f"{SWITCH_WP * units:g}u"
    return [
        f".subckt fine_switch_{units} A B ON ONB VDDA VSS",
        f"* {units} x 0.3u/0.6u, worst RC 1.8 ns with its {count_units(units)} at ss_cold",
        nmos("XN", "A", "ON", "B", "VSS", wn, count),
        pmos("XP", "A", "ONB", "B", "VDDA", wp, count),
        f".ends fine_switch_{units}",
        "",
    ]


def inverter_pair(source, middle, final, first, last):
    """Two inverters in a row, each PMOS twice as wide as its NMOS."""
    return [
        nmos("XN1", middle, source, "VSS", "VSS", width(first)),
        pmos("XP1", middle, source, "VDDD", "VDDD", width(2 * first, 2 * MIN_WN)),
        nmos("XN2", final, middle, "VSS", "VSS", width(last)),
        pmos("XP2", final, middle, "VDDD", "VDDD", width(2 * last, 2 * MIN_WN)),
    ]


def gate_cell(units):
    """NAND of select and phase, then two inverters for both switch polarities."""
    nand = width(DRIVE_NAND * units)
    return [
        f".subckt fine_gate_{units} SEL PHASE ON ONB VDDD VSS",
        f"* fanout at most 8 into the switch gates of {count_units(units)} on each side",
        nmos("XNA", "nand", "SEL", "mid", "VSS", nand),
        nmos("XNB", "mid", "PHASE", "VSS", "VSS", nand),
        pmos("XPA", "nand", "SEL", "VDDD", "VDDD", nand),
        pmos("XPB", "nand", "PHASE", "VDDD", "VDDD", nand),
        *inverter_pair("nand", "ON", "ONB", DRIVE_FIRST * units, DRIVE_LAST * units),
        f".ends fine_gate_{units}",
        "",
    ]


def select_cell(units):
    """Buffers the latched bit into both polarities for its gates and VCM switches."""
    return [
        f".subckt fine_select_{units} IN SEL SELB VDDD VSS",
        f"* fanout at most 8 into the VCM switch gates of {count_units(units)} on each side",
        *inverter_pair("IN", "SELB", "SEL", SELECT_FIRST * units, SELECT_LAST * units),
        f".ends fine_select_{units}",
        "",
    ]


def latch_cell():
    return [
        "* code latch, transparent while CLK is high",
        ".subckt fine_latch D QB CLK CLKB VDDD VSS",
        "* minimum logic sizes",
        nmos("XNT", "D", "CLK", "store", "VSS", "0.3u"),
        pmos("XPT", "D", "CLKB", "store", "VDDD", "0.3u"),
        nmos("XNI", "QB", "store", "VSS", "VSS", "0.3u"),
        pmos("XPI", "QB", "store", "VDDD", "VDDD", "0.6u"),
        nmos("XNF", "store", "CLKB", "keep_n", "VSS", "0.3u"),
        nmos("XNK", "keep_n", "QB", "VSS", "VSS", "0.3u"),
        pmos("XPF", "store", "CLK", "keep_p", "VDDD", "0.6u"),
        pmos("XPK", "keep_p", "QB", "VDDD", "VDDD", "0.6u"),
        ".ends fine_latch",
        "",
    ]


def side_block(side, group, units, sel, selb):
    """Switches, unit capacitors and plate load of one group on one side."""
    own_input = "VIP" if side == "P" else "VIN"
    own_output = "VOP" if side == "P" else "VON"
    other_output = "VON" if side == "P" else "VOP"
    summing = "SP" if side == "P" else "SN"
    bottom = f"BOT{side}{group}"
    switch = f"fine_switch_{units}"
    lines = [
        f"XSAMPLE{side}{group} {own_input} {bottom} SAMPLE{group} SAMPLE{group}_B VDDA VSS {switch}",
    ]
    if group == "A":
        lines.append(f"XHOLD{side}A {bottom} {own_output} HOLDA HOLDA_B VDDA VSS {switch}")
    else:
        lines.append(f"XHOLD{side}{group} {bottom} {other_output} HOLD{group} HOLD{group}_B VDDA VSS {switch}")
        lines.append(f"XVCM{side}{group} {bottom} VCM {selb} {sel} VDDA VSS {switch}")
    plate = units * PLATE_PER_UNIT + (BOTTOM_WIRE_CA if group == "A" else BOTTOM_WIRE)
    lines.append(f"XW{bottom} {bottom} VSS cparasitic c={plate:g}f")
    width_digits = len(str(units))
    for index in range(1, units + 1):
        lines.append(f"XC{side}{group}_{index:0{width_digits}d} {summing} {bottom} cap_cmim {UNIT_CAP}")
    return lines


def array_cell():
    ports = ("VDDA VDDD VSS VIP VIN VOP VON VCM VCMI SP SN G5 G4 G3 G2 G1 G0 "
             "P1 P1B P1A P1AB P2 P2B P2A P2AB")
    lines = [f".subckt fine_array {ports}", ""]

    lines.append("* latch the code in p1 and p2")
    for bit in range(len(BITS)):
        lines.append(f"XLATCH1_{bit} G{bit} code{bit}_b P1 P1B VDDD VSS fine_latch")
        lines.append(f"XLATCH2_{bit} code{bit}_b code{bit} P2 P2B VDDD VSS fine_latch")
    lines.append("")

    lines.append("* buffer the selects")
    for bit, units in enumerate(BITS):
        lines.append(f"XSELECT{bit} code{bit} SEL{bit} SEL{bit}_B VDDD VSS fine_select_{units}")
    lines.append("")

    lines.append("* gate each group with its phase")
    lines.append(f"XGATESA VDDD P2 SAMPLEA SAMPLEA_B VDDD VSS fine_gate_{CA_UNITS}")
    lines.append(f"XGATEHA VDDD P1 HOLDA HOLDA_B VDDD VSS fine_gate_{CA_UNITS}")
    for bit, units in enumerate(BITS):
        lines.append(f"XGATES{bit} SEL{bit} P2 SAMPLE{bit} SAMPLE{bit}_B VDDD VSS fine_gate_{units}")
        lines.append(f"XGATEH{bit} SEL{bit} P1 HOLD{bit} HOLD{bit}_B VDDD VSS fine_gate_{units}")
    lines.append("")

    lines.append("* reset the summing nodes")
    lines.append("* 1u, 5 ns time constant at ss_cold, 1 fF of drain on the summing node")
    lines.append(nmos("XRESETP", "SP", "P2A", "VCMI", "VSS", "1u"))
    lines.append(nmos("XRESETN", "SN", "P2A", "VCMI", "VSS", "1u"))
    lines.append("")

    lines.append("* summing-node routing estimate")
    lines.append(f"XWSP SP VSS cparasitic c={SUMMING_WIRE}f")
    lines.append(f"XWSN SN VSS cparasitic c={SUMMING_WIRE}f")
    lines.append("")

    lines.append("* Top plates (PLUS) face the summing nodes, because the bottom plate (MINUS)")
    lines.append("* lies between the top plate and the substrate and takes that parasitic.")
    lines.append("* Units are 2u x 2u, 6.3 fF with perimeter. Each bottom-plate load is an")
    lines.append("* estimate of 0.45 fF per unit plus its wire.")
    lines.append("")
    lines.append(f"* Ca, {CA_UNITS} units per side")
    for side in "PN":
        lines += side_block(side, "A", CA_UNITS, None, None)
        lines.append("")

    lines.append("* Cx hold switches go to the opposite output, which gives the positive feedback.")
    lines.append("")
    for bit, units in enumerate(BITS):
        for side in "PN":
            lines.append(f"* bit {bit}, {count_units(units)}, {side} side")
            lines += side_block(side, str(bit), units, f"SEL{bit}", f"SEL{bit}_B")
            lines.append("")

    lines.append(".ends fine_array")
    return lines


def netlist():
    lines = [f"* Fine array, generated by {COMMAND}", ""]
    lines += latch_cell()
    for units in [CA_UNITS] + BITS:
        lines += switch_cell(units)
    for units in [CA_UNITS] + BITS:
        lines += gate_cell(units)
    for units in BITS:
        lines += select_cell(units)
    lines += array_cell()
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()
    text = netlist()
    args.output.write_text(text)
    units = text.count("cap_cmim w=")
    print(f"wrote {args.output} with {units} unit capacitors", file=sys.stderr)
    return 0 if units == 2 * (CA_UNITS + sum(BITS)) else 1


if __name__ == "__main__":
    sys.exit(main())
