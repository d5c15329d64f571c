# Trim tree and slice layouts, and the strip generator

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
TAPS = {f"{side}{k}" for side in "PN" for k in range(17)}
TREE_PORTS = TAPS | {f"TRIM{k}" for k in range(5)} | {"REFP", "REFN", "VDD", "VSS"}
SLICE_PORTS = TAPS | {f"TRIM{k}" for k in range(5)} | {"INP", "INN", "CLK", "OUTP", "OUTN", "READY", "VDD", "VSS"}
# Layers that the two selector halves draw alike: Activ, GatPoly, Cont, Metal1, Metal2
MIRRORED = [(1, 0), (5, 0), (6, 0), (8, 0), (10, 0)]


def layout(cell, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"cells/layout {cell}")
    return subprocess.run([str(ROOT / "cells/layout"), cell], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("slice")
    for cell in ("comparator", "trim_tree", "slice"):
        result = layout(cell, out)
        assert result.returncode == 0, result.stderr
        print(result.stdout.strip())
    return out


def labels(gds, every=False):
    library = db.Layout()
    library.read(str(gds))
    top = library.top_cell()
    found = {}
    for index in library.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(shape.bbox())
    if not every:
        found = {name: boxes[0] for name, boxes in found.items()}
    return library, top, found


def subckt(spice):
    lines = spice.read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    return header.split()[2:], [line for line in lines if line[:1] in "MX"]


def test_tree_ports_and_devices(built):
    ports, devices = subckt(built / "trim_tree_layout.spice")
    assert set(ports) == TREE_PORTS
    assert len(devices) == 170
    assert sum(" sg13_lv_nmos " in line for line in devices) == 85
    assert all("w=0.6u" in line for line in devices if "sg13_lv_nmos" in line)
    assert all("w=1u" in line for line in devices if "sg13_lv_pmos" in line)
    _, _, found = labels(built / "trim_tree.gds")
    assert TREE_PORTS <= set(found)


def test_selector_halves_mirror(built):
    library, top, found = labels(built / "trim_tree.gds")
    ys = [found[name].center().y for name in TAPS]
    window = db.Box(-5300, min(ys) - 2000, 5300, max(ys) + 2000)
    for layer, datatype in MIRRORED:
        index = library.find_layer(layer, datatype)
        region = (db.Region(top.begin_shapes_rec(index)) & db.Region(window)).merged()
        mirrored = region.transformed(db.Trans(db.Trans.M90))
        difference = region ^ mirrored
        print(f"layer {layer}/{datatype}: {region.count()} shapes, {difference.area()} nm2 differ")
        assert region.count() > 0
        assert difference.is_empty()


def test_taps_pair_up_across_the_middle(built):
    _, _, found = labels(built / "trim_tree.gds", every=True)
    for k in range(17):
        right = sorted((box.center().x, box.center().y) for box in found[f"P{k}"])
        left = sorted((-box.center().x, box.center().y) for box in found[f"N{k}"])
        assert all(x > 0 for x, _ in right)
        assert right == left


def test_slice_holds_both_parts(built):
    ports, devices = subckt(built / "slice_layout.spice")
    assert set(ports) == SLICE_PORTS
    assert [line.split()[-1] for line in devices] == ["comparator", "trim_tree"]
    library, top, found = labels(built / "slice.gds")
    assert SLICE_PORTS <= set(found)
    children = {library.cell(instance.cell_index).name for instance in top.each_inst()}
    assert {"comparator", "trim_tree"} <= children
    assert found["CLK"].center().y > 0 > found["TRIM0"].center().y


def test_slice_needs_its_parts(tmp_path):
    result = layout("slice", tmp_path)
    assert result.returncode == 1
    assert "build the comparator first" in result.stderr
    assert not (tmp_path / "slice.gds").exists()


def strip(spec, tmp_path):
    env = dict(os.environ, LIFTREE_STRIP=spec)
    print(f"strip case: {spec}")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT_RC),
                           str(ROOT / "tests/cases/strip_case.tcl")], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)


BASE = "nfinger 600 pfinger 1000 length 130 base 0 flip 0 left 0 right 4000"


def test_strip_joins_and_packs(tmp_path):
    islands = "{300 {{A A} {R R} {B B}} {S0 S1} {SB0 SB1}} {1830 {{C C} {R R} {D D}} {S2 S3} {SB2 SB3}}"
    result = strip(f"{BASE} islands {{{islands}}}", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("strip_case:")]
    assert "strip_case: netlist 8 devices" in lines
    channel = [line for line in lines if line.startswith("strip_case: R ")]
    assert channel and "channel" in channel[0]
    assert not any(line.startswith(f"strip_case: {net} ") for line in lines for net in "ABCD")


@pytest.mark.parametrize("islands, message", [
    ("{300 {{A A} {B B}} {S0 S1} {SB0 SB1}}", "has 2 columns for 2 gates"),
    ("{300 {{A VSS} {B B}} {G} {G}}", "would take VSS down to the lowest channel level"),
    ("{300 {{VDD A} {B B} {A A}} {G H} {G H}}", "but VDD took the higher channel level"),
    ("{300 {{A A} {B B}} {G} {G}} {1500 riser A}", "a riser joins VSS or VDD to its tap strip"),
])
def test_strip_refuses_a_bad_island(islands, message, tmp_path):
    result = strip(f"{BASE} islands {{{islands}}}", tmp_path)
    assert result.returncode == 1
    assert message in result.stdout + result.stderr, result.stdout + result.stderr
