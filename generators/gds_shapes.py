#!/usr/bin/env python3
# Add recorded shapes to a generated GDS

import argparse
import sys

import klayout.db as db


def read_shapes(path):
    shapes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split()
            try:
                layer, datatype, x0, y0, x1, y1 = (int(word) for word in words)
            except ValueError:
                raise SystemExit(f"{path}:{number}: expected 'layer datatype x0 y0 x1 y1' in nm, got '{line.strip()}'")
            if x1 <= x0 or y1 <= y0:
                raise SystemExit(f"{path}:{number}: empty rectangle")
            shapes.append((layer, datatype, db.Box(x0, y0, x1, y1)))
    if not shapes:
        raise SystemExit(f"{path}: no shapes")
    return shapes


def main():
    parser = argparse.ArgumentParser(description="Add rectangles (nm) from a shapes file to the top cell of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("shapes")
    args = parser.parse_args()

    shapes = read_shapes(args.shapes)
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        raise SystemExit(f"{args.gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{args.gds}: expected one top cell, found {len(tops)}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise SystemExit(f"{args.gds}: database unit {layout.dbu} um, expected 0.001")

    # Write to the same file name so that the GDS on disk is the finished one
    for layer, datatype, box in shapes:
        tops[0].shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(args.gds)
    print(f"gds_shapes: added {len(shapes)} shape(s) to {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
