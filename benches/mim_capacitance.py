#!/usr/bin/env python3
# MIM array capacitance against the kit's model

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE / "cmim_binary_ac.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ModelError(Exception):
    pass


class BenchError(Exception):
    pass


def read_model(path):
    if not path.is_file():
        raise ModelError(f"no model file {path}")
    return path.read_text(errors="replace")


def parameter(text, pattern, what):
    match = re.search(pattern, text, re.IGNORECASE | re.DOTALL)
    if not match:
        raise ModelError(f"no {what} in the model")
    return float(match.group(1))


def model_parameters(root):
    """Area and edge coefficients of cap_cmim at the typical corner.

    cornerCAP.lib sets cap_carea in its cap_typ section, and capacitors_mod.lib
    gives the cmim_core model (CJ = cap_carea, CJSW) and the scale sf by which the
    cap_cmim subcircuit divides w and l before they reach cmim_core.
    """
    models = Path(root) / MODELS
    corners = read_model(models / "cornerCAP.lib")
    typical = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL", corners, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not typical:
        raise ModelError("no cap_typ section in cornerCAP.lib")
    carea = parameter(typical.group(1), r"\.param\s+cap_carea\s*=\s*" + NUMBER, "cap_carea in cap_typ")

    capacitors = read_model(models / "capacitors_mod.lib")
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", capacitors, re.IGNORECASE | re.MULTILINE)
    if not core:
        raise ModelError("no cmim_core model in capacitors_mod.lib")
    if not re.search(r"\bCJ\s*=\s*cap_carea\b", core.group(1), re.IGNORECASE):
        raise ModelError("cmim_core does not take CJ from cap_carea")
    cjsw = parameter(core.group(1), r"\bCJSW\s*=\s*" + NUMBER, "CJSW in cmim_core")
    subcircuit = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", capacitors, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not subcircuit:
        raise ModelError("no cap_cmim subcircuit in capacitors_mod.lib")
    scale = parameter(subcircuit.group(1), r"\.param\s+sf\s*=\s*" + NUMBER, "sf in cap_cmim")
    return {"carea": carea, "cjsw": cjsw, "sf": scale}


def hand_capacitance(units, w_um, l_um, parameters):
    """Capacitance in F of units cap_cmim w x l, plates only."""
    w = w_um * 1e-6 / parameters["sf"]
    l = l_um * 1e-6 / parameters["sf"]
    return units * (parameters["carea"] * w * l + parameters["cjsw"] * 2 * (w + l))


def run_bench(deck=DECK, timeout=120):
    """Plate and node capacitance in fF of each group, from the AC bench."""
    if not deck.is_file():
        raise BenchError(f"no bench deck {deck}")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*(error|could not find)", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed (exit {result.returncode}):\n{output[-2000:]}")
    values = {}
    for group, plates, node in re.findall(r"^group (\d+) plates_fF " + NUMBER + " node_fF " + NUMBER, output, re.MULTILINE):
        values[int(group)] = (float(plates), float(node))
    if sorted(values) != [0, 1, 2, 3]:
        raise BenchError(f"the bench printed groups {sorted(values)}, expected 0 to 3:\n{output[-2000:]}")
    return values


def main():
    parser = argparse.ArgumentParser(description="Compare the group capacitances of cmim_binary with the kit's model.")
    parser.add_argument("--groups", default="1,2,4,8", help="units in each group (default 1,2,4,8)")
    parser.add_argument("--w", type=float, default=5.0, help="unit width, um (default 5)")
    parser.add_argument("--l", type=float, default=5.0, help="unit length, um (default 5)")
    parser.add_argument("--limit", type=float, default=10.0, help="largest plate difference, percent (default 10)")
    arguments = parser.parse_args()

    try:
        parameters = model_parameters(os.environ.get("PDK_ROOT", "/opt/pdk"))
        counts = [int(count) for count in arguments.groups.split(",")]
        print(f"cap_carea {parameters['carea']:.4g} F/um2, CJSW {parameters['cjsw']:.4g} F/um, sf {parameters['sf']:g}")
        print("running the AC bench on build/extracted/cmim_binary.spice")
        measured = run_bench()
    except (ModelError, BenchError, ValueError) as error:
        print(f"mim_capacitance: {error}")
        return 2

    failed = 0
    print("group  units  hand fF  plates fF  difference  node fF  difference")
    for group, units in enumerate(counts):
        hand = hand_capacitance(units, arguments.w, arguments.l, parameters) * 1e15
        plates, node = measured[group]
        plate_difference = 100 * (plates - hand) / hand
        node_difference = 100 * (node - hand) / hand
        failed += abs(plate_difference) > arguments.limit
        print(f"{group:5d}  {units:5d}  {hand:7.2f}  {plates:9.2f}  {plate_difference:+9.1f} %  "
              f"{node:7.2f}  {node_difference:+9.1f} %")
    print(f"mim_capacitance: {len(counts) - failed} of {len(counts)} groups within {arguments.limit:g} % of the hand value")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
