# Ladder segment generator, ladder check and resistance bench

import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules/ladder_check.py"
HAND = ROOT / "benches/ladder_hand.py"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SUFFIXES = ("mag", "gds", "spice")
POLYRES = (128, 0)
TOLERANCE = 5
GRID = 5


def generate(cell, words, out):
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print(f"gencell ladder_segment {cell} {' '.join(words)}")
    return subprocess.run([str(ROOT / "generators/gencell"), "ladder_segment", cell, *words],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def run_check(*arguments):
    print("ladder_check", *arguments)
    result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert "Traceback" not in result.stdout + result.stderr
    return result


@pytest.fixture(scope="module")
def folded(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    result = generate("folded16", ["n=16", "folded=1"], out)
    assert result.returncode == 0, result.stderr
    return out / "folded16.gds"


# Copy the cell into a new GDS after an edit of its top cell
def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    edit(layout, top)
    layout.write(str(target))
    return target


def labels(layout, top):
    layer = layout.layer(10, 25)
    return {shape.text.string: shape for shape in top.shapes(layer).each() if shape.is_text()}


def move_label(name, dx, dy):
    def edit(layout, top):
        shape = labels(layout, top)[name]
        text = shape.text
        text.trans = db.Trans(text.trans.disp.x + dx, text.trans.disp.y + dy)
        shape.text = text
    return edit


def swap_labels(first, second):
    def edit(layout, top):
        found = labels(layout, top)
        a, b = found[first].text, found[second].text
        a.string, b.string = second, first
        found[first].text = a
        found[second].text = b
    return edit


def delete_label(name):
    def edit(layout, top):
        labels(layout, top)[name].delete()
    return edit


# Delete the body of the unit at the right end of the lower (or upper) row
def delete_end_dummy(upper):
    def edit(layout, top):
        bodies = list(top.shapes(layout.layer(*POLYRES)).each())
        row = max if upper else min
        level = row(shape.bbox().bottom for shape in bodies)
        end = max((shape for shape in bodies if shape.bbox().bottom == level),
                  key=lambda shape: shape.bbox().right)
        end.delete()
    return edit


def test_folded_cell_passes(folded):
    result = run_check(folded)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "T0 to T16, 16 of 16 string units, 4 dummies, 8 of 8 tap pairs side by side" in result.stdout


# T11 and T5 are the pair m = 3. A shift of one label moves the pair apart by the same amount.
@pytest.mark.parametrize("name, dx, dy, passes", [
    ("T11", TOLERANCE, 0, True),
    ("T11", TOLERANCE + GRID, 0, False),
    ("T11", -TOLERANCE, 0, True),
    ("T11", -TOLERANCE - GRID, 0, False),
    ("T5", TOLERANCE + GRID, 0, False),
    ("T5", 0, TOLERANCE, True),
    ("T5", 0, TOLERANCE + GRID, False),
    ("T11", 0, -TOLERANCE, True),
    ("T11", 0, -TOLERANCE - GRID, False),
    ("T11", 0, TOLERANCE + GRID, False),
])
def test_tap_shift(folded, tmp_path, name, dx, dy, passes):
    gds = edited(folded, tmp_path / "shifted.gds", move_label(name, dx, dy))
    result = run_check(gds)
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    assert ("T11 at" in result.stdout) != passes


def test_wider_tolerance_passes(folded, tmp_path):
    gds = edited(folded, tmp_path / "shifted.gds", move_label("T11", 20, 0))
    assert run_check(gds).returncode == 1
    assert run_check("--tolerance", 20, gds).returncode == 0


@pytest.mark.parametrize("upper, end", [(False, "T0"), (True, "T16")])
def test_missing_end_dummy_fails(folded, tmp_path, upper, end):
    gds = edited(folded, tmp_path / "no_dummy.gds", delete_end_dummy(upper))
    result = run_check(gds)
    assert result.returncode == 1
    assert f"no dummy unit beyond the {end} end of the string" in result.stdout


@pytest.mark.parametrize("first, second, message", [
    ("T5", "T6", "T11 at"),
    ("T3", "T13", "joins T3 and T12, which are not neighbouring taps"),
    ("T7", "T8", "joins T6 and T8, which are not neighbouring taps"),
])
def test_swapped_taps_fail(folded, tmp_path, first, second, message):
    gds = edited(folded, tmp_path / "swapped.gds", swap_labels(first, second))
    result = run_check(gds)
    assert result.returncode == 1
    assert message in result.stdout


def test_missing_tap_fails(folded, tmp_path):
    gds = edited(folded, tmp_path / "no_tap.gds", delete_label("T7"))
    result = run_check(gds)
    assert result.returncode == 1
    assert "tap T7 is missing" in result.stdout


def test_straight_segment_fails(tmp_path):
    result = generate("straight", ["n=4"], tmp_path)
    assert result.returncode == 0, result.stderr
    result = run_check(tmp_path / "straight.gds")
    assert result.returncode == 1
    assert "on the same side of the fold at T2" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode not in (0, 1)
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(17).randbytes(4096))
    result = run_check(path)
    assert result.returncode not in (0, 1)
    assert "cannot read the GDS" in result.stderr


def test_truncated_file_fails(folded, tmp_path):
    data = folded.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    result = run_check(path)
    assert result.returncode not in (0, 1)
    assert "cannot check" in result.stderr


def test_bad_tolerance_is_refused(folded):
    result = run_check("--tolerance", "wide", folded)
    assert result.returncode == 2
    assert "is not a length in nm" in result.stderr


@pytest.mark.parametrize("words, message", [
    (["n=0"], "n = 0  is outside 1 to 256"),
    (["n=257"], "n = 257  is outside 1 to 256"),
    (["n=15", "folded=1"], "n = 15 is odd"),
    (["n=2.5"], "n = '2.5' is not a whole number"),
    (["w=0.45"], "w = 0.45 um is outside 0.5 to 20.0 um"),
    (["l=0.4"], "l = 0.4 um is outside 0.5 to 50.0 um"),
    (["w=wide"], "w = 'wide' is not a number"),
    (["l=1.003"], "l = 1.003 um is off the 5 nm grid"),
    (["w=0.52"], "w = 0.52 um is under 0.53 um"),
    (["w=2.115"], "w = 2.115 um is not a multiple of 10 nm"),
    (["l=0.505"], "l = 0.505 um is not a multiple of 10 nm"),
    (["folded=2"], "folded = '2' is not one of 0, 1"),
    (["body=9B"], "body = '9B' is not a net name"),
])
def test_bad_parameter_is_refused(tmp_path, words, message):
    for suffix in SUFFIXES:
        (tmp_path / f"cell.{suffix}").write_text("stale\n")
    result = generate("cell", words, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    left = [suffix for suffix in SUFFIXES if (tmp_path / f"cell.{suffix}").exists()]
    assert not left, f"outputs left behind: {left}"


def test_folded_netlist_names_the_string(tmp_path):
    result = generate("cell", ["n=4", "folded=1", "w=0.53", "l=0.5"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "cell.spice").read_text().splitlines()
    assert ".subckt cell T0 T1 T2 T3 T4 B" in lines
    units = sorted(line for line in lines if re.match(r"R\d", line))
    assert units == [
        "R1 T1 T0 B rppd w=0.53u l=0.5u",
        "R2 T2 T1 B rppd w=0.53u l=0.5u",
        "R3 T2 T3 B rppd w=0.53u l=0.5u",
        "R4 T3 T4 B rppd w=0.53u l=0.5u",
    ]
    assert sum(line.startswith("RDUM") and " B B B rppd" in line for line in lines) == 4


def test_single_unit_is_drawn(tmp_path):
    result = generate("cell", ["n=1"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "R1 T0 T1 B rppd w=2.11u l=1u" in (tmp_path / "cell.spice").read_text()


def hand(*arguments):
    print("ladder_hand", *arguments)
    return subprocess.run([sys.executable, str(HAND), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def hand_value(*arguments):
    result = hand(*arguments)
    assert result.returncode == 0, result.stderr
    return float(re.search(r"R\(16 units\) = (\S+) Ohm", result.stdout).group(1))


# The plan sized the unit at about 156 Ohm
def test_hand_value_is_near_the_plan():
    value = hand_value()
    assert abs(value / (16 * 156) - 1) < 0.02, value


def test_bench_agrees_with_hand_value():
    assert (ROOT / "build/cells/ladder_folded16.gds").is_file(), "no built cell: run make cells first"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    print("signoff extract signoff/liftree.toml ladder_folded16")
    extract = subprocess.run(["signoff", "extract", "signoff/liftree.toml", "ladder_folded16"],
                             cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    print("ngspice -b benches/ladder_resistance.spice")
    bench = subprocess.run(["ngspice", "-b", "benches/ladder_resistance.spice"],
                           cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    match = re.search(r"ladder_resistance: R\(T0, T16\) = (\S+) Ohm", bench.stdout)
    assert bench.returncode == 0 and match, bench.stdout + bench.stderr
    simulated = float(match.group(1))
    expected = hand_value()
    print(f"bench {simulated:.1f} Ohm, hand {expected:.1f} Ohm")
    assert abs(simulated / expected - 1) < 0.10


def test_missing_model_file_fails(tmp_path):
    result = hand("--models", tmp_path)
    assert result.returncode == 1
    assert "no model file" in result.stderr


@pytest.mark.parametrize("file, pattern, message", [
    ("resistors_mod.lib", r"\+rzspec=35e-6\n", "no parameter rzspec"),
    ("resistors_mod.lib", r"(\+xw=)0\.006", "xw = garbled"),
    ("resistors_mod.lib", r"\+weff=w\+0\.006e-6\n", "weff = '' in subcircuit rppd"),
    ("cornerRES.lib", r"(\.LIB res_typ\n)  \.param rsh_rhigh = 1360\n  \.param rsh_rppd  = 260\.0\n", "no parameter rsh_rppd"),
])
def test_missing_model_parameter_fails(tmp_path, file, pattern, message):
    for name in ("resistors_mod.lib", "cornerRES.lib"):
        shutil.copy(MODELS / name, tmp_path / name)
    path = tmp_path / file
    text = path.read_text()
    replacement = r"\1garbled" if "xw" in pattern else (r"\1" if "LIB" in pattern else "")
    changed = re.sub(pattern, replacement, text, count=1)
    assert changed != text
    path.write_text(changed)
    result = hand("--models", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
