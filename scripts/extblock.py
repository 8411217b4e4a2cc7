#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd in a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def mark(layout):
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    marked = 0

    # Each cell's own shapes: Magic puts every resistor in a generator cell of its own.
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(body)
        block = (body + heads).merged().sized(grow)
        cell.shapes(extblock).insert(block)
        marked += 1
    return marked


def main(arguments):
    if len(arguments) != 1:
        print("usage: extblock.py FILE.gds", file=sys.stderr)
        return 2
    path = arguments[0]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"extblock: cannot read {path}: {error}", file=sys.stderr)
        return 1
    marked = mark(layout)
    layout.write(path)
    print(f"extblock: {marked} resistor cells marked in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
