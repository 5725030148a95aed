#!/usr/bin/env python3
# Fine array layout
import math
import os
import pathlib
import sys

import gdstk

from drawing import CONT, NWELL, POLY, box, metal, pin, via

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "gds" / "pcells.gds"
OUTPUT = ROOT / "build" / "gds" / "fine_array.gds"


# Array grid
PITCH = 3.6
ROWS = 15
HALF = 17
SPLIT = HALF + 1
RING_TOP = ROWS + 1
RING_RIGHT = 2 * HALF + 2
# The dummy rows sit 0.7 um further out, so that each column's summing-node strip can
# cover the outer bottom-plate rim of rows 1 and 15 and keep 1.64 um from the dummies' strip.
RING_GAP = 0.7
GROUPS = ["A", "0", "1", "2", "3", "4", "5"]
BUS_ROWS = (6, 8)
UNITS = {"A": 192, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32}


def place_units():
    """Side and group of every unit site (i, j), common-centroid on each side.

    P fills the left half and N the right half, with a column of dummies between
    them. Each P group is point-symmetric about the half's centre site, which
    holds bit 0, and N is P turned about the array's centre, so a linear
    gradient cancels in each side's Cx/Ca.
    """
    centre = (7, 8)
    pairs = [(r, c) for r in range(ROWS) for c in range(HALF) if (r, c) < centre]
    partner = {site: (2 * centre[0] - site[0], 2 * centre[1] - site[1]) for site in pairs}
    sites = {centre: "0"}

    # Keep the Cx bits off the rows that a TopMetal2 summing bus crosses (row 6 of
    # each half, and row 8, which holds their partners), so that every unit of a
    # bit sees the same summing-node metal above it.
    bit_sites = [s for s in pairs if s[0] not in BUS_ROWS]

    # take the pair nearest the centre for bit 1
    nearest = min(bit_sites, key=lambda s: (abs(s[0] - centre[0]) + abs(s[1] - centre[1]), s))
    chosen = {"1": [nearest]}
    free = [s for s in pairs if s != nearest]

    # spread bits 2 to 5 by farthest-point choice, and give Ca the rest
    for group in ["2", "3", "4", "5"]:
        chosen[group] = []
        for _ in range(UNITS[group] // 2):
            placed = [u for s in chosen[group] for u in (s, partner[s])]

            def spacing(site):
                if not placed:
                    return (-abs(site[0] - 3.5) - abs(site[1] - 4), site)
                return (min(math.hypot(s[0] - u[0], s[1] - u[1]) for u in placed for s in (site, partner[site])), site)
            best = max((s for s in free if s[0] not in BUS_ROWS), key=spacing)
            chosen[group].append(best)
            free.remove(best)
    chosen["A"] = free
    for group, reps in chosen.items():
        for site in reps:
            sites[site] = group
            sites[partner[site]] = group

    # turn P about the array's centre for N
    placement = {}
    for (r, c), group in sites.items():
        placement[(r + 1, c + 1)] = ("P", group)
        placement[(RING_TOP - 1 - r, RING_RIGHT - 1 - c)] = ("N", group)
    for side in "PN":
        for group in GROUPS:
            count = sum(1 for v in placement.values() if v == (side, group))
            assert count == UNITS[group], (side, group, count)
    return placement


def row_y(i):
    """Lower MIM edge of row i, with the dummy rows moved out by RING_GAP."""
    return i * PITCH + (RING_GAP if i == RING_TOP else -RING_GAP if i == 0 else 0.0)


def site_origin(i, j):
    """MIM corner of site (i, j); the units sit at i = 1..15, j = 1..17 and 19..35."""
    return j * PITCH, row_y(i)


# Bottom-plate track offsets in a column, outside the summing-node strip first
# A track under the strip couples to the summing node through every plate gap it
# passes, which adds to its group's Cx. The strip covers 0.18 to 1.82 um, so the
# bits take the four offsets beside it, and Ca goes under it
# where a column holds four bits.
OUTSIDE_SLOTS = (-0.45, 2.45, -0.04, 2.04)
INSIDE_SLOTS = (0.9, 0.45, 1.35)


def track_slots(placement):
    """x of each group's bottom-plate track in each column."""
    groups = {}
    for (i, j), (side, group) in placement.items():
        groups.setdefault(j, set()).add(group)
    priority = ["0", "1", "2", "3", "4", "5", "A"]
    slots = {}
    for j, present in groups.items():
        offsets = list(OUTSIDE_SLOTS) + list(INSIDE_SLOTS)
        for group in (group for group in priority if group in present):
            slots[(j, group)] = j * PITCH + offsets.pop(0)
    return slots


# Switch rows: PMOS fingers twice as wide as the NMOS ones
# The extracted netlist holds each finger as its own device, and each costs a model
# evaluation in every whole-circuit step, so the Ca switches take fingers of 7.2 um
# (eight a switch; 20 um from the PMOS to its well tap allows at most 9.25) and the
# bits 4.8 um, as in layout/pcells.py.
ROW_TAP = (0.0, 1.0)
NMOS_B = (1.25, 1.55)
NMOS_Y = 2.3


class Row:
    """Heights in a switch row whose NMOS fingers are at most finger_n wide."""

    def __init__(self, finger_n):
        self.finger_n = finger_n
        self.a_rail = (NMOS_Y + finger_n + 0.3, NMOS_Y + finger_n + 0.6)
        self.pmos_top = self.a_rail[1] + 0.5 + 2 * finger_n
        self.pmos_b = (self.pmos_top + 0.75, self.pmos_top + 1.05)
        self.well_tap = (self.pmos_b[1] + 0.45, self.pmos_b[1] + 1.45)
        self.well = (self.a_rail[1] + 0.19, self.well_tap[1] + 0.24)
        self.height = self.well[1]


CA_ROW = Row(7.2)
BIT_ROW = Row(4.8)


def switch_sizes(units, row):
    """Fingers and finger widths of a switch for this many units."""
    fingers = max(1, math.ceil(0.3 * units / row.finger_n - 1e-9))
    width_n = 0.3 * units / fingers
    return fingers, width_n, 2 * width_n


def switch_length(units, row):
    fingers = switch_sizes(units, row)[0]
    return 0.51 * fingers + 0.3


def draw_switch(cell, devices, x, units, lane, row):
    """Transmission gate with its origin at (x, 0) in row coordinates.

    Returns the x of its signal drop, NMOS gate drop, PMOS gate drop and bottom-plate riser.
    """
    fingers, width_n, width_p = switch_sizes(units, row)
    length = switch_length(units, row)
    A_RAIL, PMOS_TOP, PMOS_B = row.a_rail, row.pmos_top, row.pmos_b
    cell.add(gdstk.Reference(devices[f"nmos_{units}"], (x, NMOS_Y)))
    cell.add(gdstk.Reference(devices[f"pmos_{units}"], (x, PMOS_TOP - width_p)))
    strips = [x + 0.07 + 0.51 * k for k in range(fingers + 1)]

    # join the source and drain strips
    for k, left in enumerate(strips):
        if k % 2 == 0:
            metal(cell, "Metal1", left, A_RAIL[1], left + 0.16, NMOS_Y + width_n - 0.1)
            metal(cell, "Metal1", left, A_RAIL[0], left + 0.16, PMOS_TOP - width_p + 0.1)
        else:
            metal(cell, "Metal1", left, NMOS_B[0], left + 0.16, NMOS_Y + 0.1)
            metal(cell, "Metal1", left, PMOS_TOP - 0.1, left + 0.16, PMOS_B[1])
    even = strips[0::2]
    odd = strips[1::2]
    metal(cell, "Metal1", even[0] - 0.1, A_RAIL[0], even[-1] + 0.26, A_RAIL[1])
    metal(cell, "Metal1", odd[0] - 0.1, NMOS_B[0], (x + length + 1.2) if lane else odd[-1] + 0.26, NMOS_B[1])
    metal(cell, "Metal1", odd[0] - 0.1, PMOS_B[0], odd[-1] + 0.26, PMOS_B[1])

    # tie the NMOS gates on the channel side and contact them on the left
    last_gate = x + 0.47 + 0.51 * (fingers - 1)
    box(cell, POLY, x - 0.60, NMOS_Y - 0.50, last_gate, NMOS_Y - 0.14)
    box(cell, CONT, x - 0.50, NMOS_Y - 0.40, x - 0.34, NMOS_Y - 0.24)
    metal(cell, "Metal1", x - 0.57, NMOS_Y - 0.47, x - 0.27, NMOS_Y - 0.17)
    via(cell, "Via1", x - 0.42, NMOS_Y - 0.32)

    # tie the PMOS gates on the far side and contact them on the right
    box(cell, POLY, x + 0.34, PMOS_TOP + 0.14, x + length + 0.60, PMOS_TOP + 0.50)
    box(cell, CONT, x + length + 0.34, PMOS_TOP + 0.24, x + length + 0.50, PMOS_TOP + 0.40)
    metal(cell, "Metal1", x + length + 0.27, PMOS_TOP + 0.17, x + length + 0.57, PMOS_TOP + 0.47)
    via(cell, "Via1", x + length + 0.42, PMOS_TOP + 0.32)

    # link the two bottom-plate rails, and drop the signal rail
    riser = odd[0] + 0.08
    metal(cell, "Metal2", riser - 0.14, NMOS_B[0], riser + 0.14, PMOS_B[1])
    via(cell, "Via1", riser, sum(NMOS_B) / 2)
    via(cell, "Via1", riser, sum(PMOS_B) / 2)
    drop = even[0] + 0.08
    via(cell, "Via1", drop, sum(A_RAIL) / 2)
    if lane:
        via(cell, "Via1", x + length + 1.0, sum(NMOS_B) / 2)
    return drop, x - 0.42, x + length + 0.42, x + length + 1.0 if lane else riser


def draw_row(cell, devices, switches, lane, x_start, x_end, row):
    """One row of switches with its taps; returns the drop points of each switch."""
    points = []
    x = x_start
    for units in switches:
        points.append(draw_switch(cell, devices, x, units, lane, row))
        x += switch_length(units, row) + 2.2
    assert x <= x_end, "switch row too long"

    # taps and rails along the row
    metal(cell, "Metal1", x_start - 8.0, ROW_TAP[0], x_end, ROW_TAP[1])
    metal(cell, "Metal1", x_start - 8.0, row.well_tap[0], x_end, row.well_tap[1])
    box(cell, NWELL, x_start - 1.5, row.well[0], x_end, row.well[1])
    tap = x_start - 1.0
    while tap + 1.0 <= x_end:
        cell.add(gdstk.Reference(devices["ptap"], (tap, ROW_TAP[0])))
        cell.add(gdstk.Reference(devices["ntap"], (tap, row.well_tap[0])))
        tap += 4.0
    return points


def build_edge(devices, name, switches_a, switches_b, nets, buses, lines, x_start, x_end, spines, taps, row):
    """Bottom-plate buses, two switch rows and the channel between them.

    Local y rises toward the array. switches_* list the units of each switch,
    and nets gives for each row and switch its (signal, NMOS gate, PMOS gate, bus).
    spines gives the x of the left spine of each line fed from there, and taps the
    x of every array track that lands on each bus.
    """
    edge = gdstk.Cell(name)
    channel_top = -0.6
    track_y = {line: channel_top - 0.25 - 0.5 * t for t, line in enumerate(lines)}
    channel_bottom = channel_top - 0.5 * len(lines)
    row_b_base = channel_bottom - 0.6
    bus_y = {bus: row.height + 1.2 + 0.9 * b for b, bus in enumerate(buses)}

    # row A above the channel, row B mirrored below it
    row_a = gdstk.Cell(name + "_row_a")
    points_a = draw_row(row_a, devices, switches_a, False, x_start, x_end, row)
    row_b = gdstk.Cell(name + "_row_b")
    points_b = draw_row(row_b, devices, switches_b, True, x_start, x_end, row)
    edge.add(gdstk.Reference(row_a, (0, 0)))
    edge.add(gdstk.Reference(row_b, (0, row_b_base), x_reflection=True))

    # drop signals and gates into the channel, raise bottom plates to their buses
    landings = {line: [] for line in lines}
    risers = {bus: list(taps[bus]) for bus in buses}
    for points, row_nets, mirror in ((points_a, nets[0], False), (points_b, nets[1], True)):
        for (drop, gate_n, gate_p, riser), (signal, on, on_b, bus) in zip(points, row_nets):
            landings[signal].append(drop)
            landings[on].append(gate_n)
            landings[on_b].append(gate_p)
            risers[bus].append(riser)
            def row_y(y):
                return row_b_base - y if mirror else y
            toward = 1 if mirror else -1
            for x, y_from, line in ((drop, sum(row.a_rail) / 2, signal), (gate_n, NMOS_Y - 0.32, on),
                                    (gate_p, row.pmos_top + 0.32, on_b)):
                metal(edge, "Metal2", x - 0.14, row_y(y_from) - 0.15 * toward, x + 0.14, track_y[line] + 0.15 * toward)
                via(edge, "Via2", x, track_y[line])
            start = row_y(sum(NMOS_B) / 2 if mirror else sum(row.pmos_b) / 2) - 0.15
            metal(edge, "Metal2", riser - 0.14, start, riser + 0.14, bus_y[bus] + 0.15)
            via(edge, "Via2", riser, bus_y[bus])

    # end every track at its last landing
    # Spine lines run from the spine to their last drop, port lines from their first
    # drop to the port, and VCMI and P2A over the whole width to both resets.
    for line, y in track_y.items():
        if line in spines:
            x0, x1 = spines[line] - 0.3, max(landings[line]) + 0.3
        elif landings[line]:
            x0, x1 = min(landings[line]) - 0.3, x_end
        else:
            x0, x1 = -14.0, x_end
        metal(edge, "Metal3", x0, y - 0.12, x1, y + 0.12)
    for bus, y in bus_y.items():
        metal(edge, "Metal3", min(risers[bus]) - 0.3, y - 0.15, max(risers[bus]) + 0.3, y + 0.15)
    return edge, track_y, bus_y, row_b_base


def main():
    os.makedirs(OUTPUT.parent, exist_ok=True)
    kit = gdstk.read_gds(str(PCELLS))
    devices = {c.name[4:]: c for c in kit.cells if c.name.startswith("kit_")}

    # strip the PCells' own labels, pin shapes and odd markers
    for c in devices.values():
        c.remove(*[p for p in c.polygons if p.datatype == 2 or (p.layer == 40 and "pmos" in c.name) or p.layer == 32])
        c.remove(*c.labels)

    library = gdstk.Library("fine_array")
    top = gdstk.Cell("fine_array")
    placement = place_units()
    slots = track_slots(placement)
    print(f"placed {len(placement)} units")
    unit = devices["cmim"]

    # units, dummies and bottom-plate vias
    for i in range(RING_TOP + 1):
        for j in range(RING_RIGHT + 1):
            x, y = site_origin(i, j)
            top.add(gdstk.Reference(unit, (x, y)))
            if (i, j) in placement:
                side, group = placement[(i, j)]
                via(top, "Via4", slots[(j, group)], y + 1.0)

    # dummy ring and middle column, both plates on VSS
    right, upper, lower = RING_RIGHT * PITCH + 2.6, row_y(RING_TOP) + 2.6, row_y(0) - 0.6
    for j in (0, SPLIT, RING_RIGHT):
        metal(top, "Metal5", j * PITCH - 0.6, lower, j * PITCH + 2.6, upper)
        metal(top, "TopMetal1", j * PITCH + 0.05, row_y(0) + 0.05, j * PITCH + 1.95, row_y(RING_TOP) + 1.95)
    for i in (0, RING_TOP):
        metal(top, "Metal5", -0.6, row_y(i) - 0.6, right, row_y(i) + 2.6)
        metal(top, "TopMetal1", 0.05, row_y(i) + 0.05, RING_RIGHT * PITCH + 1.95, row_y(i) + 1.95)

    # tie the dummies to VSS at both ends
    for x, bar in ((-1.6, 1.0), (right + 1.0, RING_RIGHT * PITCH + 1.0)):
        metal(top, "Metal5", x - 1.0, lower, x + 1.0, upper)
        metal(top, "TopMetal1", min(x - 1.0, bar), row_y(0) + 0.05, max(x + 1.0, bar), row_y(RING_TOP) + 1.95)
        for i in range(RING_TOP + 1):
            y = row_y(i) + 1.0
            via(top, "TopVia1", x, y)
            for name in ("Via4", "Via3", "Via2"):
                via(top, name, x, y)
            for name in ("Metal4", "Metal3", "Metal2"):
                metal(top, name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for i in range(RING_TOP + 1):
        y = row_y(i) + 1.0
        metal(top, "Metal2", -4.6, y - 0.15, -1.3, y + 0.15)

    # summing-node strips over each column, each half tied by its own TopMetal2 bus
    centre_y = 8 * PITCH + 1.0
    sum_y = {"P": centre_y - PITCH, "N": centre_y + PITCH}
    for j in list(range(1, SPLIT)) + list(range(SPLIT + 1, RING_RIGHT)):
        x, _ = site_origin(0, j)
        side = "P" if j < SPLIT else "N"
        metal(top, "TopMetal1", x + 0.18, row_y(1) - 0.6, x + 1.82, row_y(ROWS) + 2.6)
        metal(top, "TopMetal1", x + 0.05, sum_y[side] - 0.95, x + 1.95, sum_y[side] + 0.95)
        via(top, "TopVia2", x + 1.0, sum_y[side])
    metal(top, "TopMetal2", -14.0, sum_y["P"] - 1.0, (SPLIT - 1) * PITCH + 2.0, sum_y["P"] + 1.0)
    pin(top, "TopMetal2", "SP", -14.0, sum_y["P"] - 1.0, -12.0, sum_y["P"] + 1.0)
    metal(top, "TopMetal2", (SPLIT + 1) * PITCH, sum_y["N"] - 1.0, right + 14.0, sum_y["N"] + 1.0)
    pin(top, "TopMetal2", "SN", right + 12.0, sum_y["N"] - 1.0, right + 14.0, sum_y["N"] + 1.0)

    # bottom-plate tracks under each column
    lowest = {}
    for (i, j), (side, group) in placement.items():
        lowest.setdefault((j, group), []).append(i)

    x_start, x_end = 4.0, right + 14.0
    # Both rows drop their signal at the same x, so each row's signal track must lie
    # on its own side of the other row's, or the two drops overlap.
    ca_lines = ["VIP", "VOP", "SAMPLEA", "VIN", "VON", "SAMPLEA_B", "HOLDA", "HOLDA_B", "P2A", "VCMI"]
    ca_nets = ([("VIP", "SAMPLEA", "SAMPLEA_B", "BOTPA"), ("VOP", "HOLDA", "HOLDA_B", "BOTPA")],
               [("VIN", "SAMPLEA", "SAMPLEA_B", "BOTNA"), ("VON", "HOLDA", "HOLDA_B", "BOTNA")])
    bit_lines = ["VIP", "VON", "VCM", "VIN", "VOP"] + [f"{kind}{bit}{suffix}" for bit in range(6)
                                                      for kind in ("SAMPLE", "HOLD", "SEL") for suffix in ("", "_B")]
    bit_switches = [2 ** (bit) for bit in range(6) for _ in range(3)]
    bit_nets = ([], [])
    for bit in range(6):
        bit_nets[0].extend([("VIP", f"SAMPLE{bit}", f"SAMPLE{bit}_B", f"BOTP{bit}"),
                            ("VON", f"HOLD{bit}", f"HOLD{bit}_B", f"BOTP{bit}"),
                            ("VCM", f"SEL{bit}_B", f"SEL{bit}", f"BOTP{bit}")])
        bit_nets[1].extend([("VIN", f"SAMPLE{bit}", f"SAMPLE{bit}_B", f"BOTN{bit}"),
                            ("VOP", f"HOLD{bit}", f"HOLD{bit}_B", f"BOTN{bit}"),
                            ("VCM", f"SEL{bit}_B", f"SEL{bit}", f"BOTN{bit}")])
    bit_buses = [f"BOT{side}{bit}" for bit in range(6) for side in "PN"]

    spine_x = {"VSS": -4.6, "VDDA": -5.4, "VIP": -6.2, "VIN": -7.0, "VOP": -7.8, "VON": -8.6}
    taps = {}
    for (j, group) in lowest:
        side = "P" if j < SPLIT else "N"
        taps.setdefault(f"BOT{side}{group}", []).append(slots[(j, group)])
    ca_edge, ca_tracks, ca_buses, ca_base = build_edge(
        devices, "fine_array_ca", [192, 192], [192, 192], ca_nets, ["BOTPA", "BOTNA"], ca_lines, x_start, x_end,
        spine_x, taps, CA_ROW)
    bit_edge, bit_tracks, bit_buses_y, bit_base = build_edge(
        devices, "fine_array_bits", bit_switches, bit_switches, bit_nets, bit_buses, bit_lines, x_start, x_end,
        spine_x, taps, BIT_ROW)

    # Ca switches below the array, bit switches above it
    ca_offset = lower - 1.0 - max(ca_buses.values()) - 0.15
    bit_offset = upper + 1.0 + max(bit_buses_y.values()) + 0.15
    top.add(gdstk.Reference(ca_edge, (0, ca_offset)))
    top.add(gdstk.Reference(bit_edge, (0, bit_offset), x_reflection=True))

    # bottom-plate tracks down to the Ca buses and up to the bit buses
    for (j, group), rows in lowest.items():
        side = "P" if j < SPLIT else "N"
        x = slots[(j, group)]
        if group == "A":
            bus = ca_offset + ca_buses["BOT" + side + "A"]
            top_y = max(rows) * PITCH + 1.15
            metal(top, "Metal4", x - 0.1, bus - 0.15, x + 0.1, top_y)
            via(top, "Via3", x, bus)
        else:
            bus = bit_offset - bit_buses_y["BOT" + side + group]
            low_y = min(rows) * PITCH + 0.85
            metal(top, "Metal4", x - 0.1, low_y, x + 0.1, bus + 0.15)
            via(top, "Via3", x, bus)

    # supply and shared signal spines on the left
    low = ca_offset + ca_base - CA_ROW.height
    high = bit_offset - bit_base + BIT_ROW.height
    for net, x in spine_x.items():
        metal(top, "Metal2", x - 0.2, low, x + 0.2, high)
        pin(top, "Metal2", net, x - 0.2, low, x + 0.2, low + 2.0)
    for offset, tracks, base, sign, row in ((ca_offset, ca_tracks, ca_base, 1, CA_ROW),
                                            (bit_offset, bit_tracks, bit_base, -1, BIT_ROW)):
        for net in ("VIP", "VIN", "VOP", "VON"):
            via(top, "Via2", spine_x[net], offset + sign * tracks[net])
        for rail, net in ((ROW_TAP, "VSS"), (row.well_tap, "VDDA")):
            for y in (offset + sign * sum(rail) / 2, offset + sign * (base - sum(rail) / 2)):
                metal(top, "Metal1", spine_x[net] - 0.3, y - 0.3, x_start - 4.0, y + 0.3)
                via(top, "Via1", spine_x[net], y)

    # gate line and VCM ports at the right end of the channels
    for offset, tracks, sign in ((ca_offset, ca_tracks, 1), (bit_offset, bit_tracks, -1)):
        for line, y in tracks.items():
            if line in spine_x:
                continue
            yy = offset + sign * y
            pin(top, "Metal3", line, x_end - 1.0, yy - 0.12, x_end, yy + 0.12)

    # summing-node resets beside each half
    for side, x in (("P", -12.6), ("N", right + 9.0)):
        y = sum_y[side]
        via(top, "TopVia2", x + 1.3, y)
        metal(top, "TopMetal1", x + 0.3, y - 0.95, x + 2.3, y + 0.95)
        via(top, "TopVia1", x + 1.3, y)
        for name, size in (("Metal5", 0.35), ("Metal4", 0.2), ("Metal3", 0.2), ("Metal2", 0.2)):
            metal(top, name, x + 1.3 - size, y - size, x + 1.3 + size, y + size)
        for name in ("Via4", "Via3", "Via2", "Via1"):
            via(top, name, x + 1.3, y)
        metal(top, "Metal1", x + 0.07, y - 0.2, x + 1.5, y + 0.2)

        # drain on the summing node, source on VCMI, gate on P2A
        device_y = y + 0.6
        top.add(gdstk.Reference(devices["nmos_reset"], (x, device_y)))
        metal(top, "Metal1", x + 0.07, y, x + 0.23, device_y + 0.5)
        box(top, POLY, x + 0.26, device_y + 1.1, x + 0.56, device_y + 1.56)
        box(top, CONT, x + 0.33, device_y + 1.30, x + 0.49, device_y + 1.46)
        metal(top, "Metal1", x - 0.6, device_y + 1.23, x + 0.56, device_y + 1.53)
        via(top, "Via1", x - 0.4, device_y + 1.38)
        metal(top, "Metal1", x + 0.51, device_y + 0.35, x + 0.81, device_y + 0.65)
        via(top, "Via1", x + 0.66, device_y + 0.5)
        for line, x_line, y_from in (("VCMI", x + 0.66, device_y + 0.5), ("P2A", x - 0.4, device_y + 1.38)):
            y_track = ca_offset + ca_tracks[line]
            metal(top, "Metal2", x_line - 0.14, y_track - 0.15, x_line + 0.14, y_from + 0.15)
            via(top, "Via2", x_line, y_track)

        # tie the bulk to the dummies' VSS stack
        tie_y = y - PITCH
        tie_x = -1.6 if side == "P" else right + 1.0
        top.add(gdstk.Reference(devices["ptap"], (x - 0.5, tie_y - 0.5)))
        metal(top, "Metal1", min(x - 0.5, tie_x - 0.3), tie_y - 0.3, max(x + 0.5, tie_x + 0.3), tie_y + 0.3)
        via(top, "Via1", tie_x, tie_y)

    library.add(top)
    library.add(*top.dependencies(True))
    library.write_gds(str(OUTPUT))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
