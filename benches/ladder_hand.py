#!/usr/bin/env python3
# Ladder segment resistance by hand

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ModelError(f"no model file {path}")
    return path.read_text()


# Collect the parameter assignments of a block without comments and continuation marks
def assignments(block):
    values = {}
    for raw in block.splitlines():
        line = raw.split(";", 1)[0].strip()
        if line.startswith("*"):
            continue
        line = line.lstrip("+").strip()
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values.setdefault(name.lower(), value)
    return values


def section(text, start, end, what):
    match = re.search(start + r"(.*?)(?:" + end + ")", text, re.S | re.I)
    if not match:
        raise ModelError(f"no {what}")
    return match.group(1)


def number(values, name, where):
    if name not in values:
        raise ModelError(f"no parameter {name} in {where}")
    if not re.fullmatch(NUMBER, values[name]):
        raise ModelError(f"{name} = {values[name]} in {where} is not a number")
    return float(values[name])


def rppd_model(models, corner):
    """Return the rppd figures the hand calculation uses, read from the kit's model files."""
    corners = read_text(models / "cornerRES.lib")
    library = assignments(section(corners, rf"\.lib\s+res_{corner}\b", r"\.endl", f"section res_{corner} in cornerRES.lib"))
    sheet = number(library, "rsh_rppd", f"section res_{corner} of cornerRES.lib")

    resistors = read_text(models / "resistors_mod.lib")
    subcircuit = assignments(section(resistors, r"\.subckt\s+rppd\b", r"\.ends\s+rppd", "subcircuit rppd in resistors_mod.lib"))
    where = "subcircuit rppd of resistors_mod.lib"
    head = number(subcircuit, "rzspec", where)
    weff = subcircuit.get("weff", "")
    match = re.fullmatch(rf"w\+({NUMBER})", weff)
    if not match:
        raise ModelError(f"weff = '{weff}' in {where} is not of the form w+offset")
    card = assignments(section(resistors, r"\.model\s+res_rppd\s+r3_cmc\b", r"\n\s*\n|\.ends", "model card res_rppd in resistors_mod.lib"))
    card_width = number(card, "xw", "model card res_rppd") * 1e-6
    if card.get("rc") != "rz" or not subcircuit.get("rz", "").startswith("rzspec/w"):
        raise ModelError("the head resistance of res_rppd is no longer rc = rz = rzspec/w")
    return {"rsh": sheet, "rzspec": head, "dw": float(match.group(1)) + card_width}


def unit_resistance(model, width, length):
    body = model["rsh"] * length / (width + model["dw"])
    heads = 2 * model["rzspec"] / width
    return body, heads


# On-resistance times width of the switches, Ohm um, at L = 0.13 um, |VGS| = 1.2 V and 10 mV
# across, from an operating point on the kit's typical MOS models at 27 C
ON_RESISTANCE = {"sg13_lv_pmos": 1993.0, "sg13_lv_nmos": 655.0}
SWITCH_LENGTH = 0.13e-6
# Accepted ratio of the simulated to the hand current
RATIO_LOW = 0.97
RATIO_HIGH = 1.03

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def size(word, name, line):
    match = re.fullmatch(rf"{name}=({NUMBER})([munp]?)", word, re.I)
    if not match:
        raise ModelError(f"no {name} in '{line}'")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def elements(path):
    """Return the rppd units and the MOS devices of a sign-off netlist as (name, nets, model, w, l)."""
    if not path.is_file():
        raise ModelError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind == "R" and len(words) >= 7 and words[4] == "rppd":
            nets, model = words[1:4], "rppd"
        elif kind == "M" and len(words) >= 8 and words[5] in ON_RESISTANCE:
            nets, model = words[1:5], words[5]
        else:
            raise ModelError(f"unparsed line '{line}' in {path}")
        sizes = {word.split("=")[0].lower(): word for word in words if "=" in word}
        w = size(sizes.get("w", ""), "w", line)
        l = size(sizes.get("l", ""), "l", line)
        found.append((words[0], nets, model, w, l))
    return found


def ladder_current(model, netlist, vdd):
    """Return the hand current of the ladder and its parts: string units, string and switch resistance."""
    found = elements(netlist)
    units = [item for item in found if item[2] == "rppd" and len(set(item[1])) > 1]
    switches = [item for item in found if item[2] in ON_RESISTANCE]
    if not units:
        raise ModelError(f"no rppd unit in {netlist}")
    if sorted(item[2] for item in switches) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise ModelError(f"expected one PMOS switch and one NMOS foot device in {netlist}, "
                         f"found {len(switches)} MOS device(s)")
    string = sum(sum(unit_resistance(model, w, l)) for _, _, _, w, l in units)
    on = 0.0
    parts = []
    for name, nets, device, w, l in switches:
        if abs(l - SWITCH_LENGTH) > 1e-12:
            raise ModelError(f"{name} has l = {l * 1e6:g} um; the on-resistance is known at 0.13 um only")
        resistance = ON_RESISTANCE[device] * 1e-6 / w
        parts.append((name, device, w, resistance))
        on += resistance
    return vdd / (string + on), len(units), string, parts


def measured_current(values, row, where):
    """Return a figure of a sign-off run's spec/values.csv (row, where, value, unit, netlist)."""
    if not values.is_file():
        raise ModelError(f"no sign-off values {values}")
    found = []
    try:
        with values.open(newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] == row and record["where"] == where:
                    found.append(record)
    except (csv.Error, KeyError, TypeError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {values} ({error})") from None
    if len(found) != 1:
        raise ModelError(f"{len(found)} values of row {row} at {where} in {values}, expected one")
    if found[0].get("unit") != "uA":
        raise ModelError(f"row {row} at {where} is in {found[0].get('unit')!r}, not uA")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise ModelError(f"row {row} at {where} = {found[0]['value']!r} is not a number") from None
    return positive(value, f"row {row} at {where}")


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} = {value!r} is not a positive number")
    return float(value)


def ladder(arguments, model):
    current, count, string, parts = ladder_current(model, arguments.netlist, arguments.vdd)
    print(f"ladder_hand: {count} units in series, {string:.1f} Ohm at res_{arguments.corner}")
    for name, device, w, resistance in parts:
        print(f"ladder_hand: {name} {device} w = {w * 1e6:g} um: {resistance:.1f} Ohm on")
    print(f"ladder_hand: I = {current * 1e6:.3f} uA at {arguments.vdd:g} V")
    if arguments.measured is None and arguments.values is None:
        return 0
    if arguments.measured is not None:
        measured = positive(arguments.measured, "measured current")
    else:
        measured = measured_current(arguments.values, arguments.row, f"tt_{arguments.corner}")
    ratio = measured * 1e-6 / current
    verdict = "pass" if RATIO_LOW <= ratio <= RATIO_HIGH else "FAIL"
    print(f"ladder_hand: {verdict}: simulated {measured:.3f} uA is {ratio:.4f} x the hand value "
          f"(accepted {RATIO_LOW} to {RATIO_HIGH})")
    return 0 if verdict == "pass" else 1


def main():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description="Resistance of a string of rppd units from the kit's model parameters.")
    parser.add_argument("--models", type=Path, default=root / "ihp-sg13g2/libs.tech/ngspice/models")
    parser.add_argument("--corner", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--w", type=float, default=2.11, help="unit width, um")
    parser.add_argument("--l", type=float, default=1.0, help="unit length, um")
    parser.add_argument("--n", type=int, default=16, help="units in the string")
    parser.add_argument("--ladder", action="store_true",
                        help="current of the ladder from its sign-off netlist instead of a segment")
    parser.add_argument("--netlist", type=Path, default=Path("build/cells/ladder.spice"))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--measured", type=float, help="simulated ladder current in uA")
    parser.add_argument("--values", type=Path,
                        help="spec/values.csv of a sign-off run; its figure at tt and the resistor corner is compared")
    parser.add_argument("--row", default="ladder_current", help="specification row of the ladder current, in uA")
    arguments = parser.parse_args()

    try:
        model = rppd_model(arguments.models, arguments.corner)
        if arguments.ladder:
            return ladder(arguments, model)
    except ModelError as error:
        print(f"ladder_hand: {error}", file=sys.stderr)
        return 1
    body, heads = unit_resistance(model, arguments.w * 1e-6, arguments.l * 1e-6)
    print(f"ladder_hand: rsh_rppd = {model['rsh']:g} Ohm/sq, rzspec = {model['rzspec']:g} Ohm m, "
          f"width offset = {model['dw'] * 1e9:g} nm")
    print(f"ladder_hand: unit w = {arguments.w:g} um, l = {arguments.l:g} um: body {body:.2f} Ohm, "
          f"heads {heads:.2f} Ohm, unit {body + heads:.2f} Ohm")
    print(f"ladder_hand: R({arguments.n} units) = {arguments.n * (body + heads):.1f} Ohm at res_{arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
