#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing measured on a GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_LIMIT_UM = 20.0

# (layers, width above, parallel run above, least space), all in um
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def layer_numbers(path):
    """Layer and datatype of every named layer in a KLayout layer-properties file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer table {path}: {error}")
    numbers = {}
    for item in root.iter("properties"):
        name, source = item.findtext("name"), item.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        numbers[name.strip()] = (int(layer), int(datatype))
    return numbers


def read_layout(path):
    if not Path(path).is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, numbers, name):
    if name not in numbers:
        raise RuleError(f"the layer table has no {name}")
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius_dbu):
    # Inscribed polygon, so the reach found is never short of the true one.
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, top, numbers):
    """Largest distance in um from any point of N+ Activ outside NWell to a substrate tie."""
    activ = region(layout, top, numbers, "Activ.drawing")
    psd = region(layout, top, numbers, "pSD.drawing")
    nwell = region(layout, top, numbers, "NWell.drawing")
    block = region(layout, top, numbers, "nSD.block")
    n_plus = (activ - psd - block) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        raise RuleError("the layout has no N+ Activ outside NWell")
    if ties.is_empty():
        raise RuleError("the layout has no substrate tie")

    def covered(radius_dbu):
        return (n_plus - ties.minkowski_sum(circle(radius_dbu))).is_empty()

    low, high = 0, 1000
    while not covered(high):
        low, high = high, high * 2
        if high > 10 ** 9:
            raise RuleError("no N+ area is within reach of a tie")
    if covered(low):
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space_violations(layout, top, numbers):
    """Spacing violations beside wide lines, as {rule text: count}."""
    dbu = layout.dbu
    counts = {}
    for layers, width, run, space in WIDE_RULES:
        for name in layers:
            metal = region(layout, top, numbers, f"{name}.drawing")
            half = round(width / 2 / dbu)
            # Opening by half the width keeps the parts wider than it.
            wide = metal.sized(-half).sized(half) & metal
            found = 0
            if not wide.is_empty():
                pairs = metal.space_check(round(space / dbu), False, db.Region.Projection,
                                          None, round(run / dbu) + 1, None)
                for pair in pairs.each():
                    sides = db.Edges([pair.first, pair.second])
                    if not sides.interacting(wide).is_empty():
                        found += 1
            counts[f"{name} wider than {width} um, run over {run} um, space {space} um"] = found
    return counts


def netlist_cells(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}")
    return {line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="netlist whose subcircuit the GDS top cell must be")
    parser.add_argument("--layers", default=os.path.expandvars(LAYER_PROPERTIES))
    arguments = parser.parse_args()
    try:
        numbers = layer_numbers(arguments.layers)
        layout, top = read_layout(arguments.gds)
        if arguments.netlist and top.name not in netlist_cells(arguments.netlist):
            raise RuleError(f"{arguments.gds} holds {top.name}, which {arguments.netlist} does not define")
        distance = tie_distance(layout, top, numbers)
        counts = wide_space_violations(layout, top, numbers)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for rule, count in counts.items():
        print(f"* {rule}: {count}")
    print(f"tie_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
