# Energy hand calculation tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/energy_hand.py"
REFERENCE = ROOT / "tests/fixtures/comparator_reference.spice"
sys.path.insert(0, str(ROOT / "benches"))
import energy_hand  # noqa: E402

MODELS = energy_hand.Path(energy_hand.os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"


# The reference device list as an extracted netlist would give it: every diffusion 0.3 um long,
# and 2 fF of wiring from TCLK to VSS
def extracted_stub(tclk_wiring="2f"):
    lines = []
    for line in REFERENCE.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv_" in line:
            width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
            line = re.sub(r"\s+ng=\d+", "", line)
            line += f" ad={0.3 * width:g}p pd={2 * width + 0.6:g}u as={0.3 * width:g}p ps={2 * width + 0.6:g}u"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace(".ends comparator", f"Cw0 TCLK VSS {tclk_wiring}\n.ends comparator")


def write(tmp_path, text, name="comparator.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(*arguments):
    print("energy_hand", *arguments)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def hand(path):
    result = run("--netlist", path)
    assert result.returncode == 0
    return float(re.search(r"energy = ([\d.]+) fJ", result.stdout).group(1))


def test_wiring_adds_its_charge_once_a_firing(tmp_path):
    base = hand(write(tmp_path, extracted_stub("2f"), "a.spice"))
    more = hand(write(tmp_path, extracted_stub("12f"), "b.spice"))
    assert more - base == pytest.approx(10 * 1.2 * 1.2, abs=0.15)


# A gate of 1 um x 1 um adds Cox plus two overlaps, the kit's oxide of 2.24 nm giving 15.4 fF/um2
def test_gate_capacitance_of_a_square_micron():
    kit = energy_hand.constants(MODELS)
    device = [("X", "G", "Y", "nmos", 1e-6, 1e-6, 0.0, 0.0, 0.0, 0.0)]
    _, gates, junctions = energy_hand.net_capacitance("G", device, {}, kit)
    assert gates * 1e15 == pytest.approx(15.41 + 2 * 0.0204 * 15.41, rel=0.01)
    assert junctions == 0.0


def test_junction_of_a_drain():
    kit = energy_hand.constants(MODELS)
    device = [("D", "G", "S", "nmos", 1e-6, 0.13e-6, 1e-12, 4e-6, 0.0, 0.0)]
    _, _, junctions = energy_hand.net_capacitance("D", device, {}, kit)
    assert junctions * 1e15 == pytest.approx(0.976 + 4 * 0.0253 + 0.03, rel=0.01)


@pytest.mark.parametrize("ratio, code", [(0.66, 1), (0.68, 0), (1.49, 0), (1.51, 1), (2.0, 1), (0.5, 1)])
def test_ratio_limits(tmp_path, ratio, code):
    path = write(tmp_path, extracted_stub())
    assert run("--netlist", path, "--measured", hand(path) * ratio).returncode == code


def test_one_of_a_pair_counts_as_their_mean(tmp_path):
    first = extracted_stub().replace(".ends comparator", "Cw1 QP VSS 4f\n.ends comparator")
    second = extracted_stub().replace(".ends comparator", "Cw1 QN VSS 4f\n.ends comparator")
    assert hand(write(tmp_path, first, "a.spice")) == pytest.approx(hand(write(tmp_path, second, "b.spice")), abs=0.05)


def test_schematic_without_diffusions_fails(tmp_path):
    result = run("--netlist", REFERENCE)
    assert result.returncode == 2
    assert "give the extracted netlist" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" TCLK ", " TCLK2 "), "TCLK"),
    (lambda text: text.replace("Cw0 TCLK VSS 2f", "Cw0 TCLK VSS two"), "not a number"),
    (lambda text: text.replace(".subckt comparator", ".subckt other"), "no transistor"),
    (lambda text: text[:len(text) // 3], "no transistor"),
])
def test_garbled_netlist_fails(tmp_path, edit, message):
    result = run("--netlist", write(tmp_path, edit(extracted_stub())))
    assert result.returncode == 2
    assert message in result.stderr


def test_missing_files_fail(tmp_path):
    assert run("--netlist", tmp_path / "none.spice").returncode == 2
    path = write(tmp_path, extracted_stub())
    assert run("--netlist", path, "--models", tmp_path / "none.lib").returncode == 2
    assert run("--netlist", path, "--report", tmp_path / "none.json").returncode == 2


def test_report_figure_is_read(tmp_path):
    path = write(tmp_path, extracted_stub())
    value = hand(path)
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"spec.comparator_energy": %f}}' % value)
    assert run("--netlist", path, "--report", report).returncode == 0
    report.write_text('{"figures": {"spec.comparator_energy": -1}}')
    assert run("--netlist", path, "--report", report).returncode == 2
    report.write_text("not json")
    assert run("--netlist", path, "--report", report).returncode == 2
