#!/usr/bin/env python3
# Common-centroid pair check

import argparse
import sys
from fractions import Fraction

import klayout.db as db

from gds_input import CannotCheck, connect_labels, connect_stack, drawn_layers, gate_axis, label_layers, load_layers, nanometres, read_top

DRAWN = drawn_layers("activ", "poly", "cont", "metal1", "via1", "metal2", "via2", "metal3")
LABELS = label_layers("metal1", "metal3")
STACK = ["poly", "cont", "metal1", "via1", "metal2", "via2", "metal3"]
SIDES = {"x": ("left", "right"), "y": ("bottom", "top")}


class Gate:
    def __init__(self, polygon, kind, axis):
        self.kind = kind
        self.axis = axis
        self.box = polygon.bbox()
        self.area2, self.moment_x, self.moment_y = polygon_moments(polygon)

    # Twice the centre along the row
    def doubled_along(self):
        if self.axis == "x":
            return self.box.left + self.box.right
        return self.box.bottom + self.box.top

    # Extent across the row
    def across(self):
        if self.axis == "x":
            return self.box.bottom, self.box.top
        return self.box.left, self.box.right


# Shoelace sums: twice the area and six times the first moments
def contour_moments(points):
    area2 = moment_x = moment_y = 0
    for here, there in zip(points, points[1:] + points[:1]):
        cross = here.x * there.y - there.x * here.y
        area2 += cross
        moment_x += (here.x + there.x) * cross
        moment_y += (here.y + there.y) * cross
    return area2, moment_x, moment_y


# Hull counts positive and holes negative whatever their winding
def polygon_moments(polygon):
    contours = [(list(polygon.each_point_hull()), 1)]
    for hole in range(polygon.holes()):
        contours.append((list(polygon.each_point_hole(hole)), -1))
    totals = [0, 0, 0]
    for points, sign in contours:
        values = contour_moments(points)
        if values[0] * sign < 0:
            values = [-value for value in values]
        totals = [total + value for total, value in zip(totals, values)]
    return totals


# Exact centroid in database units
def centroid(gates):
    area2 = sum(gate.area2 for gate in gates)
    x = Fraction(sum(gate.moment_x for gate in gates), 3 * area2)
    y = Fraction(sum(gate.moment_y for gate in gates), 3 * area2)
    return x, y


def extract_gates(layout, top, nets, dummy_nets=None):
    # Load layers
    extractor, drawn, labels = load_layers(layout, top, DRAWN, LABELS)
    gate = drawn["activ"] & drawn["poly"]
    diffusion = drawn["activ"] - drawn["poly"]
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    # Connect layers; diffusion reaches metal1 only through contacts
    extractor.connect(gate)
    extractor.connect(diffusion)
    extractor.connect(gate, drawn["poly"])
    extractor.connect(diffusion, drawn["cont"])
    connect_stack(extractor, drawn, STACK)
    connect_labels(extractor, drawn, labels)
    extractor.extract_netlist()

    # Find each gate's row direction on the flattened diffusion, so that turned pairs keep their rows
    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*DRAWN[name])))

    flat_diffusion = flat("activ") - flat("poly")

    def make_gate(polygon, kind):
        axis = gate_axis(polygon, flat_diffusion)
        if axis is None:
            centre = polygon.bbox().center()
            raise CannotCheck(f"the gate at ({centre.x * layout.dbu:.4f}, {centre.y * layout.dbu:.4f}) um "
                              f"has no row direction: diffusion meets it along both axes or along neither")
        return Gate(polygon, kind, axis)

    # Sort gates by the labels of their net
    circuit = extractor.netlist().circuit_by_name(top.name)
    gates = []
    shorted = []
    for net in circuit.each_net() if circuit else []:
        shapes = extractor.shapes_of_net(net, gate, True).merged()
        if shapes.is_empty():
            continue
        names = {text.string for label in labels.values()
                 for text in extractor.shapes_of_net(net, label, True).each()}
        if dummy_nets is not None:
            kind = "dummy" if names & dummy_nets else "device"
            gates.extend(make_gate(polygon, kind) for polygon in shapes.each())
            continue
        if nets[0] in names and nets[1] in names:
            shorted.append(net)
            continue
        kind = "A" if nets[0] in names else "B" if nets[1] in names else "dummy"
        gates.extend(make_gate(polygon, kind) for polygon in shapes.each())
    return gates, shorted


# Gates of one row direction whose extents across it overlap, directly or through a chain, share
# a row; rows along x come first, bottom up, then rows along y from the left
def split_rows(gates):
    rows = []
    for axis in SIDES:
        ceiling = None
        start = len(rows)
        for gate in sorted((gate for gate in gates if gate.axis == axis), key=lambda gate: gate.across()[0]):
            low, high = gate.across()
            if len(rows) > start and low < ceiling:
                rows[-1].append(gate)
                ceiling = max(ceiling, high)
            else:
                rows.append([gate])
                ceiling = high
    return rows


def row_ends(rows, um):
    open_ends = []
    for number, row in enumerate(rows, 1):
        axis = row[0].axis
        across = "y" if axis == "x" else "x"
        low, high = SIDES[axis]
        ends = [(low, min(row, key=Gate.doubled_along)), (high, max(row, key=Gate.doubled_along))]
        for side, gate in ends:
            if gate.kind != "dummy":
                where = Fraction(gate.doubled_along(), 2)
                open_ends.append(f"row {number} ({across} {um(gate.across()[0])} um) {side} end is "
                                 f"the {gate.kind} gate at {axis} {um(where)} um, not a dummy")
    return open_ends


def row_note(rows, open_ends):
    count = "1 row" if len(rows) == 1 else f"{len(rows)} rows"
    return count if open_ends else f"{count} end{'s' if len(rows) == 1 else ''} in dummies"


# Row ends alone, for single devices, stacks, transmission gates and mirrors
def check_ends(path, dummy_nets):
    layout, top = read_top(path)
    dbu_um = layout.dbu

    def um(value):
        return f"{float(value) * dbu_um:.4f}"

    gates, _ = extract_gates(layout, top, None, dummy_nets)
    if not gates:
        raise CannotCheck("no gate (GatPoly over Activ) in the top cell")
    dummies = sum(gate.kind == "dummy" for gate in gates)
    if not dummies:
        raise CannotCheck(f"no gate on a net labelled {', '.join(sorted(dummy_nets))}")
    rows = split_rows(gates)
    open_ends = row_ends(rows, um)
    verdict = "FAIL" if open_ends else "pass"
    print(f"{path}: {verdict}: {len(gates) - dummies} device, {dummies} dummy gates, {row_note(rows, open_ends)}")
    for finding in open_ends:
        print(f"{path}:   {finding}")
    return not open_ends


def check(path, nets, tolerance_nm):
    layout, top = read_top(path)
    dbu_nm = Fraction(layout.dbu).limit_denominator(10**9) * 1000
    tolerance = tolerance_nm / dbu_nm

    def um(value):
        return f"{float(value * dbu_nm / 1000):.4f}"

    def nm(value):
        return f"{float(value * dbu_nm):g}"

    gates, shorted = extract_gates(layout, top, nets)
    if shorted:
        raise CannotCheck(f"{len(shorted)} gate net(s) carry both {nets[0]} and {nets[1]} labels")
    if not gates:
        raise CannotCheck("no gate (GatPoly over Activ) in the top cell")
    sides = {kind: [gate for gate in gates if gate.kind == kind] for kind in ("A", "B", "dummy")}
    for kind, net in zip("AB", nets):
        if not sides[kind]:
            raise CannotCheck(f"no gate on a net labelled {net}")

    # Compare centroids
    findings = []
    centre_a = centroid(sides["A"])
    centre_b = centroid(sides["B"])
    for axis, a, b in zip("xy", centre_a, centre_b):
        if abs(a - b) > tolerance:
            findings.append(f"centroid d{axis} = {nm(a - b)} nm is past the "
                            f"{nm(tolerance)} nm tolerance")

    # Check row ends
    rows = split_rows(gates)
    open_ends = row_ends(rows, um)
    findings += open_ends

    # Report
    counts = f"{len(sides['A'])} A, {len(sides['B'])} B, {len(sides['dummy'])} dummy gates"
    centres = (f"A centroid ({um(centre_a[0])}, {um(centre_a[1])}) um, "
               f"B centroid ({um(centre_b[0])}, {um(centre_b[1])}) um")
    verdict = "FAIL" if findings else "pass"
    print(f"{path}: {verdict}: {counts}, {centres}, {row_note(rows, open_ends)}")
    for finding in findings:
        print(f"{path}:   {finding}")
    return not findings


def net_pair(text):
    names = text.split(",")
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"'{text}' is not two different net names GA,GB")
    return names


def net_list(text):
    names = text.split(",")
    if not all(names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of net names")
    return set(names)


def main():
    parser = argparse.ArgumentParser(description="Check the gate centroids and row ends of a common-centroid MOS pair.")
    parser.add_argument("gds", nargs="+", help="GDS file of the pair")
    parser.add_argument("--tolerance", type=nanometres, default=Fraction(5),
                        help="largest centroid offset per axis in nm (default 5)")
    parser.add_argument("--nets", type=net_pair, default=["GA", "GB"],
                        help="gate nets of devices A and B (default GA,GB)")
    parser.add_argument("--ends-only", type=net_list, metavar="NETS",
                        help="check only that every row ends in dummies, the gates on these "
                             "comma-separated nets (VSS,VDD, say); for cells that are not pairs")
    arguments = parser.parse_args()

    passed = 0
    for path in arguments.gds:
        try:
            if arguments.ends_only:
                passed += check_ends(path, arguments.ends_only)
            else:
                passed += check(path, arguments.nets, arguments.tolerance)
        except CannotCheck as problem:
            print(f"{path}: FAIL: cannot check: {problem}", file=sys.stderr)
        except RuntimeError as error:
            print(f"{path}: FAIL: cannot check: KLayout stopped ({error})", file=sys.stderr)
        sys.stdout.flush()
    total = len(arguments.gds)
    print(f"pair_check: {passed} of {total} file{'s' if total != 1 else ''} pass")
    return 0 if passed == total else 1


if __name__ == "__main__":
    sys.exit(main())
