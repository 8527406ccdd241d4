#!/usr/bin/env python3
"""Batrel logic in power-down as kit-cell SPICE, one cell for each cell type and pin state.

With pd high every register is held by its asynchronous reset or set and the clock stops, so each
static CMOS cell leaks a current set by its cell type and the levels on its pins. The kit's FET
models sit inside subcircuits that each instance copies, about 0.7 MB a FET, so the 34,927 FETs of
the whole routed logic do not fit in the machine's 24 GB. This writes one cell of each type and pin
state, its inputs tied to the rails at the levels of a gate-level run in power-down, its outputs
left to the cell, and its supply through a zero-volt source of its own. A current-controlled
source weighs each by its number of cells into a 1 Ohm resistor, so the voltage on the port sum is
the current of the whole logic, in amperes.
"""

import re
import sys
from collections import Counter
from pathlib import Path

import cells_spice

OUTPUTS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK"}
SUPPLY = {"VPWR": "cell", "VPB": "cell", "VGND": "vss", "VNB": "vss"}


def read_vcd(text):
    """The value of every single-bit net in the first scope below the testbench, from the first
    value section; a bus gives one entry a bit, name[index]."""
    variables = {}
    depth = 0
    scope_depth = None
    for match in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", text, flags=re.S):
        kind, body = match.group(1), match.group(2).split()
        if kind == "scope":
            depth += 1
            if scope_depth is None and depth == 2:
                scope_depth = depth
        elif kind == "upscope":
            depth -= 1
        elif depth == scope_depth:
            if len(body) < 4:
                raise ValueError(f"cannot read the variable: {' '.join(body)}")
            width, code, name = int(body[1]), body[2], body[3]
            if width == 1 and len(body) == 4:
                bits = [name]
            else:
                found = re.fullmatch(r"\[(\d+):(\d+)\]", "".join(body[4:]))
                if not found:
                    raise ValueError(f"bus {name} has no range")
                high, low = int(found.group(1)), int(found.group(2))
                step = -1 if high >= low else 1
                bits = [f"{name}[{index}]" for index in range(high, low + step, step)]
            if len(bits) != width:
                raise ValueError(f"bus {name} has {len(bits)} bits for width {width}")
            variables.setdefault(code, []).append(bits)
    if not variables:
        raise ValueError("the dump has no net")

    start = text.find("$dumpvars")
    if start < 0:
        raise ValueError("the dump has no value section")
    end = text.find("$end", start)
    values = {}
    for token in text[start + len("$dumpvars"):end].split("\n"):
        token = token.strip()
        if not token:
            continue
        if token[0] in "01xzXZ":
            code, value = token[1:], token[0]
        elif token[0] in "bB":
            parts = token[1:].split()
            if len(parts) != 2:
                raise ValueError(f"cannot read the value: {token}")
            value, code = parts
        else:
            raise ValueError(f"cannot read the value: {token}")
        for bits in variables.get(code, []):
            value = value.rjust(len(bits), "0" if value[0] == "1" else value[0])
            for bit, level in zip(bits, value):
                values[bit] = level
    missing = [bit for buses in variables.values() for bits in buses for bit in bits if bit not in values]
    if missing:
        raise ValueError(f"{len(missing)} nets have no value, such as {missing[0]}")
    return values


def has_devices(body):
    """Whether a kit cell's subcircuit holds a device; a tap holds none."""
    return bool(re.search(r"(?m)^\s*[XxMm]\S*\s", body.split("\n", 1)[1]))


def net_level(values, net):
    """The level of a net, a one-bit bus taken from the dump, which gives it without range."""
    level = values.get(net)
    if level is None and net.endswith("[0]"):
        level = values.get(net[:-3])
    return level


def pin_states(instances, kit, values):
    """Each cell's type and pin levels, inputs and outputs alike, and how many cells share them."""
    states = Counter()
    for cell, name, pins in instances:
        if cell not in kit:
            raise ValueError(f"cell {cell} is not in the kit netlist")
        order, body = kit[cell]
        if not has_devices(body):
            continue
        levels = []
        for pin in order:
            if pin in SUPPLY:
                continue
            net = pins.get(pin)
            if net is None and pin in OUTPUTS:
                levels.append((pin, "open"))              # an output that drives nothing, such as a clock load
                continue
            if net is None:
                raise ValueError(f"{name}: input {pin} of {cell} is not connected")
            level = net_level(values, net)
            if level not in ("0", "1"):
                raise ValueError(f"{name}: net {net} on pin {pin} is {level or 'missing'} in power-down")
            levels.append((pin, level))
        states[(cell, tuple(levels))] += 1
    if not states:
        raise ValueError("no cell with devices")
    return states


def write_spice(states, kit, source):
    """One cell for each type and pin state, each weighed by its number into the port sum."""
    lines = [f"* Batrel logic in power-down as sky130_fd_sc_hd cells, one for each cell type and pin state",
             f"* generated by scripts/pd_cells_spice.py from {source}",
             f"* {sum(states.values())} cells with devices in {len(states)} states",
             ".subckt batrel_pd_cells vdd vss sum"]
    for index, ((cell, levels), count) in enumerate(sorted(states.items())):
        level = dict(levels)
        nodes = []
        for pin in kit[cell][0]:
            if pin in SUPPLY:
                nodes.append(f"s{index}" if SUPPLY[pin] == "cell" else "vss")
            elif pin in OUTPUTS:
                nodes.append(f"o{index}_{pin.lower()}")
            else:
                nodes.append("vdd" if level[pin] == "1" else "vss")
        states_text = " ".join(f"{pin}={value}" for pin, value in levels)
        lines.append(f"* {count} x {cell}: {states_text}")
        lines.append(f"v{index} vdd s{index} 0")
        lines.append(f"x{index} " + " ".join(nodes) + f" {cell}")
        lines.append(f"f{index} 0 sum v{index} {count}")
    lines.append("rsum sum 0 1")
    lines.append(".ends batrel_pd_cells")
    used = sorted({cell for cell, _ in states})
    return "\n".join(lines) + "\n\n" + "\n\n".join(kit[cell][1] for cell in used) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: pd_cells_spice.py NETLIST.v KIT.spice STATE.vcd OUT.spice", file=sys.stderr)
        return 2
    netlist, kit_file, dump, out = (Path(arg) for arg in argv[1:])
    _, _, instances = cells_spice.read_netlist(netlist.read_text())
    kit = cells_spice.read_kit(kit_file.read_text())
    states = pin_states(instances, kit, read_vcd(dump.read_text()))
    out.write_text(write_spice(states, kit, f"{netlist.name} and {dump.name}"))
    print(f"pd_cells_spice: {sum(states.values())} cells in {len(states)} states written to {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"pd_cells_spice: {error}", file=sys.stderr)
        sys.exit(1)
