#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Magic leaves these layers out of its poly resistors, so LVS would see a
# plain poly wire. Cells are told apart by the kind in their names.
MARKS = {"rhigh": [NSD, EXTBLOCK], "rppd": [EXTBLOCK]}


def mark(layout):
    salblock = layout.find_layer(*SALBLOCK)
    if salblock is None:
        return {}
    counts = {}
    for cell in layout.each_cell():
        kinds = [kind for kind in MARKS if kind in cell.name]
        if len(kinds) != 1:
            continue
        shapes = list(cell.shapes(salblock).each())
        for layer in MARKS[kinds[0]]:
            target = cell.shapes(layout.layer(*layer))
            for shape in shapes:
                target.insert(shape)
        counts[cell.name] = len(shapes)
    return counts


def main():
    parser = argparse.ArgumentParser(description="Add the resistor layers that Magic leaves out of a GDS.")
    parser.add_argument("gds")
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"no layout at {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    counts = mark(layout)
    empty = [name for name, count in counts.items() if count == 0]
    if not counts or empty:
        sys.exit(f"no SalBlock found in the resistor cells of {args.gds}: {sorted(counts) or 'none'}")
    layout.write(args.gds)
    for name, count in sorted(counts.items()):
        print(f"{name}: {count} SalBlock shapes marked")


if __name__ == "__main__":
    main()
