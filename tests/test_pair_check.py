# Pair check tests

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "label": (8, 25)}
NETS = {"A": "GA", "B": "GB", "D": "B"}
PITCH = 1000
ROW_PITCH = 3000

# Turned placements, mirror about x before the turn, off the origin
TURNS = {
    "R90": db.Trans(1, False, 7000, -3000),
    "R270": db.Trans(3, False, 7000, -3000),
    "R90 mirrored": db.Trans(1, True, 7000, -3000),
    "R270 mirrored": db.Trans(3, True, 7000, -3000),
}
# Where the left and right ends of a row go under each turn
TURNED_ENDS = {
    "R90": ("bottom", "top"),
    "R270": ("top", "bottom"),
    "R90 mirrored": ("bottom", "top"),
    "R270 mirrored": ("top", "bottom"),
}


# Poly strip over its own active area, contacted to a labelled metal1 pad above it
def draw_gate(cell, layers, x, y, net):
    cell.shapes(layers["activ"]).insert(db.Box(x - 300, y - 500, x + 300, y + 500))
    cell.shapes(layers["poly"]).insert(db.Box(x - 65, y - 700, x + 65, y + 800))
    cell.shapes(layers["poly"]).insert(db.Box(x - 150, y + 700, x + 150, y + 1000))
    cell.shapes(layers["cont"]).insert(db.Box(x - 80, y + 770, x + 80, y + 930))
    cell.shapes(layers["metal1"]).insert(db.Box(x - 150, y + 700, x + 150, y + 1000))
    cell.shapes(layers["label"]).insert(db.Text(net, db.Trans(x, y + 850)))


# Rows like "D A B B A D", bottom row first; shifts move single gates by (dx, dy) nm, and a
# turn places the pair as a subcell of a top cell
def draw_pair(path, rows, shifts=None, nets=NETS, turn=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    for row, pattern in enumerate(rows):
        for column, kind in enumerate(pattern.split()):
            dx, dy = (shifts or {}).get((row, column), (0, 0))
            draw_gate(cell, layers, column * PITCH + dx, row * ROW_PITCH + dy, nets[kind])
    if turn:
        layout.create_cell("top").insert(db.CellInstArray(cell.cell_index(), TURNS[turn]))
    layout.write(str(path))
    return path


# Built cell placed as a subcell of a top cell
def place_built(path, source, turn):
    layout = db.Layout()
    layout.read(str(source))
    pair = layout.top_cell()
    layout.create_cell("top").insert(db.CellInstArray(pair.cell_index(), TURNS[turn]))
    layout.write(str(path))
    return path


def run_check(*arguments):
    command = [sys.executable, "rules/pair_check.py", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert "Traceback" not in result.stdout + result.stderr
    return result


@pytest.mark.parametrize("row", ["D A B B A D", "D B A A B D"])
def test_symmetric_row_passes(tmp_path, row):
    result = run_check(draw_pair(tmp_path / "pair.gds", [row]))
    assert result.returncode == 0, result.stdout
    assert "1 row ends in dummies" in result.stdout


# Moving one of the two A gates by s moves the A centroid by s / 2
@pytest.mark.parametrize("shift, passes", [
    ((10, 0), True),
    ((20, 0), False),
    ((11, 0), False),
    ((-10, 0), True),
    ((-20, 0), False),
    ((0, 10), True),
    ((0, 20), False),
])
def test_centroid_offset(tmp_path, shift, passes):
    path = draw_pair(tmp_path / "pair.gds", ["D A B B A D"], {(0, 1): shift})
    result = run_check(path)
    assert result.returncode == (0 if passes else 1), result.stdout
    axis = "x" if shift[0] else "y"
    assert (f"centroid d{axis} = " in result.stdout) != passes


@pytest.mark.parametrize("row, message", [
    ("A B B A D", "left end is the A gate"),
    ("D B A A B", "right end is the B gate"),
])
def test_row_end_without_dummy_fails(tmp_path, row, message):
    result = run_check(draw_pair(tmp_path / "pair.gds", [row]))
    assert result.returncode == 1
    assert message in result.stdout


def test_two_rows_pass(tmp_path):
    result = run_check(draw_pair(tmp_path / "pair.gds", ["D A B B A D", "D B A A B D"]))
    assert result.returncode == 0, result.stdout
    assert "2 rows end in dummies" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(2048))
    result = run_check(path)
    assert result.returncode == 1
    assert "cannot read the GDS" in result.stderr


def test_missing_ga_label_fails(tmp_path):
    nets = dict(NETS, A="GX")
    result = run_check(draw_pair(tmp_path / "pair.gds", ["D A B B A D"], nets=nets))
    assert result.returncode == 1
    assert "no gate on a net labelled GA" in result.stderr


def test_built_cells_pass():
    cells = sorted((ROOT / "build" / "cells").glob("pair*.gds"))
    cells += sorted((ROOT / "build" / "cells").glob("guarded_pair*.gds"))
    assert cells, "no built cell: run make cells first"
    result = run_check(*cells)
    assert result.returncode == 0, result.stdout + result.stderr


ENDS = {"D": "VSS", "E": "VDD", "G": "G", "A": "GA", "B": "GB"}


@pytest.mark.parametrize("rows, nets, passes, message", [
    (["D G G D"], "VSS", True, "1 row ends in dummies"),
    (["D D G D D"], "VSS", True, "1 row ends in dummies"),
    (["G G D"], "VSS", False, "row 1 (y -0.5000 um) left end is the device gate"),
    (["D G G"], "VSS", False, "right end is the device gate"),
    (["D G D", "E G E"], "VSS,VDD", True, "2 rows end in dummies"),
    (["D G D", "E G E"], "VSS", False, "row 2 (y 2.5000 um) left end is the device gate"),
    (["E G E", "D G D"], "VSS", False, "row 1 (y -0.5000 um) left end is the device gate"),
])
def test_row_ends_only(tmp_path, rows, nets, passes, message):
    result = run_check("--ends-only", nets, draw_pair(tmp_path / "cell.gds", rows, nets=ENDS))
    assert result.returncode == (0 if passes else 1), result.stdout
    assert message in result.stdout


def test_row_ends_without_dummy_net_fail(tmp_path):
    result = run_check("--ends-only", "VDD", draw_pair(tmp_path / "cell.gds", ["D G D"], nets=ENDS))
    assert result.returncode == 1
    assert "no gate on a net labelled VDD" in result.stderr


@pytest.mark.parametrize("value", [",", "VSS,", ""])
def test_row_ends_bad_net_list_is_refused(tmp_path, value):
    result = run_check("--ends-only", value, draw_pair(tmp_path / "cell.gds", ["D G D"], nets=ENDS))
    assert result.returncode == 2
    assert "is not a comma-separated list of net names" in result.stderr


def test_row_ends_missing_file_fails(tmp_path):
    result = run_check("--ends-only", "VSS", tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no such file" in result.stderr


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("rows, note", [
    (["D A B B A D"], "1 row ends in dummies"),
    (["D A B B A D", "D B A A B D"], "2 rows end in dummies"),
])
def test_turned_pair_passes(tmp_path, turn, rows, note):
    result = run_check(draw_pair(tmp_path / "pair.gds", rows, turn=turn))
    assert result.returncode == 0, result.stdout
    assert note in result.stdout


@pytest.mark.parametrize("turn", TURNS)
def test_turned_built_cells_pass(tmp_path, turn):
    cells = sorted((ROOT / "build" / "cells").glob("pair*.gds"))
    cells += sorted((ROOT / "build" / "cells").glob("guarded_pair*.gds"))
    assert cells, "no built cell: run make cells first"
    placed = [place_built(tmp_path / cell.name, cell, turn) for cell in cells]
    result = run_check(*placed)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{len(cells)} of {len(cells)} files pass" in result.stdout


# A shift along the row moves the A centroid across the turned frame's y axis
@pytest.mark.parametrize("turn", ["R90", "R270 mirrored"])
@pytest.mark.parametrize("shift, passes", [((10, 0), True), ((11, 0), False), ((-11, 0), False)])
def test_turned_centroid_offset(tmp_path, turn, shift, passes):
    path = draw_pair(tmp_path / "pair.gds", ["D A B B A D"], {(0, 1): shift}, turn=turn)
    result = run_check(path)
    assert result.returncode == (0 if passes else 1), result.stdout
    assert ("centroid dy = " in result.stdout) != passes


@pytest.mark.parametrize("turn", TURNS)
def test_turned_pair_not_centroid_fails(tmp_path, turn):
    result = run_check(draw_pair(tmp_path / "pair.gds", ["D A A B B D"], turn=turn))
    assert result.returncode == 1
    assert "centroid dy = " in result.stdout
    assert "past the 5 nm tolerance" in result.stdout
    assert "1 row ends in dummies" in result.stdout


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("row, end, kind", [("D A B B A", 1, "A"), ("B A A B D", 0, "B")])
def test_turned_missing_dummy_fails(tmp_path, turn, row, end, kind):
    result = run_check(draw_pair(tmp_path / "pair.gds", [row], turn=turn))
    assert result.returncode == 1
    side = TURNED_ENDS[turn][end]
    assert f"{side} end is the {kind} gate" in result.stdout
    assert result.stdout.count("not a dummy") == 1


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("rows, passes", [(["D G G D"], True), (["G G D"], False), (["D G D", "E G E"], True)])
def test_turned_row_ends_only(tmp_path, turn, rows, passes):
    path = draw_pair(tmp_path / "cell.gds", rows, nets=ENDS, turn=turn)
    result = run_check("--ends-only", "VSS,VDD", path)
    assert result.returncode == (0 if passes else 1), result.stdout
    if not passes:
        assert f"{TURNED_ENDS[turn][0]} end is the device gate" in result.stdout


# Upright and turned rows in one top cell each keep their own direction
def test_upright_and_turned_rows_together(tmp_path):
    layout = db.Layout()
    layout.read(str(draw_pair(tmp_path / "upright.gds", ["D A B B A D"])))
    upright = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.copy_shapes(upright)
    layout.create_cell("top")
    top = layout.cell("top")
    top.insert(db.CellInstArray(upright.cell_index(), db.Trans(0, -20000)))
    top.insert(db.CellInstArray(turned.cell_index(), TURNS["R90"]))
    path = tmp_path / "both.gds"
    layout.write(str(path))
    result = run_check(path)
    assert result.returncode == 0, result.stdout
    assert "4 A, 4 B, 4 dummy gates" in result.stdout
    assert "2 rows end in dummies" in result.stdout


# A gate with diffusion on all four sides, or on none, has no row direction
@pytest.mark.parametrize("poly", [db.Box(9935, -200, 10065, 200), db.Box(9600, -700, 10400, 800)])
def test_gate_without_direction_fails(tmp_path, poly):
    path = draw_pair(tmp_path / "pair.gds", ["D A B B A D"])
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*LAYERS["activ"])).insert(db.Box(9700, -500, 10300, 500))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(poly)
    layout.write(str(path))
    result = run_check(path)
    assert result.returncode == 1
    assert "has no row direction" in result.stderr
