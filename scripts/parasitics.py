#!/usr/bin/env python3
"""Wiring capacitance of an extracted netlist, in all and on chosen nets.

Reads the capacitors that the extraction added (names starting with C) in one
subcircuit, and prints their sum, the total on each chosen net and that net's
largest couplings. Device capacitors (X lines) are not counted.
"""

import argparse
import collections
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale letter, in farads."""
    text = text.lower()
    if text and text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def read_capacitors(path, cell):
    """Capacitors of subcircuit cell, as (net a, net b, farads)."""
    found, inside, caps = False, False, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                found = inside = True
            elif head == ".ends" and inside:
                inside = False
            elif inside and head.startswith("c"):
                if len(words) < 4:
                    raise ValueError(f"{path}:{number}: unreadable capacitor {line.strip()!r}")
                try:
                    caps.append((words[1], words[2], value(words[3])))
                except ValueError as error:
                    raise ValueError(f"{path}:{number}: unreadable value {words[3]!r}") from error
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return caps


def summary(caps, nets, couplings=4):
    """Report lines: the total, then each net's total and largest couplings, in fF."""
    lines = [f"wiring capacitance: {sum(c for _, _, c in caps) * 1e15:.1f} fF in {len(caps)} capacitors"]
    for net in nets:
        pairs = collections.Counter()
        for a, b, c in caps:
            if net in (a, b):
                pairs[b if a == net else a] += c
        if not pairs:
            raise ValueError(f"no capacitor on net {net}")
        top = ", ".join(f"{other} {c * 1e15:.1f}" for other, c in pairs.most_common(couplings))
        lines.append(f"{net}: {sum(pairs.values()) * 1e15:.1f} fF ({top})")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="fine_array")
    parser.add_argument("--net", action="append", default=[], help="a net to report")
    args = parser.parse_args(argv)
    try:
        for line in summary(read_capacitors(args.netlist, args.cell), args.net):
            print(line)
    except (OSError, ValueError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
