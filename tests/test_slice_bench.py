# Slice benches: thresholds on three slices, trim steps and the ideal-tap run

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_search as search  # noqa: E402
import slice_search as slices  # noqa: E402

SCRIPT = ROOT / "benches/slice_search.py"
STUB = ROOT / "tests/cases/comparator_stub.spice"
SLICE = ROOT / "tests/cases/slice_stub.spice"
LADDER = ROOT / "tests/cases/ladder_stub.spice"
DEVICES = ROOT / "tests/cases/stub_devices.spice"
FIGURE = re.compile(rf"^(\w+) = ({search.NUMBER})$")
HALF = search.RESOLUTION / 2
LIMIT = search.LSB / 8

# The stub decides nothing exactly at its threshold, so keep that off the trial values
OFF_GRID = 0.037


# Stand-in slices for the search alone: a threshold for each slice and code, and the memory of
# the last decision while the clock runs on
class Stand:
    def __init__(self, places, law=None, hysteresis=0.0, stuck=None):
        self.places = places
        self.law = law or (lambda place, code: slices.ideal(place.k, code) + OFF_GRID)
        self.hysteresis = hysteresis
        self.stuck = stuck or {}
        self.title = "stand"
        self.retries = 0
        self.code = slices.NOMINAL
        self.repeated = False
        self.previous = {}
        self.codes = []

    def set_code(self, code):
        self.code = code
        self.codes.append(code)

    def begin(self, repeated):
        self.repeated = repeated
        self.previous = {}

    def fire(self, trials):
        decisions = {}
        for name, value in trials.items():
            title = name.split("_code")[0]
            place = next(place for place in self.places if place.title == title)
            assert name.startswith(f"{title}_code{self.code}")
            if title in self.stuck:
                decisions[name] = self.stuck[title]
                continue
            before = self.previous.get(title, 0) if self.repeated else 0
            hysteresis = self.hysteresis(place) if callable(self.hysteresis) else self.hysteresis
            level = self.law(place, self.code) + hysteresis * before
            decided = 1 if value > level else -1
            self.previous[title] = decided
            decisions[name] = decided
        return decisions


def places(numbers=slices.SLICES):
    return [slices.Place(k) for k in numbers]


def ideal_places(numbers=slices.IDEAL_SLICES):
    return [slices.Place(k) for k in numbers] + [slices.Place(k, "ideal") for k in numbers]


def figures_of(results):
    return {name: value for name, value, cases in slices.threshold_figures(results)}


def test_tap_wiring_stays_on_the_centre_section():
    for k in range(1, 16):
        for i in range(17):
            assert abs(slices.refp_tap(k, i)) <= slices.TAPS
            assert slices.refn_tap(k, i) == -slices.refp_tap(k, i)
    assert slices.refp_tap(15, 16) == 36 and slices.refn_tap(1, 0) == 36
    assert [slices.tap(j, "l") for j in (-3, 0, 3)] == ["ltn3", "lvcm", "ltp3"]


def test_codes_past_16_act_as_16():
    assert [slices.ideal(15, code) for code in (0, 8, 16, 17, 31)] == [250.0, 350.0, 450.0,
                                                                       450.0, 450.0]


def test_stand_thresholds_are_found_at_every_code():
    stand = Stand(places(), hysteresis=1.0)
    results = slices.measure_thresholds(stand)
    assert stand.codes == [8, 8, 0, 16]
    for (title, code, mode), case in results.items():
        k = int(title[1:])
        shift = {"first": 0.0, "above": 1.0, "below": -1.0}[mode]
        print(f"{case.name}: {case.threshold:.4f} mV")
        assert case.threshold == pytest.approx(slices.ideal(k, code) + OFF_GRID + shift, abs=HALF)
    assert len(results) == 3 + 3 * 3 * 2
    values = figures_of(results)
    assert values["error_code8_first_mv"] == pytest.approx(OFF_GRID, abs=HALF)
    assert values["error_code8_repeated_mv"] == pytest.approx(1.0 + OFF_GRID, abs=HALF)
    assert values["trim_step_error_mv"] == pytest.approx(0.0, abs=2 * HALF)


def test_thresholds_just_past_the_resolution_are_told_apart():
    found = []
    for shift in (0.0, 1.05 * search.RESOLUTION):
        stand = Stand(places((15,)), law=lambda place, code: 351.0 + shift)
        results = slices.first_firings(stand, 8)
        found.append(results[("k15", 8, "first")].threshold)
    assert found[1] > found[0]


def offset_at(k, error):
    return lambda place, code: slices.ideal(place.k, code) + (error if place.k == k else OFF_GRID)


@pytest.mark.parametrize("error, meets", [(6.45, False), (6.05, True), (-6.45, False),
                                          (-6.05, True)])
@pytest.mark.parametrize("k", slices.SLICES)
def test_threshold_error_at_its_limit(k, error, meets):
    values = figures_of(slices.measure_thresholds(Stand(places(), law=offset_at(k, error))))
    for name in ("error_code8_first_mv", "error_code8_repeated_mv"):
        print(f"k{k} off by {error} mV: {name} {values[name]:.4f}")
        assert (values[name] <= LIMIT) == meets


def step_at(k, code, error):
    def law(place, trial_code):
        extra = error if (place.k, trial_code) == (k, code) else 0.0
        return slices.ideal(place.k, trial_code) + OFF_GRID + extra
    return law


@pytest.mark.parametrize("code, error, meets", [(16, 6.45, False), (16, 6.05, True),
                                                (0, 6.45, False), (0, -6.05, True),
                                                (16, -6.45, False)])
def test_step_error_at_its_limit(code, error, meets):
    values = figures_of(slices.measure_thresholds(Stand(places(), law=step_at(15, code, error))))
    print(f"code {code} off by {error} mV: step error {values['trim_step_error_mv']:.4f}")
    assert (values["trim_step_error_mv"] <= LIMIT) == meets


@pytest.mark.parametrize("stuck, says", [(1, "no straddle"), (-1, "no straddle"),
                                         (0, "no decision")])
def test_stuck_slice_gives_no_threshold(stuck, says):
    results = slices.measure_thresholds(Stand(places(), stuck={"k8": stuck}))
    for (title, code, mode), case in results.items():
        if title == "k8":
            print(f"{case.name}: {case.failure}")
            assert case.threshold is None
            assert case.failure
        else:
            assert case.threshold is not None
    assert says in results[("k8", 8, "first")].failure
    for name, value in figures_of(results).items():
        assert value == slices.FAILED_ERROR, name


@pytest.mark.parametrize("errors", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, -3.0)])
def test_worst_error_over_slices_in_any_order(errors):
    shift = dict(zip(slices.SLICES, errors))
    stand = Stand(places(), law=lambda place, code: slices.ideal(place.k, code) + shift[place.k])
    values = figures_of(slices.measure_thresholds(stand))
    assert values["error_code8_first_mv"] == pytest.approx(3.0, abs=HALF)
    assert values["error_code8_repeated_mv"] == pytest.approx(3.0, abs=HALF)


@pytest.mark.parametrize("offset, measured", [(35.0, True), (-49.0, True), (51.0, False),
                                               (-51.0, False)])
def test_an_error_inside_the_window_is_measured_and_past_it_fails(offset, measured):
    def law(place, code):
        return slices.ideal(place.k, code) + (offset if place.k == 15 else 0.0) + OFF_GRID
    stand = Stand(places(), law=law)
    results = slices.measure_thresholds(stand)
    first = results[("k15", 8, "first")]
    print(f"offset {offset} mV: {first.threshold} {first.failure}")
    if measured:
        assert first.threshold == pytest.approx(slices.ideal(15, 8) + offset + OFF_GRID, abs=HALF)
        assert figures_of(results)["error_code8_first_mv"] == pytest.approx(abs(offset + OFF_GRID), abs=HALF)
    else:
        assert first.threshold is None and "no straddle" in first.failure
        assert figures_of(results)["error_code8_first_mv"] == slices.FAILED_ERROR


@pytest.mark.parametrize("hysteresis", [(0.5, 2.0, 1.0), (2.0, 0.5, 1.0), (1.0, 0.5, -2.0)])
def test_worst_repeated_error_over_slices_in_any_order(hysteresis):
    size = dict(zip(slices.SLICES, hysteresis))
    stand = Stand(places(), hysteresis=lambda place: size[place.k])
    values = figures_of(slices.measure_thresholds(stand))
    assert values["error_code8_repeated_mv"] == pytest.approx(2.0 + OFF_GRID, abs=HALF)
    assert values["error_code8_first_mv"] == pytest.approx(OFF_GRID, abs=HALF)


@pytest.mark.parametrize("first, second", [((15, 16, 4.0), (1, 0, -2.0)),
                                           ((1, 0, -4.0), (15, 16, 2.0)),
                                           ((8, 0, 2.0), (8, 16, 4.0))])
def test_worst_step_in_any_order(first, second):
    def law(place, code):
        extra = sum(error for k, at, error in (first, second) if (k, at) == (place.k, code))
        return slices.ideal(place.k, code) + OFF_GRID + extra
    values = figures_of(slices.measure_thresholds(Stand(places(), law=law)))
    assert values["trim_step_error_mv"] == pytest.approx(4.0, abs=2 * HALF)


def solved(title, code, threshold):
    case = search.Case(threshold, "first", threshold - HALF / 2, threshold + HALF / 2,
                       f"{title}_code{code}")
    case.unchecked = []
    return case


def step_results(ladder_steps, ideal_steps=((100.0, 100.0), (100.0, 100.0))):
    results = {}
    for suffix, table in (("", ladder_steps), ("_ideal", ideal_steps)):
        for k, (low, high) in zip(slices.IDEAL_SLICES, table):
            middle = (k - 8) * search.LSB
            for code, value in ((0, middle - low), (8, middle), (16, middle + high)):
                results[(f"k{k}{suffix}", code, "first")] = solved(f"k{k}{suffix}", code, value)
    return results


@pytest.mark.parametrize("ladder, worst", [(((95.0, 100.0), (100.0, 108.0)), 1.08),
                                           (((108.0, 100.0), (100.0, 95.0)), 1.08),
                                           (((100.0, 92.0), (103.0, 100.0)), 0.92)])
def test_step_ratio_takes_the_worst_in_any_order(ladder, worst):
    assert slices.step_ratio(step_results(ladder)) == pytest.approx(worst)


@pytest.mark.parametrize("step, meets", [(89.9, False), (90.1, True), (109.9, True),
                                         (110.1, False)])
def test_step_ratio_at_its_limits(step, meets):
    ratio = slices.step_ratio(step_results(((100.0, 100.0), (step, 100.0))))
    assert (0.9 <= ratio <= 1.1) == meets


def test_step_ratio_uses_the_ideal_steps():
    ideal = ((100.0, 50.0), (100.0, 100.0))
    assert slices.step_ratio(step_results(((100.0, 100.0),) * 2, ideal)) == pytest.approx(2.0)


@pytest.mark.parametrize("ideal", [((100.0, 0.0), (100.0, 100.0)),
                                   ((100.0, 100.0), (-100.0, 100.0))])
def test_step_ratio_without_a_positive_ideal_step_fails(ideal):
    assert slices.step_ratio(step_results(((100.0, 100.0),) * 2, ideal)) == slices.FAILED_RATIO


def test_step_ratio_with_a_missing_threshold_fails():
    results = step_results(((100.0, 100.0),) * 2)
    results[("k15_ideal", 16, "first")].fail("no straddle")
    assert slices.step_ratio(results) == slices.FAILED_RATIO
    del results[("k15_ideal", 16, "first")]
    assert slices.step_ratio(results) == slices.FAILED_RATIO


def test_ideal_run_on_stands():
    stand = Stand(ideal_places(), law=lambda place, code: slices.ideal(place.k, code) * (
        1.05 if place.taps == "ladder" else 1.0) + OFF_GRID)
    results = slices.measure_steps(stand)
    assert stand.codes == [8, 0, 16]
    assert slices.step_ratio(results) == pytest.approx(1.05, abs=0.005)


class Garbled(Stand):
    def fire(self, trials):
        return {name: "garbled output" for name in trials}


def test_garbled_decision_fails_the_search():
    results = slices.first_firings(Garbled(places((15,))), 8)
    case = results[("k15", 8, "first")]
    assert case.threshold is None
    assert case.failure == "garbled output"


# Run the script on the behavioural slice and resistor ladder, with a stand-in for the extraction
FAKE_SIGNOFF = """#!{python}
import os
import shutil
import sys
from pathlib import Path

arguments = sys.argv[1:]
Path(os.environ["FAKE_RECORD"]).write_text(" ".join(arguments))
folder = Path(arguments[arguments.index("--to") + 1])
folder.mkdir(parents=True, exist_ok=True)
if os.environ.get("FAKE_LADDER"):
    shutil.copy(os.environ["FAKE_LADDER"], folder / "ladder.spice")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


def slice_netlist(folder, offset=OFF_GRID, hysteresis=0.0, mode=0, fault=0, delay=100e-12):
    netlist = folder / "slice.spice"
    netlist.write_text(
        "* Behavioural slice with its parameters\n"
        f".param slice_fault={fault}\n"
        f".param stub_offset={offset * 1e-3:.9g} stub_hysteresis={hysteresis * 1e-3:.9g} "
        f"stub_mode={mode}\n"
        f".param stub_delay_p={delay:.9g} stub_delay_n={delay:.9g} stub_delay_ready=150p\n"
        ".param stub_supply=10u stub_clock_cap=10f\n"
        f".include {STUB}\n.include {SLICE}\n")
    return netlist


# Scale the centre units so that a tap moves by the factor step times 6.25 mV. A mirrored
# ladder swaps the names of the TP and TN ports.
def ladder_netlist(folder, step=1.0, mirrored=False):
    scale = 120 * step / (192 - 72 * step)
    text = LADDER.read_text()
    if mirrored:
        lines = text.splitlines()
        start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
        end = next(index for index, line in enumerate(lines) if index > start
                   and not line.startswith("+"))
        for index in range(start, end):
            lines[index] = lines[index].replace("tp", "tX").replace("tn", "tp").replace("tX", "tn")
        text = "\n".join(lines) + "\n"
    ladder = folder / "ladder_source.spice"
    ladder.write_text(f".param ladder_scale={scale:.9g}\n{text}")
    return ladder


def run_bench(folder, bench, netlist, ladder=None, extract_exit=0, header=DEVICES):
    tools = folder / "bin"
    tools.mkdir(exist_ok=True)
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    fake.chmod(0o755)
    workdir = folder / "run"
    workdir.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(workdir), PATH=f"{tools}:{os.environ['PATH']}",
                       FAKE_RECORD=str(folder / "extract_arguments"),
                       FAKE_LADDER=str(ladder or ""), FAKE_EXIT=str(extract_exit))
    print(f"slice_search.py {bench} on {netlist.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert "Traceback" not in result.stdout + result.stderr
    for line in result.stdout.splitlines():
        if "a firing" in line or "fails" in line or "failed" in line:
            print(line)
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_threshold_bench_on_the_stand_ins(tmp_path):
    result = run_bench(tmp_path, "threshold", slice_netlist(tmp_path, hysteresis=1.0),
                       ladder_netlist(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for k in slices.SLICES:
        for code in slices.CODES:
            expected = (k - 8) * 50.0 + (code - 8) * 12.5 + OFF_GRID
            for mode, shift in (("above", 1.0), ("below", -1.0)):
                name = f"threshold_k{k}_code{code}_{mode}_mv"
                assert values[name] == pytest.approx(expected + shift, abs=HALF), name
        assert values[f"threshold_k{k}_code8_first_mv"] == pytest.approx(
            (k - 8) * 50.0 + OFF_GRID, abs=HALF)
    assert values["error_code8_first_mv"] == pytest.approx(OFF_GRID, abs=HALF)
    assert values["error_code8_repeated_mv"] == pytest.approx(1.0 + OFF_GRID, abs=HALF)
    assert values["trim_step_error_mv"] == pytest.approx(0.0, abs=2 * HALF)
    assert "s a firing" in result.stdout


# The stub's outputs fall with the clock, so a decision slower than the read time is no decision
@pytest.mark.parametrize("delay, decides", [(3.05e-9, True), (3.3e-9, False)])
def test_decision_is_read_before_the_clock_falls(tmp_path, delay, decides):
    result = run_bench(tmp_path, "ideal", slice_netlist(tmp_path, delay=delay),
                       ladder_netlist(tmp_path))
    assert result.returncode == 0, result.stderr
    ratio = figures(result.stdout)["trim_step_ratio"]
    print(f"decision after {delay * 1e9:g} ns: ratio {ratio}")
    if decides:
        assert ratio == pytest.approx(1.0, abs=0.005)
    else:
        assert ratio == slices.FAILED_RATIO
        assert "no decision" in result.stdout


def test_extraction_stays_in_the_run_folder(tmp_path):
    result = run_bench(tmp_path, "ideal", slice_netlist(tmp_path), ladder_netlist(tmp_path))
    assert result.returncode == 0, result.stderr
    arguments = (tmp_path / "extract_arguments").read_text().split()
    folder = str(tmp_path / "run/ladder_extract")
    assert arguments[:3] == ["extract", "signoff/liftree.toml", "ladder"]
    assert arguments[arguments.index("--out") + 1] == folder
    assert arguments[arguments.index("--to") + 1] == folder


@pytest.mark.parametrize("fault, failing", [(1, {"error_code8_first_mv", "error_code8_repeated_mv",
                                                 "trim_step_error_mv"}),
                                            (2, {"trim_step_error_mv"})])
def test_swapped_slice_wiring_fails(tmp_path, fault, failing):
    result = run_bench(tmp_path, "threshold", slice_netlist(tmp_path, fault=fault),
                       ladder_netlist(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name in ("error_code8_first_mv", "error_code8_repeated_mv", "trim_step_error_mv"):
        assert (values[name] == slices.FAILED_ERROR) == (name in failing), name
    assert "no straddle" in result.stdout


def test_mirrored_ladder_fails(tmp_path):
    result = run_bench(tmp_path, "threshold", slice_netlist(tmp_path),
                       ladder_netlist(tmp_path, mirrored=True))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["error_code8_first_mv"] == slices.FAILED_ERROR
    assert values["trim_step_error_mv"] == slices.FAILED_ERROR


@pytest.mark.parametrize("mode", [1, -1, 2])
def test_stuck_stand_in_prints_failure_values(tmp_path, mode):
    result = run_bench(tmp_path, "threshold", slice_netlist(tmp_path, mode=mode),
                       ladder_netlist(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert not [name for name in values if name.startswith("threshold_")]
    for name in ("error_code8_first_mv", "error_code8_repeated_mv", "trim_step_error_mv"):
        assert values[name] == slices.FAILED_ERROR
        assert f"{name} fails: no threshold for" in result.stdout


@pytest.mark.parametrize("step, ratio", [(1.0, 1.0), (1.05, 1.05)])
def test_ideal_bench_on_the_stand_ins(tmp_path, step, ratio):
    result = run_bench(tmp_path, "ideal", slice_netlist(tmp_path),
                       ladder_netlist(tmp_path, step=step))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for k in slices.IDEAL_SLICES:
        for code in slices.CODES:
            expected = (k - 8) * 50.0 + (code - 8) * 12.5 + OFF_GRID
            assert values[f"threshold_k{k}_ideal_code{code}_first_mv"] == pytest.approx(
                expected, abs=HALF)
            assert values[f"threshold_k{k}_code{code}_first_mv"] == pytest.approx(
                (expected - OFF_GRID) * step + OFF_GRID, abs=HALF)
    assert values["trim_step_ratio"] == pytest.approx(ratio, abs=0.005)


@pytest.mark.parametrize("step", [1.12, 0.5])
def test_ideal_bench_catches_a_wrong_ladder_step(tmp_path, step):
    result = run_bench(tmp_path, "ideal", slice_netlist(tmp_path),
                       ladder_netlist(tmp_path, step=step))
    assert result.returncode == 0, result.stderr
    ratio = figures(result.stdout)["trim_step_ratio"]
    print(f"ladder step {step}: ratio {ratio}")
    assert not 0.9 <= ratio <= 1.1


def test_ideal_bench_catches_a_mirrored_ladder(tmp_path):
    result = run_bench(tmp_path, "ideal", slice_netlist(tmp_path),
                       ladder_netlist(tmp_path, mirrored=True))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["trim_step_ratio"] == slices.FAILED_RATIO


def broken_netlist(folder, kind):
    netlist = folder / "broken.spice"
    if kind == "missing":
        return folder / "absent.spice"
    if kind == "garbage":
        netlist.write_bytes(b"\x00\x17\xff garbage \x01\n\xfe\xfd\n")
    elif kind == "truncated":
        text = slice_netlist(folder).read_text() + SLICE.read_text()
        netlist.write_text(text[:len(text) // 2].replace(f".include {SLICE}", ""))
    elif kind == "no slice":
        netlist.write_text(f"* no slice here\n.param stub_mode=0\n.include {STUB}\n")
    return netlist


@pytest.mark.parametrize("bench", ["threshold", "ideal"])
@pytest.mark.parametrize("kind", ["missing", "garbage", "truncated", "no slice"])
def test_broken_slice_netlist_fails(tmp_path, bench, kind):
    result = run_bench(tmp_path, bench, broken_netlist(tmp_path, kind), ladder_netlist(tmp_path))
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "slice_search:" in result.stderr
    assert not figures(result.stdout)


def broken_ladder(folder, kind):
    ladder = folder / "broken_ladder.spice"
    if kind == "garbage":
        ladder.write_bytes(b"\x00\x17\xff garbage \x01\n\xfe\xfd\n")
    elif kind == "truncated":
        text = ladder_netlist(folder).read_text()
        ladder.write_text(text[:len(text) // 2])
    elif kind == "wrong pins":
        ladder.write_text(".subckt ladder pd vcm vdd vss\nr1 vdd vcm 1k\nr2 vcm vss 1k\n"
                          ".ends ladder\n")
    return ladder


@pytest.mark.parametrize("bench", ["threshold", "ideal"])
@pytest.mark.parametrize("kind, extract_exit, says", [
    ("none", 0, "wrote no"),
    ("none", 1, "extraction failed with exit 1"),
    ("good", 2, "extraction failed with exit 2"),
    ("garbage", 0, "no subcircuit ladder"),
    ("truncated", 0, "ngspice"),
    ("wrong pins", 0, "ngspice")])
def test_broken_ladder_extraction_fails(tmp_path, bench, kind, extract_exit, says):
    if kind == "none":
        ladder = None
    elif kind == "good":
        ladder = ladder_netlist(tmp_path)
    else:
        ladder = broken_ladder(tmp_path, kind)
    result = run_bench(tmp_path, bench, slice_netlist(tmp_path), ladder, extract_exit)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert says in result.stderr
    assert not figures(result.stdout)


def test_missing_signoff_tool_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(DEVICES),
                       SIGNOFF_NETLIST=str(slice_netlist(tmp_path)), SIGNOFF_DIR=str(tmp_path),
                       PATH=str(tmp_path / "nothing"))
    result = subprocess.run([sys.executable, str(SCRIPT), "threshold"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "ladder extraction did not run" in result.stderr


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "ideal"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr
