# Comparator benches: threshold search and repeated firings

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_timing as timing  # noqa: E402
import comparator_search as search  # noqa: E402

SCRIPT = ROOT / "benches/comparator_search.py"
STUB = ROOT / "tests/cases/comparator_stub.spice"
DEVICES = ROOT / "tests/cases/stub_devices.spice"
FIGURE = re.compile(rf"^(\w+) = ({search.NUMBER})$")
HALF = search.RESOLUTION / 2

# The stub decides nothing exactly at its threshold, so keep that off the trial values
OFF_GRID = 0.037


# Stand-in comparators for the search alone: thresholds by name, memory of the last decision
class Stand:
    def __init__(self, thresholds, hysteresis=0.0, mode=0, forced=None):
        self.thresholds = thresholds
        self.hysteresis = hysteresis
        self.mode = mode
        self.forced = forced
        self.previous = {}

    def fire(self, trials):
        decisions = {}
        for name, value in trials.items():
            before = self.previous.get(name, 0)
            if self.mode:
                decided = self.mode if self.mode in (1, -1) else 0
            elif self.forced is not None and before == self.forced:
                decided = self.forced
            else:
                decided = 1 if value > self.thresholds[name] + self.hysteresis * before else -1
            self.previous[name] = decided
            decisions[name] = decided
        return decisions


def quiet(message):
    pass


def solved(reference, mode, threshold):
    case = search.Case(reference, mode, threshold - HALF / 2, threshold + HALF / 2)
    case.unchecked = []
    return case


def first_case(threshold_window=25.0):
    return search.Case(0.0, "first", -threshold_window, threshold_window)


@pytest.mark.parametrize("threshold", [-24.9, -3.3, 0.0, 0.05, 7.77, 24.9])
def test_search_lands_within_resolution(threshold):
    case = first_case()
    search.search([case], Stand({case.name: threshold}).fire, report=quiet)
    print(f"threshold {threshold} mV found at {case.threshold:.4f} mV")
    assert case.failure is None
    assert case.low <= threshold < case.high
    assert case.high - case.low <= search.RESOLUTION
    assert abs(case.threshold - threshold) <= HALF


def test_thresholds_just_past_the_resolution_are_told_apart():
    found = []
    for threshold in (1.0, 1.0 + 1.05 * search.RESOLUTION):
        case = first_case()
        search.search([case], Stand({case.name: threshold}).fire, report=quiet)
        found.append(case.threshold)
    assert found[1] > found[0]


@pytest.mark.parametrize("mode, says", [(1, "no straddle"), (-1, "no straddle"),
                                        (2, "no decision")])
def test_stuck_comparator_gives_no_threshold(mode, says):
    case = first_case()
    search.search([case], Stand({}, mode=mode).fire, report=quiet)
    print(f"mode {mode}: {case.failure}")
    assert case.threshold is None
    assert says in case.failure
    assert search.worst_error([case]) == search.FAILED_ERROR


def test_no_decision_in_the_middle_fails():
    class Undecided(Stand):
        def fire(self, trials):
            return {name: (0 if abs(value) < 10 else (1 if value > 0 else -1))
                    for name, value in trials.items()}

    case = first_case()
    search.search([case], Undecided({}).fire, report=quiet)
    assert case.threshold is None
    assert "no decision" in case.failure


# A trial closer to the threshold than the latch resolves by the read time decides nothing.
# Within a quarter of the resolution the search closes on that trial; a comparator that stays
# undecided over more than half the resolution on both sides fails at an end.
@pytest.mark.parametrize("band, found", [(0.25 * search.RESOLUTION, True), (0.55 * search.RESOLUTION, False)])
@pytest.mark.parametrize("threshold", [0.0, 3.3])
def test_undecided_trial_at_the_threshold(threshold, band, found):
    class Metastable(Stand):
        def fire(self, trials):
            return {name: (0 if abs(value - threshold) < band else (1 if value > threshold else -1))
                    for name, value in trials.items()}

    case = first_case()
    search.search([case], Metastable({}).fire, report=quiet)
    print(f"threshold {threshold} mV, undecided within {band:.4f} mV: {case.threshold} {case.failure}")
    if found:
        assert case.failure is None
        assert abs(case.threshold - threshold) <= HALF
    else:
        assert case.threshold is None
        assert "no decision at the" in case.failure


@pytest.mark.parametrize("threshold", [25.1, -25.1])
def test_threshold_just_past_the_window_has_no_straddle(threshold):
    case = first_case()
    search.search([case], Stand({case.name: threshold}).fire, report=quiet)
    print(f"threshold {threshold} mV: {case.failure}")
    assert case.threshold is None
    assert "no straddle" in case.failure


def test_recheck_catches_a_threshold_that_moved():
    case = first_case()
    stand = Stand({case.name: 2.0})
    search.search([case], stand.fire, report=quiet)
    stand.thresholds[case.name] = 2.0 + search.RESOLUTION
    search.recheck([case], stand.fire, report=quiet)
    assert case.threshold is None
    assert "second pass" in case.failure


@pytest.mark.parametrize("errors", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, -3.0)])
def test_worst_error_in_any_order(errors):
    cases = [solved(150.0, mode, 150.0 + error) for mode, error in zip(("first", "above", "below"), errors)]
    assert search.worst_error(cases) == pytest.approx(3.0)


@pytest.mark.parametrize("repeated", [(0.4, 1.1), (1.1, 0.4), (-1.1, 0.4)])
def test_worst_difference_in_any_order(repeated):
    first = solved(0.0, "first", 0.5)
    cases = [solved(0.0, mode, 0.5 + shift) for mode, shift in zip(search.MODES, repeated)]
    assert search.worst_difference(first, cases) == pytest.approx(1.1)


def test_worst_picks_fail_when_a_search_failed():
    broken = first_case()
    broken.fail("no straddle")
    assert search.worst_error([solved(0.0, "first", 0.1), broken]) == search.FAILED_ERROR
    assert search.worst_difference(solved(0.0, "first", 0.1), [broken]) == search.FAILED_ERROR
    assert search.worst_difference(broken, [solved(0.0, "above", 0.1)]) == search.FAILED_ERROR


def chain_for(threshold, low=-5.0, high=5.0):
    return search.Chain(0.0, threshold, low, high)


@pytest.mark.parametrize("hysteresis", [0.8, -0.6])
def test_chain_finds_both_repeated_thresholds(hysteresis):
    chain = chain_for(2.0)
    stand = Stand({chain.name: 2.0}, hysteresis=hysteresis)
    search.chain_search([chain], stand.fire, report=quiet)
    above, below = chain.cases["above"], chain.cases["below"]
    print(f"above {above.threshold}, below {below.threshold}")
    assert above.threshold == pytest.approx(2.0 + hysteresis, abs=HALF)
    assert below.threshold == pytest.approx(2.0 - hysteresis, abs=HALF)


@pytest.mark.parametrize("mode", [1, -1, 2])
def test_stuck_chain_gives_no_threshold(mode):
    chain = chain_for(0.0)
    search.chain_search([chain], Stand({}, mode=mode).fire, report=quiet)
    for case in chain.cases.values():
        print(f"mode {mode}, {case.mode}: {case.failure}")
        assert case.threshold is None
        assert case.failure


def test_chain_that_cannot_be_forced_below_fails_that_search():
    chain = chain_for(0.0)
    search.chain_search([chain], Stand({chain.name: 0.0}, forced=1).fire, report=quiet)
    assert chain.cases["below"].threshold is None
    assert "meant to decide below" in chain.cases["below"].failure


def test_chain_gives_up_after_its_firings():
    chain = chain_for(0.0)
    search.chain_search([chain], Stand({chain.name: 0.0}).fire, most=3, report=quiet)
    assert all(case.threshold is None for case in chain.cases.values())
    assert any("not resolved in 3 firings" in case.failure for case in chain.cases.values())


@pytest.mark.parametrize("line", ["p0 = 1.2e+0x", "p0 = nan", "p0 = ***"])
def test_garbled_measure_fails(line):
    with pytest.raises(search.SimulationError):
        search.measures([line])


def test_measures_read_ngspice_lines():
    found = search.measures(["ngspice 3 -> meas tran p0 find v(outp0) at=2.2n",
                             "p0                  =  1.199999e+00"])
    assert found == {"p0": pytest.approx(1.199999)}


# Run the search script on the behavioural comparator
def stub_netlist(folder, offset=0.0, hysteresis=0.0, mode=0, delay_p=100e-12, delay_n=100e-12,
                 delay_ready=150e-12, supply=10e-6, clock_cap=10e-15):
    netlist = folder / "stub.spice"
    netlist.write_text(
        "* Behavioural comparator with its parameters\n"
        f".param stub_offset={offset * 1e-3:.9g} stub_hysteresis={hysteresis * 1e-3:.9g} "
        f"stub_mode={mode}\n"
        f".param stub_delay_p={delay_p:.9g} stub_delay_n={delay_n:.9g} "
        f"stub_delay_ready={delay_ready:.9g}\n"
        f".param stub_supply={supply:.9g} stub_clock_cap={clock_cap:.9g}\n"
        f".include {STUB}\n")
    return netlist


def run_search(folder, bench, netlist, header=DEVICES):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder))
    print(f"comparator_search.py {bench} on {netlist.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert "Traceback" not in result.stdout + result.stderr
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_threshold_bench_on_the_stub(tmp_path):
    result = run_search(tmp_path, "threshold", stub_netlist(tmp_path, offset=3.0, hysteresis=1.0))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for reference in search.REFERENCES:
        name = search.label(reference)
        assert values[f"threshold_ref{name}_first_mv"] == pytest.approx(reference + 3.0, abs=HALF)
        assert values[f"threshold_ref{name}_above_mv"] == pytest.approx(reference + 4.0, abs=HALF)
        assert values[f"threshold_ref{name}_below_mv"] == pytest.approx(reference + 2.0, abs=HALF)
        assert values[f"error_ref{name}_mv"] == pytest.approx(4.0, abs=HALF)
        assert values[f"repeat_difference_ref{name}_mv"] == pytest.approx(1.0, abs=2 * HALF)


@pytest.mark.parametrize("offset, hysteresis, worst", [(2.0, 3.0, 5.0), (-2.0, 3.0, 5.0)])
def test_threshold_error_takes_the_worst_firing(tmp_path, offset, hysteresis, worst):
    result = run_search(tmp_path, "threshold",
                        stub_netlist(tmp_path, offset=offset, hysteresis=hysteresis))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["error_ref150_mv"] == pytest.approx(worst, abs=HALF)


@pytest.mark.parametrize("offset, meets", [(6.45, False), (6.05, True), (-6.45, False),
                                           (-6.05, True)])
def test_threshold_error_at_its_limit(tmp_path, offset, meets):
    limit = search.LSB / 8
    result = run_search(tmp_path, "threshold", stub_netlist(tmp_path, offset=offset))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for reference in search.REFERENCES:
        error = values[f"error_ref{search.label(reference)}_mv"]
        print(f"offset {offset} mV: error {error} mV at {reference} mV")
        assert (error <= limit) == meets


@pytest.mark.parametrize("hysteresis, meets", [(1.75, False), (1.35, True)])
def test_repeat_difference_at_its_limit(tmp_path, hysteresis, meets):
    result = run_search(tmp_path, "threshold",
                        stub_netlist(tmp_path, offset=OFF_GRID, hysteresis=hysteresis))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for reference in search.REFERENCES:
        difference = values[f"repeat_difference_ref{search.label(reference)}_mv"]
        assert (difference <= search.REPEAT_LIMIT) == meets


def test_large_repeat_difference_is_still_measured(tmp_path):
    result = run_search(tmp_path, "threshold",
                        stub_netlist(tmp_path, offset=OFF_GRID, hysteresis=4.0))
    assert result.returncode == 0, result.stderr
    assert "searching the full interval" in result.stdout
    assert figures(result.stdout)["repeat_difference_ref0_mv"] == pytest.approx(4.0, abs=2 * HALF)


@pytest.mark.parametrize("mode", [1, -1, 2])
def test_stuck_stub_prints_failure_values(tmp_path, mode):
    result = run_search(tmp_path, "threshold", stub_netlist(tmp_path, mode=mode))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert not [name for name in values if name.startswith("threshold_")]
    for reference in search.REFERENCES:
        name = search.label(reference)
        assert values[f"error_ref{name}_mv"] == search.FAILED_ERROR
        assert values[f"repeat_difference_ref{name}_mv"] == search.FAILED_ERROR


@pytest.mark.parametrize("mode, offset, expected", [(0, 3.0, 3.0), (0, -41.3, -41.3),
                                                    (1, 0.0, search.FAILED_OFFSET),
                                                    (2, 0.0, search.FAILED_OFFSET)])
def test_offset_bench_on_the_stub(tmp_path, mode, offset, expected):
    result = run_search(tmp_path, "offset", stub_netlist(tmp_path, offset=offset, mode=mode))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["threshold_mv"] == pytest.approx(expected, abs=HALF)


def broken_netlist(folder, kind):
    netlist = folder / "broken.spice"
    text = stub_netlist(folder).read_text() + STUB.read_text()
    if kind == "missing":
        return folder / "absent.spice"
    if kind == "garbage":
        netlist.write_bytes(b"\x00\x17\xff garbage \x01\n\xfe\xfd\n")
    elif kind == "truncated":
        netlist.write_text(text[:len(text) // 2].replace(f".include {STUB}", ""))
    elif kind == "no comparator":
        netlist.write_text("* no comparator here\n.param stub_mode=0\n")
    elif kind == "wrong pins":
        netlist.write_text(
            ".subckt comparator inp inn clk outp vdd vss\n"
            "r1 inp inn 1k\n.ends comparator\n")
    return netlist


@pytest.mark.parametrize("bench", ["threshold", "offset"])
@pytest.mark.parametrize("kind", ["missing", "garbage", "truncated", "no comparator", "wrong pins"])
def test_broken_simulation_fails(tmp_path, bench, kind):
    result = run_search(tmp_path, bench, broken_netlist(tmp_path, kind))
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "comparator_search:" in result.stderr
    assert not [name for name in figures(result.stdout) if name.endswith("_mv")]


class Silent:
    def command(self, text):
        return ["ngspice 7 -> " + text]


def test_measure_without_a_value_fails():
    bench = search.Bench.__new__(search.Bench)
    bench.spice = Silent()
    with pytest.raises(search.SimulationError, match="no value"):
        bench.values([("p0", "v(outp0)")], 2.2)


class Paused:
    def __init__(self, answer):
        self.answer = answer

    def command(self, text):
        return ["ngspice 9 -> " + text] + (self.answer if text.startswith("print") else [])


@pytest.mark.parametrize("shift, accepted", [(0.0, True), (0.049, True), (0.051, False),
                                             (-0.0005, True), (-0.002, False), (6.0, False)])
def test_pause_must_be_at_the_falling_edge(shift, accepted):
    falling = timing.falling(3)
    bench = search.Bench.__new__(search.Bench)
    bench.spice = Paused([f"paused = {falling + shift:.6e}"])
    print(f"pause {shift * 1000:+g} ps from the falling edge at {falling:g} ns")
    if accepted:
        bench.check_pause(falling)
    else:
        with pytest.raises(search.SimulationError, match="not at the falling edge"):
            bench.check_pause(falling)


@pytest.mark.parametrize("answer, says", [([], "no time of the pause"),
                                          (["paused = 3.72e-0x"], "not a number")])
def test_pause_without_a_time_fails(answer, says):
    bench = search.Bench.__new__(search.Bench)
    bench.spice = Paused(answer)
    with pytest.raises(search.SimulationError, match=says):
        bench.check_pause(timing.falling(0))


# Fire the behavioural comparator three times in one repeated run and read its input around
# each falling edge
def test_repeated_inputs_move_when_the_clock_falls(tmp_path):
    netlist = stub_netlist(tmp_path, offset=OFF_GRID)
    bench = search.Bench({"a": 0}, [0.0], DEVICES, netlist, tmp_path, "pause")
    try:
        bench.begin(True)
        trials = (4.0, -4.0, 8.0)
        decisions = [bench.fire({"a": value})["a"] for value in trials]
        assert decisions == [1, -1, 1]
        for firing, (value, following) in enumerate(zip(trials, trials[1:])):
            falling = timing.falling(firing)
            found = {}
            for key, at in (("read", timing.rising(firing) + search.READ),
                            ("before", falling - 0.005), ("after", falling + 0.005)):
                sides = bench.values([("p", "v(sinp0)"), ("n", "v(sinn0)")], at)
                found[key] = (sides["p"] - sides["n"]) * 1000
            print(f"firing {firing}: {found['read']:g} mV read, {found['before']:g} mV before "
                  f"and {found['after']:g} mV after the fall at {falling:g} ns")
            assert found["read"] == pytest.approx(value)
            assert found["before"] == pytest.approx(value)
            assert found["after"] == pytest.approx(following)
    finally:
        bench.close()


# The stub's outputs fall with the clock, so a decision slower than the read time is no decision
@pytest.mark.parametrize("delay, decides", [(3.05e-9, True), (3.3e-9, False)])
def test_decision_is_read_before_the_clock_falls(tmp_path, delay, decides):
    result = run_search(tmp_path, "offset", stub_netlist(tmp_path, offset=3.0, delay_p=delay,
                                                         delay_n=delay))
    assert result.returncode == 0, result.stderr
    threshold = figures(result.stdout)["threshold_mv"]
    print(f"decision after {delay * 1e9:g} ns: threshold {threshold} mV")
    if decides:
        assert threshold == pytest.approx(3.0, abs=HALF)
    else:
        assert threshold == search.FAILED_OFFSET
        assert "no decision" in result.stdout


@pytest.mark.parametrize("answer, fatal", [
    (["Warning: singular matrix:  check node x2_ub0", "Note: Starting dynamic gmin stepping",
      "Note: Dynamic gmin stepping completed"], None),
    (["Warning: singular matrix:  check node x2_ub0", "Note: source stepping completed"], None),
    (["Warning: singular matrix:  check node x2_ub0"], "Warning: singular matrix:  check node x2_ub0"),
    (["Warning: singular matrix:  check node a", "Note: Dynamic gmin stepping completed",
      "Error: circuit not parsed"], "Error: circuit not parsed"),
    (["Note: Dynamic gmin stepping completed", "Warning: singular matrix:  check node a"],
     "Warning: singular matrix:  check node a"),
    (["ngspice 12 -> echo error", "doAnalyses: TRAN:  Timestep too small"],
     "doAnalyses: TRAN:  Timestep too small"),
])
def test_only_an_unrecovered_problem_voids_a_run(answer, fatal):
    assert search.problem(answer) == fatal


def test_ngspice_that_ends_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* ends early\n.include {DEVICES}\n.include {stub_netlist(tmp_path)}\n.end\n")
    spice = search.Spice(deck, tmp_path, tmp_path / "deck.log")
    spice.process.kill()
    spice.process.wait()
    with pytest.raises(search.SimulationError, match="ended"):
        spice.command("tran 0.1n 1n")
    spice.close()


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "threshold"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr
