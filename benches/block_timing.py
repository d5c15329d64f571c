# Block clock timing

import re

# Times in ns. The tree holds a comparator's clock high for 3.5 ns of every 10 ns period, and
# the input moves to its next value when the clock falls.
FIRST_EDGE = 0.2
HIGH = 3.5
PERIOD = 10.0
EDGE = 0.02
TOLERANCE = 0.05
PERIOD_TOLERANCE = 0.001

SCALES = {"": 1e9, "f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6}
TIME = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", re.I)
PULSE = re.compile(r"\bpulse\s*\(", re.I)
FIELD = re.compile(r"\{[^}]*\}|'[^']*'|[^\s,()]+")


class ClockError(Exception):
    pass


def clock_source(name="vclk", node="clk", level="{vdd}"):
    width = HIGH - EDGE
    return (f"{name} {node} 0 pulse(0 {level} {FIRST_EDGE:g}n {EDGE * 1000:g}p "
            f"{EDGE * 1000:g}p {width:g}n {PERIOD:g}n)")


def rising(firing):
    return FIRST_EDGE + firing * PERIOD


# End of the falling edge of a firing, where the input moves
def falling(firing):
    return rising(firing) + HIGH + EDGE


def nanoseconds(text):
    match = TIME.fullmatch(text)
    if not match:
        raise ClockError(f"'{text}' is not a time")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# Join continued lines and drop comments, so that each source is one line
def statements(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


# Fields between the pulse's parentheses, with braced expressions kept whole
def pulse_fields(line):
    start = PULSE.search(line).end()
    depth, braces = 1, 0
    for end in range(start, len(line)):
        character = line[end]
        if character == "{":
            braces += 1
        elif character == "}":
            braces -= 1
        elif braces == 0 and character in "()":
            depth += 1 if character == "(" else -1
            if depth == 0:
                break
    else:
        raise ClockError(f"pulse without its closing parenthesis: {line}")
    fields = FIELD.findall(line[start:end])
    if len(fields) not in (7, 8):
        raise ClockError(f"pulse with {len(fields)} fields, not v1 v2 delay rise fall "
                         f"width period: {line}")
    return fields


# Judge every pulse source of a deck, returning (high time, period) in ns for each
def check_clock(text):
    clocks = []
    for line in statements(text):
        if not PULSE.search(line):
            continue
        fields = pulse_fields(line)
        try:
            delay, rise, fall, width, period = (nanoseconds(field) for field in fields[2:7])
        except ClockError as error:
            raise ClockError(f"garbled pulse, {error}: {line}")
        if min(delay, rise, fall, width) < 0 or period <= 0:
            raise ClockError(f"pulse with a negative time or no period: {line}")
        high = width + (rise + fall) / 2
        if abs(high - period / 2) <= TOLERANCE:
            raise ClockError(f"a 50 % clock ({high:g} ns high in {period:g} ns) is not the "
                             f"block's timing of {HIGH:g} ns high in {PERIOD:g} ns: {line}")
        if abs(high - HIGH) > TOLERANCE:
            raise ClockError(f"clock high for {high:.3f} ns, not {HIGH:g} ns within "
                             f"{TOLERANCE * 1000:g} ps: {line}")
        if abs(period - PERIOD) > PERIOD_TOLERANCE:
            raise ClockError(f"clock period {period:g} ns, not {PERIOD:g} ns: {line}")
        clocks.append((high, period))
    if not clocks:
        raise ClockError("no pulse clock")
    return clocks
