#!/usr/bin/env python3
# Comparator energy per firing by hand

import argparse
import math
import os
import re
import sys
from pathlib import Path

from hand_check import CannotCheck, judge, measured_figure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
EPSILON_OX = 3.9 * 8.854e-12

# Nets that swing rail to rail once in every firing, and their share of a firing.
# One of QP and QN falls and one of OUTP and OUTN rises, so each of those pairs counts once
# at the mean of its two nets. The ready NOR's stack node discharges after one decision of two.
FULL_SWING = ("CLK", "CLKB", "TCLK", "SN", "SW", "SWB", "SS", "XP", "XN", "NR", "READY")
ONE_OF = (("QP", "QN"), ("OUTP", "OUTN"))
HALF_SWING = ("NS",)

# The common source falls from about a threshold below the held gates to 0 V and is charged
# again through the input pairs, so it draws C x 0.2 V from VDD.
TAIL_SWING = 0.2

# Accepted range of simulated over hand energy, wide enough for the bias dependence of the
# junctions and gates and narrow enough to catch a factor of 2
RATIO_LOW = 0.67
RATIO_HIGH = 1.5


def value(text, what):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise CannotCheck(f"{what} = {text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


# Capacitance constants of the kit's PSP models: oxide, overlap and junction
def constants(path):
    if not path.is_file():
        raise CannotCheck(f"no model file {path}")
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        start = text.find(f".model sg13g2_lv_{kind}_psp ")
        if start < 0:
            raise CannotCheck(f"no model sg13g2_lv_{kind}_psp in {path}")
        end = text.find(".model", start + 10)
        body = text[start:end if end > 0 else len(text)]
        numbers = {}
        for key in ("toxo", "toxovo", "lov", "cjorbot", "cjorsti", "cjorgat"):
            match = re.search(rf"\b{key}\s*=\s*'?\s*({NUMBER})", body, re.I)
            if not match:
                raise CannotCheck(f"no {key} in sg13g2_lv_{kind}_psp")
            numbers[key] = float(match.group(1))

        # The overlap is shorter on an extracted device (pre_layout=0) by the model's own term
        shorter = re.search(rf"\blov\s*=\s*'\s*{NUMBER}\s*-\s*\(\(1\s*-\s*pre_layout\)\s*\*\s*({NUMBER})", body, re.I)
        numbers["lov_extracted"] = numbers["lov"] - (float(shorter.group(1)) if shorter else 0.0)
        found[kind] = numbers
    return found


# Devices and wiring of the comparator subcircuit: transistors as (drain, gate, source, type,
# w, l, ad, pd, as, ps) in metres, and the capacitance of every wiring capacitor on each net
def read_netlist(path):
    if not path.is_file():
        raise CannotCheck(f"no netlist {path}")
    transistors = []
    wiring = {}
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if re.match(r"\.subckt\s+comparator\b", line, re.I):
            inside = True
            continue
        if re.match(r"\.ends\b", line, re.I):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        model = next((word for word in words[1:] if word.lower() in MODELS), None)
        if model is not None:
            if words.index(model) != 5:
                raise CannotCheck(f"a transistor needs four terminals before its model: {line}")
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            missing = [key for key in ("w", "l", "ad", "pd", "as", "ps") if key not in parameters]
            if missing:
                raise CannotCheck(f"no {', '.join(missing)} on {line}; give the extracted netlist")
            transistors.append((words[1].upper(), words[2].upper(), words[3].upper(), MODELS[model.lower()],
                                *(value(parameters[key], key) for key in ("w", "l", "ad", "pd", "as", "ps"))))
        elif words[0][0] in "Cc" and len(words) >= 4:
            farads = value(words[3], words[0])
            for net in (words[1].upper(), words[2].upper()):
                wiring[net] = wiring.get(net, 0.0) + farads
    if not transistors:
        raise CannotCheck(f"no transistor of .subckt comparator in {path}")
    return transistors, wiring


# Capacitance of a net: wiring, gates (channel and both overlaps) and drain and source junctions
def net_capacitance(net, transistors, wiring, kit):
    gates = junctions = 0.0
    for drain, gate, source, kind, width, length, drain_area, drain_perimeter, source_area, source_perimeter in transistors:
        model = kit[kind]
        if gate == net:
            oxide = EPSILON_OX / model["toxo"]
            gates += width * length * oxide + 2 * width * model["lov_extracted"] * EPSILON_OX / model["toxovo"]
        for terminal, area, perimeter in ((drain, drain_area, drain_perimeter), (source, source_area, source_perimeter)):
            if terminal == net:
                junctions += area * model["cjorbot"] + perimeter * model["cjorsti"] + width * model["cjorgat"]
    return wiring.get(net, 0.0), gates, junctions


def hand_energy(transistors, wiring, kit, vdd, load):
    nets = {net for device in transistors for net in (device[0], device[1], device[2])}
    rows = []

    def add(net, share, swing=None):
        if net not in nets:
            raise CannotCheck(f"net {net} is on no transistor of the netlist")
        wire, gates, junctions = net_capacitance(net, transistors, wiring, kit)
        extra = load if net in ("OUTP", "OUTN", "READY") else 0.0
        total = wire + gates + junctions + extra
        rows.append((net, share, wire, gates, junctions, extra, share * total * (swing or vdd) * vdd))

    for net in FULL_SWING:
        add(net, 1.0)
    for pair in ONE_OF:
        for net in pair:
            add(net, 0.5)
    for net in HALF_SWING:
        add(net, 0.5)
    add("TAIL", 1.0, TAIL_SWING)
    return rows


def main():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description="Energy of one comparator firing from the switched capacitances "
                                                 "of the extracted netlist, compared with the simulated figure.")
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/comparator.spice"))
    parser.add_argument("--models", type=Path,
                        default=root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--load", type=float, default=5.0, help="bench load on OUTP, OUTN and READY, fF")
    parser.add_argument("--report", type=Path, help="signoff report.json holding the simulated figure")
    parser.add_argument("--figure", default="spec.comparator_energy",
                        help="figure of the report, in fJ (the row's worst corner)")
    parser.add_argument("--measured", type=float, help="simulated energy in fJ, instead of --report")
    arguments = parser.parse_args()

    try:
        if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
            raise CannotCheck(f"vdd {arguments.vdd} is not a positive number")
        kit = constants(arguments.models)
        transistors, wiring = read_netlist(arguments.netlist)
        rows = hand_energy(transistors, wiring, kit, arguments.vdd, arguments.load * 1e-15)
        for net, share, wire, gates, junctions, extra, energy in rows:
            print(f"energy_hand: {net:6s} x{share:g}: wiring {wire * 1e15:6.2f} fF, gates {gates * 1e15:6.2f} fF, "
                  f"junctions {junctions * 1e15:6.2f} fF, load {extra * 1e15:4.1f} fF: {energy * 1e15:6.2f} fJ")
        hand = sum(row[-1] for row in rows) * 1e15
        print(f"energy_hand: energy = {hand:.1f} fJ")
        if arguments.measured is None and arguments.report is None:
            return 0
        measured = measured_figure(arguments.measured, arguments.report, arguments.figure, "energy")
    except CannotCheck as reason:
        print(f"energy_hand: cannot check: {reason}", file=sys.stderr)
        return 2

    return judge("energy_hand", f"simulated {measured:.1f} fJ", measured / hand, RATIO_LOW, RATIO_HIGH)


if __name__ == "__main__":
    sys.exit(main())
