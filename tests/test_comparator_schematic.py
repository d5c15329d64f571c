# Comparator schematic

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells/comparator"
REFERENCE = ROOT / "tests/fixtures/comparator_reference.spice"
PORTS = "INP INN REFP REFN CLK OUTP OUTN READY VDD VSS".split()
NETGEN_SETUP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"


def micron(text):
    scale = {"u": 1.0, "n": 1e-3}
    return round(float(text[:-1]) * scale[text[-1]], 6) if text[-1] in scale else float(text) * 1e6


def read_netlist(text, prefix):
    """Return the .subckt ports and {name: (d, g, s, b, model, w, l, ng)}, each name without its prefix.
    A capacitor is (top, bottom, model, w, l)."""
    ports = None
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0].lower().startswith("."):
            continue
        assert words[0][0] in (prefix, "C" if prefix == "M" else prefix), f"unexpected element {line}"
        if "cap_cmim" in words[1:4]:
            values = dict(word.split("=", 1) for word in words[4:])
            devices[words[0][1:]] = (*words[1:4], micron(values["w"]), micron(values["l"]))
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        devices[words[0][1:]] = (*words[1:6], micron(values["w"]), micron(values["l"]),
                                 int(values.get("ng", "1")))
    return ports, devices


def width_totals(devices):
    totals = Counter()
    for device in devices.values():
        if len(device) == 5:
            top, bottom, model, width, length = device
            totals[(model, top, bottom, length)] += width
            continue
        drain, gate, source, body, model, width, length, _ = device
        totals[(model, drain, gate, source, body, length)] += width
    return {key: round(value, 6) for key, value in totals.items()}


def differences(devices, reference):
    found = []
    for name in sorted(set(reference) - set(devices)):
        found.append(f"missing {name}")
    for name in sorted(set(devices) - set(reference)):
        found.append(f"extra {name}")
    for name in sorted(set(devices) & set(reference)):
        if devices[name] != reference[name]:
            found.append(f"{name}: {devices[name]} is not {reference[name]}")
    return found


def netlist(schematic, output, work):
    print("netlist", schematic)
    env = dict(os.environ, XSCHEM_WORK=str(work))
    return subprocess.run([str(ROOT / "cells/netlist"), str(schematic), str(output)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic")
    result = netlist(SOURCE / "comparator.sch", out / "comparator.spice", out / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "comparator.spice"


@pytest.fixture(scope="module")
def reference():
    return read_netlist(REFERENCE.read_text(), "X")


def test_ports_in_order(built):
    ports, _ = read_netlist(built.read_text(), "M")
    assert ports == PORTS


def test_devices_match_reference(built, reference):
    _, devices = read_netlist(built.read_text(), "M")
    print(f"{len(devices)} devices against {len(reference[1])} in the reference")
    assert differences(devices, reference[1]) == []


def test_width_totals_match_reference(built, reference):
    _, devices = read_netlist(built.read_text(), "M")
    assert width_totals(devices) == width_totals(reference[1])


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("w=5u", "w=5.5u", 1) if line.startswith("MM1 ") else line,
    lambda line: line.replace("MM5 QN QP XP", "MM5 QN QP XN") if line.startswith("MM5 ") else line,
    lambda line: "" if line.startswith("MHRNP ") else line,
    lambda line: line.replace("l=2u", "l=2.1u") if line.startswith("CCHRN2 ") else line,
])
def test_comparison_sees_a_changed_device(built, reference, edit):
    text = "\n".join(edit(line) for line in built.read_text().splitlines())
    _, devices = read_netlist(text, "M")
    assert differences(devices, reference[1]) != []


def test_netgen_matches_reference(built, tmp_path):
    assert shutil.which("netgen"), "netgen is not on PATH"
    assert NETGEN_SETUP.is_file(), f"no netgen setup at {NETGEN_SETUP}"

    # Give the reference MOS and capacitor elements instead of subcircuit calls, as the netlist has
    mos_reference = tmp_path / "reference.spice"
    mos_reference.write_text("".join(("C" if "cap_cmim" in line else "M") + line[1:] if line.startswith("X") else line
                                     for line in REFERENCE.read_text().splitlines(keepends=True)))
    report = tmp_path / "netgen.out"
    print("netgen lvs", built, mos_reference)
    result = subprocess.run(["netgen", "-batch", "lvs", f"{built} comparator", f"{mos_reference} comparator",
                             str(NETGEN_SETUP), str(report)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    text = report.read_text()
    assert "Final result: Circuits match uniquely." in text, text[-2000:]
    assert "Property errors" not in text and "port errors" not in text.lower(), text[-2000:]


def garble_truncate(text):
    return text[:len(text) // 2]


def garble_bytes(text):
    return "".join(chr(33 + (index * 7919) % 90) for index in range(3000))


def garble_symbol(text):
    return text.replace("sg13_lv_pmos.sym", "sg13_lv_pmoz.sym")


def garble_pin(text):
    return "\n".join(line for line in text.splitlines() if "lab=READY}" not in line) + "\n"


def garble_wire(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("N 1420 -790 1420 -820 ")) + "\n"


def garble_empty(text):
    return ""


@pytest.mark.parametrize("garble", [garble_truncate, garble_bytes, garble_symbol, garble_pin,
                                    garble_wire, garble_empty])
def test_rule_fails_on_garbled_schematic(tmp_path, garble):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "cells", project / "cells")
    shutil.copy(ROOT / "Makefile", project / "Makefile")
    schematic = project / "cells/comparator/comparator.sch"
    edited = garble(schematic.read_text())
    assert edited != schematic.read_text()
    schematic.write_text(edited)

    print("make comparator.spice with", garble.__name__)
    result = subprocess.run(["make", "--no-print-directory", "build/cells/comparator.spice"],
                            cwd=project, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "netlist:" in result.stderr
    assert not (project / "build/cells/comparator.spice").exists()


def test_rule_fails_without_symbol(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "cells", project / "cells")
    (project / "cells/comparator/comparator.sym").unlink()
    result = netlist(project / "cells/comparator/comparator.sch", tmp_path / "comparator.spice", tmp_path / "work")
    assert result.returncode != 0
    assert "missing symbol" in result.stderr
    assert not (tmp_path / "comparator.spice").exists()
