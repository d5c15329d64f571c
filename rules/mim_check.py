#!/usr/bin/env python3
# MIM array check

import argparse
import re
import sys
from collections import Counter
from fractions import Fraction
from statistics import median

import klayout.db as db

from gds_input import CannotCheck, connect_labels, connect_stack, drawn_layers, label_layers, load_layers, nanometres, read_top

DRAWN = drawn_layers("metal4", "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2", "mim", "vmim")
LABELS = label_layers("metal4", "metal5", "topmetal1", "topmetal2")
STACK = ["metal4", "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"]


class Unit:
    def __init__(self, box):
        self.box = box
        self.x2 = box.left + box.right
        self.y2 = box.bottom + box.top
        self.top = set()
        self.bottom = set()
        self.has_bottom = False
        self.column = self.row = self.group = None

    def centre(self):
        return Fraction(self.x2, 2), Fraction(self.y2, 2)


# Find the units and the labels on the nets of their top (MIM) and bottom (Metal5) plates
def extract_units(layout, top):
    # Load layers
    extractor, drawn, labels = load_layers(layout, top, DRAWN, LABELS)

    # Connect layers, the MIM to TopMetal1 through Vmim and never to Metal5
    connect_stack(extractor, drawn, STACK)
    extractor.connect(drawn["mim"])
    extractor.connect(drawn["mim"], drawn["vmim"])
    extractor.connect(drawn["vmim"], drawn["topmetal1"])
    connect_labels(extractor, drawn, labels)
    extractor.extract_netlist()

    def names_of(net):
        if net is None:
            return set()
        return {text.string for label in labels.values()
                for text in extractor.shapes_of_net(net, label, True).each()}

    units = []
    for polygon in drawn["mim"].merged().each():
        unit = Unit(polygon.bbox())
        inside = db.Point(unit.x2 // 2, unit.y2 // 2)
        if not polygon.inside(inside):
            raise CannotCheck(f"MIM shape at {polygon.bbox()} is not a rectangle around its centre")
        bottom = extractor.probe_net(drawn["metal5"], inside)
        unit.top = names_of(extractor.probe_net(drawn["mim"], inside))
        unit.bottom = names_of(bottom)
        unit.has_bottom = bottom is not None
        units.append(unit)
    return units


# Sort doubled centre coordinates into lines, starting a new line at a gap over half a unit
def lines_of(values, gap):
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][-1] <= gap:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [Fraction(median(line)) for line in lines]


# Fit origin + index * pitch to the lines with medians, so that one stray unit cannot move it
def fit_grid(lines, axis):
    if len(lines) < 3:
        raise CannotCheck(f"the units form {len(lines)} {axis}, too few for a ring around active units")
    pitch = Fraction(median(b - a for a, b in zip(lines, lines[1:])))
    indices = [round((line - lines[0]) / pitch) for line in lines]
    origin = Fraction(median(line - index * pitch for line, index in zip(lines, indices)))
    return origin, pitch, max(indices) + 1


def check(path, groups, tolerance_nm):
    layout, top = read_top(path)
    dbu_nm = Fraction(layout.dbu).limit_denominator(10**9) * 1000
    tolerance2 = 2 * tolerance_nm / dbu_nm

    def um(doubled):
        return f"{float(doubled * dbu_nm / 2000):.3f}"

    def nm(doubled):
        return f"{float(doubled * dbu_nm / 2):g}"

    units = extract_units(layout, top)
    if not units:
        raise CannotCheck("no MIM shape (36/0) in the top cell")
    findings = []

    # Compare unit sizes with the most common one
    sizes = Counter((unit.box.width(), unit.box.height()) for unit in units)
    (width, height), _ = sizes.most_common(1)[0]
    for unit in units:
        dw, dh = unit.box.width() - width, unit.box.height() - height
        if max(abs(dw), abs(dh)) * 2 > tolerance2:
            findings.append(f"unit at ({um(unit.x2)}, {um(unit.y2)}) um is {um(2 * unit.box.width())} x "
                            f"{um(2 * unit.box.height())} um, the others {um(2 * width)} x {um(2 * height)} um")

    # Place every unit on the grid
    x0, pitch_x, columns = fit_grid(lines_of([unit.x2 for unit in units], width), "columns")
    y0, pitch_y, rows = fit_grid(lines_of([unit.y2 for unit in units], height), "rows")
    taken = {}
    for unit in units:
        unit.column = round((unit.x2 - x0) / pitch_x)
        unit.row = round((unit.y2 - y0) / pitch_y)
        dx = unit.x2 - (x0 + unit.column * pitch_x)
        dy = unit.y2 - (y0 + unit.row * pitch_y)
        for axis, offset in (("x", dx), ("y", dy)):
            if abs(offset) > tolerance2:
                findings.append(f"unit at row {unit.row}, column {unit.column} is {nm(offset)} nm off the grid "
                                f"in {axis}, past the {nm(tolerance2)} nm tolerance")
        place = (unit.row, unit.column)
        if place in taken:
            findings.append(f"row {unit.row}, column {unit.column} holds two units")
        taken[place] = unit

    # Find each unit's group from its plates' labels
    pins = {f"{side}{index}": index for index in range(len(groups)) for side in "TB"}
    labelled = set()
    for unit in units:
        labelled |= unit.top | unit.bottom
    for name in pins:
        if name not in labelled:
            findings.append(f"no unit's plate is on a net labelled {name}")
    for name in sorted(labelled - pins.keys()):
        if re.fullmatch(r"[TB][0-9]+", name):
            findings.append(f"a unit's plate is on {name}, which is no group of the {len(groups)} given")
    counts = Counter()
    for unit in units:
        where = f"unit at row {unit.row}, column {unit.column}"
        top_groups = sorted(pins[name] for name in unit.top if name in pins and name[0] == "T")
        bottom_groups = sorted(pins[name] for name in unit.bottom if name in pins and name[0] == "B")
        stray = sorted(name for name in (unit.top | unit.bottom) & pins.keys()
                       if name not in {f"T{g}" for g in top_groups} | {f"B{g}" for g in bottom_groups})
        if not unit.has_bottom:
            findings.append(f"{where} has no Metal5 bottom plate")
        if stray:
            findings.append(f"{where} has {', '.join(stray)} on the wrong plate")
        elif len(top_groups) > 1 or len(bottom_groups) > 1:
            findings.append(f"{where} has plates on more than one group's net: "
                            f"{', '.join(sorted((unit.top | unit.bottom) & pins.keys()))}")
        elif top_groups != bottom_groups:
            top_name = f"T{top_groups[0]}" if top_groups else "no group's net"
            bottom_name = f"B{bottom_groups[0]}" if bottom_groups else "no group's net"
            findings.append(f"{where} has its top plate on {top_name} and its bottom plate on {bottom_name}")
        elif top_groups:
            unit.group = top_groups[0]
            counts[unit.group] += 1

    # Check the ring of dummies
    ring = [(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]
    for row, column in ring:
        unit = taken.get((row, column))
        if unit is None:
            x = x0 + column * pitch_x
            y = y0 + row * pitch_y
            findings.append(f"ring position row {row}, column {column} at ({um(x)}, {um(y)}) um holds no unit")
        elif (unit.top | unit.bottom) & pins.keys():
            names = ", ".join(sorted((unit.top | unit.bottom) & pins.keys()))
            findings.append(f"ring unit at row {row}, column {column} is connected to {names}, not a dummy")

    # Count the groups
    for index, expected in enumerate(groups):
        if counts[index] != expected:
            findings.append(f"group {index} (T{index}/B{index}) holds {counts[index]} units, expected {expected}")

    # Report
    dummies = len(units) - sum(counts.values())
    summary = (f"{rows} x {columns} positions at {um(pitch_x)} x {um(pitch_y)} um pitch, {len(units)} units, "
               f"groups {','.join(str(counts[index]) for index in range(len(groups)))}, {dummies} dummies")
    verdict = "FAIL" if findings else "pass"
    print(f"{path}: {verdict}: {summary}")
    for finding in findings:
        print(f"{path}:   {finding}")
    return not findings


def unit_counts(text):
    if not re.fullmatch(r"[1-9][0-9]*(,[1-9][0-9]*)*", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of unit counts such as 1,2,4,8")
    return [int(count) for count in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description="Check the grid, the dummy ring and the group sizes of a MIM array.")
    parser.add_argument("gds", help="GDS file of the array")
    parser.add_argument("--groups", type=unit_counts, required=True,
                        help="unit count of each group in order, such as 1,2,4,8; group k's plates are T<k> and B<k>")
    parser.add_argument("--tolerance", type=nanometres, default=Fraction(5),
                        help="largest offset of a unit centre from the grid, and of a unit size from the others, in nm (default 5)")
    arguments = parser.parse_args()

    try:
        passed = check(arguments.gds, arguments.groups, arguments.tolerance)
    except CannotCheck as problem:
        print(f"{arguments.gds}: FAIL: cannot check: {problem}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"{arguments.gds}: FAIL: cannot check: KLayout stopped ({error})", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
