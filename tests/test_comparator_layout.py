# Comparator layout, its hold array and rows without dummies

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"INP", "INN", "REFP", "REFN", "CLK", "OUTP", "OUTN", "READY", "VDD", "VSS"}
PAIRS = {"comparator_signal_pair", "comparator_reference_pair",
         "comparator_latch_nmos_pair", "comparator_latch_pmos_pair"}
HELD = {"HINP", "HINN", "HREFP", "HREFN"}


def load(name, path):
    sys.path.insert(0, str(path.parent))
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


mim_check = load("mim_check", ROOT / "rules/mim_check.py")
gds_input = load("gds_input", ROOT / "rules/gds_input.py")


def layout(out, **environment):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    env.update(environment)
    print(f"cells/layout comparator {environment}")
    return subprocess.run([str(ROOT / "cells/layout"), "comparator"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def gencell(cell, words, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"gencell pair {cell} {' '.join(words)}")
    return subprocess.run([str(ROOT / "generators/gencell"), "pair", cell, *words], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    out = tmp_path_factory.mktemp("comparator")
    result = layout(out)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip())
    return out


def labels(gds):
    library = db.Layout()
    library.read(str(gds))
    top = library.top_cell()
    found = {}
    for index in library.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp.y * library.dbu)
    return library, top, found


def test_comparator_writes_its_views(comparator):
    for name in ("comparator.gds", "comparator.mag", "comparator_layout.spice"):
        assert (comparator / name).stat().st_size > 0, name


def test_comparator_ports_sit_on_their_edges(comparator):
    library, top, found = labels(comparator / "comparator.gds")
    assert PORTS <= set(found), f"missing ports: {PORTS - set(found)}"
    box = top.dbbox()
    for name in ("INP", "INN", "REFP", "REFN"):
        assert min(found[name]) < box.bottom + 1.0, f"{name} is not on the bottom edge"
    for name in ("CLK", "OUTP", "OUTN", "READY"):
        assert max(found[name]) > box.top - 1.0, f"{name} is not on the top edge"


def test_comparator_places_its_pairs_as_subcells(comparator):
    library, top, found = labels(comparator / "comparator.gds")
    children = {library.cell(index).name for index in top.each_child_cell()}
    assert PAIRS <= children, f"missing pair subcells: {PAIRS - children}"


# Gate counts of the diffusion islands of a subcell that carry gates, left to right
def islands(library, name):
    cell = library.cell(library.cell_by_name(name))
    activ = db.Region(cell.begin_shapes_rec(library.layer(1, 0))).merged()
    gates = db.Region(cell.begin_shapes_rec(library.layer(5, 0))) & activ
    found = []
    for polygon in activ.each():
        count = gates.interacting(db.Region(polygon)).count()
        if count:
            found.append((polygon.bbox().left, count))
    return [count for _, count in sorted(found)]


def test_comparator_input_pairs_share_their_diffusion(comparator):
    library, top, found = labels(comparator / "comparator.gds")
    for name in ("comparator_signal_pair", "comparator_reference_pair"):
        assert islands(library, name) == [1, 8, 1], name
    assert islands(library, "comparator_latch_nmos_pair") == [1, 1, 1, 1, 1, 1]
    fingers = [words for words in elements(comparator) if words[0].startswith("MSI1_")]
    assert [words[2] for words in fingers] == ["HINP", "HINN", "HINN", "HINP"] * 2


def elements(out):
    return [line.split() for line in (out / "comparator_layout.spice").read_text().splitlines()
            if line[:1] in ("M", "C")]


def test_comparator_netlist_holds_every_device(comparator):
    lines = [words for words in elements(comparator) if words[0].startswith("M")]
    dummies = [words for words in lines if len(set(words[1:5])) == 1]
    assert len(dummies) == 12

    # Merge the units of each device as LVS does, sources and drains either way round
    devices = {}
    for words in lines:
        if words not in dummies:
            key = (words[5], frozenset((words[1], words[3])), words[2], words[4])
            devices[key] = devices.get(key, 0.0) + float(words[6][2:-1])
    assert len(devices) == 43
    assert devices[("sg13_lv_nmos", frozenset(("XP", "TAIL")), "HINP", "VSS")] == pytest.approx(5.0)
    assert devices[("sg13_lv_nmos", frozenset(("TAIL", "VSS")), "TCLK", "VSS")] == pytest.approx(4.0)

    # Switch drive: SWB inverts SN, SW passes it through a gate tied on
    assert devices[("sg13_lv_nmos", frozenset(("SWB", "VSS")), "SN", "VSS")] == pytest.approx(0.6)
    assert devices[("sg13_lv_pmos", frozenset(("SWB", "VDD")), "SN", "VDD")] == pytest.approx(1.2)
    assert devices[("sg13_lv_nmos", frozenset(("SN", "SW")), "VDD", "VSS")] == pytest.approx(0.3)
    assert devices[("sg13_lv_pmos", frozenset(("SN", "SW")), "VSS", "VDD")] == pytest.approx(0.3)
    assert all(float(words[7][2:-1]) >= 0.13 for words in lines)


def test_comparator_switches_are_one_row_of_identical_devices(comparator):
    switches = {}
    for words in elements(comparator):
        if words[0].startswith("M") and words[2] in ("SW", "SWB"):
            held = {words[1], words[3]} & HELD
            if held:
                switches.setdefault(words[2], {})[held.pop()] = (words[5], words[6], words[7])
    assert set(switches["SW"]) == HELD and set(switches["SWB"]) == HELD
    assert len(set(switches["SW"].values())) == 1 and len(set(switches["SWB"].values())) == 1

    # Gates of the switch strip's rows: six alike in each row, four switches between two dummies
    library, top, found = labels(comparator / "comparator.gds")
    gates = (db.Region(top.begin_shapes_rec(library.layer(5, 0)))
             & db.Region(top.begin_shapes_rec(library.layer(1, 0)))).merged()
    low = [polygon.bbox() for polygon in gates.each() if polygon.bbox().top < 6000]
    for height in (600, 1200):
        row = sorted((box for box in low if box.height() == height), key=lambda box: box.left)
        assert len(row) == 6, f"{len(row)} gates {height} nm wide in the switch rows"
        assert len({(box.bottom, box.top, box.width()) for box in row}) == 1
        assert len({b.left - a.left for a, b in zip(row, row[1:])}) == 1


def test_comparator_hold_capacitors_are_one_group(comparator):
    caps = [words for words in elements(comparator) if words[0].startswith("C")]
    held = {}
    for words in caps:
        held.setdefault(words[1], []).append(words[2])
    assert {net: len(plates) for net, plates in held.items() if net != "VSS"} == {net: 2 for net in HELD}
    assert all(plate == "VSS" for plates in held.values() for plate in plates)
    assert len(held["VSS"]) == 16

    # One grid of equal units over the devices
    library, top, found = labels(comparator / "comparator.gds")
    units = [polygon.bbox() for polygon in
             db.Region(top.begin_shapes_rec(library.layer(36, 0))).merged().each()]
    assert len(units) == 24
    assert {(box.width() * library.dbu, box.height() * library.dbu) for box in units} == {(2.0, 2.0)}
    assert len({box.left for box in units}) == 4 and len({box.bottom for box in units}) == 6


def test_comparator_sits_in_a_closed_ring(comparator):
    result = subprocess.run([sys.executable, str(ROOT / "rules/ring_check.py"), str(comparator / "comparator.gds")],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass: closed substrate ring" in result.stdout


def sheet(cell, words, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"gencell cmim_array {cell} {' '.join(words)}")
    return subprocess.run([str(ROOT / "generators/gencell"), "cmim_array", cell, *words], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


HOLD = ["sheet=1", "rows=4", "columns=2", "w=2", "l=2", "groups=2,2,2,2", "spines=-0.51,0.51,1.53,-1.53"]


def test_sheet_array_mirrors_each_group_through_its_centre(tmp_path):
    result = sheet("hold", HOLD, tmp_path)
    assert result.returncode == 0, result.stderr
    layout, top = gds_input.read_top(str(tmp_path / "hold.gds"))
    units = mim_check.extract_units(layout, top)
    assert len(units) == 24
    assert all(unit.bottom == {"VSS"} for unit in units)
    xs = sorted({unit.x2 for unit in units})
    ys = sorted({unit.y2 for unit in units})
    centre = (xs[0] + xs[-1], ys[0] + ys[-1])
    for group in range(4):
        members = [unit for unit in units if unit.top == {f"T{group}"}]
        assert len(members) == 2, f"T{group} holds {len(members)} units"
        a, b = members
        assert (a.x2 + b.x2, a.y2 + b.y2) == centre
    dummies = [unit for unit in units if unit.top == {"VSS"}]
    assert len(dummies) == 16
    assert all(unit.x2 in (xs[0], xs[-1]) or unit.y2 in (ys[0], ys[-1]) for unit in dummies)


@pytest.mark.parametrize("words, message", [
    (["sheet=1", "columns=4"], "draws two columns of active units"),
    (["sheet=1", "columns=2", "groups=2,2", "spines=0.5"], "gives 1 spine(s) for 2 group(s)"),
    (["sheet=1", "columns=2", "groups=2,2", "spines=0,0.4"], "closer than 0.41 um"),
    (["sheet=1", "columns=2", "groups=2,2", "spines=0.2,-0.205"], "closer than 0.41 um"),
    (["sheet=1", "columns=2", "w=2", "groups=2,2", "spines=0,4.065"], "leaves the sheet under the dummy ties"),
    (["sheet=1", "columns=2", "w=2", "groups=2,2", "spines=-4.065,0"], "leaves the sheet under the dummy ties"),
    (["sheet=1", "columns=2", "groups=2,2", "spines=0,one"], "'one', which is not a number"),
    (["spines=0"], "needs sheet = 1"),
])
def test_sheet_array_refuses_bad_spines(words, message, tmp_path):
    result = sheet("hold", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "hold.gds").exists()


def test_comparator_refuses_another_kit(tmp_path):
    result = layout(tmp_path, PDK="nokit")
    assert result.returncode == 1
    assert "not ihp-sg13g2" in result.stderr
    assert not (tmp_path / "comparator.gds").exists()


@pytest.mark.parametrize("words", [
    ["form=single", "dummies=0", "w=8", "fingers=8", "body=VSS"],
    ["form=stack", "dummies=0", "body=VSS"],
    ["form=tgate", "dummies=0", "w=0.6", "pmos_w=1.0", "fingers=1"],
])
def test_rows_without_dummies_draw(words, tmp_path):
    result = gencell("switch", words, tmp_path)
    assert result.returncode == 0, result.stderr
    netlist = (tmp_path / "switch.spice").read_text()
    assert "MDUM" not in netlist
    assert "sg13_lv_" in netlist


@pytest.mark.parametrize("words, message", [
    (["dummies=0"], "a pair needs at least one dummy at each end"),
    (["form=single", "dummies=-1"], "dummies = -1  is outside 0 to 4"),
    (["form=single", "dummies=5"], "dummies = 5  is outside 0 to 4"),
    (["form=single", "dummies=one"], "dummies = 'one' is not a whole number"),
])
def test_bad_dummy_counts_are_refused(words, message, tmp_path):
    result = gencell("switch", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "switch.gds").exists()


TRIMMED_ROW = r"""
source {lib}
load trimmed -silent
set liftree::drawn {{}}
set units {{{{A 1 X G1 S}} {{B 1 S G2 Y}} {{C 2 X G3 S}}}}
liftree::rows [list [dict create type nmos finger 600 length 130 dummies 0 body S units $units \
    below {{X Y S}} above {{G1 G2 G3}} tight 1 trim {trim}]] {{X}} 0
set out [open {out} w]
foreach item $liftree::drawn {{
    puts $out $item
}}
close $out
exit 0
"""


def trimmed_tracks(tmp_path, trim):
    script = tmp_path / f"trim{trim}.tcl"
    out = tmp_path / f"trim{trim}.txt"
    script.write_text(TRIMMED_ROW.format(lib=ROOT / "generators/lib.tcl", trim=trim, out=out))
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    print(f"magic {script.name}")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert out.exists(), f"{script.name} wrote no tracks"
    tracks = {}
    for line in out.read_text().splitlines():
        net, layer, x0, y0, x1, y1 = line.split()
        if layer == "metal3":
            tracks[net] = (int(x0), int(x1))
    return tracks


def test_trimmed_row_ends_each_track_at_its_vias(tmp_path):
    full = trimmed_tracks(tmp_path, 0)
    trimmed = trimmed_tracks(tmp_path, 1)
    assert set(trimmed) == set(full)
    # Units A, B and C start at 0, 1.23 and 2.46 um; their columns stand 0.51 um apart
    assert trimmed["X"] == (0, 2460 + 150 + 1020 + 150)
    assert trimmed["Y"] == (1890 - 360, 1890 + 360)
    assert trimmed["G1"][1] - trimmed["G1"][0] == 720
    assert trimmed["G3"][0] > full["G3"][0]
    for net, (x0, x1) in trimmed.items():
        assert full[net][0] <= x0 < x1 <= full[net][1] + 450
        assert x1 - x0 >= 720


def test_pair_track_step_spreads_its_tracks(tmp_path):
    heights = {}
    for step in (410, 820):
        result = gencell(f"step{step}", ["w=2", "fingers=2", f"track_step={step}"], tmp_path)
        assert result.returncode == 0, result.stderr
        library = db.Layout()
        library.read(str(tmp_path / f"step{step}.gds"))
        heights[step] = library.top_cell().bbox().height() * library.dbu
    # Two gaps between the three source and drain tracks and one between the gate tracks
    assert heights[820] - heights[410] == pytest.approx(3 * 0.41, abs=0.001)


@pytest.mark.parametrize("words, message", [
    (["track_step=409"], "track_step = 409 nm is outside 410 to 2000 nm"),
    (["track_step=2001"], "track_step = 2001 nm is outside 410 to 2000 nm"),
    (["form=single", "track_step=820"], "track_step = 820 does not apply to form = single"),
    (["track_step=wide"], "track_step = 'wide' is not a whole number"),
])
def test_bad_track_steps_are_refused(words, message, tmp_path):
    result = gencell("stepped", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "stepped.gds").exists()
