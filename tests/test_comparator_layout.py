# Comparator layout and rows without dummies

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"INP", "INN", "REFP", "REFN", "CLK", "OUTP", "OUTN", "READY", "VDD", "VSS"}
PAIRS = {"comparator_signal_pair", "comparator_reference_pair",
         "comparator_latch_nmos_pair", "comparator_latch_pmos_pair"}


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


def test_comparator_netlist_holds_every_device(comparator):
    lines = [line.split() for line in (comparator / "comparator_layout.spice").read_text().splitlines()
             if line.startswith("M")]
    dummies = [words for words in lines if len(set(words[1:5])) == 1]
    assert len(dummies) == 8

    # Merge the units of each device as LVS does, sources and drains either way round
    devices = {}
    for words in lines:
        if words not in dummies:
            key = (words[5], frozenset((words[1], words[3])), words[2], words[4])
            devices[key] = devices.get(key, 0.0) + float(words[6][2:-1])
    assert len(devices) == 47
    assert devices[("sg13_lv_nmos", frozenset(("XP", "TAIL")), "INPI", "VSS")] == pytest.approx(6.0)
    assert devices[("sg13_lv_nmos", frozenset(("TAIL", "VSS")), "CLK", "VSS")] == pytest.approx(8.0)
    assert all(float(words[7][2:-1]) >= 0.13 for words in lines)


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
