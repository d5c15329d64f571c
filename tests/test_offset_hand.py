# Offset hand calculation tests

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/offset_hand.py"
NETLIST = ROOT / "tests/cases/comparator_offset.spice"
HAND_MV = 2 * 3.9 / math.sqrt(6 * 0.2)


def run(*arguments):
    print("offset_hand", *arguments)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


# Four 6/0.2 um input devices at 3.9 mV um each
def test_hand_value_of_the_input_devices():
    result = run("--netlist", NETLIST)
    assert result.returncode == 0
    assert f"sigma = {HAND_MV:.2f} mV" in result.stdout


@pytest.mark.parametrize("ratio, code", [(0.74, 1), (0.76, 0), (1.59, 0), (1.61, 1), (2.0, 1), (0.5, 1)])
def test_ratio_limits(ratio, code):
    assert run("--netlist", NETLIST, "--measured", HAND_MV * ratio).returncode == code


def write_report(path, figures):
    path.write_text(json.dumps({"figures": figures}))
    return path


@pytest.mark.parametrize("ratio, code", [(1.2, 0), (3.0, 1)])
def test_figure_from_the_report(tmp_path, ratio, code):
    report = write_report(tmp_path / "report.json", {"spec.comparator_offset_sigma": HAND_MV * ratio})
    assert run("--netlist", NETLIST, "--report", report).returncode == code


@pytest.mark.parametrize("figures", [{}, {"spec.comparator_offset_sigma": 0},
                                     {"spec.comparator_offset_sigma": "nan"}])
def test_report_without_a_usable_figure_fails(tmp_path, figures):
    report = write_report(tmp_path / "report.json", figures)
    result = run("--netlist", NETLIST, "--report", report)
    assert result.returncode == 2
    assert "cannot check" in result.stderr


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{figures: ")
    assert run("--netlist", NETLIST, "--report", report).returncode == 2


def test_missing_report_fails(tmp_path):
    assert run("--netlist", NETLIST, "--report", tmp_path / "none.json").returncode == 2


def test_negative_measurement_fails():
    assert run("--netlist", NETLIST, "--measured", -8).returncode == 2


def test_missing_netlist_fails(tmp_path):
    assert run("--netlist", tmp_path / "none.spice").returncode == 2


@pytest.mark.parametrize("text", ["garbage\n", ".subckt comparator A B\n.ends\n",
                                  ".subckt comparator A\nXM1 XP HINP TAIL VSS sg13_lv_nmos w=six l=0.2u\n.ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(text)
    assert run("--netlist", netlist).returncode == 2


def test_missing_input_device_fails(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("".join(line + "\n" for line in NETLIST.read_text().splitlines() if not line.startswith("XM4 ")))
    result = run("--netlist", netlist)
    assert result.returncode == 2
    assert "REFP" in result.stderr


def test_missing_mismatch_parameter_fails(tmp_path):
    mismatch = tmp_path / "mismatch.lib"
    mismatch.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    assert run("--netlist", NETLIST, "--mismatch", mismatch).returncode == 2
