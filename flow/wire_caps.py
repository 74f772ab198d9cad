#!/usr/bin/env python3
"""Add the routed wire capacitance of the flow's SPEF to the kit-cell netlist of the controller, one capacitor a net to vss."""

import argparse
import math
import re
import sys
from pathlib import Path

SUBCIRCUIT = "kotsar_ctrl_cells"
INSTANCE = "ctrl"
SUPPLIES = ("vdd", "vss")
GATE_CELL = "sg13g2_lgcp_1"
CLOCK_CELLS = re.compile(r"^sg13g2_(buf|inv)_\d+$")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
C_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
D_NET = re.compile(rf"^\*D_NET (\S+) ({NUMBER})$")
NAME_ENTRY = re.compile(r"^(\*\d+) (\S+)$")
PORT_ENTRY = re.compile(r"^(\S+) ([IOB])(?: .*)?$")
CONNECTION = re.compile(r"^\*I (\S+):(\w+) ([IOB])(?: .*)? \*D (\S+)$")
SPICE_ESCAPES = "$\\[]()<>="


class BadInput(Exception):
    pass


def unescape(name):
    """A SPEF name as the netlist spells it: gen_bit\\[0\\]\\.bit_clk is gen_bit[0].bit_clk."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance (F) and instance pins of every net, and the ports, from a SPEF file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(f"cannot read {path}: {error}") from None

    names = {}
    ports = set()
    totals = {}
    pins = {}
    unit = None
    block = None
    net = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"line {number} of {path}"
        if not line or line.startswith("//"):
            continue

        # header and sections
        if line.startswith("*C_UNIT"):
            words = line.split()
            if len(words) != 3 or words[2].upper() not in C_UNITS or not re.fullmatch(NUMBER, words[1]):
                raise BadInput(f"{where} has no readable capacitance unit: {line}")
            unit = float(words[1]) * C_UNITS[words[2].upper()]
            continue
        if line in ("*NAME_MAP", "*PORTS"):
            if net is not None:
                raise BadInput(f"{where} starts {line} inside a net")
            block = line
            continue
        if line.startswith("*D_NET"):
            found = D_NET.match(line)
            if not found:
                raise BadInput(f"{where} is not a readable *D_NET line: {line}")
            if net is not None:
                raise BadInput(f"{where} starts a net before the last one ended")
            if unit is None:
                raise BadInput(f"{path} gives no *C_UNIT before its first net")
            key, total = found.groups()
            net = names.get(key) if key.startswith("*") else unescape(key)
            if net is None:
                raise BadInput(f"{where} names {key}, which *NAME_MAP does not hold")
            if net in totals:
                raise BadInput(f"{path} holds net {net} twice")
            total = float(total) * unit
            if not math.isfinite(total) or total < 0:
                raise BadInput(f"{where} gives net {net} a capacitance of {total}")
            totals[net] = total
            pins[net] = []
            block = "*D_NET"
            continue
        if line == "*END":
            if net is None:
                raise BadInput(f"{where} ends a net that never started")
            net = None
            block = None
            continue

        # section contents
        if block == "*NAME_MAP":
            found = NAME_ENTRY.match(line)
            if not found:
                raise BadInput(f"{where} is not a *NAME_MAP entry: {line}")
            names[found.group(1)] = unescape(found.group(2))
        elif block == "*PORTS":
            found = PORT_ENTRY.match(line)
            if not found:
                raise BadInput(f"{where} is not a *PORTS entry: {line}")
            key = found.group(1)
            ports.add(names.get(key, key) if key.startswith("*") else unescape(key))
        elif block == "*D_NET" and line.startswith("*I "):
            found = CONNECTION.match(line)
            if not found:
                raise BadInput(f"{where} is not a readable instance pin: {line}")
            instance, pin, direction, cell = found.groups()
            pins[net].append((instance, pin, direction, cell))

    if net is not None:
        raise BadInput(f"the last net of {path} has no *END")
    if not totals:
        raise BadInput(f"{path} holds no *D_NET")
    return totals, pins, ports


def clock_tree(pins, root):
    """Nets of the clock tree from root through kit buffers and clock gates, free-running and gated apart."""
    inputs = {}
    outputs = {}
    for net, connections in pins.items():
        for instance, pin, direction, cell in connections:
            if direction == "O":
                outputs[instance] = (net, cell)
            elif pin == "A" and CLOCK_CELLS.match(cell) or pin == "CLK" and cell == GATE_CELL:
                inputs.setdefault(net, []).append(instance)

    free = set()
    gated = set()
    pending = [(root, False)] if root in pins else []
    while pending:
        net, behind_gate = pending.pop()
        (gated if behind_gate else free).add(net)
        for instance in inputs.get(net, []):
            load, cell = outputs.get(instance, (None, None))
            if load is not None and load not in free | gated:
                pending.append((load, behind_gate or cell == GATE_CELL))
    return free, gated


def spice_node(net, ports):
    """The node that Yosys write_spice gives a net of the routed netlist inside kotsar_ctrl_cells."""
    if net in ports:
        return net.replace("[", "").replace("]", "")
    return INSTANCE + "." + "".join("_" if char in SPICE_ESCAPES else char for char in net)


def read_nodes(lines, path):
    """Nodes of the subcircuit, and the index of its .ENDS line."""
    start = end = None
    nodes = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or end is not None:
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == SUBCIRCUIT:
            start = index
            nodes.update(words[2:])
        elif start is None:
            continue
        elif words[0].upper() == ".ENDS":
            end = index
        elif words[0][0] in "Xx":
            nodes.update(words[1:-1])
        elif words[0].lower().startswith("cwire"):
            raise BadInput(f"{path} already holds wire capacitors")
    if start is None or end is None:
        raise BadInput(f"{path} holds no complete subcircuit {SUBCIRCUIT}")
    return nodes, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spef", type=Path, help="the flow's 6_final.spef")
    parser.add_argument("netlist", type=Path, help="the routed netlist as kit cells, from flow/routed_spice.tcl")
    parser.add_argument("output", type=Path, help="the netlist with the wire capacitors")
    args = parser.parse_args(argv)

    try:
        totals, pins, ports = read_spef(args.spef)
        free, gated = clock_tree(pins, "clk")
        if not free:
            raise BadInput(f"{args.spef} holds no clk net")
        try:
            lines = args.netlist.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise BadInput(f"cannot read {args.netlist}: {error}") from None
        nodes, end = read_nodes(lines, args.netlist)

        # one capacitor a net
        capacitors = []
        matched = {}
        for index, (net, total) in enumerate(totals.items()):
            node = spice_node(net, ports)
            if node not in nodes or node in SUPPLIES:
                raise BadInput(f"net {net} of {args.spef} has no node {node} in {args.netlist}")
            if node in matched:
                raise BadInput(f"nets {matched[node]} and {net} of {args.spef} both fall on node {node}")
            matched[node] = net
            capacitors.append(f"Cwire{index} {node} vss {total:.6g}")

        # Ports without wiring (comp_n) have no net in the SPEF, internal nodes must.
        bare = sorted(node for node in nodes - set(matched) if node.startswith(INSTANCE + "."))
        if bare:
            raise BadInput(f"{args.spef} holds no net for node {', '.join(bare[:5])} of {args.netlist}")
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = (f"* generated by flow/wire_caps.py from {args.netlist.name} and {args.spef.name}, "
              f"one capacitor a net, do not edit")
    body = lines[:end] + ["", "* routed wire, total capacitance of each net to vss"] + capacitors + lines[end:]
    args.output.write_text("\n".join([header] + body) + "\n")

    total = sum(totals.values())
    clock = sum(totals[net] for net in free | gated)
    behind = sum(totals[net] for net in gated)
    print(f"wire capacitance {total * 1e15:.2f} fF on {len(totals)} nets, "
          f"clock nets {clock * 1e15:.2f} fF ({100 * clock / total:.1f}%) on {len(free | gated)}, "
          f"of which {behind * 1e15:.2f} fF on the {len(gated)} behind the clock gates")
    return 0


if __name__ == "__main__":
    sys.exit(main())
