#!/usr/bin/env python3
"""Write the sequencer's routed netlist as a SPICE subcircuit of kit cells.

Reads the flow's final results (flow/run.sh): the Verilog netlist for the
cells and their connections, the DEF for the cells placed but left out of
the Verilog (fill, tap, decap), and the SPEF for the wire capacitance.

Every cell of the routed netlist is written, clock-tree and repair buffers
included. A cell that is only in the DEF is written when the kit's SPICE
gives it transistors (a decap, a tap) and left out, and counted in the
header, when its subcircuit is empty (the kit's fillers).

Wires: each net gets its total capacitance from the SPEF as one cparasitic
to vss, lumped. The total counts the net's coupling capacitance to its
neighbours as if they were at ground (Miller factor one), which is near
enough when most neighbours are quiet at the time the net switches. The
wire resistance is left out: a net's segments add up to a few hundred ohms
at most (the largest sum is printed in the header), a picosecond or two
with the net's few femtofarads, against the kilohms of a cell's output. Pin capacitance is not in the SPEF (PIN_CAP NONE): it is in the
cells' transistors.
"""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "gusq_seq"
PORTS = ["vdd", "vss", "clk", "en", "pwr_on", "buf_on", "ready"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = f"{KIT}/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


def fail(message):
    sys.exit(f"seq_spice: error: {message}")


def plain(name):
    """A name as the tools mean it: Verilog's leading escape and the DEF's
    and SPEF's escapes before [ ] $ / taken off."""
    return name.replace("\\", "")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9]+", "_", plain(name)).strip("_") or "n"


# ---- the kit

def kit_cells(path):
    """Pins and device count of each subcircuit of the kit's SPICE."""
    cells = {}
    current = None
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) >= 2:
                current = fields[1]
                cells[current] = {"pins": fields[2:], "devices": 0}
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith((".", "+")):
                cells[current]["devices"] += 1
    if not cells:
        fail(f"no subcircuit found in {path}")
    return cells


def kit_directions(path):
    """Direction of each pin of each cell of the kit's Liberty."""
    directions = {}
    cell = pin = None
    with open(path) as liberty:
        for line in liberty:
            found = re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if found:
                cell, pin = found.group(1), None
                directions[cell] = {}
                continue
            found = re.match(r'\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if found and cell:
                pin = found.group(1)
                continue
            found = re.match(r'\s*direction\s*:\s*"?(\w+)"?\s*;', line)
            if found and cell and pin:
                directions[cell][pin] = found.group(1)
                pin = None
    if not directions:
        fail(f"no cell found in {path}")
    return directions


# ---- the routed Verilog: flat, scalar, named connections, nothing else

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[(),.;]|\S")


class Tokens:
    def __init__(self, text, source):
        text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
        text = re.sub(r"//[^\n]*", " ", text)
        self.items = TOKEN.findall(text)
        self.at = 0
        self.source = source

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            fail(f"{self.source}: ends early")
        if expected is not None and token != expected:
            fail(f"{self.source}: expected {expected!r}, read {token!r} "
                 f"after {' '.join(self.items[max(0, self.at - 6):self.at])!r}")
        self.at += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"\\\S+$|[A-Za-z_][A-Za-z0-9_$]*$", token):
            fail(f"{self.source}: expected a name, read {token!r}")
        return plain(token)


def read_verilog(path):
    tokens = Tokens(path.read_text(), path)
    tokens.take("module")
    if tokens.name() != TOP:
        fail(f"{path}: the module is not {TOP}")
    ports = []
    tokens.take("(")
    while True:
        ports.append(tokens.name())
        if tokens.take() == ")":
            break
    tokens.take(";")

    directions, wires, cells = {}, set(), []
    while (token := tokens.peek()) != "endmodule":
        if token is None:
            fail(f"{path}: no endmodule")
        if token in ("input", "output", "inout", "wire"):
            tokens.take()
            if tokens.peek() == "[":
                fail(f"{path}: a bus declaration; the netlist is read as scalar nets only")
            while True:
                name = tokens.name()
                if token == "wire":
                    wires.add(name)
                else:
                    directions[name] = token
                if tokens.take() == ";":
                    break
            continue
        if token in ("assign", "supply0", "supply1", "tri", "reg", "parameter"):
            fail(f"{path}: '{token}' statement, which this reader does not take")
        master = tokens.name()
        instance = tokens.name()
        pins = {}
        tokens.take("(")
        if tokens.peek() != ")":
            while True:
                tokens.take(".")
                pin = tokens.name()
                tokens.take("(")
                net = None
                if tokens.peek() != ")":
                    net = tokens.take()
                    if re.match(r"\d", net):
                        fail(f"{path}: pin {pin} of {instance} is tied to {net}, not to a tie cell")
                    net = plain(net)
                tokens.take(")")
                if pin in pins:
                    fail(f"{path}: pin {pin} of {instance} connected twice")
                pins[pin] = net
                if tokens.take() == ")":
                    break
        else:
            tokens.take(")")
        tokens.take(";")
        cells.append({"name": instance, "master": master, "pins": pins})
    tokens.take("endmodule")
    if tokens.peek() is not None:
        fail(f"{path}: text after endmodule")

    if sorted(ports) != sorted(PORTS[2:]) or sorted(directions) != sorted(ports):
        fail(f"{path}: ports {sorted(ports)} differ from {PORTS[2:]}")
    nets = set(ports) | wires
    for cell in cells:
        for pin, net in cell["pins"].items():
            if net is not None and net not in nets:
                fail(f"{path}: net {net} on {cell['name']}.{pin} is not declared")
    return cells, nets


# ---- the DEF: every placed cell, fillers included

def read_def(path):
    text = path.read_text()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not section:
        fail(f"{path}: no COMPONENTS section")
    components = {}
    for statement in section.group(2).split(";"):
        fields = statement.split()
        if not fields:
            continue
        if fields[0] != "-" or len(fields) < 3:
            fail(f"{path}: unread component {statement.strip()!r}")
        components[plain(fields[1])] = fields[2]
    if len(components) != int(section.group(1)):
        fail(f"{path}: {len(components)} components read, {section.group(1)} declared")
    return components


# ---- the SPEF: each net's total capacitance and summed resistance

def read_spef(path):
    lines = path.read_text().splitlines()
    header = {}
    names = {}
    nets = {}
    current = None
    in_map = in_res = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            in_map = False
            continue
        key = fields[0]
        if key == "*NAME_MAP":
            in_map = True
            continue
        if in_map and re.match(r"\*\d+$", key):
            if len(fields) != 2:
                fail(f"{path}:{number}: unread name map line")
            names[key] = plain(fields[1])
            continue
        in_map = False
        if key in ("*DESIGN", "*C_UNIT", "*R_UNIT", "*DIVIDER", "*DELIMITER"):
            header[key] = fields[1:]
        elif key == "*D_NET":
            if len(fields) != 3:
                fail(f"{path}:{number}: unread D_NET line")
            current = names.get(fields[1], plain(fields[1]))
            if current in nets:
                fail(f"{path}:{number}: net {current} given twice")
            nets[current] = {"c": float(fields[2]), "r": 0.0}
        elif key == "*RES":
            in_res = True
        elif key == "*END":
            current, in_res = None, False
        elif key.startswith("*") and key[1:].isalpha():
            in_res = False
        elif in_res and current is not None:
            if len(fields) != 4:
                fail(f"{path}:{number}: unread resistor line")
            nets[current]["r"] += float(fields[3])
    design = " ".join(header.get("*DESIGN", [])).strip('"')
    if design != TOP:
        fail(f"{path}: design {design!r}, not {TOP}")
    unit = header.get("*C_UNIT", [])
    if len(unit) != 2 or unit[1].upper() not in CAP_UNITS:
        fail(f"{path}: unread C_UNIT {unit}")
    scale = float(unit[0]) * CAP_UNITS[unit[1].upper()]
    resistance = header.get("*R_UNIT", [])
    if resistance != ["1", "OHM"]:
        fail(f"{path}: R_UNIT {resistance}, not 1 OHM")
    if not nets:
        fail(f"{path}: no D_NET")
    return {net: {"c": value["c"] * scale, "r": value["r"]} for net, value in nets.items()}


# ---- the subcircuit

def unique(label, used, what):
    if label in used:
        fail(f"two {what} become {label} in SPICE")
    used.add(label)
    return label


def write_netlist(cells, nets, components, wires, kit, directions, sources):
    node = {"VDD": "vdd", "VSS": "vss"}
    used_nodes = set(PORTS)
    for net in sorted(nets):
        node[net] = net if net in PORTS else unique(spice_name(net), used_nodes, "nets")

    placed, placed_instances, used_wires = set(), set(), set()
    lines = []
    for cell in sorted(cells, key=lambda item: (item["master"], item["name"])):
        master, name = cell["master"], cell["name"]
        if master not in kit:
            fail(f"cell {name} is {master}, not a cell of the kit's SPICE")
        if components.get(name) != master:
            fail(f"cell {name} ({master}) is not placed as such in the DEF")
        placed.add(name)
        unknown = set(cell["pins"]) - set(kit[master]["pins"])
        if unknown:
            fail(f"{name} ({master}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        instance = unique("X" + spice_name(name), placed_instances, "cells")
        connected = []
        for pin in kit[master]["pins"]:
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
                continue
            net = cell["pins"].get(pin)
            if net is None:
                direction = directions.get(master, {}).get(pin)
                if direction != "output":
                    fail(f"pin {pin} of {name} ({master}, {direction or 'no direction in the Liberty'}) is unconnected")
                connected.append(unique(f"nc_{instance[1:]}_{pin.lower()}", used_nodes, "nets"))
                continue
            connected.append(node[net])
        lines.append(f"{instance} {' '.join(connected)} {master}")

    # cells placed but not in the Verilog: kept if they hold transistors
    left_out = Counter()
    for name, master in sorted(components.items()):
        if name in placed:
            continue
        if master not in kit:
            fail(f"placed cell {name} is {master}, not a cell of the kit's SPICE")
        if kit[master]["devices"] == 0:
            left_out[master] += 1
            continue
        if any(pin not in SUPPLIES for pin in kit[master]["pins"]):
            fail(f"placed cell {name} ({master}) has signal pins but is not in the Verilog")
        instance = unique("X" + spice_name(name), placed_instances, "cells")
        lines.append(f"{instance} {' '.join(SUPPLIES[pin] for pin in kit[master]['pins'])} {master}")

    # wires
    missing = sorted(nets - set(wires))
    extra = sorted(set(wires) - nets)
    if missing or extra:
        fail(f"nets without a SPEF entry {missing}, SPEF nets not in the Verilog {extra}")
    caps = []
    for net in sorted(nets):
        farads = wires[net]["c"]
        if farads <= 0:
            continue
        label = unique(f"xwire_{node[net]}", used_wires, "wire loads")
        caps.append(f"{label} {node[net]} vss cparasitic c={farads * 1e15:.4g}f")

    worst = max(wires, key=lambda net: wires[net]["r"])
    header = [
        f"* generated by scripts/seq_spice.py from {', '.join(str(source) for source in sources)}",
        "* (the routed sequencer of flow/run.sh, from rtl/gusq_seq.sv), do not edit",
        f"* {len(lines)} cells, clock-tree and repair buffers included; left out, without transistors: "
        + (", ".join(f"{count} {master}" for master, count in sorted(left_out.items())) or "none"),
        f"* wire loads: each net's total SPEF capacitance lumped to vss, {len(caps)} nets, "
        f"{sum(wire['c'] for wire in wires.values()) * 1e15:.1f} fF in all;",
        f"* resistance left out, largest sum over a net {wires[worst]['r']:.0f} ohm ({worst})",
        f".subckt {TOP} {' '.join(PORTS)}",
    ]
    return "\n".join(header + lines + caps + [".ends"]) + "\n", len(lines), len(caps)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path, help="the flow's 6_final.v")
    parser.add_argument("spice", type=Path, help="SPICE netlist to write")
    parser.add_argument("--def", dest="def_file", type=Path, required=True, help="the flow's 6_final.def")
    parser.add_argument("--spef", type=Path, required=True, help="the flow's 6_final.spef")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    for path in (arguments.verilog, arguments.def_file, arguments.spef,
                 Path(pdk_root) / KIT_SPICE, Path(pdk_root) / KIT_LIBERTY):
        if not path.is_file():
            fail(f"{path} not found")

    cells, nets = read_verilog(arguments.verilog)
    text, count, loads = write_netlist(
        cells, nets, read_def(arguments.def_file), read_spef(arguments.spef),
        kit_cells(Path(pdk_root) / KIT_SPICE), kit_directions(Path(pdk_root) / KIT_LIBERTY),
        [arguments.verilog, arguments.def_file, arguments.spef])

    # written whole or not at all, so that make never sees half a netlist
    partial = arguments.spice.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(arguments.spice)
    print(f"seq_spice: {count} cells and {loads} wire loads written to {arguments.spice}")


if __name__ == "__main__":
    main()
