# Ring check tests

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"
ACTIV, POLY, PSD, NWELL, CONT, METAL1, LABEL = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0), (8, 0), (8, 25)
GRID = 5
ORIENTATIONS = {
    "R0": db.ICplxTrans(1, 0, False, 0, 0),
    "R90": db.ICplxTrans(1, 90, False, 0, 0),
    "R180": db.ICplxTrans(1, 180, False, 0, 0),
    "R270": db.ICplxTrans(1, 270, False, 0, 0),
    "M0": db.ICplxTrans(1, 0, True, 0, 0),
    "M90": db.ICplxTrans(1, 90, True, 0, 0),
}


def built(name):
    path = CELLS / f"{name}.gds"
    assert path.exists(), f"{path} is not built: run make cells first"
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


# Comparator stand-in from a built guarded pair: the pair's own shapes go into a pair subcell
def stand_in(guarded="guarded_pair_input", bare="pair_input", pair_name="comparator_signal_pair"):
    source, source_top = read(built(guarded))
    _, bare_top = read(built(bare))
    pair_box = bare_top.bbox()
    layout = db.Layout()
    layout.dbu = source.dbu
    comparator = layout.create_cell("comparator")
    pair = layout.create_cell(pair_name)
    for index in source.layer_indexes():
        target = layout.layer(source.get_info(index))
        for shape in source_top.shapes(index).each():
            cell = pair if shape.bbox().inside(pair_box) else comparator
            cell.shapes(target).insert(shape)
    comparator.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    return layout


# Synthetic comparator: one shared diffusion strip whose dummies are strapped to the ring in Metal1
def synthetic(pattern="D A B B A D", straps=(True, True)):
    layout = db.Layout()
    layout.dbu = 0.001
    comparator = layout.create_cell("comparator")
    pair = layout.create_cell("comparator_reference_pair")
    layer = {number: layout.layer(*number) for number in (ACTIV, POLY, PSD, CONT, METAL1, LABEL)}
    kinds = pattern.split()
    nets = {"D": "VSS", "A": "GA", "B": "GB"}
    length = 1000 * len(kinds)
    pair.shapes(layer[ACTIV]).insert(db.Box(0, 0, length, 1000))
    dummies = [index for index, kind in enumerate(kinds) if kind == "D"]
    strapped = {dummies[0]: straps[0], dummies[-1]: straps[1]} if dummies else {}
    for index, kind in enumerate(kinds):
        x = 500 + 1000 * index
        pair.shapes(layer[POLY]).insert(db.Box(x - 65, -200, x + 65, 1200))
        pair.shapes(layer[POLY]).insert(db.Box(x - 150, 1200, x + 150, 1500))
        pair.shapes(layer[CONT]).insert(db.Box(x - 80, 1270, x + 80, 1430))
        pair.shapes(layer[METAL1]).insert(db.Box(x - 150, 1200, x + 150, 1500))
        pair.shapes(layer[LABEL]).insert(db.Text(nets[kind], db.Trans(x, 1350)))
        if strapped.get(index, kind == "D"):
            comparator.shapes(layer[METAL1]).insert(db.Box(x - 150, 1500, x + 150, 6500))
    outer = db.Box(-3000, -3000, length + 3000, 7000)
    inner = outer.enlarged(-500, -500)
    ring = db.Region(outer) - db.Region(inner)
    comparator.shapes(layer[ACTIV]).insert(ring)
    comparator.shapes(layer[METAL1]).insert(ring)
    comparator.shapes(layer[PSD]).insert(db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)))
    for x in range(outer.left + 170, outer.right - 170, 1000):
        comparator.shapes(layer[CONT]).insert(db.Box(x, outer.bottom + 170, x + 160, outer.bottom + 330))
    comparator.shapes(layer[LABEL]).insert(db.Text("VSS", db.Trans(outer.left + 250, 0)))
    comparator.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    return layout


def cell(layout, name):
    found = layout.cell(name)
    assert found is not None, f"no cell {name}"
    return found


def place(layout, *transformations):
    top = layout.create_cell("top")
    comparator = cell(layout, "comparator")
    for trans in transformations:
        top.insert(db.CellInstArray(comparator.cell_index(), trans))
    return top


def shifted(orientation, x=0, y=0):
    return db.ICplxTrans(1, 0, False, x, y) * ORIENTATIONS[orientation]


def write(layout, path):
    layout.write(str(path))
    return path


def replace(target, number, region):
    index = target.layout().layer(*number)
    target.shapes(index).clear()
    target.shapes(index).insert(region)


# Outer edge and hole of the outermost Activ ring of the comparator cell
def ring_boxes(layout):
    comparator = cell(layout, "comparator")
    activ = db.Region(comparator.shapes(layout.layer(*ACTIV))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes()]
    ring = max(rings, key=lambda polygon: polygon.bbox().area())
    return ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()


# Slice one grid across one side of the ring, leaving `keep` nm of it at the hole
def cut_ring(layout, side, number=ACTIV, keep=0, width=GRID):
    outer, hole = ring_boxes(layout)
    middle_x = (outer.left + outer.right) // 2 // GRID * GRID
    middle_y = (outer.bottom + outer.top) // 2 // GRID * GRID
    far = 1000
    slices = {
        "left": db.Box(outer.left - far, middle_y, hole.left - keep, middle_y + width),
        "right": db.Box(hole.right + keep, middle_y, outer.right + far, middle_y + width),
        "bottom": db.Box(middle_x, outer.bottom - far, middle_x + width, hole.bottom - keep),
        "top": db.Box(middle_x, hole.top + keep, middle_x + width, outer.top + far),
    }
    comparator = cell(layout, "comparator")
    region = db.Region(comparator.shapes(layout.layer(*number))) - db.Region(slices[side])
    replace(comparator, number, region)
    return layout


# Delete the poly of the gate at one end of the bottom row of the pair cell
def remove_end_gate(layout, end, pair_name="comparator_signal_pair"):
    pair = cell(layout, pair_name)
    poly_index = layout.layer(*POLY)
    gates = db.Region(pair.begin_shapes_rec(layout.layer(*ACTIV))) & db.Region(pair.begin_shapes_rec(poly_index))
    bottom = min(gate.bbox().bottom for gate in gates.each())
    row = [gate for gate in gates.each() if gate.bbox().bottom == bottom]
    pick = min if end == "left" else max
    gate = pick(row, key=lambda gate: gate.bbox().left)
    strip = db.Region(pair.shapes(poly_index)).merged().interacting(db.Region(gate))
    doomed = [shape for shape in pair.shapes(poly_index).each()
              if not db.Region(shape.polygon).interacting(strip).is_empty()]
    for shape in doomed:
        pair.shapes(poly_index).erase(shape)
    return layout


def run_check(*arguments):
    command = [sys.executable, "rules/ring_check.py", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert "Traceback" not in result.stdout + result.stderr
    return result


def verdicts(result):
    return re.findall(r": comparator (\d) of \d at \([^)]*\) um [^:]*: (pass|FAIL)", result.stdout)


def test_complete_ring_passes(tmp_path):
    layout = stand_in()
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 0
    assert "pass: closed substrate ring, 0 n-well rings, 1 pair cell, 2 rows" in result.stdout
    assert "ring_check: 1 of 1 instance pass" in result.stdout


def test_pmos_pair_in_well_ring_passes(tmp_path):
    layout = stand_in("guarded_pair_pmos", "pair_pmos")
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 0
    assert "pass: closed substrate ring, 1 n-well ring, 1 pair cell, 1 row" in result.stdout


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("build", [stand_in, synthetic], ids=["built", "synthetic"])
def test_every_orientation_passes(tmp_path, build, orientation):
    layout = build()
    place(layout, shifted(orientation, 20000, -7000))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 0
    assert f"comparator 1 of 1 at (20.000, -7.000) um {orientation.replace('M', 'R')}" in result.stdout


def test_top_cell_itself_is_checked(tmp_path):
    result = run_check(write(synthetic(), tmp_path / "comparator.gds"))
    assert result.returncode == 0
    assert "comparator 1 of 1 at (0.000, 0.000) um R0: pass" in result.stdout


# The cut is on the ring's own side; turning the comparator moves it to another side of the top cell
@pytest.mark.parametrize("side, orientation, reported", [
    ("left", "R0", "left"),
    ("right", "R0", "right"),
    ("bottom", "R0", "bottom"),
    ("top", "R0", "top"),
    ("left", "R90", "bottom"),
    ("top", "R270", "right"),
    ("left", "M0", "left"),
    ("bottom", "M0", "top"),
])
def test_one_grid_gap_fails(tmp_path, side, orientation, reported):
    layout = cut_ring(stand_in(), side)
    place(layout, shifted(orientation))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert "FAIL: open substrate ring" in result.stdout
    assert f"is open: a 0.005 um gap on its {reported} side" in result.stdout


# Tap strap across the inside of the synthetic ring, a second pair above it
def strapped_ring():
    layout = synthetic()
    comparator = cell(layout, "comparator")
    pair = cell(layout, "comparator_reference_pair")
    comparator.insert(db.CellInstArray(pair.cell_index(), db.Trans(0, 3000)))
    strap = db.Box(-2500, 2000, 6 * 1000 + 2500, 2500)
    comparator.shapes(layout.layer(*ACTIV)).insert(strap)
    comparator.shapes(layout.layer(*PSD)).insert(strap.enlarged(0, 30))
    return layout


def test_ring_split_by_a_strap_passes(tmp_path):
    result = run_check(write(strapped_ring(), tmp_path / "comparator.gds"))
    assert result.returncode == 0
    assert "closed substrate ring" in result.stdout


@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_split_by_a_strap_with_a_gap_fails(tmp_path, side):
    layout = strapped_ring()
    outer = db.Box(-3000, -3000, 6 * 1000 + 3000, 7000)
    cut = {"left": db.Box(-3100, 4000, -2400, 4005), "top": db.Box(3000, 6400, 3005, 7100)}[side]
    comparator = cell(layout, "comparator")
    replace(comparator, ACTIV, db.Region(comparator.shapes(layout.layer(*ACTIV))) - db.Region(cut))
    result = run_check(write(layout, tmp_path / "comparator.gds"))
    assert result.returncode == 1
    assert "gates outside the substrate ring" in result.stdout
    assert outer.contains(cut.center())


def test_one_grid_gap_in_psd_fails(tmp_path):
    layout = cut_ring(synthetic(), "right", PSD)
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert "a 0.005 um gap on its right side" in result.stdout


# A notch that leaves one grid of the ring standing keeps it closed
@pytest.mark.parametrize("side", ["left", "top"])
def test_notch_short_of_a_gap_passes(tmp_path, side):
    layout = cut_ring(stand_in(), side, keep=GRID)
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 0


def test_missing_side_fails(tmp_path):
    layout = cut_ring(synthetic(), "top", width=6000)
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert "a 6.000 um gap on its top side" in result.stdout


# Poly drawn by the parent across the ring of one instance cuts that ring alone
@pytest.mark.parametrize("broken", [1, 2])
def test_two_instances_name_the_broken_one(tmp_path, broken):
    layout = stand_in()
    offset = 40000
    top = place(layout, shifted("R0"), shifted("R0", offset, 0))
    outer, hole = ring_boxes(layout)
    x = (broken - 1) * offset
    top.shapes(layout.layer(*POLY)).insert(db.Box(x + outer.left - 200, 5000, x + hole.left + 200, 5130))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    expected = [("1", "FAIL" if broken == 1 else "pass"), ("2", "FAIL" if broken == 2 else "pass")]
    assert verdicts(result) == expected
    assert f"comparator {broken} of 2 at ({(broken - 1) * 40:.3f}, 0.000) um R0: FAIL" in result.stdout
    assert "ring_check: 1 of 2 instances pass" in result.stdout


# Rows are numbered across the top cell, so turning the pair renumbers its bottom row
@pytest.mark.parametrize("end, orientation, row, reported", [
    ("left", "R0", 1, "left"),
    ("right", "R0", 1, "right"),
    ("left", "R90", 2, "bottom"),
    ("right", "R90", 2, "top"),
    ("left", "M90", 1, "bottom"),
    ("left", "R180", 2, "right"),
])
def test_row_missing_a_dummy_fails(tmp_path, end, orientation, row, reported):
    layout = remove_end_gate(stand_in(), end)
    place(layout, shifted(orientation))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert "FAIL: closed substrate ring" in result.stdout
    findings = [line for line in result.stdout.splitlines() if "comparator_signal_pair row" in line]
    assert len(findings) == 1
    assert f"comparator_signal_pair row {row} (" in findings[0]
    assert f"its {reported} end, the gate at" in findings[0]
    assert "tied to neither ring" in result.stdout


@pytest.mark.parametrize("pattern, message", [
    ("A B B A D", "its left end, the gate at (0.500, 0.500) um, is on net GA"),
    ("D A B B A", "its right end, the gate at (4.500, 0.500) um, is on net GA"),
])
def test_shared_strip_without_dummy_fails(tmp_path, pattern, message):
    layout = synthetic(pattern)
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert message in result.stdout


# A VSS label alone does not make a dummy: its gate must reach the ring
@pytest.mark.parametrize("straps, side", [((False, True), "left"), ((True, False), "right")])
def test_dummy_not_tied_to_ring_fails(tmp_path, straps, side):
    layout = synthetic(straps=straps)
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert f"its {side} end" in result.stdout
    assert "is on net VSS, tied to neither ring" in result.stdout


def test_no_pair_cell_fails(tmp_path):
    layout = stand_in(pair_name="comparator_core")
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert "holds no pair cell (no cell name matches *pair*)" in result.stdout


def test_pair_cell_pattern_option(tmp_path):
    layout = stand_in(pair_name="comparator_core")
    place(layout, shifted("R0"))
    result = run_check("--pair-cells", "*_core", write(layout, tmp_path / "top.gds"))
    assert result.returncode == 0


def test_ring_without_contact_fails(tmp_path):
    layout = synthetic()
    replace(cell(layout, "comparator"), CONT, db.Region())
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert "the substrate ring carries no contact to Metal1" in result.stdout


@pytest.mark.parametrize("number, message", [
    (POLY, "1 gate outside the substrate ring"),
    (NWELL, "1 n-well shape outside the substrate ring"),
])
def test_shape_outside_ring_fails(tmp_path, number, message):
    layout = synthetic()
    comparator = cell(layout, "comparator")
    outer, _ = ring_boxes(layout)
    stray = db.Box(outer.right + 2000, 0, outer.right + 3000, 1000)
    if number == POLY:
        comparator.shapes(layout.layer(*ACTIV)).insert(stray)
        stray = db.Box(outer.right + 2435, -200, outer.right + 2565, 1200)
    comparator.shapes(layout.layer(*number)).insert(stray)
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert message in result.stdout


def test_no_ring_cannot_be_checked(tmp_path):
    layout = stand_in()
    outer, _ = ring_boxes(layout)
    comparator = cell(layout, "comparator")
    replace(comparator, ACTIV, db.Region(comparator.shapes(layout.layer(*ACTIV))) - db.Region(outer))
    place(layout, shifted("R0"))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 2
    assert "cannot check: no p+ tap lies around its gates" in result.stdout


def test_no_comparator_instance_cannot_be_checked(tmp_path):
    result = run_check(built("guarded_pair_input"))
    assert result.returncode == 2
    assert "no comparator instance" in result.stderr


def test_cell_option_names_the_cell(tmp_path):
    layout = synthetic()
    cell(layout, "comparator").name = "slice_comparator"
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell(layout, "slice_comparator").cell_index(), db.Trans()))
    path = write(layout, tmp_path / "top.gds")
    assert run_check(path).returncode == 2
    result = run_check("--cell", "slice_comparator", path)
    assert result.returncode == 0
    assert "slice_comparator 1 of 1 at (0.000, 0.000) um R0: pass" in result.stdout


def test_nested_instance_is_found(tmp_path):
    layout = synthetic()
    slice_cell = layout.create_cell("slice")
    slice_cell.insert(db.CellInstArray(cell(layout, "comparator").cell_index(), db.Trans(db.Trans.R90, 10000, 0)))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.M0, 0, 30000)))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 0
    assert "comparator 1 of 1 at (10.000, 30.000) um R270 mirrored: pass" in result.stdout


def test_array_members_are_checked_apart(tmp_path):
    layout = synthetic()
    top = layout.create_cell("top")
    column = db.Vector(0, 15000)
    top.insert(db.CellInstArray(cell(layout, "comparator").cell_index(), db.Trans(), db.Vector(12000, 0), column, 1, 2))
    outer, hole = ring_boxes(layout)
    top.shapes(layout.layer(*NWELL)).insert(db.Box(outer.left - 100, 15000 + 2000, hole.left + 100, 15000 + 2400))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 1
    assert verdicts(result) == [("1", "pass"), ("2", "FAIL")]
    assert "comparator 2 of 2 at (0.000, 15.000) um R0: FAIL: open substrate ring" in result.stdout
    assert "on its left side at x -3.000 um, y 17.000 to 17.400 um" in result.stdout


def test_turn_off_the_grid_cannot_be_checked(tmp_path):
    layout = synthetic()
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell(layout, "comparator").cell_index(), db.ICplxTrans(1, 45, False, 0, 0)))
    result = run_check(write(layout, tmp_path / "top.gds"))
    assert result.returncode == 2
    assert "a comparator instance is turned by 45 degrees" in result.stderr


def test_missing_file_cannot_be_checked(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_cannot_be_checked(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run_check(path)
    assert result.returncode == 2
    assert "cannot read the GDS" in result.stderr


def test_truncated_file_cannot_be_checked(tmp_path):
    layout = synthetic()
    place(layout, shifted("R0"))
    whole = write(layout, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_check(path)
    assert result.returncode == 2
    assert "cannot check" in result.stderr


@pytest.mark.parametrize("option", ["--cell", "--pair-cells"])
def test_empty_option_is_refused(tmp_path, option):
    layout = synthetic()
    result = run_check(option, "", write(layout, tmp_path / "comparator.gds"))
    assert result.returncode == 2
    assert "is not a cell name" in result.stderr


def test_built_comparator_passes():
    path = CELLS / "comparator.gds"
    assert path.is_file(), "no built comparator: run make cells first"
    result = run_check(path)
    assert result.returncode == 0
    assert "closed substrate ring" in result.stdout
