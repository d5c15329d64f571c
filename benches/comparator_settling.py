#!/usr/bin/env python3
# Comparator settling and disturbance figures

import math
import os
import sys
from pathlib import Path

TOLERANCE = 3e-3
STILL = 1e-6

# Waveform file, held gates and their sources
REFERENCE = ("reference_settling.txt", (("v(xdut.hrefp)", "v(srefp)"), ("v(xdut.hrefn)", "v(srefn)")))
INPUT = ("input_settling.txt", (("v(xdut.hinp)", "v(sinp)"), ("v(xdut.hinn)", "v(sinn)")))
FIRING = ("firing.txt", "v(clk)", ("v(inp)", "v(inn)"), ("v(tapp)", "v(tapn)"))


class WaveformError(Exception):
    pass


def read(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(f"{path} has no header line that starts with time")
    for name in names:
        if name not in header:
            raise WaveformError(f"{path} holds no {name}")

    # Read every row, refusing short, long and unparsed ones
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path} line {number} has {len(fields)} values, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numbers: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} has time points out of order")
    return columns


# Last time at which a source still sits at its starting value
def step_time(time, source):
    for index, value in enumerate(source):
        if abs(value - source[0]) > STILL:
            return time[index - 1]
    raise WaveformError("the source never steps")


def value_at(time, wave, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    raise WaveformError(f"no sample at {at:g} s")


# Time from the step until the wave is and stays within the tolerance of its final value
def settling(time, wave, final, start, tolerance=TOLERANCE):
    error = [abs(value - final) for value in wave]
    outside = [index for index in range(len(time)) if time[index] >= start and error[index] > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveformError(f"still {error[last] * 1e3:.2f} mV from its final value at the end "
                            f"of the run, {(time[last] - start) * 1e9:.2f} ns after the step")
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start


# Peak deviation from the value at the edge, over the rest of the run
def disturbance(time, wave, start):
    before = value_at(time, wave, start)
    return max(abs(value - before) for moment, value in zip(time, wave) if moment >= start)


def settling_figure(folder, spec, report):
    name, pairs = spec
    columns = read(Path(folder) / name, [name for pair in pairs for name in pair])
    time = columns["time"]
    times = []
    for held, source in pairs:
        start = step_time(time, columns[source])
        try:
            settled = settling(time, columns[held], columns[source][-1], start)
        except WaveformError as error:
            raise WaveformError(f"{held} in {name}: {error}")
        report(f"{held}: within {TOLERANCE * 1e3:g} mV of {columns[source][-1]:.4f} V "
               f"{settled * 1e9:.3f} ns after the step at {start * 1e9:.3f} ns")
        times.append(settled)
    return max(times) * 1e9


def disturbance_figures(folder, spec, report):
    name, clock, pins, ladder = spec
    columns = read(Path(folder) / name, [clock, *pins, *ladder])
    time = columns["time"]
    start = step_time(time, columns[clock])
    figures = []
    for nodes in (pins, ladder):
        peaks = [disturbance(time, columns[node], start) for node in nodes]
        for node, peak in zip(nodes, peaks):
            report(f"{node}: moves by up to {peak * 1e3:.3f} mV from its value at the edge "
                   f"at {start * 1e9:.3f} ns")
        figures.append(max(peaks) * 1e3)
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("comparator_settling: give the run folder, or run under signoff with SIGNOFF_DIR set",
              file=sys.stderr)
        return 2

    def report(line):
        print(f"# {line}", flush=True)

    try:
        reference = settling_figure(folder, REFERENCE, report)
        inputs = settling_figure(folder, INPUT, report)
        pin, ladder = disturbance_figures(folder, FIRING, report)
    except WaveformError as error:
        print(f"comparator_settling: {error}", file=sys.stderr)
        return 1
    print(f"input_settling_ns = {inputs:.4g}")
    print(f"reference_settling_ns = {reference:.4g}")
    print(f"inp_disturbance_mv = {pin:.4g}")
    print(f"ladder_disturbance_mv = {ladder:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
