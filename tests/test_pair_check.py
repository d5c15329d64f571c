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


# Poly strip over its own active area, contacted to a labelled metal1 pad above it
def draw_gate(cell, layers, x, y, net):
    cell.shapes(layers["activ"]).insert(db.Box(x - 300, y - 500, x + 300, y + 500))
    cell.shapes(layers["poly"]).insert(db.Box(x - 65, y - 700, x + 65, y + 800))
    cell.shapes(layers["poly"]).insert(db.Box(x - 150, y + 700, x + 150, y + 1000))
    cell.shapes(layers["cont"]).insert(db.Box(x - 80, y + 770, x + 80, y + 930))
    cell.shapes(layers["metal1"]).insert(db.Box(x - 150, y + 700, x + 150, y + 1000))
    cell.shapes(layers["label"]).insert(db.Text(net, db.Trans(x, y + 850)))


# Rows like "D A B B A D", bottom row first; shifts move single gates by (dx, dy) nm
def draw_pair(path, rows, shifts=None, nets=NETS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    for row, pattern in enumerate(rows):
        for column, kind in enumerate(pattern.split()):
            dx, dy = (shifts or {}).get((row, column), (0, 0))
            draw_gate(cell, layers, column * PITCH + dx, row * ROW_PITCH + dy, nets[kind])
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
