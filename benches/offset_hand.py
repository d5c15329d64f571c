#!/usr/bin/env python3
# Comparator offset sigma by hand

import argparse
import math
import os
import re
import sys
from pathlib import Path

from hand_check import CannotCheck, judge, measured_figure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
INPUT_GATES = {"HINP", "HINN", "HREFP", "HREFN"}
LATCH_NODES = {"QP", "QN"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Accepted range of Monte Carlo over hand value. The hand value leaves out the latch and the
# current-factor terms, which only add, so the range reaches further above 1 than below.
RATIO_LOW = 0.75
RATIO_HIGH = 1.6


def mismatch_coefficients(path):
    """Return {type: (delvto in V um, factuo in um)} from the kit's mismatch parameters."""
    if not path.is_file():
        raise CannotCheck(f"no mismatch file {path}")
    values = dict(re.findall(rf"^\s*\.param\s+sg13g2_lv_(\w+)_mm\s*=\s*({NUMBER})\s*$",
                             path.read_text(), re.M))
    coefficients = {}
    for kind in ("nmos", "pmos"):
        try:
            coefficients[kind] = (float(values[f"{kind}_delvto"]), float(values[f"{kind}_factuo"]))
        except KeyError as missing:
            raise CannotCheck(f"no parameter sg13g2_lv_{missing.args[0]}_mm in {path}") from None
    return coefficients


def length(text, name, line):
    match = re.fullmatch(rf"({NUMBER})([munp]?)", text.strip().lower())
    if not match:
        raise CannotCheck(f"{name} = {text} is not a length: {line}")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


# Transistors of the comparator subcircuit as (name, drain, gate, source, type, w um, l um)
def transistors(path):
    if not path.is_file():
        raise CannotCheck(f"no netlist {path}")
    devices = []
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if re.match(r"\.subckt\s+comparator\b", line, re.I):
            inside = True
            continue
        if re.match(r"\.ends\b", line, re.I):
            inside = False
        if not inside or not line or line[0] not in "XxMm":
            continue
        words = line.split()
        model = next((word for word in words[1:] if word.lower() in MODELS), None)
        if model is None:
            continue
        if words.index(model) != 5:
            raise CannotCheck(f"a transistor needs four terminals before its model: {line}")
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l"):
            if key not in parameters:
                raise CannotCheck(f"no {key} on {line}")
        multiplier = float(parameters.get("m", "1"))
        devices.append((words[0], words[1].upper(), words[2].upper(), words[3].upper(), MODELS[model.lower()],
                        multiplier * length(parameters["w"], "w", line), length(parameters["l"], "l", line)))
    if not devices:
        raise CannotCheck(f"no transistor of .subckt comparator in {path}")
    return devices


def threshold_sigma(device, coefficients):
    _, _, _, _, kind, width, gate_length = device
    return coefficients[kind][0] / math.sqrt(width * gate_length)


def hand_sigma(devices, coefficients):
    """Input-referred offset sigma in V from the threshold mismatch of the four input devices."""
    inputs = [device for device in devices if device[2] in INPUT_GATES]
    gates = sorted(device[2] for device in inputs)
    if gates != sorted(INPUT_GATES):
        raise CannotCheck(f"expected one input device on each of {', '.join(sorted(INPUT_GATES))}, "
                          f"found gates {', '.join(gates) or 'none'}")
    return math.sqrt(sum(threshold_sigma(device, coefficients) ** 2 for device in inputs)), inputs


def latch_devices(devices):
    return [device for device in devices
            if device[2] in LATCH_NODES and device[1] in LATCH_NODES and device[1] != device[2]]


def main():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description="Offset sigma of the comparator from the kit's mismatch "
                                                 "coefficients, compared with the Monte Carlo figure.")
    parser.add_argument("--netlist", type=Path, default=Path("build/cells/comparator.spice"))
    parser.add_argument("--mismatch", type=Path,
                        default=root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    parser.add_argument("--report", type=Path, help="signoff report.json holding the Monte Carlo figure")
    parser.add_argument("--figure", default="spec.comparator_offset_sigma",
                        help="figure of the report, in mV")
    parser.add_argument("--measured", type=float, help="Monte Carlo sigma in mV, instead of --report")
    arguments = parser.parse_args()

    try:
        coefficients = mismatch_coefficients(arguments.mismatch)
        devices = transistors(arguments.netlist)
        sigma, inputs = hand_sigma(devices, coefficients)
        print(f"offset_hand: delvto {coefficients['nmos'][0] * 1e3:.2f} mV um (nmos), "
              f"{coefficients['pmos'][0] * 1e3:.2f} mV um (pmos)")
        for device in inputs:
            print(f"offset_hand:   {device[0]} gate {device[2]} W/L {device[5]:g}/{device[6]:g} um: "
                  f"sigma(Vt) {threshold_sigma(device, coefficients) * 1e3:.2f} mV")
        for device in latch_devices(devices):
            print(f"offset_hand:   latch {device[0]} W/L {device[5]:g}/{device[6]:g} um: "
                  f"sigma(Vt) {threshold_sigma(device, coefficients) * 1e3:.2f} mV before the integration gain, left out")
        print(f"offset_hand: sigma = {sigma * 1e3:.2f} mV (four input devices)")
        if arguments.measured is None and arguments.report is None:
            return 0
        measured = measured_figure(arguments.measured, arguments.report, arguments.figure, "sigma") * 1e-3
    except CannotCheck as reason:
        print(f"offset_hand: cannot check: {reason}", file=sys.stderr)
        return 2

    return judge("offset_hand", f"Monte Carlo {measured * 1e3:.2f} mV", measured / sigma, RATIO_LOW, RATIO_HIGH)


if __name__ == "__main__":
    sys.exit(main())
