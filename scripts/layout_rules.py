#!/usr/bin/env python3
"""Latch-up reach (LU.b) and wide-metal spacing of an SG13G2 GDS, printed as name = number.

With --netlist, every port of the top cell's subcircuit must also be a label on metal in the top cell."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0

# layer, figure, line width, parallel run, space (all in um)
WIDE_SPACING = [
    ((8, 0), "m1_e", 0.3, 1.0, 0.22),
    ((8, 0), "m1_f", 10.0, 10.0, 0.6),
    ((10, 0), "m2_e", 0.39, 1.0, 0.24),
    ((10, 0), "m2_f", 10.0, 10.0, 0.6),
    ((30, 0), "m3_e", 0.39, 1.0, 0.24),
    ((30, 0), "m3_f", 10.0, 10.0, 0.6),
    ((50, 0), "m4_e", 0.39, 1.0, 0.24),
    ((50, 0), "m4_f", 10.0, 10.0, 0.6),
    ((67, 0), "m5_e", 0.39, 1.0, 0.24),
    ((67, 0), "m5_f", 10.0, 10.0, 0.6),
    ((134, 0), "tm2_br", 5.0, 50.0, 5.0),
]

# metal layers and their drawing, pin and text purposes
METALS = (8, 10, 30, 50, 67, 126, 134)
LABEL_PURPOSES = (0, 2, 25)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"layout_rules: cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            sys.exit(f"layout_rules: no cell {top_name} in {path}")
        return layout, layout.cell(top_name)

    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_rules: {path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top):
    to_dbu = 1.0 / layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    frame = db.Region(top.bbox().enlarged(1, 1))
    pwell = frame - nwell - region(layout, top, PWELL_BLOCK)

    n_plus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & region(layout, top, PSD) & pwell).interacting(region(layout, top, CONT))

    # the inscribed 64-gon keeps the reach a little under 20 um, never over
    radius = LATCHUP_REACH * to_dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                       round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    reach = ties.minkowski_sum(db.Polygon(points)).merged() if not ties.is_empty() else db.Region()

    beyond = n_plus - reach
    return n_plus.interacting(beyond).count()


def wide_spacing(layout, top, layer, width, run, space):
    to_dbu = 1.0 / layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return 0

    # opening by half the width keeps only the parts wider than the width
    half = round(width * to_dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    pairs = metal.separation_check(wide, round(space * to_dbu), False, db.Metrics.Projection,
                                   None, round(run * to_dbu) + 1, None)
    return pairs.polygons().merged().count()


def subcircuit_ports(path, name):
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        sys.exit(f"layout_rules: cannot read {path}: {error}")

    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
            continue
        ports = words[2:]
        for following in lines[number + 1:]:
            if not following.startswith("+"):
                break
            ports += following[1:].split()
        return [port for port in ports if "=" not in port]
    sys.exit(f"layout_rules: no subcircuit {name} in {path}")


def unlabelled_ports(layout, top, ports):
    labels = set()
    for layer in METALS:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(layer, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text_string)
    return len(set(ports) - labels)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed where the file has more than one")
    parser.add_argument("--netlist", help="extracted netlist with a subcircuit of the top cell's name")
    args = parser.parse_args()

    layout, top = load(args.gds, args.top)

    figures = {"lu_b": latchup(layout, top)}
    for layer, name, width, run, space in WIDE_SPACING:
        figures[name] = wide_spacing(layout, top, layer, width, run, space)
    if args.netlist:
        ports = subcircuit_ports(args.netlist, top.name)
        figures["unlabelled_ports"] = unlabelled_ports(layout, top, ports)
    figures["violations"] = sum(figures.values())

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
