#!/usr/bin/env python3
# Slice threshold search

import argparse
import re
import subprocess
import sys
import time

import block_timing as timing
import comparator_search as search

ROOT = search.ROOT
CONFIG = "signoff/liftree.toml"
EXTRACT_MINUTES = 30

# Thresholds, steps and errors are in mV of INP - INN
LSB = search.LSB
UNIT = LSB / 8
STEP = LSB / 4
# Searches span 1 LSB either side of the ideal threshold, so an error of up to 1 LSB is
# measured rather than reported as a failed search
WINDOW = LSB
NOMINAL = 8
CODES = (8, 0, 16)
TAPS = 36
SLICES = (1, 8, 15)
IDEAL_SLICES = (8, 15)
FAILED_ERROR = search.FAILED_ERROR
FAILED_RATIO = 1000.0
# The extracted ladder's coupling capacitors make the default sparse solver spend two thirds of
# a firing factoring the matrix. KLU takes a third of the time over the same time points.
OPTIONS = search.OPTIONS + ("klu",)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+ladder\s", re.I | re.M)


def selected(code):
    return min(code, 16) - NOMINAL


def ideal(k, code):
    return (k - 8) * LSB + selected(code) * STEP


# Ladder tap j of comparator k's REFP selector at input i, and of its REFN selector
def refp_tap(k, i):
    return 4 * (k - 8) + (i - 8)


def refn_tap(k, i):
    return -4 * (k - 8) - (i - 8)


def tap(j, prefix):
    if j > 0:
        return f"{prefix}tp{j}"
    if j < 0:
        return f"{prefix}tn{-j}"
    return f"{prefix}vcm"


def continued(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


# One slice of the bench, on the ladder or on ideal tap sources
class Place:
    def __init__(self, k, taps="ladder"):
        self.k = k
        self.taps = taps

    @property
    def title(self):
        return f"k{self.k}" if self.taps == "ladder" else f"k{self.k}_{self.taps}"

    @property
    def prefix(self):
        return "l" if self.taps == "ladder" else "i"


class SliceBench(search.Bench):
    def __init__(self, places, header, netlist, ladder, workdir, title):
        self.ladder = ladder
        self.places = places
        index = {}
        for number, place in enumerate(places):
            for code in CODES:
                index[f"{place.title}_code{code}"] = number
                index[f"{place.title}_code{code}_first"] = number
        super().__init__(index, places, header, netlist, workdir, title, OPTIONS)
        try:
            self.supply = self.read_supply()
        except search.SimulationError:
            self.close()
            raise

    def deck(self, places, header, netlist, title):
        lines = [f"* Slice threshold search, {title}",
                 f".include {header}",
                 f".include {netlist}"]
        if self.ladder:
            lines.append(f".include {self.ladder}")
        lines += ["vdd vdd 0 {vdd}",
                  "vcm cm 0 {vdd/2}",
                  timing.clock_source()]

        # Ladder with PD low, or ideal taps
        kinds = {place.taps for place in places}
        if "ladder" in kinds:
            lines.append("vpd pd 0 0")
            lines += continued(["xladder", "pd"] + [tap(j, "l") for j in range(-TAPS, TAPS + 1)]
                               + ["vdd", "0", "ladder"])
        if "ideal" in kinds:
            for j in range(-TAPS, TAPS + 1):
                sign = "-" if j < 0 else "+"
                lines.append(f"v{tap(j, 'i')} {tap(j, 'i')} 0 "
                             f"{{vdd/2 {sign} {abs(j) * UNIT / 1000:.9g}}}")

        # Slices at code 8, each with its own input and trim sources
        for number, place in enumerate(places):
            lines += [f"vip{number} sinp{number} cm dc 0",
                      f"vin{number} sinn{number} cm dc 0",
                      f"rinp{number} sinp{number} inp{number} 1k",
                      f"rinn{number} sinn{number} inn{number} 1k"]
            for bit in range(5):
                level = "{vdd}" if (NOMINAL >> bit) & 1 else "0"
                lines.append(f"vtrim{number}b{bit} trim{number}b{bit} 0 dc {level}")
            lines += continued(
                [f"x{number}", f"inp{number}", f"inn{number}"]
                + [tap(refp_tap(place.k, i), place.prefix) for i in range(17)]
                + [tap(refn_tap(place.k, i), place.prefix) for i in range(17)]
                + [f"trim{number}b{bit}" for bit in range(5)]
                + ["clk", f"outp{number}", f"outn{number}", f"ready{number}", "vdd", "0", "slice"])
            lines += [f"coutp{number} outp{number} 0 5f",
                      f"coutn{number} outn{number} 0 5f",
                      f"cready{number} ready{number} 0 5f"]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def read_supply(self):
        self.spice.command("op")
        self.spice.command("let supply = v(vdd)")
        found = search.measures(self.spice.command("print supply"))
        if "supply" not in found:
            raise search.SimulationError("no operating point of VDD")
        return found["supply"]

    def set_code(self, code):
        for number in range(len(self.places)):
            for bit in range(5):
                level = self.supply if (code >> bit) & 1 else 0.0
                self.spice.command(f"alter vtrim{number}b{bit} dc = {level:.9g}")


# Extract the ladder into the run folder. Without --out the extraction would empty the report
# folder of the running sign-off.
def extract_ladder(workdir):
    folder = workdir / "ladder_extract"
    command = ["signoff", "extract", CONFIG, "ladder", "-j", "1",
               "--out", str(folder), "--to", str(folder)]
    print("slice_search: " + " ".join(command))
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=EXTRACT_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise search.SimulationError(f"ladder extraction did not run: {error}")
    (workdir / "ladder_extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise search.SimulationError(
            f"ladder extraction failed with exit {result.returncode}, see ladder_extract.log")
    netlist = folder / "ladder.spice"
    if not netlist.is_file():
        raise search.SimulationError(f"ladder extraction wrote no {netlist}")
    if not SUBCIRCUIT.search(netlist.read_text(errors="replace")):
        raise search.SimulationError(f"{netlist} holds no subcircuit ladder")
    return netlist


def first_firings(bench, code):
    cases = {}
    for place in bench.places:
        center = ideal(place.k, code)
        cases[(place.title, code, "first")] = search.Case(
            center, "first", center - WINDOW, center + WINDOW, f"{place.title}_code{code}")
    bench.set_code(code)
    bench.begin(False)
    search.search(list(cases.values()), bench.fire)
    search.report_failures(bench.title, cases.values())
    return cases


# Force the repeated decisions about the first-firing threshold moved by the trim
def repeated_firings(bench, code, first):
    def estimate(place):
        case = first.get((place.title, NOMINAL, "first"))
        if case is None or case.threshold is None:
            return ideal(place.k, code)
        return case.threshold + selected(code) * STEP

    def chains():
        return [search.Chain(ideal(place.k, code), estimate(place), ideal(place.k, code) - WINDOW,
                             ideal(place.k, code) + WINDOW, f"{place.title}_code{code}")
                for place in bench.places]

    bench.set_code(code)
    cases = {}
    for place, chain in zip(bench.places, search.repeated_chains(bench, chains)):
        for mode, case in chain.cases.items():
            cases[(place.title, code, mode)] = case
    return cases


def threshold(results, title, code, mode):
    case = results.get((title, code, mode))
    return None if case is None else case.threshold


def first_error(results, slices=SLICES):
    return search.worst_error([results[(f"k{k}", NOMINAL, "first")] for k in slices])


def repeated_error(results, slices=SLICES):
    return search.worst_error([results[(f"k{k}", NOMINAL, mode)]
                               for k in slices for mode in search.MODES])


def steps(results, title, mode):
    low, middle, high = (threshold(results, title, code, mode) for code in (0, NOMINAL, 16))
    if None in (low, middle, high):
        return None
    return middle - low, high - middle


def step_error(results, slices=SLICES):
    worst = 0.0
    for k in slices:
        for mode in search.MODES:
            found = steps(results, f"k{k}", mode)
            if found is None:
                return FAILED_ERROR
            worst = max([worst] + [abs(step - 8 * STEP) for step in found])
    return worst


# Ladder step over ideal-tap step, the one farthest from 1
def step_ratio(results, slices=IDEAL_SLICES):
    worst = None
    for k in slices:
        ladder = steps(results, f"k{k}", "first")
        reference = steps(results, f"k{k}_ideal", "first")
        if ladder is None or reference is None:
            return FAILED_RATIO
        for measured, wanted in zip(ladder, reference):
            if wanted <= 0:
                return FAILED_RATIO
            ratio = measured / wanted
            if worst is None or abs(ratio - 1) > abs(worst - 1):
                worst = ratio
    return FAILED_RATIO if worst is None else worst


def print_thresholds(results):
    for (title, code, mode), case in results.items():
        if case.threshold is not None:
            print(f"threshold_{title}_code{code}_{mode}_mv = {case.threshold:.4f}")


def print_failed(name, value, failed, cases):
    if value != failed:
        return
    names = [case.name for case in cases if case.threshold is None]
    if names:
        print(f"{name} fails: no threshold for {', '.join(names)}")
    else:
        print(f"{name} fails: a step of the ideal taps is not positive")


def open_bench(places, title):
    header, netlist, workdir = search.environment()
    ladder = extract_ladder(workdir)
    return SliceBench(places, header, netlist, ladder, workdir, title)


def report_time(bench, started):
    search.report_firings(bench)
    print(f"{bench.title}: {bench.retries} again with gear, "
          f"{time.monotonic() - started:.1f} s in all with the extraction")


def measure_thresholds(bench):
    results = first_firings(bench, NOMINAL)
    nominal = dict(results)
    for code in CODES:
        results.update(repeated_firings(bench, code, nominal))
    return results


def threshold_figures(results, slices=SLICES):
    first = [case for (title, code, mode), case in results.items() if mode == "first"]
    nominal = [case for (title, code, mode), case in results.items()
               if code == NOMINAL and mode != "first"]
    repeated = [case for (title, code, mode), case in results.items() if mode != "first"]
    return [("error_code8_first_mv", first_error(results, slices), first),
            ("error_code8_repeated_mv", repeated_error(results, slices), nominal),
            ("trim_step_error_mv", step_error(results, slices), repeated)]


def measure_steps(bench):
    results = {}
    for code in CODES:
        results.update(first_firings(bench, code))
    return results


# Run the searches of one session, then report its firings and print every threshold
def run_session(places, title, measure):
    started = time.monotonic()
    bench = open_bench(places, title)
    try:
        results = measure(bench)
    finally:
        bench.close()
        report_time(bench, started)
    print_thresholds(results)
    return results


def threshold_bench(slices=SLICES):
    results = run_session([Place(k) for k in slices], "slices", measure_thresholds)
    for name, value, cases in threshold_figures(results, slices):
        print_failed(name, value, FAILED_ERROR, cases)
        print(f"{name} = {value:.4f}")


def ideal_bench(slices=IDEAL_SLICES):
    places = [Place(k) for k in slices] + [Place(k, "ideal") for k in slices]
    results = run_session(places, "ideal_taps", measure_steps)
    ratio = step_ratio(results, slices)
    print_failed("trim_step_ratio", ratio, FAILED_RATIO, results.values())
    print(f"trim_step_ratio = {ratio:.4f}")


def main():
    parser = argparse.ArgumentParser(description="slice threshold search under signoff")
    parser.add_argument("bench", choices=("threshold", "ideal"))
    arguments = parser.parse_args()
    try:
        if arguments.bench == "threshold":
            threshold_bench()
        else:
            ideal_bench()
    except search.SimulationError as error:
        print(f"slice_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
