# KLayout LVS check

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules/klayout_lvs.py"

specification = importlib.util.spec_from_file_location("klayout_lvs", CHECK)
klayout_lvs = importlib.util.module_from_spec(specification)
specification.loader.exec_module(klayout_lvs)


def check(*arguments):
    print("klayout_lvs", *arguments)
    return subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    result = subprocess.run([str(ROOT / "generators/gencell"), "pair", "pair_small"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return out


def copy_cell(source, target, edit=None):
    target.mkdir(parents=True, exist_ok=True)
    (target / "pair_small.gds").write_bytes((source / "pair_small.gds").read_bytes())
    netlist = (source / "pair_small.spice").read_text()
    (target / "pair_small.spice").write_text(edit(netlist) if edit else netlist)
    return target / "pair_small.gds"


def test_shorted_dummy_is_dropped():
    text = ".subckt c A G B\nMDUM1 B B B B sg13_lv_nmos w=1u l=0.13u\nM1 A G B B sg13_lv_nmos w=1u l=0.13u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 1
    assert "MDUM1" not in kept and "M1 A G B B" in kept


def test_device_with_one_free_terminal_is_kept():
    text = ".subckt c A B\nM1 B B B A sg13_lv_nmos w=1u l=0.13u\nM2 A B B B sg13_lv_nmos w=1u l=0.13u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 0 and "M1 B B B A" in kept and "M2 A B B B" in kept


def test_continuation_line_is_joined():
    text = ".subckt c A\nMDUM1 A A A A sg13_lv_nmos\n+ w=1u l=0.13u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 1 and "w=1u" not in kept


def test_shorted_dummy_capacitor_is_dropped():
    text = ".subckt c T B VSS\nCDUM_1 VSS VSS cap_cmim w=5u l=5u\nC0_1 T B cap_cmim w=5u l=5u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 1
    assert "CDUM_1" not in kept and "C0_1 T B cap_cmim" in kept


def test_capacitor_with_two_plate_nets_is_kept():
    text = ".subckt c T B\nC1 B T cap_cmim w=5u l=5u\nC2 T B cap_cmim w=5u l=5u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 0 and "C1 B T" in kept and "C2 T B" in kept


def test_shorted_dummy_resistor_is_dropped():
    text = ".subckt c T0 T1 B\nRDUM1 B B B rppd w=2u l=1u\nR1 T0 T1 B rppd w=2u l=1u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 1
    assert "RDUM1" not in kept and "R1 T0 T1 B rppd" in kept


def test_resistor_with_one_free_terminal_is_kept():
    text = ".subckt c T0 B\nR1 T0 T0 B rppd w=2u l=1u\nR2 B B T0 rppd w=2u l=1u\n.ends c\n"
    kept, dropped = klayout_lvs.drop_shorted_devices(text)
    assert dropped == 0 and "R1 T0 T0 B" in kept and "R2 B B T0" in kept


@pytest.mark.parametrize("text, message", [
    (".subckt c A B\nR1 A B rppd w=2u l=1u\n.ends c\n", "poly resistor line is not 'R n1 n2 substrate model ...'"),
    (".subckt c A\nthis is not spice\n.ends c\n", "unparsed netlist line"),
    ("M1 A B C D sg13_lv_nmos\n", "netlist holds no .subckt"),
    (".subckt c A\nM1 A B sg13_lv_nmos\n.ends c\n", "MOS line with too few fields"),
    (".subckt c A\nC1 A A\n.ends c\n", "capacitor line with too few fields"),
    ("+ w=1u\n.subckt c A\n.ends c\n", "continuation line before any element"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(klayout_lvs.CheckError, match=message):
        klayout_lvs.drop_shorted_devices(text)


def test_drawn_pair_matches(drawn, tmp_path):
    result = check("--work", tmp_path / "work", drawn / "pair_small.gds")
    assert result.returncode == 0, result.stdout
    assert "pass  pair_small: 2 device(s) match, 2 shorted dummy line(s)" in result.stdout


def test_wrong_width_fails(drawn, tmp_path):
    gds = copy_cell(drawn, tmp_path / "cell", lambda text: text.replace("MA1 DA GA S B sg13_lv_nmos w=1u", "MA1 DA GA S B sg13_lv_nmos w=1.2u"))
    result = check("--work", tmp_path / "work", gds)
    assert result.returncode == 1
    assert "FAIL  pair_small" in result.stdout


def test_swapped_gates_fail(drawn, tmp_path):
    gds = copy_cell(drawn, tmp_path / "cell", lambda text: text.replace("MB1 DB GB", "MB1 DB GA"))
    result = check("--work", tmp_path / "work", gds)
    assert result.returncode == 1
    assert "FAIL  pair_small" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = check("--work", tmp_path / "work", tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "missing file" in result.stdout


def test_garbled_layout_fails(drawn, tmp_path):
    gds = copy_cell(drawn, tmp_path / "cell")
    gds.write_bytes(os.urandom(4096))
    result = check("--work", tmp_path / "work", gds)
    assert result.returncode == 1
    assert "FAIL  pair_small" in result.stdout


def test_listed_miss_passes_and_unlisted_fails(drawn, tmp_path):
    gds = copy_cell(drawn, tmp_path / "cell", lambda text: text.replace("w=1u", "w=2u"))
    pending = tmp_path / "pending"
    pending.write_text("liftree-own:klayout_lvs:pair_small  planted width error\n")
    listed = check("--pending", pending, "--work", tmp_path / "work", gds)
    assert listed.returncode == 0, listed.stdout
    assert "miss  pair_small" in listed.stdout
    pending.write_text("liftree-own:klayout_lvs:other_cell  another cell\n")
    unlisted = check("--pending", pending, "--work", tmp_path / "work", gds)
    assert unlisted.returncode == 1


def test_listed_cell_that_matches_fails(drawn, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("liftree-own:klayout_lvs:pair_small  stale row\n")
    result = check("--pending", pending, "--work", tmp_path / "work", drawn / "pair_small.gds")
    assert result.returncode == 1
    assert "its pending row must go" in result.stdout


def test_missing_pending_list_fails(drawn, tmp_path):
    result = check("--pending", tmp_path / "absent", "--work", tmp_path / "work", drawn / "pair_small.gds")
    assert result.returncode == 1
    assert "missing pending list" in result.stdout


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    out = tmp_path_factory.mktemp("ladder")
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    result = subprocess.run([str(ROOT / "generators/gencell"), "ladder_segment", "ladder_small", "n=4", "folded=1"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return out


def test_drawn_ladder_matches(ladder, tmp_path):
    result = check("--work", tmp_path / "work", ladder / "ladder_small.gds")
    assert result.returncode == 0, result.stdout
    assert "pass  ladder_small: 4 device(s) match, 4 shorted dummy line(s)" in result.stdout


def test_ladder_with_wrong_tap_fails(ladder, tmp_path):
    cell = tmp_path / "cell"
    cell.mkdir()
    (cell / "ladder_small.gds").write_bytes((ladder / "ladder_small.gds").read_bytes())
    netlist = (ladder / "ladder_small.spice").read_text()
    changed = netlist.replace("R4 T3 T4 B", "R4 T2 T4 B")
    assert changed != netlist
    (cell / "ladder_small.spice").write_text(changed)
    result = check("--work", tmp_path / "work", cell / "ladder_small.gds")
    assert result.returncode == 1
    assert "FAIL  ladder_small" in result.stdout
