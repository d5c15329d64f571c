#!/usr/bin/env python3
# Comparator ring check

import argparse
import fnmatch
import sys

import klayout.db as db

from gds_input import CannotCheck, connect_labels, connect_stack, drawn_layers, gate_axis, label_layers, load_layers, placements, read_top

DRAWN = drawn_layers("activ", "poly", "psd", "nwell", "cont", "metal1", "via1", "metal2", "via2", "metal3",
                     "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2")
LABELS = label_layers("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
STACK = ["poly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
         "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"]
SIDES = {"x": ("left", "right"), "y": ("bottom", "top")}


# Gates, taps and wells of one cell's hierarchy in top-cell coordinates
class Drawing:
    def __init__(self, layout, cell, trans, around=None):
        def layer(name):
            index = layout.layer(*DRAWN[name])
            return db.Region(cell.begin_shapes_rec(index)).transformed(trans).merged()

        activ, poly, psd = layer("activ"), layer("poly"), layer("psd")
        self.nwell = layer("nwell")
        self.cont = layer("cont")
        self.activ = activ
        self.gates = activ & poly
        self.diffusion = activ - poly

        # Cut taps by every poly and n-well shape of the top cell. A neighbour's shape breaks a ring as well.
        nwell = around["nwell"] if around else self.nwell
        poly = around["poly"] if around else poly
        self.ptaps = ((activ & psd) - nwell - poly).merged()
        self.ntaps = ((activ & nwell) - psd - poly).merged()


class Pair:
    def __init__(self, layout, cell, trans):
        self.name = cell.name
        self.drawing = Drawing(layout, cell, trans)


class Instance:
    def __init__(self, layout, cell, trans, number, pair_glob, around):
        self.number = number
        self.trans = trans
        self.drawing = Drawing(layout, cell, trans, around)
        wanted = lambda each: each.cell_index() != cell.cell_index() and fnmatch.fnmatchcase(each.name, pair_glob)
        self.pairs = [Pair(layout, *found) for found in placements(layout, cell, wanted, trans)]


def orientation(trans):
    text = f"R{trans.angle:g}"
    return text + " mirrored" if trans.is_mirror() else text


# Any point strictly inside a polygon, for probing its net
def inside_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def hole_region(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


class Nets:
    def __init__(self, layout, top):
        # Load layers
        extractor, drawn, labels = load_layers(layout, top, DRAWN, LABELS)
        activ, poly, psd, nwell = drawn["activ"], drawn["poly"], drawn["psd"], drawn["nwell"]
        self.gate = activ & poly
        self.ptap = (activ & psd) - nwell - poly
        self.ntap = (activ & nwell) - psd - poly
        diffusion = activ - poly - self.ptap - self.ntap
        substrate = db.Region(top.bbox().enlarged(1, 1)) - nwell
        for name, region in (("gate", self.gate), ("ptap", self.ptap), ("ntap", self.ntap),
                             ("diffusion", diffusion), ("substrate", substrate)):
            extractor.register(region, name)

        # Connect layers. Taps join their substrate or well, as in LVS.
        for region in (self.gate, self.ptap, self.ntap, diffusion, substrate, nwell):
            extractor.connect(region)
        extractor.connect(self.gate, poly)
        for region in (diffusion, self.ptap, self.ntap):
            extractor.connect(region, drawn["cont"])
        extractor.connect(self.ptap, substrate)
        extractor.connect(self.ntap, nwell)
        connect_stack(extractor, drawn, STACK)
        connect_labels(extractor, drawn, labels)
        extractor.extract_netlist()
        self.extractor = extractor
        self.labels = labels

    def probe(self, layer, polygon):
        net = self.extractor.probe_net(layer, inside_point(polygon))
        return None if net is None else net.cluster_id

    def names(self, layer, polygon):
        net = self.extractor.probe_net(layer, inside_point(polygon))
        if net is None:
            return []
        return sorted({text.string for label in self.labels.values()
                       for text in self.extractor.shapes_of_net(net, label, True).each()})


# Strips in line along the row axis, directly or through a chain, form one row
def split_rows(drawing, axis):
    strips = list(drawing.activ.interacting(drawing.gates).each())
    low, high = ("bottom", "top") if axis == "x" else ("left", "right")
    rows = []
    ceiling = None
    for strip in sorted(strips, key=lambda strip: getattr(strip.bbox(), low)):
        box = strip.bbox()
        if rows and getattr(box, low) < ceiling:
            rows[-1].append(strip)
            ceiling = max(ceiling, getattr(box, high))
        else:
            rows.append([strip])
            ceiling = getattr(box, high)
    ordered = []
    for row in rows:
        on_row = list(drawing.gates.interacting(db.Region(row)).each())
        on_row.sort(key=lambda gate: gate.bbox().center().x if axis == "x" else gate.bbox().center().y)
        ordered.append(on_row)
    return [row for row in ordered if row]


class Checker:
    def __init__(self, um):
        self.um = um

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def check_ring(self, drawing):
        findings = []
        inner = (drawing.gates + drawing.nwell).merged()
        if inner.is_empty():
            raise CannotCheck("it holds no gate (GatPoly over Activ)")
        taps = list(drawing.ptaps.each())
        if not taps:
            raise CannotCheck("it holds no p+ tap (Activ with pSD outside NWell), so no substrate ring")

        # Look for a tap whose holes hold every gate and the n-well. Straps inside the ring split
        # its inside into several holes, so the holes count together.
        for polygon in taps:
            if polygon.holes() and (inner - hole_region(polygon)).is_empty():
                return polygon, True, self.contact_findings(polygon, drawing)

        # Take the tap whose extent covers most of them as the ring, the innermost on a tie
        def cover(polygon):
            return (inner & db.Region(polygon.bbox())).area(), -polygon.bbox().area()

        ring = max(taps, key=cover)
        if cover(ring)[0] == 0:
            raise CannotCheck("no p+ tap lies around its gates, so no substrate ring")
        box = ring.bbox()
        where = f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"

        # Name the shapes left outside a closed ring
        if ring.holes():
            stray_gates = drawing.gates.not_inside(hole_region(ring))
            stray_wells = drawing.nwell.not_inside(hole_region(ring))
            for count, noun, stray in ((stray_gates.count(), "gate", stray_gates),
                                       (stray_wells.count(), "n-well shape", stray_wells)):
                if count:
                    first = self.point(next(stray.each()).bbox().center())
                    findings.append(f"{count} {noun}{'s' if count > 1 else ''} outside the substrate "
                                    f"ring {where}, the first at {first}")

        # Name the gaps of an open ring, where its inside reaches its outer edge
        else:
            inside = (db.Region(box) - db.Region(ring)).interacting(inner)
            openings = (inside.edges() & db.Edges(box)).merged()
            for edge in openings.each():
                if edge.x1 == edge.x2:
                    side = "left" if edge.x1 == box.left else "right"
                    span = (f"x {self.um(edge.x1)} um, y {self.um(min(edge.y1, edge.y2))} to "
                            f"{self.um(max(edge.y1, edge.y2))} um")
                else:
                    side = "bottom" if edge.y1 == box.bottom else "top"
                    span = (f"y {self.um(edge.y1)} um, x {self.um(min(edge.x1, edge.x2))} to "
                            f"{self.um(max(edge.x1, edge.x2))} um")
                findings.append(f"substrate ring {where} is open: a {self.um(edge.length())} um gap "
                                f"on its {side} side at {span}")
        if not findings:
            findings.append(f"substrate ring {where} is open: its holes do not hold every gate and n-well")
        return ring, False, findings + self.contact_findings(ring, drawing)

    def contact_findings(self, ring, drawing):
        if drawing.cont.interacting(db.Region(ring)).is_empty():
            return ["the substrate ring carries no contact to Metal1"]
        return []

    def check_rows(self, pair, ring_nets, nets):
        drawing = pair.drawing
        gates = list(drawing.gates.each())
        if not gates:
            return [f"{pair.name} holds no gate"], 0
        votes = [gate_axis(gate, drawing.diffusion) for gate in gates]
        axis = max(("x", "y"), key=votes.count)
        if not votes.count(axis):
            return [f"{pair.name}: no gate meets diffusion on two opposite sides only, so its rows have no direction"], 0
        findings = []
        rows = split_rows(drawing, axis)
        across = "y" if axis == "x" else "x"
        for number, row in enumerate(rows, 1):
            centre = row[0].bbox().center()
            at = f"{across} {self.um(centre.y if axis == 'x' else centre.x)} um"
            for side, gate in zip(SIDES[axis], (row[0], row[-1])):
                if nets.probe(nets.gate, gate) in ring_nets:
                    continue
                names = nets.names(nets.gate, gate)
                net = f"net {', '.join(names)}" if names else "an unlabelled net"
                findings.append(f"{pair.name} row {number} ({at}): its {side} end, the gate at "
                                f"{self.point(gate.bbox().center())}, is on {net}, tied to neither ring")
        return findings, len(rows)


def check(path, cell_name, pair_glob):
    print(f"ring_check: reading {path}")
    sys.stdout.flush()
    layout, top = read_top(path)
    dbu = layout.dbu

    def um(value):
        return f"{value * dbu:.3f}"

    # Find the instances and their pair cells
    found = sorted(placements(layout, top, lambda cell: cell.name == cell_name),
                   key=lambda placed: (placed[1].disp.x, placed[1].disp.y))
    if not found:
        raise CannotCheck(f"no {cell_name} instance in the top cell {top.name}")
    for cell, trans in found:
        if not trans.is_ortho():
            raise CannotCheck(f"a {cell_name} instance is turned by {trans.angle:g} degrees")
    around = {name: db.Region(top.begin_shapes_rec(layout.layer(*DRAWN[name]))).merged()
              for name in ("nwell", "poly")}
    instances = [Instance(layout, cell, trans, number, pair_glob, around)
                 for number, (cell, trans) in enumerate(found, 1)]
    print(f"ring_check: {len(instances)} {cell_name} instance{'s' if len(instances) > 1 else ''}, extracting nets")
    sys.stdout.flush()

    # Extract nets over the flattened top cell
    nets = Nets(layout, top)
    checker = Checker(um)

    # Check each instance
    results = []
    for instance in instances:
        origin = instance.trans.disp
        name = (f"{cell_name} {instance.number} of {len(instances)} at ({um(origin.x)}, {um(origin.y)}) um "
                f"{orientation(instance.trans)}")
        try:
            ring, closed, findings = checker.check_ring(instance.drawing)
        except CannotCheck as problem:
            print(f"{path}: {name}: FAIL: cannot check: {problem}")
            results.append(2)
            continue
        ring_nets = {nets.probe(nets.ptap, ring)}
        wells = [polygon for polygon in instance.drawing.ntaps.each() if polygon.holes()]
        ring_nets |= {nets.probe(nets.ntap, polygon) for polygon in wells}
        ring_nets.discard(None)
        row_count = 0
        if not instance.pairs:
            findings.append(f"it holds no pair cell (no cell name matches {pair_glob})")
        for pair in instance.pairs:
            pair_findings, rows = checker.check_rows(pair, ring_nets, nets)
            findings += pair_findings
            row_count += rows
        summary = (f"{'closed' if closed else 'open'} substrate ring, {len(wells)} n-well ring{'s' if len(wells) != 1 else ''}, "
                   f"{len(instance.pairs)} pair cell{'s' if len(instance.pairs) != 1 else ''}, "
                   f"{row_count} row{'s' if row_count != 1 else ''}")
        verdict = "FAIL" if findings else "pass"
        print(f"{path}: {name}: {verdict}: {summary}")
        for finding in findings:
            print(f"{path}:   {finding}")
        sys.stdout.flush()
        results.append(1 if findings else 0)
    passed = results.count(0)
    print(f"ring_check: {passed} of {len(results)} instance{'s' if len(results) > 1 else ''} pass")
    return max(results)


def cell_name(text):
    if not text or any(character.isspace() for character in text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a cell name")
    return text


def main():
    parser = argparse.ArgumentParser(
        description="Check that every comparator instance sits in a closed substrate ring and that "
                    "every row of its pair cells ends in dummy gates tied to a ring.")
    parser.add_argument("gds", help="GDS file with a single top cell")
    parser.add_argument("--cell", type=cell_name, default="comparator",
                        help="name of the cell to check wherever it is placed (default comparator)")
    parser.add_argument("--pair-cells", type=cell_name, default="*pair*", metavar="GLOB",
                        help="names of the pair cells inside it (default *pair*)")
    arguments = parser.parse_args()

    try:
        return check(arguments.gds, arguments.cell, arguments.pair_cells)
    except CannotCheck as problem:
        print(f"{arguments.gds}: FAIL: cannot check: {problem}", file=sys.stderr)
    except RuntimeError as error:
        print(f"{arguments.gds}: FAIL: cannot check: KLayout stopped ({error})", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
