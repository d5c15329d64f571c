#!/usr/bin/env python3
# Ladder switch devices per width

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("ron_pmos_ohm_um", "ron_nmos_ohm_um", "ioff_pmos_na_um")
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Devices of 10 um, L = 0.13 um: each switch on with 10 mV across, the PMOS off with VDD across
DECK = """* ladder switch devices at {corner}
.lib {models}/cornerMOSlv.lib mos_{corner}
.temp 27
vdd vdd 0 1.2
von_p drain_p 0 1.19
xon_p drain_p 0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
von_n drain_n 0 0.01
xon_n drain_n vdd 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
voff_p drain_off 0 0
xoff_p drain_off vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
.control
set num_threads=1
op
let ron_pmos = 0.01 / i(von_p) * 10
let ron_nmos = -0.01 / i(von_n) * 10
let ioff_pmos = i(voff_p) / 10 * 1e9
echo "ron_pmos_ohm_um = $&ron_pmos"
echo "ron_nmos_ohm_um = $&ron_nmos"
echo "ioff_pmos_na_um = $&ioff_pmos"
.endc
.end
"""


class CannotMeasure(Exception):
    pass


def measure(kit, corner):
    models = kit / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise CannotMeasure(f"no model file {models / 'cornerMOSlv.lib'}")
    osdi = kit / "osdi" / "psp103.osdi"
    if not osdi.is_file():
        raise CannotMeasure(f"no compiled model {osdi}")
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / ".spiceinit").write_text(f"osdi {osdi}\n")
        deck = work / "switches.sp"
        deck.write_text(DECK.format(corner=corner, models=models))
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                                    text=True, timeout=120)
        except FileNotFoundError:
            raise CannotMeasure("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CannotMeasure("ngspice ran past 120 s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", output, re.M):
        raise CannotMeasure(f"ngspice failed at mos_{corner}: "
                            + " ".join(line for line in output.splitlines() if "rror" in line)[:300])
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ({NUMBER})$", result.stdout, re.M)
        if not match:
            raise CannotMeasure(f"ngspice printed no {name} at mos_{corner}")
        value = float(match.group(1))
        if not math.isfinite(value) or value <= 0:
            raise CannotMeasure(f"{name} = {value} at mos_{corner} is not a positive number")
        values[name] = value
    return values


def main():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description="On-resistance and off leakage per width of the ladder's "
                                                 "switch devices on the kit's MOS corners.")
    parser.add_argument("--kit", type=Path, default=root / "ihp-sg13g2/libs.tech/ngspice")
    parser.add_argument("corners", nargs="*", help="MOS corners among tt, ss, ff, sf and fs (default tt ss ff)")
    arguments = parser.parse_args()
    corners = arguments.corners or ["tt", "ss", "ff"]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner(s) {' '.join(unknown)}")

    for corner in corners:
        print(f"ladder_switches: mos_{corner}, 27 C", flush=True)
        try:
            values = measure(arguments.kit, corner)
        except CannotMeasure as reason:
            print(f"ladder_switches: {reason}", file=sys.stderr)
            return 1
        for name in FIGURES:
            print(f"{name} = {values[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
