#!/usr/bin/env python3
# Coarse array layout
import os
import pathlib
import sys

import gdstk

from drawing import CONT, MAP, NWELL, POLY, box, metal, pin, via

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "gds" / "pcells.gds"
OUTPUT = ROOT / "build" / "gds" / "coarse_array.gds"


def name_net(cell, name, text, x, y):
    """Net name on the metal's drawing datatype, which the extraction keeps without a port."""
    layer, _ = MAP[name]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=0))


def stack(cell, x, y, low, high):
    """Single-cut via stack at (x, y) from metal index low to high (1 = Metal1, 5 = Metal5)."""
    for level in range(low, high):
        via(cell, f"Via{level}", x, y)
    for level in range(max(low, 2), high):
        metal(cell, f"Metal{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Array grid: six by six sites, the outer ring dummies
UNIT = 12.86
PITCH = 15.9
SITES = 6
OVERHANG = (PITCH - UNIT - 1.2) / 2
GROUPS = ["one", "spare", "two", "four"]
UNITS = {"one": 1, "spare": 1, "two": 2, "four": 4}


def place_units():
    """Group of every active site (i, j) on each side.

    P holds columns 1 and 2, N columns 3 and 4. The twos and fours take pairs of
    sites point-symmetric about the P half's centre, and one and spare take the
    inner pair left over, one on each site. N is P turned about the array's centre.
    """
    half = {(1, 1): "four", (4, 2): "four", (1, 2): "four", (4, 1): "four",
            (2, 1): "two", (3, 2): "two", (2, 2): "one", (3, 1): "spare"}
    placement = {}
    for (i, j), group in half.items():
        placement[(i, j)] = ("p", group)
        placement[(SITES - 1 - i, SITES - 1 - j)] = ("n", group)
    for side in "pn":
        for group in GROUPS:
            count = sum(1 for v in placement.values() if v == (side, group))
            assert count == UNITS[group], (side, group, count)
    return placement


# Switch rows below the array: NMOS, then PMOS in a well, then the channel
FINGER_PITCH = 0.51
NMOS_Y = 0.0
PTAP_Y = (-3.0, -2.0)
PMOS_Y = 9.0
WELL = (7.6, 23.9)
NTAP_Y = (22.5, 23.5)
CHANNEL_Y = 25.0
LINE_PITCH = 0.8

SWITCHES = {
    "sample": {1: (2, 1), 2: (4, 1), 4: (8, 2)},
    "flip": {1: (6, 1), 2: (12, 2), 4: (24, 4)},
    "short": {1: (4, 1), 2: (8, 2), 4: (16, 4)},
}


def draw_device(cell, devices, kind, width, fingers, x, y):
    """One MOS with its strips joined; returns the riser x of its gate, A (even strips) and B (odd strips)."""
    cell.add(gdstk.Reference(devices[f"coarse_{kind}_{width}u_{fingers}"], (x, y)))
    finger = width / fingers
    strips = [x + 0.07 + FINGER_PITCH * k for k in range(fingers + 1)]
    even = strips[0::2]
    odd = strips[1::2]

    # join even strips above, odd strips below
    for left in even:
        metal(cell, "Metal1", left, y + finger - 0.1, left + 0.16, y + finger + 0.6)
    for left in odd:
        metal(cell, "Metal1", left, y - 1.05, left + 0.16, y + 0.1)
    metal(cell, "Metal1", even[0] - 0.1, y + finger + 0.3, even[-1] + 0.26, y + finger + 0.6)
    metal(cell, "Metal1", odd[0] - 0.1, y - 1.05, odd[-1] + 0.26, y - 0.75)

    # tie the gates below the channel and contact them on the left
    last_gate = x + 0.47 + FINGER_PITCH * (fingers - 1)
    box(cell, POLY, x - 0.60, y - 0.50, last_gate, y - 0.14)
    box(cell, CONT, x - 0.50, y - 0.40, x - 0.34, y - 0.24)
    metal(cell, "Metal1", x - 0.57, y - 0.47, x - 0.27, y - 0.17)
    via(cell, "Via1", x - 0.42, y - 0.32)

    a = even[0] + 0.08
    b = odd[0] + 0.08
    via(cell, "Via1", a, y + finger + 0.45)
    via(cell, "Via1", b, y - 0.9)
    return [(x - 0.42, y - 0.32), (a, y + finger + 0.45), (b, y - 0.9)]


def switch_list():
    """Every transmission gate as (kind, units, A net, B net, NMOS gate, PMOS gate)."""
    gates = []
    for group in GROUPS:
        units = UNITS[group]
        upper = group.upper()
        gates.append(("sample", units, "INP", f"{group}_p", "P1", "P1B"))
        gates.append(("flip", units, "OUTP", f"{group}_p", f"FLIP_{upper}", f"FLIP_{upper}_B"))
        gates.append(("short", units, f"{group}_p", f"{group}_n", f"SHORT_{upper}", f"SHORT_{upper}_B"))
        gates.append(("flip", units, "OUTN", f"{group}_n", f"FLIP_{upper}", f"FLIP_{upper}_B"))
        gates.append(("sample", units, "INN", f"{group}_n", "P1", "P1B"))
    return gates


def main():
    os.makedirs(OUTPUT.parent, exist_ok=True)
    kit = gdstk.read_gds(str(PCELLS))
    devices = {c.name[4:]: c for c in kit.cells if c.name.startswith("kit_coarse") or c.name in ("kit_ptap", "kit_ntap")}

    # strip the PCells' own labels, pin shapes and odd markers
    for c in devices.values():
        c.remove(*[p for p in c.polygons if p.datatype == 2 or (p.layer == 40 and "pmos" in c.name) or p.layer == 32])
        c.remove(*c.labels)

    library = gdstk.Library("coarse_array")
    top = gdstk.Cell("coarse_array")
    placement = place_units()
    print(f"placed {len(placement)} units")
    unit = devices["coarse_cmim"]
    span = (SITES - 1) * PITCH + UNIT

    # units and dummies
    for i in range(SITES):
        for j in range(SITES):
            top.add(gdstk.Reference(unit, (j * PITCH, i * PITCH)))

    # dummy ring: plates joined into one ring on Metal5 and TopMetal1, tied in every gap
    ring = [(0, j) for j in range(SITES)] + [(i, SITES - 1) for i in range(1, SITES)]
    ring += [(SITES - 1, j) for j in range(SITES - 2, -1, -1)] + [(i, 0) for i in range(SITES - 2, 0, -1)]
    for (i0, j0), (i1, j1) in zip(ring, ring[1:]):
        x0, y0 = min(j0, j1) * PITCH, min(i0, i1) * PITCH
        if i0 == i1:
            metal(top, "Metal5", x0 + UNIT, y0 - 0.6, x0 + PITCH, y0 + UNIT + 0.6)
            metal(top, "TopMetal1", x0 + UNIT - 0.5, y0 + 3.0, x0 + PITCH + 0.5, y0 + UNIT - 3.0)
            via(top, "TopVia1", x0 + (UNIT + PITCH) / 2, y0 + UNIT / 2)
        else:
            metal(top, "Metal5", x0 - 0.6, y0 + UNIT, x0 + UNIT + 0.6, y0 + PITCH)
            metal(top, "TopMetal1", x0 + 3.0, y0 + UNIT - 0.5, x0 + UNIT - 3.0, y0 + PITCH + 0.5)
            via(top, "TopVia1", x0 + UNIT / 2, y0 + (UNIT + PITCH) / 2)

    # summing-node strips over each active column
# Each strip runs half a plate gap past the end units' rims, so that the end units
# see the same fringe to the strip as the inner ones.
    strip_x = {}
    for j in range(1, SITES - 1):
        x = j * PITCH
        strip_x[j] = x + UNIT / 2
        metal(top, "TopMetal1", x + 0.13, PITCH - 0.6 - OVERHANG, x + UNIT - 0.13, 4 * PITCH + UNIT + 0.6 + OVERHANG)

    # join each side's strips on TopMetal2 over the top active row, and carry them up past the ring
    bar_y = 4 * PITCH + UNIT / 2
    reset_y = span + 6.0
    sums = {"SP": (1, 2), "SN": (3, 4)}
    for net, (a, b) in sums.items():
        for j in (a, b):
            for dy in (-2.0, 0.0, 2.0):
                via(top, "TopVia2", strip_x[j], bar_y + dy)
        metal(top, "TopMetal2", strip_x[a] - 1.5, bar_y - 3.0, strip_x[b] + 1.5, bar_y + 3.0)
        riser = strip_x[a] if net == "SP" else strip_x[b]
        metal(top, "TopMetal2", riser - 1.5, bar_y, riser + 1.5, reset_y + 1.0)

    # bottom-plate tracks: one Metal4 track per unit, each the full column height
    tracks = []
    for (i, j), (side, group) in placement.items():
        x = j * PITCH + UNIT / 2 + (i - 2.5) * 1.2
        via(top, "Via4", x, i * PITCH + UNIT / 2)
        tracks.append((x, f"{group}_{side}"))

    # switch rows and channel, below the array
    gates = switch_list()
    # Buses run P then N in mirrored order, and the gate lines keep the inputs and outputs
    # away from them, so that a floating shorted group picks up little from either side.
    buses = [f"{group}_p" for group in GROUPS] + [f"{group}_n" for group in reversed(GROUPS)]
    lines = (["INP", "INN", "OUTP", "OUTN", "P1", "P1B"] + [f"{kind}_{group.upper()}{suffix}" for kind in ("FLIP", "SHORT")
                                                            for group in GROUPS for suffix in ("", "_B")] + buses)
    base = -(CHANNEL_Y + LINE_PITCH * len(lines) + 1.4)
    line_y = {line: base + CHANNEL_Y + LINE_PITCH * k for k, line in enumerate(lines)}
    reach = {line: [] for line in lines}

    x = 3.0
    for kind, units, net_a, net_b, gate_n, gate_p in gates:
        width_n, fingers = SWITCHES[kind][units]
        risers_p = draw_device(top, devices, "pmos", 2 * width_n, fingers, x, base + PMOS_Y)
        xn = x + 1.6
        risers_n = draw_device(top, devices, "nmos", width_n, fingers, xn, base + NMOS_Y)
        for (rx, ry), net in zip(risers_p + risers_n, [gate_p, net_a, net_b, gate_n, net_a, net_b]):
            y = line_y[net]
            metal(top, "Metal2", rx - 0.14, ry - 0.15, rx + 0.14, y + 0.15)
            via(top, "Via2", rx, y)
            reach[net].append(rx)
        x = max(x + FINGER_PITCH * fingers + 0.6, xn + FINGER_PITCH * fingers + 0.6) + 1.4
    row_end = x
    print(f"switch row {row_end:.1f} um for an array {span:.1f} um wide")

    # drop each track to its group bus
    for tx, net in tracks:
        y = line_y[net]
        metal(top, "Metal4", tx - 0.15, y - 0.15, tx + 0.15, 4 * PITCH + UNIT - 0.2)
        via(top, "Via3", tx, y)
        reach[net].append(tx)

    # channel lines from their drops to a pin on the nearer end
    # A gate line of the small groups would otherwise carry more wire than gate.
    right = max(row_end, span) + 2.0
    left = -4.0
    for line, y in line_y.items():
        start = min(reach[line]) - 0.3
        end = max(reach[line]) + 0.3
        if line in buses:
            metal(top, "Metal3", start, y - 0.15, end, y + 0.15)
            name_net(top, "Metal3", line, start + 0.2, y)
        elif line.startswith(("FLIP", "SHORT")) and sum(reach[line]) / len(reach[line]) < row_end / 2:
            metal(top, "Metal3", left, y - 0.12, end, y + 0.12)
            pin(top, "Metal3", line, left, y - 0.12, left + 1.0, y + 0.12)
        else:
            metal(top, "Metal3", start, y - 0.12, right, y + 0.12)
            pin(top, "Metal3", line, right - 1.0, y - 0.12, right, y + 0.12)

    # taps and rails
    metal(top, "Metal1", left, base + PTAP_Y[0], right, base + PTAP_Y[1])
    metal(top, "Metal1", left, base + NTAP_Y[0], right, base + NTAP_Y[1])
    box(top, NWELL, left - 0.5, base + WELL[0], right + 0.5, base + WELL[1])
    tap = left
    while tap + 1.0 <= right:
        top.add(gdstk.Reference(devices["ptap"], (tap, base + PTAP_Y[0])))
        top.add(gdstk.Reference(devices["ntap"], (tap, base + NTAP_Y[0])))
        tap += 4.0
    pin(top, "Metal1", "VSS", left, base + PTAP_Y[0], left + 1.0, base + PTAP_Y[1])
    pin(top, "Metal1", "VDDA", left, base + NTAP_Y[0], left + 1.0, base + NTAP_Y[1])

    # tie the dummy ring to the tap rail on the left
    tie_x = -2.5
    tie_y = UNIT / 2
    metal(top, "Metal5", tie_x - 0.4, tie_y - 0.4, 0.0, tie_y + 0.4)
    stack(top, tie_x, tie_y, 2, 5)
    metal(top, "Metal2", tie_x - 0.2, base + PTAP_Y[0], tie_x + 0.2, tie_y + 0.2)
    via(top, "Via1", tie_x, base + sum(PTAP_Y) / 2)

    # summing-node resets above the array, drain on the summing node, source on VCMI, gate on P1A
    p1a_y = reset_y + 10.0
    vcmi_y = reset_y + 10.8
    reset_x = {"SP": strip_x[1] - 1.3, "SN": strip_x[4] - 1.3}
    for net, rx in reset_x.items():
        y = reset_y
        via(top, "TopVia2", rx + 1.3, y)
        metal(top, "TopMetal1", rx + 0.3, y - 0.95, rx + 2.3, y + 0.95)
        via(top, "TopVia1", rx + 1.3, y)
        metal(top, "Metal5", rx + 0.95, y - 0.35, rx + 1.65, y + 0.35)
        stack(top, rx + 1.3, y, 1, 5)
        metal(top, "Metal1", rx + 0.07, y - 0.2, rx + 1.5, y + 0.2)

        device_y = y + 0.6
        top.add(gdstk.Reference(devices["coarse_reset"], (rx, device_y)))
        metal(top, "Metal1", rx + 0.07, y, rx + 0.23, device_y + 0.5)
        box(top, POLY, rx + 0.26, device_y + 6.1, rx + 0.56, device_y + 6.56)
        box(top, CONT, rx + 0.33, device_y + 6.30, rx + 0.49, device_y + 6.46)
        metal(top, "Metal1", rx - 0.6, device_y + 6.23, rx + 0.56, device_y + 6.53)
        via(top, "Via1", rx - 0.4, device_y + 6.38)
        metal(top, "Metal1", rx + 0.51, device_y + 5.35, rx + 0.81, device_y + 5.65)
        via(top, "Via1", rx + 0.66, device_y + 5.5)
        for line_y_top, x_line, y_from in ((vcmi_y, rx + 0.66, device_y + 5.5), (p1a_y, rx - 0.4, device_y + 6.38)):
            metal(top, "Metal2", x_line - 0.14, y_from - 0.15, x_line + 0.14, line_y_top + 0.15)
            via(top, "Via2", x_line, line_y_top)

        # bulk tap tied to the ring below
        tap_x = rx + 3.0
        top.add(gdstk.Reference(devices["ptap"], (tap_x - 0.5, device_y + 2.0)))
        metal(top, "Metal1", tap_x - 0.5, device_y + 2.0, tap_x + 0.5, device_y + 3.0)
        stack(top, tap_x, device_y + 2.5, 1, 5)
        metal(top, "Metal5", tap_x - 0.4, span, tap_x + 0.4, device_y + 2.9)
    for line, y in (("P1A", p1a_y), ("VCMI", vcmi_y)):
        metal(top, "Metal3", -4.0, y - 0.12, reset_x["SN"] + 1.0, y + 0.12)
        pin(top, "Metal3", line, -4.0, y - 0.12, -3.0, y + 0.12)
    for net, (a, b) in sums.items():
        riser = strip_x[a] if net == "SP" else strip_x[b]
        pin(top, "TopMetal2", net, riser - 1.5, reset_y + 1.0 - 2.0, riser + 1.5, reset_y + 1.0)

    library.add(top)
    library.add(*top.dependencies(True))
    library.write_gds(str(OUTPUT))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
