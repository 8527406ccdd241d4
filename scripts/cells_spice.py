#!/usr/bin/env python3
"""Batrel logic netlist as kit-cell SPICE"""

import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
IDENTIFIER = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?"


def node_name(name):
    """A Verilog net name as a plain SPICE node name, a bus bit as name_index."""
    name = re.sub(r"\[(\d+)\]$", r"_\1", name.lstrip("\\"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bits(port_text, body):
    """The ports as single bits, each bus from its least significant bit up."""
    widths = {}
    for match in re.finditer(r"\b(?:input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]*);",
                             body):
        high, low, names = match.groups()
        for name in names.split(","):
            widths[name.strip()] = None if high is None else (int(high), int(low))
    bits = []
    for port in (port.strip() for port in port_text.split(",")):
        if not port:
            continue
        if port not in widths:
            raise ValueError(f"port {port} has no direction")
        if widths[port] is None:
            bits.append(port)
        else:
            high, low = widths[port]
            step = 1 if high >= low else -1
            bits.extend(f"{port}[{index}]" for index in range(low, high + step, step))
    return bits


def read_kit(text):
    """Port lists and bodies of every subcircuit in the kit's cell netlist."""
    cells = {}
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends\b[^\n]*", text):
        cells[match.group(1)] = (match.group(2).split(), match.group(0))
    if not cells:
        raise ValueError("the kit netlist has no subcircuit")
    return cells


def read_netlist(text):
    """Top module name, its single-bit ports in order, and its cell instances."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\(([^;]*)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise ValueError(f"expected one module, found {len(modules)}")
    top, port_text, body = modules[0]
    ports = port_bits(port_text, body)

    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or re.match(r"^(input|output|wire|inout)\b", statement):
            continue
        if statement.startswith("assign"):
            raise ValueError(f"an assign is left in the netlist: {statement}")
        match = re.fullmatch(rf"(\S+)\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise ValueError(f"cannot read the statement: {statement[:60]}")
        cell, name, pin_text = match.groups()
        pins = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)", pin_text):
            pins[pin] = net
        if not pins and pin_text.strip():
            raise ValueError(f"cannot read the pins of instance {name}")
        instances.append((cell, name, pins))
    return top, ports, instances


def write_spice(top, ports, instances, kit):
    """The module as one subcircuit with supply ports, and the kit cells that it uses."""
    names = {}
    for port in ports:
        names.setdefault(port, node_name(port))
    for _, _, pins in instances:
        for net in pins.values():
            if net:
                names.setdefault(net, node_name(net))
    if len(set(names.values())) != len(names):
        raise ValueError("two nets map to one SPICE node name")

    lines = [f".subckt {top} vdd vss " + " ".join(names[port] for port in ports)]
    used = set()
    for count, (cell, name, pins) in enumerate(instances):
        if cell not in kit:
            raise ValueError(f"cell {cell} is not in the kit netlist")
        order, _ = kit[cell]
        extra = set(pins) - set(order)
        if extra:
            raise ValueError(f"{name}: pins {sorted(extra)} are not on {cell}")
        if not pins and any(pin not in POWER for pin in order):
            raise ValueError(f"instance {name} of {cell} has no pin")
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin):
                nodes.append(names[pins[pin]])
            else:
                nodes.append(f"open_{count}_{pin}")
        lines.append(f"x{count} " + " ".join(nodes) + f" {cell}")
        used.add(cell)
    lines.append(f".ends {top}")
    cells = [kit[cell][1] for cell in sorted(used)]
    return "\n".join(lines) + "\n\n" + "\n\n".join(cells) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: cells_spice.py NETLIST.v KIT.spice OUT.spice", file=sys.stderr)
        return 2
    netlist, kit_file, out = (Path(arg) for arg in argv[1:])
    top, ports, instances = read_netlist(netlist.read_text())
    kit = read_kit(kit_file.read_text())
    header = f"* {top} as sky130_fd_sc_hd cells, generated by scripts/cells_spice.py from {netlist.name}\n"
    out.write_text(header + write_spice(top, ports, instances, kit))
    print(f"cells_spice: {len(instances)} cells, {len(ports)} ports written to {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"cells_spice: {error}", file=sys.stderr)
        sys.exit(1)
