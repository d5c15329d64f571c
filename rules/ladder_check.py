#!/usr/bin/env python3
# Folded ladder segment check

import argparse
import re
import sys
from fractions import Fraction

import klayout.db as db

from gds_input import CannotCheck, connect_labels, connect_stack, drawn_layers, label_layers, load_layers, nanometres, read_top

DRAWN = drawn_layers("gatpoly", "polyres", "extblock", "cont", "metal1", "via1", "metal2", "via2", "metal3")
LABELS = label_layers("metal1", "metal2", "metal3")
STACK = ["heads", "cont", "metal1", "via1", "metal2", "via2", "metal3"]
TAP = re.compile(r"^T(\d+)$")


class Unit:
    def __init__(self, body, heads):
        self.box = body.bbox()
        self.heads = heads

    def centre(self):
        return self.box.center()


def extract(layout, top):
    # Load layers. The rppd body is no conductor here, so each head is its own node.
    extractor, drawn, labels = load_layers(layout, top, DRAWN, LABELS)
    bodies = (drawn["polyres"] & drawn["extblock"]).merged()
    heads = drawn["gatpoly"] - drawn["polyres"]
    extractor.register(heads, "heads")
    layers = dict(drawn, heads=heads)

    # Connect the stack from the heads to metal3
    connect_stack(extractor, layers, STACK)
    connect_labels(extractor, drawn, labels)
    extractor.extract_netlist()

    # Name the node of every head that touches a body
    units = []
    for body in bodies.each():
        touching = heads.interacting(db.Region(body.sized(1)))
        found = []
        for head in touching.merged().each():
            point = head.bbox().center()
            net = extractor.probe_net(heads, db.Point(point.x, point.y))
            names = set()
            if net is not None:
                names = {text.string for label in labels.values()
                         for text in extractor.shapes_of_net(net, label, True).each()}
            found.append((head.bbox().center(), sorted(names)))
        units.append(Unit(body, found))

    # Collect the tap labels where they are drawn
    taps = {}
    for number in LABELS.values():
        for shape in top.shapes(layout.layer(*number)).each():
            if shape.is_text() and TAP.match(shape.text.string):
                taps.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return units, taps


def check(path, tolerance_nm):
    layout, top = read_top(path)
    dbu_nm = Fraction(layout.dbu).limit_denominator(10**9) * 1000
    tolerance = tolerance_nm / dbu_nm

    def um(value):
        return f"{float(value * dbu_nm / 1000):.3f}"

    def at(point):
        return f"({um(point.x)}, {um(point.y)}) um"

    def nm(value):
        return f"{float(value * dbu_nm):g}"

    units, taps = extract(layout, top)
    if not units:
        raise CannotCheck("no rppd unit (PolyRes under EXTBlock) in the top cell")
    if not taps:
        raise CannotCheck("no tap label T0, T1, ... in the top cell")
    findings = []

    # Require every tap once
    n = max(int(TAP.match(name).group(1)) for name in taps)
    if n % 2 or n < 2:
        raise CannotCheck(f"the highest tap is T{n}, so the string has no centre tap to fold at")
    for k in range(n + 1):
        count = len(taps.get(f"T{k}", []))
        if count == 0:
            findings.append(f"tap T{k} is missing")
        elif count > 1:
            findings.append(f"tap T{k} is labelled {count} times, expected once")

    # Sort units into the string and dummies
    string = {}
    dummies = []
    for unit in units:
        if len(unit.heads) != 2:
            findings.append(f"unit at {at(unit.centre())} has {len(unit.heads)} terminal(s), expected 2")
            continue
        named = [[tap for tap in names if TAP.match(tap)] for _, names in unit.heads]
        if any(len(tap) > 1 for tap in named):
            shorted = ", ".join(" and ".join(tap) for tap in named if len(tap) > 1)
            findings.append(f"unit at {at(unit.centre())} has taps {shorted} shorted at one end")
            continue
        ends = [tap[0] if tap else None for tap in named]
        if ends == [None, None]:
            dummies.append(unit)
            continue
        if None in ends:
            tap = ends[0] or ends[1]
            findings.append(f"unit at {at(unit.centre())} hangs on {tap} and is neither in the string nor a dummy")
            continue
        low, high = sorted(int(tap[1:]) for tap in ends)
        if high != low + 1:
            findings.append(f"unit at {at(unit.centre())} joins T{low} and T{high}, "
                            "which are not neighbouring taps")
            continue
        if high in string:
            findings.append(f"units at {at(string[high].centre())} and {at(unit.centre())} "
                            f"both join T{low} and T{high}")
            continue
        string[high] = unit
    for k in range(1, n + 1):
        if k not in string:
            findings.append(f"no unit joins T{k - 1} and T{k}")

    # Find a dummy beyond each end of the string, in the end unit's row
    for end, k in ((0, 1), (n, n)):
        unit = string.get(k)
        if unit is None:
            continue
        head = next((point for point, names in unit.heads if f"T{end}" in names), None)
        centre = unit.centre()
        along_x = abs(head.x - centre.x) >= abs(head.y - centre.y)
        sign = 1 if (head.x - centre.x if along_x else head.y - centre.y) > 0 else -1
        beyond = []
        for other in units:
            if other is unit:
                continue
            if along_x:
                in_row = other.box.bottom < unit.box.top and other.box.top > unit.box.bottom
                distance = sign * (other.centre().x - centre.x)
            else:
                in_row = other.box.left < unit.box.right and other.box.right > unit.box.left
                distance = sign * (other.centre().y - centre.y)
            if in_row and distance > 0:
                beyond.append((distance, other))
        if not beyond:
            findings.append(f"no dummy unit beyond the T{end} end of the string "
                            f"(unit at {at(centre)})")
        elif min(beyond, key=lambda item: item[0])[1] not in dummies:
            findings.append(f"the unit beyond the T{end} end of the string is not a dummy")

    # Compare taps c + m and c - m across the fold at the centre tap
    centre_tap = n // 2
    pairs = 0
    axis = taps.get(f"T{centre_tap}", [None])[0]
    single = {name: points[0] for name, points in taps.items() if len(points) == 1}
    for m in range(1, centre_tap + 1):
        high, low = f"T{centre_tap + m}", f"T{centre_tap - m}"
        if high not in single or low not in single or axis is None:
            continue
        a, b = single[high], single[low]
        offset = abs(a.x - b.x)
        mirror = abs((a.y - axis.y) + (b.y - axis.y))
        problems = []
        if offset > tolerance:
            problems.append(f"{nm(offset)} nm apart along the fold")
        if (a.y - axis.y) * (b.y - axis.y) >= 0:
            problems.append(f"on the same side of the fold at T{centre_tap}")
        elif mirror > tolerance:
            problems.append(f"{nm(mirror)} nm off mirror image across the fold")
        left, right = min(a.x, b.x) - tolerance, max(a.x, b.x) + tolerance
        bottom, top_edge = min(a.y, b.y), max(a.y, b.y)
        between = sorted(name for name, point in single.items()
                         if name not in (high, low)
                         and left <= point.x <= right and bottom < point.y < top_edge)
        if between:
            problems.append(f"{', '.join(between)} between them")
        if problems:
            findings.append(f"{high} at {at(a)} and {low} at {at(b)}: "
                            f"{'; '.join(problems)} (tolerance {nm(tolerance)} nm)")
        else:
            pairs += 1

    # Report
    verdict = "FAIL" if findings else "pass"
    print(f"{path}: {verdict}: T0 to T{n}, {len(string)} of {n} string units, "
          f"{len(dummies)} dummies, {pairs} of {centre_tap} tap pairs side by side "
          f"within {nm(tolerance)} nm")
    for finding in findings:
        print(f"{path}:   {finding}")
    return not findings


def main():
    parser = argparse.ArgumentParser(description="Check the taps, string and dummies of a folded rppd ladder segment.")
    parser.add_argument("gds", nargs="+", help="GDS file of the folded segment")
    parser.add_argument("--tolerance", type=nanometres, default=Fraction(5),
                        help="largest offset of a tap pair along the fold and from mirror image, nm (default 5)")
    arguments = parser.parse_args()

    passed = 0
    unreadable = 0
    for path in arguments.gds:
        try:
            passed += check(path, arguments.tolerance)
        except CannotCheck as problem:
            print(f"{path}: FAIL: cannot check: {problem}", file=sys.stderr)
            unreadable += 1
        except RuntimeError as error:
            print(f"{path}: FAIL: cannot check: KLayout stopped ({error})", file=sys.stderr)
            unreadable += 1
        sys.stdout.flush()
    total = len(arguments.gds)
    print(f"ladder_check: {passed} of {total} file{'s' if total != 1 else ''} pass")
    if unreadable:
        return 2
    return 0 if passed == total else 1


if __name__ == "__main__":
    sys.exit(main())
