#!/usr/bin/env python3
# Comparator threshold search

import argparse
import os
import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import block_timing as timing

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches/comparator_paths.inc"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Thresholds, references and errors are in mV of INP - INN
LSB = 50.0
RESOLUTION = 0.21
REFERENCES = (0.0, 150.0, 350.0)
MODES = ("above", "below")
FORCE = LSB / 4
REPEAT_LIMIT = LSB / 32
MOST_FIRINGS = 40

# A failed search prints these in place of a figure, large enough to fail its row.
# One bad sample of 40 must lift the offset sigma past its limit on its own.
FAILED_ERROR = 50.0
FAILED_OFFSET = 1000.0

# Times in ns. A decision is read 3.2 ns after its rising edge, while the clock is still high.
READ = 3.2
MAX_STEP = 0.5

# The default reltol of 1e-3 moved the thresholds by up to 6 mV. At 1e-4 they still moved by
# 0.4 mV with the step sequence, and 1e-5 gave the same as 3e-6 and as a 0.1 ns largest step.
# The offset sigma keeps 1e-4, because 0.4 mV is lost in a sigma of some 10 mV.
# Some mismatch samples stop a trapezoidal run with too small a step, and gear gets through.
OPTIONS = ("reltol=1e-5",)
OFFSET_OPTIONS = ("reltol=1e-4",)
FALLBACK = "method=gear"
TOO_SMALL = "timestep too small"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
ECHO = re.compile(r"^ngspice \d+ ->")
SINGULAR = re.compile(r"^Warning: singular matrix", re.I)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)
SPICE_ERROR = re.compile(
    r"error|aborted|timestep too small|singular matrix|cannot|not found|in the past", re.I)


class SimulationError(Exception):
    pass


# First line of an answer that voids the run. A singular matrix at an operating point that
# gmin or source stepping then solves is a recovered warning, not a failure.
def problem(answer):
    for number, line in enumerate(answer):
        if not SPICE_ERROR.search(line) or ECHO.match(line):
            continue
        later = answer[number + 1:]
        if SINGULAR.search(line) and any(RECOVERED.search(after) for after in later):
            continue
        return line.strip()
    return None


def label(reference):
    return f"{reference:g}".replace("-", "m").replace(".", "p")


def word(decision):
    return {1: "above", -1: "below", 0: "nothing"}.get(decision, str(decision))


def expected(end):
    return -1 if end == "low" else 1


class Case:
    def __init__(self, reference, mode, low, high, title=None):
        self.reference = reference
        self.title = title or f"ref{label(reference)}"
        self.mode = mode
        self.low = low
        self.high = high
        self.unchecked = ["low", "high"]
        self.checking = None
        self.failure = None

    @property
    def name(self):
        return f"{self.title}_{self.mode}"

    @property
    def threshold(self):
        if self.failure is not None or self.unchecked:
            return None
        return (self.low + self.high) / 2

    # An interval closed around an undecided trial is as wide as the resolution, up to rounding
    def wider(self, resolution):
        return self.high - self.low > resolution * (1 + 1e-9)

    def finished(self, resolution):
        return self.failure is not None or (
            not self.unchecked and not self.wider(resolution))

    def fail(self, reason):
        if self.failure is None:
            self.failure = reason

    # Halve the interval, then fire at each end that no trial has decided yet.
    # A threshold is given only when both ends of its interval decided the right way.
    def next_trial(self, resolution=RESOLUTION):
        if self.wider(resolution):
            self.checking = None
            return (self.low + self.high) / 2
        self.checking = self.unchecked[0]
        return getattr(self, self.checking)

    # A trial that leaves the latch undecided at the read time lies on the threshold, so the
    # interval closes around it to the resolution, and both of its ends must then decide.
    def record(self, trial, decision, resolution=RESOLUTION):
        if isinstance(decision, str):
            self.fail(decision)
        elif self.checking:
            end = self.checking
            if decision == 0:
                self.fail(f"no decision at the {end} end {trial:.4f} mV")
            elif decision != expected(end):
                self.fail(f"no straddle: the {end} end {trial:.4f} mV decided {word(decision)}, "
                          f"not {word(expected(end))}")
            self.unchecked.remove(end)
        elif decision == 1:
            self.high = trial
            self.unchecked = [end for end in self.unchecked if end != "high"]
        elif decision == -1:
            self.low = trial
            self.unchecked = [end for end in self.unchecked if end != "low"]
        else:
            self.low = max(self.low, trial - resolution / 2)
            self.high = min(self.high, trial + resolution / 2)
            self.unchecked = ["low", "high"]


# Bisect every case in step, one firing of each per run
def search(cases, fire, resolution=RESOLUTION, report=print):
    runs = 0
    while True:
        live = [case for case in cases if not case.finished(resolution)]
        if not live:
            return cases
        trials = {case.name: case.next_trial(resolution) for case in live}
        decisions = fire(trials)
        for case in live:
            case.record(trials[case.name], decisions[case.name], resolution)
        runs += 1
        report(f"search: run {runs}, {len(live)} cases")


# Fire again at both ends of every final interval and expect the same decisions
def recheck(cases, fire, report=print):
    for end in ("low", "high"):
        live = [case for case in cases if case.failure is None]
        if not live:
            return cases
        trials = {case.name: getattr(case, end) for case in live}
        decisions = fire(trials)
        for case in live:
            if decisions[case.name] != expected(end):
                case.fail(f"the {end} end {trials[case.name]:.4f} mV decided "
                          f"{word(decisions[case.name])} on the second pass, not {word(expected(end))}")
        report(f"recheck: {end} ends fired again, {len(live)} cases")
    return cases


# Both repeated-firing searches of one reference on one comparator fired every 10 ns.
# The decision of each firing picks the search that the next firing serves. When that search is
# finished, a firing 1/4 LSB past the first-firing threshold forces the other decision.
class Chain:
    def __init__(self, reference, estimate, low, high, title=None):
        self.reference = reference
        self.estimate = estimate
        self.title = title or f"ref{label(reference)}"
        self.cases = {mode: Case(reference, mode, low, high, self.title) for mode in MODES}
        self.previous = None
        self.pending = None

    @property
    def name(self):
        return self.title

    def next_trial(self, resolution=RESOLUTION):
        if self.previous in (1, -1):
            case = self.cases["above" if self.previous == 1 else "below"]
            if not case.finished(resolution):
                self.pending = (case, "trial", case.next_trial(resolution))
                return self.pending[2]
        waiting = [case for case in self.cases.values() if not case.finished(resolution)]
        if not waiting:
            self.pending = None
            return None
        target = waiting[0]
        force = FORCE if target.mode == "above" else -FORCE
        self.pending = (target, "force", self.estimate + force)
        return self.pending[2]

    def record(self, decision):
        case, kind, trial = self.pending
        if isinstance(decision, str):
            case.fail(decision)
        elif kind == "force":
            wanted = 1 if case.mode == "above" else -1
            if decision != wanted:
                case.fail(f"the firing at {trial:.4f} mV meant to decide {word(wanted)} "
                          f"decided {word(decision)}")
        else:
            case.record(trial, decision)
        self.previous = decision if decision in (1, -1) else None

    def give_up(self, firings):
        for case in self.cases.values():
            if case.failure is None and case.threshold is None:
                case.fail(f"not resolved in {firings} firings")


def chain_search(chains, fire, resolution=RESOLUTION, most=MOST_FIRINGS, report=print):
    for firing in range(most):
        trials = {chain.name: chain.next_trial(resolution) for chain in chains}
        trials = {name: trial for name, trial in trials.items() if trial is not None}
        if not trials:
            return chains
        decisions = fire(trials)
        for chain in chains:
            if chain.name in trials:
                chain.record(decisions[chain.name])
        report(f"chain: firing {firing + 1}, {len(trials)} comparators")
    for chain in chains:
        chain.give_up(most)
    return chains


def worst_error(cases):
    worst = 0.0
    for case in cases:
        if case.threshold is None:
            return FAILED_ERROR
        worst = max(worst, abs(case.threshold - case.reference))
    return worst


def worst_difference(first, repeated):
    if first.threshold is None:
        return FAILED_ERROR
    worst = 0.0
    for case in repeated:
        if case.threshold is None:
            return FAILED_ERROR
        worst = max(worst, abs(case.threshold - first.threshold))
    return worst


# Parse "name = value" lines of ngspice measures
def measures(lines):
    found = {}
    for line in lines:
        match = MEASURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, text):
            raise SimulationError(f"measure {name} reads '{text}', not a number")
        found[name] = float(text)
    return found


def decision(high_side, low_side, supply):
    if high_side > supply / 2 > low_side:
        return 1
    if low_side > supply / 2 > high_side:
        return -1
    return 0


class Spice:
    def __init__(self, deck, workdir, log, options=None, timeout=600.0):
        self.timeout = timeout
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "-n"], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, encoding="utf-8",
            errors="replace", bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        setup = ["set num_threads=1", "set ng_nomodcheck"]
        setup += [f"osdi {kit / name}" for name in OSDI if (kit / name).is_file()]
        for line in setup:
            self.command(line)
        self.command(f"source {deck}")
        for option in OPTIONS if options is None else options:
            self.command(f"option {option}")

    def read(self):
        try:
            for line in self.process.stdout:
                self.lines.put(line)
        finally:
            self.lines.put(None)

    def command(self, text):
        self.log.write(f">>> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho @@done\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"ngspice ended before '{text}': {error}")
        answer = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.1, deadline - time.monotonic()))
            except queue.Empty:
                raise SimulationError(f"ngspice gave no answer to '{text}' in {self.timeout:.0f} s")
            if line is None:
                raise SimulationError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == "@@done":
                break
            answer.append(line)
        fault = problem(answer)
        if fault:
            raise SimulationError(f"ngspice, at '{text}': {fault}")
        return answer

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


# One ngspice session with a comparator for each search, all fired together.
# A first-firing search runs from the operating point each time, and a repeated one runs on.
class Bench:
    def __init__(self, index, references, header, netlist, workdir, title, options=None):
        self.index = index
        self.title = title
        workdir = Path(workdir)
        deck = workdir / f"{title}.sp"
        deck.write_text(self.deck(references, header, netlist, title))
        self.spice = Spice(deck, workdir, workdir / f"{title}.log", options)
        self.repeated = False
        self.firings = 0
        self.retries = 0
        self.tally = {False: [0, 0.0], True: [0, 0.0]}

    def begin(self, repeated):
        self.repeated = repeated
        self.firings = 0

    @staticmethod
    def deck(references, header, netlist, title):
        lines = [f"* Comparator threshold search, {title}",
                 f".include {header}",
                 f".include {netlist}",
                 f".include {FIXTURES}",
                 "vdd vdd 0 {vdd}",
                 "vcm cm 0 {vdd/2}",
                 timing.clock_source()]
        for number, reference in enumerate(references):
            half = reference / 2000
            lines += [f"vip{number} sinp{number} cm dc 0",
                      f"vin{number} sinn{number} cm dc 0",
                      f"vrp{number} srefp{number} cm dc {half:.9g}",
                      f"vrn{number} srefn{number} cm dc {-half:.9g}",
                      f"x{number} sinp{number} sinn{number} srefp{number} srefn{number} clk "
                      f"outp{number} outn{number} ready{number} vdd 0 comparator_case"]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def fire(self, trials):
        start = time.monotonic()
        for name, millivolts in trials.items():
            number = self.index[name]
            self.spice.command(f"alter vip{number} dc = {millivolts / 2000:.9g}")
            self.spice.command(f"alter vin{number} dc = {-millivolts / 2000:.9g}")

        # Fire once from the operating point, or run on to the pause after the next firing.
        # A repeated run pauses when the clock has fallen and changes its inputs there.
        firing = self.firings if self.repeated else 0
        if not self.repeated:
            run = f"tran {MAX_STEP:g}n {timing.falling(0):g}n 0 {MAX_STEP:g}n"
            try:
                self.spice.command(run)
            except SimulationError as error:
                if TOO_SMALL not in str(error).lower():
                    raise
                self.retries += 1
                self.spice.command(f"option {FALLBACK}")
                self.spice.command(run)
                self.spice.command("option method=trap")
        else:
            # Clear the time of a paused run first, or ngspice ignores the new pause
            self.spice.command("delete all")
            if self.firings == 0:
                self.spice.command("op")
            self.spice.command(f"stop when time > {timing.falling(firing) * 1e-9:.6g}")
            if self.firings == 0:
                self.spice.command(f"tran {MAX_STEP:g}n {timing.rising(MOST_FIRINGS):g}n 0 "
                                   f"{MAX_STEP:g}n")
            else:
                self.spice.command("resume")
            self.check_pause(timing.falling(firing))

        at = timing.rising(firing) + READ
        values = self.values([("supply", "v(vdd)")] + [
            (f"{side}{self.index[name]}", f"v(out{side}{self.index[name]})")
            for name in trials for side in ("p", "n")], at)
        self.firings += 1
        tally = self.tally[self.repeated]
        tally[0] += 1
        tally[1] += time.monotonic() - start
        return {name: decision(values[f"p{self.index[name]}"], values[f"n{self.index[name]}"],
                               values["supply"]) for name in trials}

    # Refuse a pause that missed the falling edge, as the input would then move elsewhere.
    # The printed time carries 7 digits, so allow 1 ps below the edge.
    def check_pause(self, falling):
        self.spice.command("let paused = time[length(time) - 1] * 1e9")
        found = measures(self.spice.command("print paused"))
        if "paused" not in found:
            raise SimulationError("no time of the pause")
        if not falling - 0.001 <= found["paused"] <= falling + timing.TOLERANCE:
            raise SimulationError(f"paused at {found['paused']:.4f} ns, not at the falling edge "
                                  f"{falling:g} ns")

    def values(self, reads, at):
        found = {}
        for key, expression in reads:
            answer = measures(self.spice.command(f"meas tran {key} find {expression} at={at:g}n"))
            if key not in answer:
                raise SimulationError(f"no value of {expression} at {at:g} ns")
            found[key] = answer[key]
        return found

    def close(self):
        self.spice.close()


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run under signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"no file {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def open_bench(reference, title, options=None):
    header, netlist, workdir = environment()
    names = {f"ref{label(reference)}_first": 0, f"ref{label(reference)}": 0}
    return Bench(names, [reference], header, netlist, workdir, title, options)


def report_firings(bench):
    for repeated, (count, seconds) in bench.tally.items():
        if count:
            kind = "repeated firings" if repeated else "first firings"
            print(f"{bench.title}: {count} {kind} in {seconds:.1f} s, "
                  f"{seconds / count:.2f} s a firing")


def report_failures(title, cases):
    for case in cases:
        if case.failure:
            print(f"{title}: {case.name} failed: {case.failure}")


def first_firing(bench, case, check_again=False):
    bench.begin(False)
    search([case], bench.fire)
    if check_again:
        recheck([case], bench.fire)
    report_failures(bench.title, [case])
    return case


# Start the chains again with gear when a trapezoidal run stops
def repeated_chains(bench, make_chains):
    chains = make_chains()
    bench.begin(True)
    try:
        chain_search(chains, bench.fire)
    except SimulationError as error:
        if TOO_SMALL not in str(error).lower():
            raise
        print(f"{bench.title}: {error}; the repeated firings run again with gear")
        bench.retries += 1
        bench.spice.command(f"option {FALLBACK}")
        chains = make_chains()
        bench.begin(True)
        chain_search(chains, bench.fire)
        bench.spice.command("option method=trap")
    for chain in chains:
        report_failures(bench.title, chain.cases.values())
    return chains


def repeated_firings(bench, make_chain):
    return repeated_chains(bench, lambda: [make_chain()])[0]


# Search the repeated firings next to the first-firing interval. Search again over the full
# interval where that shows no straddle, so that a large difference is still measured.
def measure_reference(reference):
    half = LSB / 2
    bench = open_bench(reference, f"ref{label(reference)}")
    try:
        first = first_firing(bench, Case(reference, "first", reference - half, reference + half))
        if first.failure:
            return first, []
        chain = repeated_firings(bench, lambda: Chain(
            reference, first.threshold, first.low - REPEAT_LIMIT, first.high + REPEAT_LIMIT))
        if any((case.failure or "").startswith("no straddle") for case in chain.cases.values()):
            print(f"{bench.title}: no straddle next to the first firing, searching the full interval")
            chain = repeated_firings(bench, lambda: Chain(
                reference, first.threshold, reference - half, reference + half))
        return first, list(chain.cases.values())
    finally:
        bench.close()
        report_firings(bench)
        print(f"{bench.title}: {bench.retries} again with gear")


def threshold_bench(references=REFERENCES):
    for reference in references:
        first, repeated = measure_reference(reference)
        name = label(reference)
        for each in [first] + repeated:
            if each.threshold is not None:
                print(f"threshold_{each.name}_mv = {each.threshold:.4f}")
        if first.failure:
            print(f"error_ref{name}_mv = {FAILED_ERROR:.4f}")
            print(f"repeat_difference_ref{name}_mv = {FAILED_ERROR:.4f}")
        else:
            print(f"error_ref{name}_mv = {worst_error([first] + repeated):.4f}")
            print(f"repeat_difference_ref{name}_mv = {worst_difference(first, repeated):.4f}")


def offset_bench():
    bench = open_bench(0.0, "offset", OFFSET_OPTIONS)
    try:
        case = first_firing(bench, Case(0.0, "first", -LSB, LSB), check_again=True)
    finally:
        bench.close()
        report_firings(bench)
        print(f"offset: {bench.retries} again with gear")
    print(f"threshold_mv = {FAILED_OFFSET if case.threshold is None else case.threshold:.4f}")


def main():
    parser = argparse.ArgumentParser(description="comparator threshold search under signoff")
    parser.add_argument("bench", choices=("threshold", "offset"))
    arguments = parser.parse_args()
    try:
        if arguments.bench == "threshold":
            threshold_bench()
        else:
            offset_bench()
    except SimulationError as error:
        print(f"comparator_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
