# MIM array generator, check and capacitance tests

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules/mim_check.py"
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1_LABEL = (126, 25)
BINARY = ["rows=4", "columns=4", "groups=1,2,4,8"]


def load(name, path):
    sys.path.insert(0, str(path.parent))
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


mim_check = load("mim_check", CHECK)
mim_capacitance = load("mim_capacitance", ROOT / "benches/mim_capacitance.py")


def gencell(cell, words, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"gencell cmim_array {cell} {' '.join(words)}")
    return subprocess.run([str(ROOT / "generators/gencell"), "cmim_array", cell, *words],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def run_check(*arguments):
    print("mim_check", *arguments)
    result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert "Traceback" not in result.stdout + result.stderr
    return result


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    result = gencell("binary", BINARY, out)
    assert result.returncode == 0, result.stderr
    return out / "binary.gds"


# Map (row, column) to the MIM box of each unit
def unit_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    boxes = [polygon.bbox() for polygon in
             db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MIM))).merged().each()]
    xs = sorted({box.center().x for box in boxes})
    ys = sorted({box.center().y for box in boxes})
    return {(ys.index(box.center().y), xs.index(box.center().x)): box for box in boxes}


# Copy the array, then move, widen or delete the MIM and Vmim shapes of one unit
def edit_unit(source, target, place, move=(0, 0), widen=0, delete=False, label=None):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    box = unit_boxes(source)[place]
    for number in (MIM, VMIM):
        shapes = top.shapes(layout.layer(*number))
        for shape in list(shapes.each_overlapping(box)):
            if delete:
                shapes.erase(shape)
            elif number == MIM and widen:
                shape.box = db.Box(shape.box.left, shape.box.bottom, shape.box.right + widen, shape.box.top)
            else:
                shape.transform(db.Trans(*move))
    if label:
        top.shapes(layout.layer(*TOPMETAL1_LABEL)).insert(db.Text(label, db.Trans(box.center().x, box.center().y)))
    layout.write(str(target))
    return target


def test_drawn_array_passes(binary):
    result = run_check(binary, "--groups", "1,2,4,8")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "6 x 6 positions at 6.800 x 10.570 um pitch" in result.stdout
    assert "groups 1,2,4,8, 21 dummies" in result.stdout


@pytest.mark.parametrize("place", [(2, 2), (0, 0), (5, 3)])
@pytest.mark.parametrize("move, passes", [
    ((5, 0), True),
    ((6, 0), False),
    ((-5, 0), True),
    ((-6, 0), False),
    ((0, 5), True),
    ((0, 6), False),
    ((0, -6), False),
])
def test_unit_off_the_grid(binary, tmp_path, place, move, passes):
    gds = edit_unit(binary, tmp_path / "moved.gds", place, move=move)
    result = run_check(gds, "--groups", "1,2,4,8")
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    assert ("off the grid" in result.stdout) != passes
    if not passes:
        axis = "x" if move[0] else "y"
        assert f"row {place[0]}, column {place[1]} is {move[0] or move[1]} nm off the grid in {axis}" in result.stdout


@pytest.mark.parametrize("widen, passes", [(5, True), (6, False), (-6, False)])
def test_unit_of_another_size(binary, tmp_path, widen, passes):
    gds = edit_unit(binary, tmp_path / "wide.gds", (3, 3), widen=widen)
    result = run_check(gds, "--groups", "1,2,4,8")
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    assert ("the others 5.000 x 5.000 um" in result.stdout) != passes


@pytest.mark.parametrize("place", [(0, 0), (0, 3), (4, 5), (5, 5)])
def test_missing_ring_unit_fails(binary, tmp_path, place):
    gds = edit_unit(binary, tmp_path / "open_ring.gds", place, delete=True)
    result = run_check(gds, "--groups", "1,2,4,8")
    assert result.returncode == 1, result.stdout
    assert f"ring position row {place[0]}, column {place[1]} at " in result.stdout
    assert "holds no unit" in result.stdout


def test_ring_unit_on_a_group_fails(binary, tmp_path):
    gds = edit_unit(binary, tmp_path / "tied_ring.gds", (0, 2), label="T3")
    result = run_check(gds, "--groups", "1,2,4,8")
    assert result.returncode == 1, result.stdout
    assert "ring unit at row 0, column 2 is connected to T3, not a dummy" in result.stdout


def test_shorted_groups_fail(binary, tmp_path):
    layout = db.Layout()
    layout.read(str(binary))
    units = mim_check.extract_units(layout, layout.top_cell())
    group3 = next(unit for unit in units if "T3" in unit.top)
    place = next(place for place, box in unit_boxes(binary).items() if box == group3.box)
    gds = edit_unit(binary, tmp_path / "shorted.gds", place, label="T2")
    result = run_check(gds, "--groups", "1,2,4,8")
    assert result.returncode == 1
    assert "has plates on more than one group's net: B3, T2, T3" in result.stdout


@pytest.mark.parametrize("groups, wrong", [
    ("1,2,8,4", ["group 2 (T2/B2) holds 4 units, expected 8", "group 3 (T3/B3) holds 8 units, expected 4"]),
    ("2,1,4,8", ["group 0 (T0/B0) holds 1 units, expected 2", "group 1 (T1/B1) holds 2 units, expected 1"]),
    ("1,2,4,8,1", ["no unit's plate is on a net labelled T4", "group 4 (T4/B4) holds 0 units, expected 1"]),
    ("1,2,4", ["a unit's plate is on B3, which is no group of the 3 given",
               "a unit's plate is on T3, which is no group of the 3 given"]),
])
def test_wrong_group_counts_fail(binary, groups, wrong):
    result = run_check(binary, "--groups", groups)
    assert result.returncode == 1, result.stdout
    for line in wrong:
        assert line in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds", "--groups", "1")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run_check(path, "--groups", "1")
    assert result.returncode == 2
    assert "cannot read the GDS" in result.stderr


def test_truncated_file_fails(binary, tmp_path):
    path = tmp_path / "truncated.gds"
    data = binary.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    result = run_check(path, "--groups", "1,2,4,8")
    assert result.returncode == 2
    assert "cannot read the GDS" in result.stderr


def test_layout_without_units_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(67, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    result = run_check(tmp_path / "empty.gds", "--groups", "1")
    assert result.returncode == 2
    assert "no MIM shape" in result.stderr


@pytest.mark.parametrize("options, message", [
    (["--groups", "1,0"], "is not a comma list of unit counts"),
    (["--groups", "1,,2"], "is not a comma list of unit counts"),
    (["--groups", ""], "is not a comma list of unit counts"),
    (["--groups", "1", "--tolerance", "-1"], "is negative"),
    (["--groups", "1", "--tolerance", "five"], "is not a length in nm"),
    ([], "the following arguments are required: --groups"),
])
def test_bad_options_fail(binary, options, message):
    result = run_check(binary, *options)
    assert result.returncode == 2
    assert message in result.stderr


def test_every_even_group_is_centred(binary):
    layout = db.Layout()
    layout.read(str(binary))
    units = mim_check.extract_units(layout, layout.top_cell())
    centre_x = sum(unit.x2 for unit in units) / (2 * len(units))
    centre_y = sum(unit.y2 for unit in units) / (2 * len(units))
    for group in (1, 2, 3):
        members = [unit for unit in units if f"T{group}" in unit.top]
        assert len(members) == 2 ** group
        x = sum(unit.x2 for unit in members) / (2 * len(members))
        y = sum(unit.y2 for unit in members) / (2 * len(members))
        assert abs(x - centre_x) <= 5 and abs(y - centre_y) <= 5, (group, x - centre_x, y - centre_y)


def test_binary_netlist_names_every_unit(binary):
    lines = binary.with_suffix(".spice").read_text().splitlines()
    assert ".subckt binary T0 B0 T1 B1 T2 B2 T3 B3 VSS" in lines
    for group in range(4):
        units = [line for line in lines if line.startswith(f"C{group}_")]
        assert len(units) == 2 ** group
        assert all(f" T{group} B{group} cap_cmim w=5u l=5u" in line for line in units)
    assert len([line for line in lines if line.startswith("CDUM_") and " VSS VSS " in line]) == 21


@pytest.mark.parametrize("words, message", [
    (["groups=1,2,4,8"], "groups = '1,2,4,8' add up to 15 units, more than the 2 x 2 = 4 active units"),
    (["groups="], "groups = '' is empty"),
    (["groups=1,,2"], "groups = '1,,2' is not a comma list of unit counts"),
    (["groups=two"], "groups = 'two' is not a comma list of unit counts"),
    (["groups=1;2"], "groups = '1;2' is not a comma list of unit counts"),
    (["groups=0,4"], "groups = '0,4' holds a group of 0 units"),
    (["w=1.99"], "w = 1.99 um is outside 2.0 to 30.0 um"),
    (["l=30.5"], "l = 30.5 um is outside 2.0 to 30.0 um"),
    (["rows=0"], "rows = 0  is outside 1 to 16"),
    (["columns=17"], "columns = 17  is outside 1 to 16"),
    (["rows=1.5"], "rows = '1.5' is not a whole number"),
    (["w=5.002"], "w = 5.002 um is off the 5 nm grid"),
    (["l=5.015"], "l = 5.015 um is not a multiple of 10 nm"),
    (["dummy=B0"], "dummy = 'B0' is also a group's plate net"),
    (["dummy=0V"], "dummy = '0V' is not a net name"),
])
def test_bad_parameter_is_refused(words, message, tmp_path):
    for suffix in ("mag", "gds", "spice"):
        (tmp_path / f"cell.{suffix}").write_text("stale\n")
    result = gencell("cell", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    left = [suffix for suffix in ("mag", "gds", "spice") if (tmp_path / f"cell.{suffix}").exists()]
    assert not left, f"outputs left behind: {left}"


@pytest.mark.parametrize("words, groups", [
    (["rows=1", "columns=1"], "1"),
    (["rows=3", "columns=3", "groups=1,2,4"], "1,2,4"),
    (["rows=2", "columns=5", "groups=3,5", "w=2", "l=3.5"], "3,5"),
])
def test_other_shapes_pass_the_check(words, groups, tmp_path):
    result = gencell("cell", words, tmp_path)
    assert result.returncode == 0, result.stderr
    checked = run_check(tmp_path / "cell.gds", "--groups", groups)
    assert checked.returncode == 0, checked.stdout + checked.stderr


def test_group_turned_dummy_fails_klayout_lvs(binary, tmp_path):
    cell = tmp_path / "cell"
    cell.mkdir()
    (cell / "binary.gds").write_bytes(binary.read_bytes())
    netlist = binary.with_suffix(".spice").read_text()
    (cell / "binary.spice").write_text(netlist.replace("C3_1 T3 B3", "C3_1 VSS VSS"))
    command = [sys.executable, str(ROOT / "rules/klayout_lvs.py"), "--work", str(tmp_path / "work"), str(cell / "binary.gds")]
    print(*command)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 1, result.stdout
    assert "FAIL  binary" in result.stdout


# Compare the hand value from the model files with the extracted bench

def test_hand_value_of_one_unit():
    parameters = mim_capacitance.model_parameters(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert parameters == {"carea": 1.5e-15, "cjsw": 40e-18, "sf": 1e-6}
    assert mim_capacitance.hand_capacitance(1, 5.0, 5.0, parameters) == pytest.approx(38.3e-15)
    assert mim_capacitance.hand_capacitance(8, 5.0, 5.0, parameters) == pytest.approx(306.4e-15)


def copy_models(tmp_path, edit=None, leave_out=None):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / mim_capacitance.MODELS
    target = tmp_path / mim_capacitance.MODELS
    target.mkdir(parents=True)
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        if name == leave_out:
            continue
        text = (source / name).read_text()
        (target / name).write_text(edit(name, text) if edit else text)
    return tmp_path


@pytest.mark.parametrize("leave_out", ["cornerCAP.lib", "capacitors_mod.lib"])
def test_missing_model_file_fails(tmp_path, leave_out):
    root = copy_models(tmp_path, leave_out=leave_out)
    with pytest.raises(mim_capacitance.ModelError, match=f"no model file .*{leave_out}"):
        mim_capacitance.model_parameters(root)


@pytest.mark.parametrize("file, old, new, message", [
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", "", "no cap_carea in cap_typ"),
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_other\n", "no cap_typ section"),
    ("capacitors_mod.lib", "CJSW=40E-18", "", "no CJSW in cmim_core"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1e-15", "does not take CJ from cap_carea"),
    ("capacitors_mod.lib", ".model cmim_core", ".model other_core", "no cmim_core model"),
    ("capacitors_mod.lib", ".param sf=1E-6", "", "no sf in cap_cmim"),
])
def test_missing_model_parameter_fails(tmp_path, file, old, new, message):
    def edit(name, text):
        if name != file:
            return text
        assert old in text
        return text.replace(old, new, 1)
    root = copy_models(tmp_path, edit)
    with pytest.raises(mim_capacitance.ModelError, match=message):
        mim_capacitance.model_parameters(root)


def test_extracted_groups_match_the_hand_value():
    env = dict(os.environ, PDK="ihp-sg13g2")
    for command in (["make", "-s", "build/cells/cmim_binary.gds"],
                    ["signoff", "extract", "signoff/liftree.toml", "cmim_binary"]):
        print(*command)
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
    parameters = mim_capacitance.model_parameters(os.environ.get("PDK_ROOT", "/opt/pdk"))
    measured = mim_capacitance.run_bench()
    for group, units in enumerate((1, 2, 4, 8)):
        hand = mim_capacitance.hand_capacitance(units, 5.0, 5.0, parameters) * 1e15
        plates, node = measured[group]
        print(f"group {group}: hand {hand:.2f} fF, plates {plates:.2f} fF, node {node:.2f} fF")
        assert plates == pytest.approx(hand, rel=0.10)
        assert node > plates


def test_bench_without_netlist_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(mim_capacitance.DECK.read_text().replace(
        "../build/extracted/cmim_binary.spice", str(tmp_path / "absent.spice")))
    with pytest.raises(mim_capacitance.BenchError):
        mim_capacitance.run_bench(deck)
