# Comparator study tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import comparator_study  # noqa: E402

NETLIST = (ROOT / "tests/fixtures/comparator_reference.spice").read_text()


def printed(pairs):
    return "".join(f"decision {mid} {value}\n" for mid, value in pairs)


def test_threshold_is_the_middle_of_the_last_interval():
    output = printed([(0.0, 1.2), (-0.025, -1.2), (-0.0125, 1.2), (-0.01875, -1.2)])
    assert comparator_study.threshold(output, -0.05, 0.05, 4) == pytest.approx(-0.015625)


@pytest.mark.parametrize("value, side", [(1.2, "above"), (-1.2, "below")])
def test_stuck_comparator_gives_no_threshold(value, side):
    with pytest.raises(comparator_study.StudyError, match=f"no straddle.*{side}"):
        comparator_study.threshold(printed([(0.0, value), (0.025, value)]), -0.05, 0.05, 2)


def test_crossed_decisions_fail():
    with pytest.raises(comparator_study.StudyError, match="cross"):
        comparator_study.threshold(printed([(0.0, -1.2), (0.01, 1.2), (0.005, -1.2), (-0.01, 1.2)]), -0.05, 0.05, 4)


@pytest.mark.parametrize("output", ["", "garbage\n", printed([(0.0, 1.2)])])
def test_missing_or_short_output_fails(output):
    with pytest.raises(comparator_study.StudyError):
        comparator_study.threshold(output, -0.05, 0.05, 3)


def test_variant_adds_equal_capacitors_to_the_signal_gates():
    text = comparator_study.netlist_variant(NETLIST, extra_signal_f=0.3)
    assert "cstudyp HINP 0 0.3f" in text and "cstudyn HINN 0 0.3f" in text


def test_variant_widens_only_the_reference_pair():
    text = comparator_study.netlist_variant(NETLIST, reference_scale=1.2)
    assert "XM3 XP HREFN TAIL VSS sg13_lv_nmos w=6u" in text
    assert "XM4 XN HREFP TAIL VSS sg13_lv_nmos w=6u" in text
    assert "XM1 XP HINP TAIL VSS sg13_lv_nmos w=5u" in text


def test_variant_keeps_mismatch_on_one_group():
    text = comparator_study.netlist_variant(NETLIST + "xon1n in vdd s1 vss sg13_lv_nmos w=0.6u l=0.13u\n", mismatch="inputs")
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}
    assert "mm_ok=0" not in lines["XM1"]
    assert lines["XM5"].endswith("mm_ok=0") and lines["XHPN"].endswith("mm_ok=0")
    assert lines["xon1n"].endswith("mm_ok=0")


def run(*arguments):
    print("comparator_study", *arguments)
    return subprocess.run([sys.executable, "benches/comparator_study.py", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_missing_netlist_fails(tmp_path):
    assert run("kick", "--netlist", tmp_path / "none.spice").returncode == 2


def test_netlist_without_comparator_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    assert run("kick", "--netlist", netlist).returncode == 2


@pytest.mark.parametrize("option", [["--groups", "nothing"], ["--samples", "1"]])
def test_bad_options_are_refused(option):
    assert run("offset", *option).returncode == 2
