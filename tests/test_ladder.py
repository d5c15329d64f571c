# Reference ladder: layout script, schematic, taps bench and hand current

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ladder_taps.sp"
HAND = ROOT / "benches/ladder_hand.py"
SCHEMATIC = ROOT / "build/cells/ladder.spice"
TAPS = [f"TN{m}" for m in range(36, 0, -1)] + ["VCM"] + [f"TP{m}" for m in range(1, 37)]
PORTS = ["PD"] + TAPS + ["VDD", "VSS"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
STEP = 1.2 / 192

# Row ladder_current at tt_typ of the sign-off run on commit 7df1cc8 (signoff run signoff/liftree.toml -j 2)
SIGNED_OFF_CURRENT_UA = 40.13


def index(name):
    """Tap index j of a tap, its ideal voltage being VDD/2 + j VDD/192."""
    if name == "VCM":
        return 0
    return int(name[2:]) * (1 if name.startswith("TP") else -1)


# Layout script

@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("ladder")
    env = dict(os.environ, PDK="ihp-sg13g2", LIFTREE_OUT=str(out))
    print("cells/layout ladder")
    result = subprocess.run([str(ROOT / "cells/layout"), "ladder"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip())
    return out


def test_layout_writes_its_views(layout):
    for name in ("ladder.gds", "ladder.mag", "ladder_layout.spice"):
        assert (layout / name).stat().st_size > 0, name
    assert not (layout / "ladder.shapes").exists()


def test_layout_labels_every_port_once(layout):
    library = db.Layout()
    library.read(str(layout / "ladder.gds"))
    top = library.top_cell()
    found = {}
    for layer in library.layer_indexes():
        info = library.get_info(layer)
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append((info.layer, shape.text.trans.disp))
    assert sorted(found) == sorted(PORTS)
    assert all(len(places) == 1 for places in found.values()), found

    # Taps on Metal2 (GDS 10), and each TPm straight above TNm
    for name in TAPS:
        assert found[name][0][0] == 10, name
    for m in range(1, 37):
        upper, lower = found[f"TP{m}"][0][1], found[f"TN{m}"][0][1]
        assert upper.x == lower.x and upper.y > lower.y, m


def test_layout_holds_extblock_over_every_unit(layout):
    library = db.Layout()
    library.read(str(layout / "ladder.gds"))
    top = library.top_cell()
    blocks = db.Region(top.begin_shapes_rec(library.layer(111, 0))).merged()
    bodies = db.Region(top.begin_shapes_rec(library.layer(128, 0)))
    assert bodies.count() == 190 + 4
    assert (bodies - blocks).is_empty()


def test_layout_netlist_is_the_string(layout):
    lines = [line.split() for line in (layout / "ladder_layout.spice").read_text().splitlines()]
    assert lines[1] == [".subckt", "ladder", *PORTS]
    units = [words for words in lines if words[0].startswith("R") and len(set(words[1:4])) > 1]
    dummies = [words for words in lines if words[0].startswith("RDUM")]
    assert len(units) == 190 and len(dummies) == 4
    assert ["MSW", "TOP", "PD", "VDD", "VDD", "sg13_lv_pmos", "w=12.8u", "l=0.13u"] in lines
    assert ["MFT", "BOT", "VDD", "VSS", "VSS", "sg13_lv_nmos", "w=4.2u", "l=0.13u"] in lines

    # Walk the string from TOP to BOT through every tap in order
    links = {}
    for words in units:
        links.setdefault(words[1], []).append(words[2])
        links.setdefault(words[2], []).append(words[1])
    walk, previous = ["TOP"], None
    while walk[-1] != "BOT":
        following = [net for net in links[walk[-1]] if net != previous]
        assert len(following) == 1, walk[-1]
        previous = walk[-1]
        walk.append(following[0])
    assert len(walk) == 191
    assert [net for net in walk if net in TAPS] == TAPS[::-1]
    assert walk.index("TP36") == 59 and walk.index("TN36") == 131


# Sign-off schematic

def test_schematic_ports_and_devices():
    assert SCHEMATIC.is_file(), "no built schematic: run make cells first"
    text = re.sub(r"\n\+", " ", SCHEMATIC.read_text())
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "ladder", *PORTS]
    units = re.findall(r"^R\S+ (\S+) (\S+) VSS rppd w=2.11u l=1u$", text, re.M)
    assert len(units) == 190
    assert sorted(re.findall(r"^M\S+ .*$", text, re.M)) == [
        "MFT BOT VDD VSS VSS sg13_lv_nmos w=4.2u l=0.13u ng=4 m=1",
        "MSW TOP PD VDD VDD sg13_lv_pmos w=12.8u l=0.13u ng=8 m=1",
    ]
    for m in range(2, 37):
        assert (f"TP{m}", f"TP{m - 1}") in units and (f"TN{m - 1}", f"TN{m}") in units
    assert ("TP1", "VCM") in units and ("VCM", "TN1") in units


# Taps bench on a stand-in ladder of ideal sources

def stub(folder, offsets=None, levels=None, on=40e-6, off=3e-9, ports=PORTS):
    """Write a stand-in ladder whose taps sit at their ideal voltages plus offsets (V) with PD
    low and at the given levels (V) with PD high, drawing on or off from VDD."""
    offsets = offsets or {}
    levels = levels or {}
    lines = [f".subckt ladder {' '.join(ports)}"]
    low = "v(PD, VSS) < v(VDD, VSS) / 2"
    for name in TAPS:
        if name not in ports:
            continue
        ideal = f"v(VDD, VSS) / 2 + {index(name)} * v(VDD, VSS) / 192 + {offsets.get(name, 0.0)}"
        lines.append(f"b{name} {name} VSS v = {low} ? ({ideal}) : {levels.get(name, 0.0)}")
    lines.append(f"bsupply VDD VSS i = {low} ? {on} : {off}")
    lines.append(".ends ladder")
    path = folder / "stub.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(folder, netlist):
    body = DECK.read_text().split("\n", 1)[1]
    deck = folder / "taps.sp"
    deck.write_text(f"* taps test\n.param vdd=1.2\n.include {netlist}\n{body}")
    print(f"ngspice -b {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    values = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    print(values)
    return result, values


def test_deck_on_ideal_taps(tmp_path):
    result, values = run_deck(tmp_path, stub(tmp_path, levels={"TP36": 0.4e-3}))
    assert result.returncode == 0, result.stderr
    assert values["diff_error_mv"] == pytest.approx(0, abs=1e-6)
    assert values["tap_error_mv"] == pytest.approx(0, abs=1e-6)
    assert values["current_ua"] == pytest.approx(40.0, rel=1e-6)
    assert values["pd_current_ua"] == pytest.approx(0.003, rel=1e-6)
    assert values["pd_tap_mv"] == pytest.approx(0.4, rel=1e-6)


# TP5 moves up by a and TN20 down by b; the worst pair and tap are the larger, in either order
@pytest.mark.parametrize("a, b, pair, tap", [(0.8e-3, 1.2e-3, 20, -20), (1.2e-3, 0.8e-3, 5, 5)])
def test_deck_finds_the_worst_pair_and_tap(tmp_path, a, b, pair, tap):
    result, values = run_deck(tmp_path, stub(tmp_path, offsets={"TP5": a, "TN20": -b}))
    assert values["diff_error_mv"] == pytest.approx(1.2, rel=1e-6)
    assert values["diff_error_pair"] == pair
    assert values["tap_error_mv"] == pytest.approx(1.2, rel=1e-6)
    assert values["tap_error_tap"] == tap


# A pair that moves together keeps its differential reference
def test_deck_separates_common_mode_from_difference(tmp_path):
    result, values = run_deck(tmp_path, stub(tmp_path, offsets={"TP7": 2e-3, "TN7": 2e-3, "TN3": 0.5e-3}))
    assert values["diff_error_mv"] == pytest.approx(0.5, rel=1e-6)
    assert values["tap_error_mv"] == pytest.approx(2.0, rel=1e-6)


def test_deck_reads_vcm(tmp_path):
    result, values = run_deck(tmp_path, stub(tmp_path, offsets={"VCM": -0.7e-3, "TP1": 0.2e-3}))
    assert values["tap_error_mv"] == pytest.approx(0.7, rel=1e-6)
    assert values["tap_error_tap"] == 0


@pytest.mark.parametrize("levels", [{"TP10": 0.3e-3, "TN30": 0.5e-3}, {"TP10": 0.5e-3, "TN30": 0.3e-3},
                                    {"VCM": 0.5e-3, "TN1": 0.3e-3}])
def test_deck_finds_the_highest_power_down_tap(tmp_path, levels):
    result, values = run_deck(tmp_path, stub(tmp_path, levels=levels))
    assert values["pd_tap_mv"] == pytest.approx(0.5, rel=1e-6)


def test_deck_reports_both_currents(tmp_path):
    result, values = run_deck(tmp_path, stub(tmp_path, on=36.5e-6, off=12e-9))
    assert values["current_ua"] == pytest.approx(36.5, rel=1e-6)
    assert values["pd_current_ua"] == pytest.approx(0.012, rel=1e-6)


def test_deck_on_a_ladder_without_a_tap_prints_no_figures(tmp_path):
    ports = [port for port in PORTS if port != "TP17"]
    result, values = run_deck(tmp_path, stub(tmp_path, ports=ports))
    assert re.search(r"error", result.stdout + result.stderr, re.I)
    assert not values


def test_deck_on_a_garbled_ladder_prints_no_figures(tmp_path):
    path = stub(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    result, values = run_deck(tmp_path, path)
    assert re.search(r"error", result.stdout + result.stderr, re.I)
    assert not values


# Hand current

def hand(*arguments):
    print("ladder_hand --ladder", *arguments)
    result = subprocess.run([sys.executable, str(HAND), "--ladder", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def hand_current(*arguments):
    result = hand(*arguments)
    assert result.returncode == 0, result.stderr
    return float(re.search(r"I = (\S+) uA", result.stdout).group(1))


def small_ladder(folder, units=190, pmos="w=12.8u l=0.13u", nmos="w=4.2u l=0.13u", extra=""):
    lines = [".subckt ladder PD A B VDD VSS"]
    lines += [f"R{k} N{k} N{k + 1} VSS rppd w=2.11u l=1u" for k in range(units)]
    lines += [f"MSW N0 PD VDD VDD sg13_lv_pmos {pmos} ng=8 m=1",
              f"MFT N{units} VDD VSS VSS sg13_lv_nmos {nmos} ng=4 m=1", extra, ".ends"]
    path = folder / "ladder.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# 190 units of 155.70 Ohm and two switches of about 156 Ohm draw 40.14 uA
def test_hand_current_of_the_sign_off_schematic():
    assert SCHEMATIC.is_file(), "no built schematic: run make cells first"
    assert hand_current("--netlist", SCHEMATIC) == pytest.approx(40.14, abs=0.01)


def test_hand_current_against_the_sign_off_run():
    result = hand("--netlist", SCHEMATIC, "--measured", SIGNED_OFF_CURRENT_UA)
    assert result.returncode == 0
    assert "pass" in result.stdout


@pytest.mark.parametrize("ratio, code", [(0.969, 1), (0.971, 0), (1.029, 0), (1.031, 1), (0.5, 1), (2.0, 1)])
def test_ratio_limits(tmp_path, ratio, code):
    netlist = small_ladder(tmp_path)
    current = hand_current("--netlist", netlist)
    assert hand("--netlist", netlist, "--measured", current * ratio).returncode == code


# An end section left out raises the current by 44 %
def test_missing_end_section_is_caught(tmp_path):
    netlist = small_ladder(tmp_path, units=190 - 59)
    assert hand("--netlist", netlist, "--measured", SIGNED_OFF_CURRENT_UA).returncode == 1


def test_negative_current_is_refused(tmp_path):
    result = hand("--netlist", small_ladder(tmp_path), "--measured", -SIGNED_OFF_CURRENT_UA)
    assert result.returncode == 1
    assert "is not a positive number" in result.stderr


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [",".join(map(str, row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("value, code", [(40.1, 0), (20.0, 1)])
def test_figure_from_the_sign_off_values(tmp_path, value, code):
    values = write_values(tmp_path / "values.csv", [
        ("ladder_current", "ss_typ", 80.0, "uA", "layout"),
        ("ladder_current", "tt_typ", value, "uA", "layout"),
        ("ladder_current", "tt_bcs", 80.0, "uA", "layout"),
        ("ladder_tap_error", "tt_typ", 40.1, "mV", "layout"),
    ])
    assert hand("--netlist", small_ladder(tmp_path), "--values", values).returncode == code


# At res_bcs the hand value follows the sheet resistance and takes the tt_bcs figure
def test_resistor_corner_takes_its_own_figure(tmp_path):
    netlist = small_ladder(tmp_path)
    current = hand_current("--netlist", netlist, "--corner", "bcs")
    assert current == pytest.approx(43.53, abs=0.01)
    values = write_values(tmp_path / "values.csv", [("ladder_current", "tt_typ", 40.1, "uA", "layout"),
                                                    ("ladder_current", "tt_bcs", current, "uA", "layout")])
    assert hand("--netlist", netlist, "--corner", "bcs", "--values", values).returncode == 0
    assert hand("--netlist", netlist, "--values", values).returncode == 0


@pytest.mark.parametrize("rows, message", [
    ([], "0 values of row ladder_current at tt_typ"),
    ([("ladder_current", "tt_typ", 40.1, "uA", "layout")] * 2, "2 values of row ladder_current at tt_typ"),
    ([("ladder_current", "tt_typ", 0, "uA", "layout")], "is not a positive number"),
    ([("ladder_current", "tt_typ", "nan", "uA", "layout")], "is not a positive number"),
    ([("ladder_current", "tt_typ", "40.1x", "uA", "layout")], "is not a number"),
    ([("ladder_current", "tt_typ", 0.0401, "mA", "layout")], "not uA"),
])
def test_values_without_a_usable_figure_fail(tmp_path, rows, message):
    values = write_values(tmp_path / "values.csv", rows)
    result = hand("--netlist", small_ladder(tmp_path), "--values", values)
    assert result.returncode == 1
    assert message in result.stderr


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_bytes(b"\xff\xfe\x00garbled")
    result = hand("--netlist", small_ladder(tmp_path), "--values", values)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_values_fail(tmp_path):
    result = hand("--netlist", small_ladder(tmp_path), "--values", tmp_path / "absent.csv")
    assert result.returncode == 1
    assert "no sign-off values" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = hand("--netlist", tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "no netlist" in result.stderr


@pytest.mark.parametrize("change, message", [
    ({"extra": "Q1 A B C npn13G2"}, "unparsed line"),
    ({"pmos": "l=0.13u"}, "no w in"),
    ({"nmos": "w=4.2u l=0.5u"}, "the on-resistance is known at 0.13 um only"),
    ({"units": 0}, "no rppd unit"),
    ({"extra": "MX A PD VDD VDD sg13_lv_pmos w=1u l=0.13u"}, "expected one PMOS switch"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    result = hand("--netlist", small_ladder(tmp_path, **change))
    assert result.returncode == 1
    assert message in result.stderr


# Switch devices per width

SWITCHES = ROOT / "benches/ladder_switches.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def switches(*arguments):
    print("ladder_switches", *arguments)
    result = subprocess.run([sys.executable, str(SWITCHES), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


# The hand current takes its on-resistances from this run at tt
def test_switch_constants_match_the_kit():
    sys.path.insert(0, str(ROOT / "benches"))
    import ladder_hand

    result = switches("tt")
    assert result.returncode == 0, result.stderr
    values = dict(FIGURE.findall(result.stdout))
    assert float(values["ron_pmos_ohm_um"]) == pytest.approx(ladder_hand.ON_RESISTANCE["sg13_lv_pmos"], rel=0.005)
    assert float(values["ron_nmos_ohm_um"]) == pytest.approx(ladder_hand.ON_RESISTANCE["sg13_lv_nmos"], rel=0.005)


def test_switches_without_a_kit_fail(tmp_path):
    result = switches("--kit", tmp_path, "tt")
    assert result.returncode == 1
    assert "no model file" in result.stderr


def test_switches_without_the_compiled_model_fail(tmp_path):
    (tmp_path / "models").symlink_to(KIT / "models")
    result = switches("--kit", tmp_path, "tt")
    assert result.returncode == 1
    assert "no compiled model" in result.stderr


def test_switches_on_garbled_models_fail(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models/cornerMOSlv.lib").write_text(".LIB mos_tt\n.param garbled =\n")
    (tmp_path / "osdi").symlink_to(KIT / "osdi")
    result = switches("--kit", tmp_path, "tt")
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr or "printed no" in result.stderr


def test_switches_refuse_an_unknown_corner():
    result = switches("nokit")
    assert result.returncode == 2
    assert "unknown corner(s) nokit" in result.stderr
