#!/usr/bin/env python3
# Ladder segment resistance by hand

import argparse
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


def main():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description="Resistance of a string of rppd units from the kit's model parameters.")
    parser.add_argument("--models", type=Path, default=root / "ihp-sg13g2/libs.tech/ngspice/models")
    parser.add_argument("--corner", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--w", type=float, default=2.11, help="unit width, um")
    parser.add_argument("--l", type=float, default=1.0, help="unit length, um")
    parser.add_argument("--n", type=int, default=16, help="units in the string")
    arguments = parser.parse_args()

    try:
        model = rppd_model(arguments.models, arguments.corner)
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
