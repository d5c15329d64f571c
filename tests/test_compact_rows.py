# Tight rows and track order of the pair generator

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


def gencell(cell, words, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"gencell pair {cell} {' '.join(words)}")
    return subprocess.run([str(ROOT / "generators/gencell"), "pair", cell, *words], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def height(gds):
    library = db.Layout()
    library.read(str(gds))
    return library.top_cell().dbbox().height()


def devices(spice):
    return sorted(line.split(None, 1)[1] for line in spice.read_text().splitlines() if line.startswith("M"))


@pytest.mark.parametrize("words", [
    [],
    ["type=pmos"],
    ["w=4", "l=0.2", "fingers=4", "rows=2"],
    ["form=tgate", "dummies=0", "w=0.6", "pmos_w=1.0", "fingers=1"],
])
def test_tight_rows_are_shorter_with_the_same_devices(words, tmp_path):
    for name, extra in (("plain", []), ("tight", ["tight=1"])):
        result = gencell(name, words + extra, tmp_path)
        assert result.returncode == 0, result.stderr
    assert height(tmp_path / "tight.gds") < height(tmp_path / "plain.gds") - 1.0
    assert devices(tmp_path / "tight.spice") == devices(tmp_path / "plain.spice")


def test_defaults_keep_their_title(tmp_path):
    result = gencell("plain", [], tmp_path)
    assert result.returncode == 0, result.stderr
    title = (tmp_path / "plain.spice").read_text().splitlines()[0]
    assert "tight" not in title and "order" not in title
    result = gencell("tight", ["tight=1"], tmp_path)
    assert "tight 1" in (tmp_path / "tight.spice").read_text().splitlines()[0]


def test_track_order_is_taken(tmp_path):
    result = gencell("ordered", ["shared_source=0", "order=DA,SA,SB,DB"], tmp_path)
    assert result.returncode == 0, result.stderr
    result = gencell("plain", ["shared_source=0"], tmp_path)
    assert devices(tmp_path / "ordered.spice") == devices(tmp_path / "plain.spice")


@pytest.mark.parametrize("words, message", [
    (["order=DA,DB"], "does not name each of DA,DB,S once"),
    (["order=DA,DB,S,S"], "does not name each of DA,DB,S once"),
    (["order=DA,DB,SA"], "does not name each of DA,DB,S once"),
    (["form=single", "order=D,S"], "order = D,S does not apply to form = single"),
    (["tight=2"], "tight = '2' is not one of 0, 1"),
])
def test_bad_options_are_refused(words, message, tmp_path):
    result = gencell("bad", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "bad.gds").exists()
