#!/usr/bin/env python3
"""Type the routed gate netlist of lesvia_testctl as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

DESIGN = "lesvia_testctl"
LIBRARY = "sky130_fd_sc_hd"
FINAL_NETLIST = Path("results") / "sky130hd" / DESIGN / "base" / "6_final.v"

INPUTS = ["test_short", "test_inject", "settle_pin"]
OUTPUTS = ["short", "short_b", "inject", "inject_b", "settle", "settle_b"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RESERVED = {"vdd", "vss", "0", "gnd"}

# cells of these LEF classes carry no logic
PHYSICAL_CLASSES = {"SPACER", "WELLTAP", "ANTENNACELL", "ENDCAP"}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)|([().,;:\[\]=#{}]))")


class NetlistError(Exception):
    pass


# kit views

def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / LIBRARY


def read_kit_pins(path):
    """Pin order of every subcircuit in the kit's SPICE file, continuation lines joined."""
    if not path.is_file():
        raise NetlistError(f"missing kit netlist {path}")
    pins = {}
    statement = None
    for line in path.read_text().splitlines() + [""]:
        if line.startswith("+") and statement is not None:
            statement += " " + line[1:]
            continue
        if statement is not None:
            fields = statement.split()
            pins[fields[1]] = fields[2:]
            statement = None
        if line.lower().startswith(".subckt"):
            statement = line
    if not pins:
        raise NetlistError(f"no subcircuits in kit netlist {path}")
    return pins


def read_kit_lef(path):
    """Class and pin directions of every macro in the kit's LEF."""
    if not path.is_file():
        raise NetlistError(f"missing kit LEF {path}")
    macros = {}
    macro = pin = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "MACRO" and len(fields) > 1:
            macro = {"class": "", "pins": {}}
            macros[fields[1]] = macro
        elif macro is None:
            continue
        elif fields[0] == "CLASS" and pin is None:
            macro["class"] = " ".join(fields[1:]).rstrip(" ;")
        elif fields[0] == "PIN" and len(fields) > 1:
            pin = fields[1]
            macro["pins"][pin] = {"direction": "", "use": "SIGNAL"}
        elif fields[0] == "DIRECTION" and pin is not None:
            macro["pins"][pin]["direction"] = fields[1]
        elif fields[0] == "USE" and pin is not None:
            macro["pins"][pin]["use"] = fields[1]
        elif fields[0] == "END" and len(fields) > 1 and fields[1] == pin:
            pin = None
    if not macros:
        raise NetlistError(f"no macros in kit LEF {path}")
    return macros


def has_logic(lef_macro):
    if set(lef_macro["class"].split()) & PHYSICAL_CLASSES:
        return False
    return any(pin["use"] not in ("POWER", "GROUND") for pin in lef_macro["pins"].values())


# gate netlist

def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    position = 0
    result = []
    while True:
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            if rest:
                raise NetlistError(f"{source}: cannot read netlist near {rest[:40]!r}")
            return result
        escaped, name, number, mark = match.groups()
        if escaped:
            raise NetlistError(f"{source}: escaped name {escaped} is not supported")
        result.append(name or number or mark)
        position = match.end()


class Reader:
    def __init__(self, items, source):
        self.items = items
        self.index = 0
        self.source = source

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def next(self):
        item = self.peek()
        if item is None:
            raise NetlistError(f"{self.source}: netlist ends early")
        self.index += 1
        return item

    def expect(self, item):
        found = self.next()
        if found != item:
            raise NetlistError(f"{self.source}: expected {item!r}, found {found!r}")

    def name(self):
        found = self.next()
        if not IDENTIFIER.fullmatch(found):
            raise NetlistError(f"{self.source}: expected a name, found {found!r}")
        return found


def read_netlist(text, source="netlist"):
    """Ports, directions and instances of the one module in a flat gate-level netlist."""
    reader = Reader(tokens(text, source), source)
    if reader.peek() != "module":
        raise NetlistError(f"{source}: no module")
    reader.next()
    module = reader.name()

    ports = []
    reader.expect("(")
    while reader.peek() != ")":
        ports.append(reader.name())
        if reader.peek() == ",":
            reader.next()
    reader.expect(")")
    reader.expect(";")

    directions = {}
    instances = []
    while True:
        keyword = reader.next()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            if reader.peek() == "[":
                raise NetlistError(f"{source}: bus declarations are not supported")
            names = [reader.name()]
            while reader.peek() == ",":
                reader.next()
                names.append(reader.name())
            reader.expect(";")
            if keyword != "wire":
                for name in names:
                    directions[name] = keyword
        elif keyword in ("assign", "module", "reg", "always", "initial", "supply0", "supply1"):
            raise NetlistError(f"{source}: '{keyword}' is not supported in a gate netlist")
        elif IDENTIFIER.fullmatch(keyword):
            instances.append(read_instance(reader, keyword))
        else:
            raise NetlistError(f"{source}: unexpected {keyword!r}")
    if reader.peek() is not None:
        raise NetlistError(f"{source}: more than one module")

    for port in ports:
        if port not in directions:
            raise NetlistError(f"{source}: port {port} has no direction")
    return module, ports, directions, instances


def read_instance(reader, cell):
    if reader.peek() == "#":
        raise NetlistError(f"{reader.source}: parameters on {cell} are not supported")
    name = reader.name()
    connections = {}
    reader.expect("(")
    while reader.peek() != ")":
        reader.expect(".")
        pin = reader.name()
        reader.expect("(")
        if reader.peek() == ")":
            net = None
        else:
            net = reader.next()
            if not IDENTIFIER.fullmatch(net):
                raise NetlistError(f"{reader.source}: {name}.{pin} is tied to {net!r}, not to a net")
            if reader.peek() == "[":
                raise NetlistError(f"{reader.source}: bit select on {name}.{pin} is not supported")
        reader.expect(")")
        if pin in connections:
            raise NetlistError(f"{reader.source}: {name}.{pin} is connected twice")
        connections[pin] = net
        if reader.peek() == ",":
            reader.next()
    reader.expect(")")
    reader.expect(";")
    return name, cell, connections


# typing

def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def check_ports(ports, directions, source):
    expected = {name: "input" for name in INPUTS} | {name: "output" for name in OUTPUTS}
    found = {name: directions[name] for name in ports}
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        wrong = sorted(name for name in set(found) & set(expected) if found[name] != expected[name])
        raise NetlistError(f"{source}: ports differ from {DESIGN}'s (missing {missing}, extra {extra}, "
                           f"wrong direction {wrong})")


def type_netlist(text, kit_pins, kit_lef, source="netlist.v"):
    module, ports, directions, instances = read_netlist(text, source)
    if module != DESIGN:
        raise NetlistError(f"{source}: module {module}, not {DESIGN}")
    check_ports(ports, directions, source)
    if not instances:
        raise NetlistError(f"{source}: no cells")

    lines = []
    left_out = 0
    spice_nets = {port.lower(): port for port in ports}
    for name, cell, connections in sorted(instances, key=lambda item: natural_key(item[0])):
        if not cell.startswith(LIBRARY + "__") or cell not in kit_pins or cell not in kit_lef:
            raise NetlistError(f"{source}: unknown cell {cell} ({name})")
        macro = kit_lef[cell]
        if not has_logic(macro):
            left_out += 1
            continue

        for pin in connections:
            if pin not in kit_pins[cell]:
                raise NetlistError(f"{source}: {cell} has no pin {pin} ({name})")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            net = connections.get(pin)
            if net is None:
                if macro["pins"].get(pin, {}).get("direction") != "OUTPUT":
                    raise NetlistError(f"{source}: input {pin} of {name} ({cell}) is not connected")
                net = f"open_{name}_{pin}"
            key = net.lower()
            if key in RESERVED:
                raise NetlistError(f"{source}: net {net} of {name} would join the supply {key}")
            if spice_nets.setdefault(key, net) != net:
                raise NetlistError(f"{source}: nets {net} and {spice_nets[key]} are one node in SPICE")
            nodes.append(net)
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    if not lines:
        raise NetlistError(f"{source}: no logic cells")

    header = [
        f"* generated by flow/type_netlist.py from {Path(source).name}, the gate netlist of {DESIGN}; do not edit",
        f"* taps, fill, decap and antenna diodes carry no logic and are left out ({left_out} in this netlist)",
        "",
        f".subckt {DESIGN} {' '.join(INPUTS + OUTPUTS)} vdd vss",
    ]
    return "\n".join(header + lines + [f".ends {DESIGN}", ""])


def netlist_path(argument):
    path = Path(argument)
    if path.is_dir():
        path = path / FINAL_NETLIST
    if not path.is_file():
        raise NetlistError(f"missing routed netlist {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder, or a gate netlist")
    parser.add_argument("out", help="SPICE file to write")
    args = parser.parse_args()

    try:
        source = netlist_path(args.work)
        kit = kit_root()
        kit_pins = read_kit_pins(kit / "spice" / f"{LIBRARY}.spice")
        kit_lef = read_kit_lef(kit / "lef" / f"{LIBRARY}.lef")
        text = type_netlist(source.read_text(), kit_pins, kit_lef, str(source))
    except (NetlistError, UnicodeDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
