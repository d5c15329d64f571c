#!/usr/bin/env python3
# Comparator design studies on the schematic

import argparse
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests/fixtures/comparator_reference.spice"
PATHS = ROOT / "benches/comparator_paths.inc"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
GROUPS = {
    "inputs": re.compile(r"XM[1-4]$"),
    "latch": re.compile(r"XM[5-8]$|XMR[1-4]$|XMT$"),
    "switches": re.compile(r"XH"),
    "clock": re.compile(r"XC\d|XS\d"),
    "paths": re.compile(r"XON|XOFF"),
}


class StudyError(Exception):
    pass


# Bisection on INP - INN around the reference, inside one ngspice session
DECK = """* comparator study
.lib cornerMOSlv.lib mos_{corner}
.lib cornerCAP.lib cap_typ
.include {netlist}
vdd vdd 0 1.2
vcm cm 0 0.6
vclk clk 0 pulse(0 1.2 0.2n 20p 20p 3.48n 10n)
vip sinp cm dc 0
vin sinn cm dc 0
vrp srefp cm dc {half_reference}
vrn srefn cm dc {minus_half_reference}
x0 sinp sinn srefp srefn clk outp outn ready vdd 0 comparator_case
.control
set num_threads=1
set rndseed={seed}
option reltol=1e-4
let lo = {low}
let hi = {high}
let k = 0
while k < {steps}
  let mid = (lo + hi) / 2
  let a = mid / 2
  let b = -mid / 2
  alter vip dc = a
  alter vin dc = b
  tran 10p 3.2n
  let d = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  echo "decision $&mid $&d"
  set dval = "$&d"
  destroy all
  setplot const
  if $dval > 0
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
.endc
.end
"""


def netlist_variant(text, extra_signal_f=0.0, reference_scale=1.0, mismatch=None):
    """Comparator and bench paths with extra held-gate capacitance, a wider reference pair or mismatch on one group."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(".subckt") and len(words) > 1 and words[1] == "comparator":
            lines.append(line)
            if extra_signal_f:
                lines.append(f"cstudyp HINP 0 {extra_signal_f}f")
                lines.append(f"cstudyn HINN 0 {extra_signal_f}f")
            continue
        if words and words[0][0] in "xX" and re.search(r"sg13_lv_[np]mos", line):
            if reference_scale != 1.0 and words[0].upper() in ("XM3", "XM4"):
                line = re.sub(r"w=([\d.]+)u", lambda m: f"w={float(m.group(1)) * reference_scale:g}u", line)
            if mismatch and not GROUPS[mismatch].match(words[0].upper()):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def decisions(output):
    found = [(float(mid), float(value)) for mid, value in re.findall(r"^decision (\S+) (\S+)$", output, re.M)]
    if not found:
        raise StudyError("ngspice printed no decision")
    return found


def threshold(output, low, high, steps):
    """Threshold in V from the printed decisions; both ends of the last interval must have been decided."""
    found = decisions(output)
    if len(found) != steps:
        raise StudyError(f"ngspice printed {len(found)} of {steps} decisions")
    above = [mid for mid, value in found if value > 0]
    below = [mid for mid, value in found if value <= 0]
    if not above or not below:
        side = "above" if above else "below"
        raise StudyError(f"no straddle: every trial from {low:g} to {high:g} V decided {side}")
    upper, lower = min(above), max(below)
    if lower > upper:
        raise StudyError(f"decisions cross: below at {lower:g} V, above at {upper:g} V")
    return (upper + lower) / 2


def run(corner, reference, netlist_text, seed=1, window=0.05, steps=11, mismatch_models=False):
    low, high = reference - window, reference + window
    with tempfile.TemporaryDirectory(prefix="study") as folder:
        netlist = Path(folder) / "comparator.spice"
        netlist.write_text(netlist_text)
        deck = Path(folder) / "study.sp"
        deck.write_text(DECK.format(
            corner=f"{corner}_mismatch" if mismatch_models else corner, netlist=netlist,
            half_reference=reference / 2, minus_half_reference=-reference / 2, seed=seed,
            low=low, high=high, steps=steps))
        Path(folder, ".spiceinit").write_text(
            f"setcs sourcepath = ( $sourcepath {MODELS}/models )\nosdi {MODELS}/osdi/psp103.osdi\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited {result.returncode}")
    return threshold(result.stdout, low, high, steps)


def kick(text, jobs):
    cases = [(reference, extra) for reference in (0.0, 0.15, 0.35) for extra in (0.0, 0.3, 1.0)]
    with ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(lambda case: run("tt", case[0], netlist_variant(text, extra_signal_f=case[1])), cases))
    for (reference, extra), value in zip(cases, values):
        print(f"kick: tt, REFP - REFN {reference * 1e3:.0f} mV, {extra:g} fF extra on HINP and HINN: "
              f"threshold {value * 1e3:.2f} mV, error {(value - reference) * 1e3:+.2f} mV")


def width(text, jobs):
    cases = [(corner, scale) for corner in ("tt", "ss", "ff") for scale in (1.0, 1.2)]
    with ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(lambda case: run(case[0], 0.35, netlist_variant(text, reference_scale=case[1]),
                                                window=0.2, steps=13), cases))
    for (corner, scale), value in zip(cases, values):
        print(f"width: {corner}, reference pair {scale:g} x the signal pair, REFP - REFN 350 mV: "
              f"threshold {value * 1e3:.2f} mV, error {(value - 0.35) * 1e3:+.2f} mV")


def offset(text, jobs, samples, groups):
    for group in groups:
        variant = netlist_variant(text, mismatch=None if group == "all" else group)
        with ThreadPoolExecutor(jobs) as pool:
            values = list(pool.map(lambda seed: run("tt", 0.0, variant, seed=seed, window=0.06, mismatch_models=True),
                                   range(1, samples + 1)))
        print(f"offset: tt, mismatch on {group}, seeds 1 to {samples}: sigma {statistics.stdev(values) * 1e3:.2f} mV, "
              f"mean {statistics.mean(values) * 1e3:+.2f} mV")


def main():
    parser = argparse.ArgumentParser(description="Kickback, pair-width and offset studies of the comparator schematic "
                                                 "with the bench's reference paths.")
    parser.add_argument("study", choices=("kick", "width", "offset"))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--groups", default="all,inputs,latch,switches,clock,paths")
    arguments = parser.parse_args()
    groups = arguments.groups.split(",")
    unknown = [group for group in groups if group != "all" and group not in GROUPS]
    if unknown or arguments.samples < 2 or arguments.jobs < 1:
        parser.error("groups are all, " + ", ".join(GROUPS) + "; samples at least 2; jobs at least 1")
    if not arguments.netlist.is_file():
        print(f"comparator_study: no netlist {arguments.netlist}", file=sys.stderr)
        return 2
    text = arguments.netlist.read_text()
    if not re.search(r"^\.subckt comparator\b", text, re.M):
        print(f"comparator_study: no .subckt comparator in {arguments.netlist}", file=sys.stderr)
        return 2
    text += PATHS.read_text()
    try:
        {"kick": lambda: kick(text, arguments.jobs),
         "width": lambda: width(text, arguments.jobs),
         "offset": lambda: offset(text, arguments.jobs, arguments.samples, groups)}[arguments.study]()
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"comparator_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
