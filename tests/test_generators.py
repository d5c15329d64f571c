# Generator refusals and outputs

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = sorted(p.stem for p in (ROOT / "generators").glob("*.tcl") if p.stem not in ("lib", "run"))
SUFFIXES = ("mag", "gds", "spice")


def run(generator, cell, words, out, **environment):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    env.update(environment)
    print(f"gencell {generator} {cell} {' '.join(words)} {environment}")
    return subprocess.run([str(ROOT / "generators/gencell"), generator, cell, *words],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def plant_stale_outputs(out, cell):
    out.mkdir(parents=True, exist_ok=True)
    for suffix in SUFFIXES:
        (out / f"{cell}.{suffix}").write_text("stale\n")


def assert_no_outputs(out, cell):
    left = [suffix for suffix in SUFFIXES if (out / f"{cell}.{suffix}").exists()]
    assert not left, f"outputs left behind: {left}"


def test_every_generator_is_listed():
    assert set(GENERATORS) >= {"pair", "ring_ptap", "ring_nwell", "guarded_pair"}


@pytest.mark.parametrize("generator", GENERATORS)
def test_unknown_kit_is_refused(generator, tmp_path):
    plant_stale_outputs(tmp_path, "cell")
    result = run(generator, "cell", [], tmp_path, PDK="nokit")
    assert result.returncode == 1
    assert "nokit/libs.tech/magic/nokit.magicrc" in result.stderr
    assert "not ihp-sg13g2" in result.stderr
    assert_no_outputs(tmp_path, "cell")


@pytest.mark.parametrize("generator", GENERATORS)
def test_empty_pdk_root_is_refused(generator, tmp_path):
    empty = tmp_path / "empty_pdk_root"
    empty.mkdir()
    out = tmp_path / "out"
    plant_stale_outputs(out, "cell")
    result = run(generator, "cell", [], out, PDK_ROOT=str(empty))
    assert result.returncode == 1
    assert f"{empty}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" in result.stderr
    assert_no_outputs(out, "cell")


@pytest.mark.parametrize("generator", GENERATORS)
def test_defaults_write_every_view(generator, tmp_path):
    result = run(generator, "cell", [], tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        assert (tmp_path / f"cell.{suffix}").stat().st_size > 0
    netlist = (tmp_path / "cell.spice").read_text()
    assert ".subckt cell " in netlist and ".ends cell" in netlist


@pytest.mark.parametrize("generator, words, message", [
    ("pair", ["l=0.12"], "l = 0.12 um is outside 0.13 to 10.0 um"),
    ("pair", ["w=-1"], "w = -1 um is outside"),
    ("pair", ["fingers=0"], "fingers = 0  is outside 1 to 64"),
    ("pair", ["type=xmos"], "type = 'xmos' is not one of nmos, pmos"),
    ("pair", ["w=abc"], "w = 'abc' is not a number"),
    ("pair", ["fingers=2.5"], "fingers = '2.5' is not a whole number"),
    ("pair", ["fingers=3"], "fingers = 3 cannot be split into 2 equal units"),
    ("pair", ["rows=2", "fingers=2"], "fingers = 2 cannot be split into 4 equal units"),
    ("pair", ["rows=3", "fingers=6"], "rows = 3  is outside 1 to 2"),
    ("pair", ["w=0.86", "fingers=2"], "w / fingers = 0.43 um is under 0.44 um"),
    ("pair", ["w=2.003", "fingers=2"], "off the 5 nm grid"),
    ("pair", ["w=2.01", "fingers=2"], "is not a multiple of 10 nm"),
    ("pair", ["dummies=0"], "dummies = 0  is outside 1 to 4"),
    ("pair", ["shared_source=2"], "shared_source = '2' is not one of 0, 1"),
    ("pair", ["colour=red"], "unknown parameter 'colour'"),
    ("pair", ["w"], "parameter 'w' is not of the form name=value"),
    ("pair", ["body=1B"], "body = '1B' is not a net name"),
    ("ring_ptap", ["box=1,1,1,2"], "is empty"),
    ("ring_ptap", ["box=1,2,3"], "is not a box x0,y0,x1,y1 in um"),
    ("ring_ptap", ["box=0,0,4,x"], "is not a box x0,y0,x1,y1 in um"),
    ("ring_ptap", ["width=0.3", "rows=2"], "holds no 2 contact row(s)"),
    ("ring_ptap", ["width=0.29"], "width = 0.29 um is outside 0.3 to 10.0 um"),
    ("ring_nwell", ["rows=5"], "rows = 5  is outside 1 to 4"),
    ("ring_nwell", ["box=0,0,4,4.001"], "off the 5 nm grid"),
    ("guarded_pair", ["ring_width=0.2"], "ring_width = 0.2 um is outside 0.3 to 10.0 um"),
])
def test_bad_parameter_is_refused(generator, words, message, tmp_path):
    plant_stale_outputs(tmp_path, "cell")
    result = run(generator, "cell", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert_no_outputs(tmp_path, "cell")


def test_bad_cell_name_is_refused(tmp_path):
    result = run("pair", "9cell", [], tmp_path)
    assert result.returncode == 1
    assert "cell name '9cell' is not a plain identifier" in result.stderr


def test_generator_outside_the_library_is_refused(tmp_path):
    result = run("../tests/evil", "cell", [], tmp_path)
    assert result.returncode == 1
    assert "generator name '../tests/evil' is not a plain identifier" in result.stderr


def test_unknown_generator_is_refused(tmp_path):
    result = run("spiral", "cell", [], tmp_path)
    assert result.returncode == 1
    assert "no generator file" in result.stderr


def test_narrowest_finger_is_drawn(tmp_path):
    result = run("pair", "cell", ["type=pmos", "w=0.88", "fingers=2"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "w=0.44u l=0.13u" in (tmp_path / "cell.spice").read_text()


def test_pair_netlist_names_every_unit(tmp_path):
    result = run("pair", "cell", ["w=4", "l=0.2", "fingers=4", "rows=2", "shared_source=0"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "cell.spice").read_text().splitlines()
    assert ".subckt cell DA DB GA GB SA SB B" in lines
    units = [line for line in lines if line.startswith(("MA", "MB"))]
    dummies = [line for line in lines if line.startswith("MDUM")]
    assert len(units) == 8 and len(dummies) == 4
    assert all("w=1u l=0.2u" in line for line in units + dummies)
