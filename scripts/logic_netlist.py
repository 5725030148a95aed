#!/usr/bin/env python3
"""Routed gate-level Verilog to a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
KIT_CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-F_xXzZ]+|\d+|[()\[\]{};,.:=]")


class NetlistError(ValueError):
    """A netlist or cell library that can't be converted."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_cells(path):
    """Pins and body lines of every subcircuit in a cell library."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such cell library")
    cells = {}
    name = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if name is not None or len(words) < 2:
                    raise NetlistError(f"{path}:{number}: unexpected .subckt")
                name = words[1]
                pins = [word for word in words[2:] if "=" not in word]
                cells[name] = {"pins": pins, "body": []}
            elif keyword == ".ends":
                if name is None:
                    raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
                name = None
            elif name is not None:
                cells[name]["body"].append(line.rstrip("\n"))
    if name is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def has_devices(cell):
    return any(line.strip() and not line.lstrip().startswith(("*", "+")) for line in cell["body"])


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in re.finditer(r"\s+|" + TOKEN.pattern, text):
        if match.start() != position:
            raise NetlistError(f"unreadable text near: {text[position:position + 30]!r}")
        position = match.end()
        if not match.group().isspace():
            tokens.append(match.group())
    if position != len(text):
        raise NetlistError(f"unreadable text near: {text[position:position + 30]!r}")
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("netlist ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"\\|[A-Za-z_]", token):
            raise NetlistError(f"expected a name, found {token!r}")
        return token[1:] if token.startswith("\\") else token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"expected a number, found {token!r}")
        return int(token)

    def net(self):
        """One bit: a name, a bit of a bus, or a constant."""
        token = self.peek()
        if re.fullmatch(r"1'[bB][01]", token or ""):
            self.take()
            return "VDD" if token.endswith("1") else "VSS"
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.number()
            self.take("]")
            return f"{base}[{bit}]"
        return base


def parse_module(text, top):
    """Ports, buses, instances and aliases of one flat module."""
    parser = Parser(tokenize(text))
    while parser.peek() is not None and not (parser.peek() == "module" and
                                             parser.tokens[parser.index + 1].lstrip("\\") == top):
        parser.take()
    if parser.peek() is None:
        raise NetlistError(f"no module {top}")
    parser.take("module")
    parser.name()
    order = []
    parser.take("(")
    while parser.peek() != ")":
        order.append(parser.name())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    directions = {}
    widths = {}
    instances = []
    aliases = []
    while True:
        token = parser.take()
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            msb = lsb = None
            if parser.peek() == "[":
                parser.take("[")
                msb = parser.number()
                parser.take(":")
                lsb = parser.number()
                parser.take("]")
            while True:
                name = parser.name()
                if token != "wire":
                    directions[name] = token
                if msb is not None:
                    widths[name] = (msb, lsb)
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif token == "assign":
            left = parser.net()
            parser.take("=")
            right = parser.net()
            parser.take(";")
            aliases.append((left, right))
        elif re.match(r"[A-Za-z_]", token):
            name = parser.name()
            pins = {}
            parser.take("(")
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                pins[pin] = parser.net() if parser.peek() != ")" else None
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((token, name, pins))
        else:
            raise NetlistError(f"unexpected {token!r} in module {top}")

    for name in order:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
    ports = []
    for name in order:
        if name in widths:
            msb, lsb = widths[name]
            step = -1 if msb >= lsb else 1
            ports.extend(f"{name}[{bit}]" for bit in range(msb, lsb + step, step))
        else:
            ports.append(name)
    return ports, instances, aliases


def spef_unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance in farads of each net of a SPEF file, by its netlist name."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such SPEF file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise NetlistError(f"{path}: not a SPEF file")
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    unit = None
    names = {}
    totals = {}
    section = None
    net = None
    counted = 0.0
    for number, line in enumerate(lines, start=1):
        words = line.split("//")[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in units:
                raise NetlistError(f"{where}: unreadable unit: {line.strip()}")
            unit = number_of(words[1], where) * units[words[2].upper()]
        elif key == "*NAME_MAP":
            section = "map"
        elif key in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = None
        elif key == "*D_NET":
            if unit is None:
                raise NetlistError(f"{where}: *D_NET ahead of *C_UNIT")
            if net is not None or len(words) != 3:
                raise NetlistError(f"{where}: unexpected *D_NET")
            net = spef_unescape(names.get(words[1], words[1]))
            if net in totals:
                raise NetlistError(f"{where}: net {net} given twice")
            totals[net] = number_of(words[2], where) * unit
            counted = 0.0
            section = "net"
        elif key in ("*CONN", "*RES", "*INDUC"):
            if net is None:
                raise NetlistError(f"{where}: {key} outside a net")
            section = key
        elif key == "*CAP":
            if net is None:
                raise NetlistError(f"{where}: *CAP outside a net")
            section = "cap"
        elif key == "*END":
            if net is None:
                raise NetlistError(f"{where}: *END outside a net")
            # The total is the sum of the net's capacitors, coupling ones included.
            if section == "cap" or counted:
                if abs(counted * unit - totals[net]) > 1e-3 * totals[net] + 1e-19:
                    raise NetlistError(f"{where}: net {net} totals {totals[net]:.4g} F, "
                                       f"its capacitors {counted * unit:.4g} F")
            net = None
            section = None
        elif section == "map":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", key):
                raise NetlistError(f"{where}: unreadable name map entry: {line.strip()}")
            names[key] = words[1]
        elif section == "cap":
            if len(words) not in (3, 4):
                raise NetlistError(f"{where}: unreadable capacitor: {line.strip()}")
            counted += number_of(words[-1], where)
        elif section in ("*CONN", "*RES", "*INDUC"):
            continue
        elif key.startswith("*") or section is None:
            continue
        else:
            raise NetlistError(f"{where}: unexpected line: {line.strip()}")
    if net is not None:
        raise NetlistError(f"{path}: net {net} has no *END")
    if not totals:
        raise NetlistError(f"{path}: no nets")
    return totals


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text} is not a number") from None
    if not value >= 0:
        raise NetlistError(f"{where}: {text} is not a capacitance")
    return value


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


def expand_pins(words):
    """Pin names, with a bus written as name[msb:lsb]."""
    pins = []
    for word in words:
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", word)
        if match:
            name, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if msb >= lsb else 1
            pins.extend(f"{name}_{bit}" for bit in range(msb, lsb + step, step))
        else:
            pins.append(word)
    return pins


def wire_loads(spef, find, nodes):
    """One grounded capacitor line for each routed net, from its SPEF total."""
    loads = {}
    for net, farads in sorted(spef.items()):
        node = find(net)
        if node in SUPPLIES:
            continue
        name = spice_name(node)
        if name not in nodes:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        if name in loads:
            raise NetlistError(f"SPEF nets {loads[name][0]} and {net} are one node {name}")
        loads[name] = (net, farads)
    lines = [f"Cw_{name} {name} VSS {farads * 1e15:.4f}f" for name, (_, farads) in sorted(loads.items())]
    return lines, sum(farads for _, farads in loads.values())


def convert(verilog_path, cells_path, top, pin_order=None, spef_path=None):
    """Text of the SPICE subcircuit, the count of each kind of cell kept and dropped, and the wire load."""
    if not os.path.isfile(verilog_path):
        raise NetlistError(f"{verilog_path}: no such netlist")
    with open(verilog_path) as handle:
        ports, instances, aliases = parse_module(handle.read(), top)
    library = read_cells(cells_path)

    # merge assigned nets into one node, keeping a port's name
    node = {}

    def find(net):
        while node.get(net, net) != net:
            net = node[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if b in ports or b in SUPPLIES:
            if a in ports or a in SUPPLIES:
                raise NetlistError(f"assign joins {left} and {right}, both fixed")
            node[a] = b
        else:
            node[b] = a

    used = {}
    lines = []
    dropped = {}
    names = {}
    for cell, instance, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of {instance} is not in {cells_path}")
        definition = library[cell]
        if not has_devices(definition):
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(definition["pins"])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in definition["pins"]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin) is None:
                nodes.append(spice_name(f"{instance}_{pin}_open"))
            else:
                nodes.append(spice_name(find(pins[pin])))
        label = "x" + spice_name(instance)
        if label in names:
            raise NetlistError(f"instances {names[label]} and {instance} share the SPICE name {label}")
        names[label] = instance
        lines.append(f"{label} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1

    pins = [spice_name(port) for port in ports]
    wiring = []
    total = 0.0
    if spef_path is not None:
        nodes = set(pins)
        for line in lines:
            nodes.update(line.split()[1:-1])
        wiring, total = wire_loads(read_spef(spef_path), find, nodes)
    if any(pin in SUPPLIES for pin in pins):
        raise NetlistError("a port takes a supply's name")
    if pin_order is not None:
        if sorted(pin_order) != sorted(pins):
            raise NetlistError(f"pins {' '.join(pin_order)} do not match the ports {' '.join(pins)}")
        pins = list(pin_order)
    header = [
        f"* {top}, routed standard cells",
        f"* Generated by scripts/logic_netlist.py from {os.path.basename(verilog_path)} of the stock flow",
        f"* and the kit's cell SPICE ({os.path.basename(cells_path)}). Do not edit.",
        "",
    ]
    body = [f".subckt {top} {' '.join(SUPPLIES)} {' '.join(pins)}"]
    body += lines
    if spef_path is not None:
        body += ["", f"* routed wire loads from {os.path.basename(spef_path)}, pin capacitance left to the cells"]
        body += wiring
    body += [f".ends {top}", ""]
    cells = []
    for cell in sorted(used):
        cells.append(f".subckt {cell} {' '.join(library[cell]['pins'])}")
        cells += library[cell]["body"]
        cells += [".ends", ""]
    return "\n".join(header + body + cells), used, dropped, (len(wiring), total)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="routed netlist (6_final.v)")
    parser.add_argument("--top", default="doolga_ctrl")
    parser.add_argument("--cells", help="cell SPICE (default: the kit's under $PDK_ROOT)")
    parser.add_argument("--pins", help="subcircuit pin order after VDD VSS, buses as name[7:0]")
    parser.add_argument("--spef", help="routed parasitics (6_final.spef), a grounded capacitor per net")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    cells = args.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            progress("logic_netlist: PDK_ROOT is not set")
            return 1
        cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    progress(f"reading {args.verilog} and {cells}")
    try:
        order = expand_pins(args.pins.split()) if args.pins else None
        text, used, dropped, (wires, farads) = convert(args.verilog, cells, args.top, order, args.spef)
    except NetlistError as error:
        progress(f"logic_netlist: {error}")
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    progress(f"wrote {args.out}: {sum(used.values())} cells of {len(used)} kinds, "
             f"{sum(dropped.values())} without devices dropped")
    if args.spef:
        progress(f"wire loads on {wires} nets, {farads * 1e15:.1f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
