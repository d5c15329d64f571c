# Comparator settling bench: figure script on made-up waveforms and the deck on a stub

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_settling as settling  # noqa: E402

SCRIPT = ROOT / "benches/comparator_settling.py"
NETLIST = ROOT / "benches/netlist"
TESTBENCH = ROOT / "benches/comparator_settling.sch"
STUB = ROOT / "tests/cases/sampled_stub.spice"
DEVICES = ROOT / "tests/cases/stub_devices.spice"
CONFIG = ROOT / "signoff/liftree.toml"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
NAMES = ("input_settling_ns", "reference_settling_ns", "inp_disturbance_mv", "ladder_disturbance_mv")

STEP = 0.2e-9
VDD = 1.2


def row_limit(name):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    [row] = [row for row in rows if row["name"] == name]
    return row["max"]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Made-up waveforms, sampled every 10 ps

def times(end):
    return [index * 10e-12 for index in range(int(round(end / 10e-12)) + 1)]


def source(moments, start, end):
    return [start if moment <= STEP else end for moment in moments]


def exponential(moments, start, end, tau, bump=None):
    wave = []
    for moment in moments:
        value = start if moment <= STEP else end + (start - end) * math.exp(-(moment - STEP) / tau)
        if bump and bump[0] <= moment <= bump[1]:
            value += bump[2]
        wave.append(value)
    return wave


# Tau that brings a full step to the tolerance at the given time after the step
def tau_for(settled, size):
    return settled / math.log(abs(size) / settling.TOLERANCE)


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                     for row in rows))


def waveforms(folder, reference=(8.0, 6.0), inputs=(3.0, 2.5), pins=(2e-3, 1e-3), ladder=(5e-3, 4e-3)):
    middle = VDD / 2
    moments = times(30.2e-9)
    write(folder / "reference_settling.txt", {
        "time": moments,
        "v(srefp)": source(moments, 0.0, middle + 0.175),
        "v(srefn)": source(moments, 0.0, middle - 0.175),
        "v(xdut.hrefp)": exponential(moments, 0.0, middle + 0.175, tau_for(reference[0] * 1e-9, middle + 0.175)),
        "v(xdut.hrefn)": exponential(moments, 0.0, middle - 0.175, tau_for(reference[1] * 1e-9, middle - 0.175)),
    })
    moments = times(10.2e-9)
    write(folder / "input_settling.txt", {
        "time": moments,
        "v(sinp)": source(moments, middle - 0.2, middle + 0.2),
        "v(sinn)": source(moments, middle + 0.2, middle - 0.2),
        "v(xdut.hinp)": exponential(moments, middle - 0.2, middle + 0.2, tau_for(inputs[0] * 1e-9, 0.4)),
        "v(xdut.hinn)": exponential(moments, middle + 0.2, middle - 0.2, tau_for(inputs[1] * 1e-9, 0.4)),
    })

    # A kick at the edge that decays over 1 ns, of the given peak on each node
    def kicked(level, peak):
        return [level + (peak * math.exp(-(moment - STEP) / 1e-9) if moment > STEP else 0.0)
                for moment in moments]

    write(folder / "firing.txt", {
        "time": moments,
        "v(clk)": source(moments, 0.0, VDD),
        "v(inp)": kicked(middle + 0.2, pins[0]),
        "v(inn)": kicked(middle - 0.2, -pins[1]),
        "v(tapp)": kicked(middle + 0.175, ladder[0]),
        "v(tapn)": kicked(middle - 0.175, -ladder[1]),
    })
    return folder


def run_script(folder, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([] if environment is not None else [str(folder)])
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60,
                            env=environment if environment is not None else os.environ)
    print(result.stdout + result.stderr)
    return result


def test_figures_of_made_up_waveforms(tmp_path):
    result = run_script(waveforms(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == set(NAMES)
    assert values["input_settling_ns"] == pytest.approx(3.0, abs=0.002)
    assert values["reference_settling_ns"] == pytest.approx(8.0, abs=0.002)
    assert values["inp_disturbance_mv"] == pytest.approx(2.0, rel=0.02)
    assert values["ladder_disturbance_mv"] == pytest.approx(5.0, rel=0.02)


def test_script_reads_the_signoff_run_folder(tmp_path):
    waveforms(tmp_path)
    result = run_script(tmp_path, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["input_settling_ns"] == pytest.approx(3.0, abs=0.002)


def test_script_without_a_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(tmp_path, environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("row, figure, keyword", [
    ("comparator_input_settling", "input_settling_ns", "inputs"),
    ("comparator_reference_settling", "reference_settling_ns", "reference"),
])
@pytest.mark.parametrize("share, meets", [(0.99, True), (1.01, False)])
def test_settling_at_its_limit(tmp_path, row, figure, keyword, share, meets):
    limit = row_limit(row)
    settled = share * limit
    values = {"inputs": (3.0, 2.5), "reference": (8.0, 6.0)}
    values[keyword] = (settled, settled / 2)
    result = run_script(waveforms(tmp_path, reference=values["reference"], inputs=values["inputs"]))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)[figure]
    print(f"{figure} {found} against {limit}")
    assert found == pytest.approx(settled, abs=0.002)
    assert (found <= limit) == meets


@pytest.mark.parametrize("sides", [(4.0, 3.0), (3.0, 4.0)])
def test_settling_takes_the_later_side(tmp_path, sides):
    result = run_script(waveforms(tmp_path, inputs=sides, reference=(sides[1] * 2, sides[0] * 2)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["input_settling_ns"] == pytest.approx(4.0, abs=0.002)
    assert values["reference_settling_ns"] == pytest.approx(8.0, abs=0.002)


@pytest.mark.parametrize("pins, ladder", [((2e-3, 1e-3), (5e-3, 4e-3)), ((1e-3, 2e-3), (4e-3, 5e-3))])
def test_disturbance_takes_the_larger_side(tmp_path, pins, ladder):
    result = run_script(waveforms(tmp_path, pins=pins, ladder=ladder))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inp_disturbance_mv"] == pytest.approx(2.0, rel=0.02)
    assert values["ladder_disturbance_mv"] == pytest.approx(5.0, rel=0.02)


# A wave that leaves the band again counts from its last exit
def test_settling_counts_the_last_exit():
    moments = times(10.2e-9)
    wave = exponential(moments, 0.0, 0.4, tau_for(2e-9, 0.4), bump=(5e-9, 5.5e-9, 5e-3))
    settled = settling.settling(moments, wave, 0.4, STEP)
    print(f"settled {settled * 1e9:.3f} ns after the step")
    assert settled == pytest.approx(5.5e-9 + 10e-12 - STEP, abs=20e-12)


def test_wave_in_the_band_at_the_step_settles_at_once():
    moments = times(2e-9)
    assert settling.settling(moments, [0.4001] * len(moments), 0.4, STEP) == 0.0


def test_wave_outside_the_band_at_the_end_fails(tmp_path):
    waveforms(tmp_path, inputs=(12.0, 2.5))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "still" in result.stderr
    assert not set(figures(result.stdout)) & set(NAMES)


def test_source_that_never_steps_fails():
    moments = times(2e-9)
    with pytest.raises(settling.WaveformError, match="never steps"):
        settling.step_time(moments, [0.6] * len(moments))


# The wave drifts from 0.61 V to 0.60 V up to the edge, then moves by 3 mV and 2 mV
def test_disturbance_from_the_value_at_the_edge():
    moments = times(2e-9)
    wave = []
    for moment in moments:
        if moment <= STEP:
            wave.append(0.61 - 0.01 * moment / STEP)
        else:
            wave.append(0.603 if 1e-9 < moment < 1.2e-9 else 0.598)
    assert settling.disturbance(moments, wave, STEP) == pytest.approx(0.003, abs=1e-6)


def break_file(path, kind):
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "garbage":
        path.write_bytes(b"\x00\x17\xff garbage \x01\n\xfe\xfd\n")
    elif kind == "no header":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif kind == "missing column":
        path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    elif kind == "short row":
        lines[40] = " ".join(lines[40].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif kind == "unparsed value":
        fields = lines[40].split()
        fields[2] = "4.2e-0x"
        lines[40] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif kind == "not finite":
        fields = lines[40].split()
        fields[2] = "nan"
        lines[40] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif kind == "one point":
        path.write_text("\n".join(lines[:2]) + "\n")
    elif kind == "time out of order":
        lines[40], lines[41] = lines[41], lines[40]
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", ["reference_settling.txt", "input_settling.txt", "firing.txt"])
@pytest.mark.parametrize("kind", ["missing", "empty", "garbage", "no header", "missing column",
                                  "short row", "unparsed value", "not finite", "one point",
                                  "time out of order"])
def test_broken_waveforms_fail(tmp_path, name, kind):
    waveforms(tmp_path)
    break_file(tmp_path / name, kind)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "comparator_settling:" in result.stderr
    assert not set(figures(result.stdout)) & set(NAMES)


# The deck on a behavioural sampled-gate comparator

@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    deck = folder / "comparator_settling.spice"
    result = subprocess.run([str(NETLIST), str(TESTBENCH), str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=180, env=dict(os.environ, XSCHEM_WORK=str(folder / "xschem")))
    assert result.returncode == 0, result.stderr
    return deck


def run_deck(deck, folder, hold_p=40e-15, hold_n=40e-15, hold_reference=200e-15, kick=0.0):
    body = deck.read_text().split("\n", 1)[1]
    run = deck.parent / f"run_{folder.name}.sp"
    run.write_text(
        f"* settling test\n.include {DEVICES}\n"
        f".param stub_hold_p={hold_p:.9g} stub_hold_n={hold_n:.9g} "
        f"stub_hold_ref={hold_reference:.9g} stub_kick={kick:.9g}\n.include {STUB}\n{body}")
    print(f"ngspice -b {run}")
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return run_script(folder)


# Resistance of the stand-in trim path, every device a 1 kOhm resistor. With the tap at 1 V and
# the output at 0 V, S1 takes 8 devices from the tap and 2 to S2, S2 takes 6 from the tap and 2 to
# the output, and 2 more run from the tap to the output.
def stub_path_resistance():
    second = (2 * 8 / 10 + 6) / (10 - 2 * 2 / 10)
    return 1e3 / (2 * second + 2)


def test_input_settles_through_the_shared_input(deck, tmp_path):
    hold = 40e-15
    result = run_deck(deck, tmp_path, hold_p=hold, hold_n=hold)
    assert result.returncode == 0, result.stderr
    tau = 1e3 * 15 * hold
    expected = tau * math.log(0.4 / settling.TOLERANCE) * 1e9
    found = figures(result.stdout)["input_settling_ns"]
    print(f"input settling {found} ns, one pole of 15 hold capacitors behind 1 kOhm {expected:.3f} ns")
    assert found == pytest.approx(expected, rel=0.02)


def test_reference_settles_through_its_own_path(deck, tmp_path):
    hold = 200e-15
    result = run_deck(deck, tmp_path, hold_reference=hold)
    assert result.returncode == 0, result.stderr
    tau = (5e3 + stub_path_resistance()) * hold
    expected = tau * math.log((VDD / 2 + 0.175) / settling.TOLERANCE) * 1e9
    found = figures(result.stdout)["reference_settling_ns"]
    print(f"reference settling {found} ns, one pole behind 5 kOhm and the path {expected:.3f} ns")
    assert found == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("hold, meets", [(0.98, True), (1.02, False)])
def test_input_settling_at_its_limit(deck, tmp_path, hold, meets):
    limit = row_limit("comparator_input_settling")
    capacitance = hold * limit * 1e-9 / (1e3 * 15 * math.log(0.4 / settling.TOLERANCE))
    result = run_deck(deck, tmp_path, hold_p=capacitance, hold_n=capacitance)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)["input_settling_ns"]
    print(f"input settling {found} ns against {limit} ns")
    assert (found <= limit) == meets


# One comparator's clock kick reaches the input behind the hold capacitors in reset. The fired
# comparator's switch opens half-way up the edge, so its own capacitor takes the first half.
def test_firing_disturbs_the_input_and_the_ladder(deck, tmp_path):
    hold, kick = 40e-15, 1e-15
    result = run_deck(deck, tmp_path, hold_p=hold, hold_n=hold, hold_reference=hold, kick=kick)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = VDD / 2 * kick * (1 / (15 * hold + 15 * kick) + 1 / (14 * hold + 15 * kick)) * 1e3
    print(f"INP moves {values['inp_disturbance_mv']} mV, about {expected:.3f} mV expected")
    assert values["inp_disturbance_mv"] == pytest.approx(expected, rel=0.03)
    assert values["ladder_disturbance_mv"] > 10


def test_quiet_firing_disturbs_nothing(deck, tmp_path):
    result = run_deck(deck, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inp_disturbance_mv"] < 0.01
    assert values["ladder_disturbance_mv"] < 0.01
