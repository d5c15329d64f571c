# CACE datasheet of the comparator

import re
import tomllib
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "cace/comparator.yaml"
TEMPLATES = ROOT / "cace/templates"
SYMBOL = ROOT / "cells/comparator/comparator.sym"
CONFIG = ROOT / "signoff/liftree.toml"
TESTBENCH = ROOT / "benches/comparator_timing.sch"


def datasheet():
    return yaml.safe_load(DATASHEET.read_text())


def test_datasheet_names_the_cell_and_its_pins():
    sheet = datasheet()
    assert sheet["name"] == "comparator"
    assert sheet["PDK"] == "ihp-sg13g2"
    assert (ROOT / sheet["paths"]["schematic"] / "comparator.sch").is_file()
    pins = re.findall(r"^B 5 .*\{name=(\w+)", SYMBOL.read_text(), re.M)
    assert list(sheet["pins"]) == pins


def test_datasheet_drives_the_timing_testbench():
    sheet = datasheet()
    timing = sheet["parameters"]["comparator_timing"]
    template = TEMPLATES / timing["tool"]["ngspice"]["template"]
    text = template.read_text()
    included = re.findall(r"include (\S+)", text)
    print(f"{template.name} includes {included}")

    # The template includes the deck that the testbench is netlisted into, as signoff runs it
    bench = next(bench for bench in tomllib.loads(CONFIG.read_text())["bench"]
                 if bench["name"] == "comparator_timing")
    assert bench["deck"] == "build/benches/comparator_timing.spice"
    assert "CACE\\{root\\}/" + bench["deck"] in text
    assert "CACE\\{DUT_path\\}" in text

    # It writes the figures that the testbench prints, in the order of the variables
    variables = timing["tool"]["ngspice"]["variables"]
    assert set(variables) == set(timing["spec"])
    [written] = re.findall(r"^echo (.*) > CACE", text, re.M)
    assert written.split() == [f"$&{name}" for name in variables]
    for name in variables:
        assert f"echo {name} = $&{name}" in TESTBENCH.read_text()


def test_datasheet_sweeps_supply_and_temperature():
    conditions = datasheet()["parameters"]["comparator_timing"]["conditions"]
    assert (conditions["vdd"]["minimum"], conditions["vdd"]["typical"],
            conditions["vdd"]["maximum"]) == (1.08, 1.2, 1.32)
    assert (conditions["temperature"]["minimum"], conditions["temperature"]["typical"],
            conditions["temperature"]["maximum"]) == (-40, 27, 85)


def test_datasheet_limits_are_the_budget_rows():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    spec = datasheet()["parameters"]["comparator_timing"]["spec"]
    assert spec["decision_25mv_ps"]["maximum"]["value"] == rows["comparator_decision_budget"]["max"]
    assert spec["energy_25mv_fj"]["maximum"]["value"] == rows["comparator_energy_budget"]["max"]
