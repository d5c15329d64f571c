# Compact pair: shared-diffusion islands

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
ACTIV = (1, 0)
POLY = (5, 0)


def gencell(cell, words, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"gencell pair {cell} {' '.join(words)}")
    return subprocess.run([str(ROOT / "generators/gencell"), "pair", cell, *words], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def drawn(cell, words, out):
    result = gencell(cell, words, out)
    assert result.returncode == 0, result.stderr
    return out / f"{cell}.gds", (out / f"{cell}.spice").read_text()


# Island fingers in drawing order, as (drain, gate, source) of each netlist line
def island_fingers(netlist, island):
    fingers = []
    for line in netlist.splitlines():
        match = re.match(rf"M{island}_(\d+) (\S+) (\S+) (\S+) ", line)
        if match:
            fingers.append((int(match.group(1)), match.group(2), match.group(3), match.group(4)))
    return [finger[1:] for finger in sorted(fingers)]


# Gate counts of every diffusion island that carries a gate, left to right, bottom row first
def islands(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    activ.merge()
    gates = db.Region(top.begin_shapes_rec(layout.layer(*POLY))) & activ
    counts = []
    for polygon in activ.each():
        inside = gates.interacting(db.Region(polygon))
        if inside.count():
            box = polygon.bbox()
            counts.append((box.bottom, box.left, inside.count()))
    return [count for _, _, count in sorted(counts)]


def test_compact_row_is_one_island_between_dummies(tmp_path):
    gds, netlist = drawn("compact", ["w=5", "l=0.3", "fingers=4", "compact=1"], tmp_path)
    assert islands(gds) == [1, 8, 1]
    fingers = island_fingers(netlist, "I1")
    assert [gate for _, gate, _ in fingers] == ["GA", "GB", "GB", "GA"] * 2
    columns = [fingers[0][0]] + [source for _, _, source in fingers]
    assert columns == ["DA", "S", "DB", "S", "DA", "S", "DB", "S", "DA"]
    for drain, _, source in fingers:
        assert {drain, source} in ({"DA", "S"}, {"DB", "S"})
    assert netlist.count("MDUM") == 2
    assert re.search(r"^MDUM\d+ B B B B ", netlist, re.M)


def test_compact_second_row_swaps_its_devices(tmp_path):
    gds, netlist = drawn("compact2", ["type=pmos", "w=4", "l=0.2", "fingers=4", "rows=2", "compact=1"], tmp_path)
    assert islands(gds) == [1, 4, 1, 1, 4, 1]
    assert [gate for _, gate, _ in island_fingers(netlist, "I1")] == ["GA", "GB", "GB", "GA"]
    assert [gate for _, gate, _ in island_fingers(netlist, "I2")] == ["GB", "GA", "GA", "GB"]


def test_compact_pair_passes_the_pair_check(tmp_path):
    gds, _ = drawn("checked", ["w=5", "l=0.3", "fingers=4", "compact=1"], tmp_path)
    command = [sys.executable, str(ROOT / "rules/pair_check.py"), str(gds)]
    print(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass" in result.stdout


def test_compact_off_draws_the_usual_pair(tmp_path):
    _, plain = drawn("plain", ["w=4", "fingers=4"], tmp_path)
    _, off = drawn("off", ["w=4", "fingers=4", "compact=0"], tmp_path)
    body = [line.replace("off", "plain") for line in off.splitlines()[1:]]
    assert plain.splitlines()[1:] == body
    assert "MI1_" not in plain


@pytest.mark.parametrize("words, message", [
    (["compact=1", "shared_source=0"], "compact = 1 needs shared_source = 1"),
    (["compact=2"], "compact = '2' is not one of 0, 1"),
    (["compact=yes"], "compact = 'yes' is not one of 0, 1"),
    (["compact=1", "fingers=3"], "fingers = 3 cannot be split"),
    (["form=single", "compact=1"], "compact = 1 does not apply to form = single"),
    (["form=tgate", "compact=1"], "compact = 1 does not apply to form = tgate"),
])
def test_bad_compact_pairs_are_refused(words, message, tmp_path):
    result = gencell("refused", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "refused.gds").exists()
