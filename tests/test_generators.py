# Generator refusals and outputs

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = sorted(p.stem for p in (ROOT / "generators").glob("*.tcl") if p.stem not in ("lib", "run", "strip"))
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
    assert set(GENERATORS) >= {"pair", "mirror", "ring_ptap", "ring_nwell", "guarded_pair"}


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
    ("pair", ["w=0.58", "fingers=2"], "w / fingers = 0.29 um is under 0.3 um"),
    ("pair", ["form=quad"], "form = 'quad' is not one of pair, single, stack, tgate"),
    ("pair", ["form=single", "rows=2"], "rows = 2 does not apply to form = single"),
    ("pair", ["form=pair", "series=3"], "series = 3 does not apply to form = pair"),
    ("pair", ["form=stack", "series=5"], "series = 5  is outside 2 to 4"),
    ("pair", ["form=stack", "series=1"], "series = 1  is outside 2 to 4"),
    ("pair", ["form=tgate", "type=pmos"], "type = pmos does not apply to form = tgate"),
    ("pair", ["form=tgate", "body=VSS"], "body = VSS does not apply to form = tgate"),
    ("pair", ["form=tgate", "pmos_w=x"], "pmos_w = 'x' is not a number"),
    ("pair", ["form=tgate", "pmos_w=0.1"], "pmos_w = 0.1 um is outside 0.15 to 200.0 um"),
    ("pair", ["form=tgate", "w=0.3", "pmos_w=0.2", "fingers=1"], "pmos_w / fingers = 0.2 um is under 0.3 um"),
    ("pair", ["form=single", "w=0.305", "fingers=1"], "is not a multiple of 10 nm"),
    ("mirror", ["ratio=0"], "ratio = 0  is outside 1 to 8"),
    ("mirror", ["ratio=9"], "ratio = 9  is outside 1 to 8"),
    ("mirror", ["fingers=3"], "fingers = 3 cannot be split into the reference device's 2 equal units"),
    ("mirror", ["cascode_l=0.1"], "cascode_l = 0.1 um is outside 0.13 to 10.0 um"),
    ("mirror", ["cascode_w=0.5", "fingers=2"], "cascode_w / fingers = 0.25 um is under 0.3 um"),
    ("mirror", ["l=1.0001"], "off the 5 nm grid"),
    ("mirror", ["type=cmos"], "type = 'cmos' is not one of nmos, pmos"),
    ("mirror", ["ratio=two"], "ratio = 'two' is not a whole number"),
    ("pair", ["w=2.003", "fingers=2"], "off the 5 nm grid"),
    ("pair", ["w=2.01", "fingers=2"], "is not a multiple of 10 nm"),
    ("pair", ["dummies=0"], "a pair needs at least one dummy at each end"),
    ("pair", ["form=single", "dummies=5"], "dummies = 5  is outside 0 to 4"),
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
    result = run("pair", "cell", ["type=pmos", "w=0.6", "fingers=2"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "w=0.3u l=0.13u" in (tmp_path / "cell.spice").read_text()


def test_pair_netlist_names_every_unit(tmp_path):
    result = run("pair", "cell", ["w=4", "l=0.2", "fingers=4", "rows=2", "shared_source=0"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "cell.spice").read_text().splitlines()
    assert ".subckt cell DA DB GA GB SA SB B" in lines
    units = [line for line in lines if line.startswith(("MA", "MB"))]
    dummies = [line for line in lines if line.startswith("MDUM")]
    assert len(units) == 8 and len(dummies) == 4
    assert all("w=1u l=0.2u" in line for line in units + dummies)


def netlist_of(tmp_path, generator, words):
    result = run(generator, "cell", words, tmp_path)
    assert result.returncode == 0, result.stderr
    return (tmp_path / "cell.spice").read_text().splitlines()


def test_single_device_between_dummies(tmp_path):
    lines = netlist_of(tmp_path, "pair", ["form=single", "type=pmos", "w=1.2", "fingers=3", "body=VDD"])
    assert ".subckt cell D G S VDD" in lines
    assert "M1 D G S VDD sg13_lv_pmos w=1.2u l=0.13u" in lines
    assert sum(line.startswith("MDUM") for line in lines) == 2


def test_series_stack_chains_its_devices(tmp_path):
    lines = netlist_of(tmp_path, "pair", ["form=stack", "series=3", "body=VSS"])
    assert ".subckt cell D G1 G2 G3 S VSS" in lines
    for line in ("M1 D G1 N1 VSS", "M2 N1 G2 N2 VSS", "M3 N2 G3 S VSS"):
        assert any(entry.startswith(line + " sg13_lv_nmos") for entry in lines), line


def test_transmission_gate_has_both_devices(tmp_path):
    lines = netlist_of(tmp_path, "pair", ["form=tgate", "w=0.6", "pmos_w=1.2", "fingers=2"])
    assert ".subckt cell A Y GN GP VDD VSS" in lines
    assert "MN A GN Y VSS sg13_lv_nmos w=0.6u l=0.13u" in lines
    assert "MP A GP Y VDD sg13_lv_pmos w=1.2u l=0.13u" in lines
    assert "MDUM3 VDD VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u" in lines


@pytest.mark.parametrize("ratio, pattern", [
    (1, "A B B A"),
    (2, "B A B B A B"),
    (3, "B A B B B B A B"),
])
def test_mirror_places_reference_and_output_symmetrically(tmp_path, ratio, pattern):
    lines = netlist_of(tmp_path, "mirror", [f"ratio={ratio}"])
    assert ".subckt cell REF OUT VC VSS" in lines
    mirror = [line.split()[0][1] for line in lines if line.startswith(("MA", "MB"))]
    cascode = [line.split()[0][2] for line in lines if line.startswith(("MCA", "MCB"))]
    assert " ".join(mirror) == pattern
    assert cascode == mirror
    assert "MA1 XA REF VSS VSS sg13_lv_nmos w=1u l=1u" in lines
    assert "MCB1 OUT VC XB VSS sg13_lv_nmos w=1u l=0.5u" in lines


def test_pmos_mirror_hangs_from_vdd(tmp_path):
    lines = netlist_of(tmp_path, "mirror", ["type=pmos"])
    assert ".subckt cell REF OUT VC VDD" in lines
    assert "MA1 XA REF VDD VDD sg13_lv_pmos w=1u l=1u" in lines
