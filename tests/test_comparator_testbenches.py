# Comparator testbenches: netlisting, source network, clock and the timing deck

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_timing as timing  # noqa: E402
import comparator_settling as settling  # noqa: E402

NETLIST = ROOT / "benches/netlist"
WRITER = ROOT / "benches/draw_testbenches.py"
TIMING = ROOT / "benches/comparator_timing.sch"
SETTLING = ROOT / "benches/comparator_settling.sch"
PATHS = ROOT / "benches/comparator_paths.inc"
STUB = ROOT / "tests/cases/comparator_stub.spice"
DEVICES = ROOT / "tests/cases/stub_devices.spice"
# The sign-off schematic is an LVS netlist of M elements, and the kit's devices are subcircuits, so
# the simulations here take the same device list in X form (tests/test_comparator_schematic.py
# holds the two equal).
SCHEMATIC = ROOT / "tests/fixtures/comparator_reference.spice"
CONFIG = ROOT / "signoff/liftree.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
FIGURES = ("decision_25mv_ps", "decision_1mv_ps", "ready_25mv_ps", "ready_1mv_ps",
           "energy_25mv_fj", "energy_1mv_fj")
PINS = ("INP", "INN", "REFP", "REFN", "CLK", "OUTP", "OUTN", "READY", "VDD", "VSS")

# The input starts to move as the first firing's clock falls, in ns
FALLING = timing.rising(0) + timing.HIGH


def netlist(schematic, output, work):
    print(f"benches/netlist {schematic.name} {output}")
    environment = dict(os.environ, XSCHEM_WORK=str(work))
    result = subprocess.run([str(NETLIST), str(schematic), str(output)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=180)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    built = {}
    for schematic in (TIMING, SETTLING):
        deck = folder / f"{schematic.stem}.spice"
        result = netlist(schematic, deck, folder / "xschem")
        assert result.returncode == 0, result.stderr
        built[schematic.stem] = deck
    return built


def elements(deck):
    found = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".control"):
            break
        if line and line[0].lower() in "vrcx":
            found.append(line.split())
    return found


def comparators(deck):
    return [fields for fields in elements(deck) if fields[-1] == "comparator"]


def row_limit(name):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    [row] = [row for row in rows if row["name"] == name]
    return row["max"]


# Netlisting

def test_timing_deck_is_netlisted(decks):
    text = decks["comparator_timing"].read_text()
    lines = text.splitlines()
    assert lines[0] == "* comparator_timing, netlisted by xschem from " + str(TIMING)
    assert lines[-1] == ".end"
    assert [fields[0] for fields in comparators(decks["comparator_timing"])] == ["x0", "x1", "x2", "x3"]
    assert not re.search(r"^\.subckt", text, re.M | re.I)
    for name in FIGURES:
        assert f"echo {name} = $&{name}" in text
    assert len(re.findall(r"^meas tran d\d[ab] ", text, re.M)) == 8
    assert len(re.findall(r"^meas tran r\d[ab] ", text, re.M)) == 8
    [include] = re.findall(r"^\.include (\S+)$", text, re.M)
    assert (decks["comparator_timing"].parent / include).resolve() == PATHS


def test_settling_deck_is_netlisted(decks):
    deck = decks["comparator_settling"]
    text = deck.read_text()
    placed = comparators(deck)
    names = [fields[0] for fields in placed]
    assert names == ["xdut"] + [f"xother[{index}]" for index in range(14, 0, -1)]
    assert {tuple(fields[1:3]) for fields in placed} == {("inp", "inn")}
    assert [fields[5] for fields in placed] == ["clk"] + ["0"] * 14
    assert not re.search(r"^\.subckt", text, re.M | re.I)

    # The deck writes every column that the figure script reads
    written = {}
    for name, columns in re.findall(r"^wrdata (\S+) (.*)$", text, re.M):
        written[name] = columns.split()
    for name, pairs in (settling.REFERENCE, settling.INPUT):
        assert sorted(written[name]) == sorted(column for pair in pairs for column in pair)
    name, clock, pins, ladder = settling.FIRING
    assert written[name] == [clock, *pins, *ladder]


# Every comparator sees the network of comparator_case in the bench paths
def test_source_network_matches_the_bench_paths(decks):
    case = {}
    inside = False
    for line in PATHS.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "comparator_case"]:
            inside = True
        elif inside and fields and fields[0] == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "rxc":
            case[fields[0]] = fields
    assert case["rinp"][3] == case["rinn"][3] == "1k"

    for deck, count in ((decks["comparator_timing"], 4), (decks["comparator_settling"], 15)):
        parts = elements(deck)
        placed = comparators(deck)
        assert len(placed) == count
        for fields in placed:
            pins = dict(zip(PINS, fields[1:11]))
            print(f"{deck.name} {fields[0]}: {pins}")

            # One resistor of the input value on each input net
            for pin, source in (("INP", "rinp"), ("INN", "rinn")):
                [resistor] = [part for part in parts if part[0][0] == "r" and pins[pin] in part[1:3]]
                assert resistor[3] == case[source][3]

            # A trim path on the comparator's supply, fed through the reference resistor
            for pin, resistor, path in (("REFP", "rrefp", "xpathp"), ("REFN", "rrefn", "xpathn")):
                [trim] = [part for part in parts if part[-1] == "trim_path" and part[2] == pins[pin]]
                assert trim[3:5] == [pins["VDD"], "0"]
                [series] = [part for part in parts if part[0][0] == "r" and part[2] == trim[1]]
                assert series[3] == case[resistor][3]

            # A load of the bench value on every output
            for pin, load in (("OUTP", "coutp"), ("OUTN", "coutn"), ("READY", "cready")):
                [capacitor] = [part for part in parts if part[0][0] == "c" and part[1] == pins[pin]]
                assert capacitor[2:4] == ["0", case[load][3]]


def test_missing_testbench_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    result = netlist(tmp_path / "absent.sch", deck, tmp_path / "xschem")
    assert result.returncode != 0
    assert "missing testbench" in result.stderr
    assert not deck.exists()


@pytest.mark.parametrize("fault", ["truncated", "garbage", "empty"])
def test_garbled_testbench_fails_and_leaves_no_deck(tmp_path, fault):
    schematic = tmp_path / "comparator_timing.sch"
    text = TIMING.read_text()
    if fault == "truncated":
        schematic.write_text(text[:len(text) // 2])
    elif fault == "garbage":
        schematic.write_bytes(b"\x00\x17\xff garbage {{{ \x01\n\xfe\xfd\n")
    else:
        schematic.write_text("")
    deck = tmp_path / "deck.spice"
    deck.write_text("* an older deck\n")
    result = netlist(schematic, deck, tmp_path / "xschem")
    assert result.returncode != 0
    assert "netlist:" in result.stderr
    assert not deck.exists()


@pytest.mark.parametrize("symbol, replacement", [
    ("../benches/trim_path.sym", "../benches/no_such_path.sym"),
    ("comparator/comparator.sym", "comparator/no_such_comparator.sym"),
])
def test_missing_symbol_fails_and_leaves_no_deck(tmp_path, symbol, replacement):
    schematic = tmp_path / "comparator_timing.sch"
    text = TIMING.read_text()
    assert symbol in text
    schematic.write_text(text.replace(symbol, replacement, 1))
    deck = tmp_path / "deck.spice"
    result = netlist(schematic, deck, tmp_path / "xschem")
    assert result.returncode != 0
    assert "netlist:" in result.stderr
    assert not deck.exists()


def test_lost_wire_fails(tmp_path):
    schematic = tmp_path / "comparator_timing.sch"
    lines = TIMING.read_text().splitlines()
    wire = next(index for index, line in enumerate(lines) if line.startswith("N "))
    schematic.write_text("\n".join(lines[:wire] + lines[wire + 1:]) + "\n")
    deck = tmp_path / "deck.spice"
    result = netlist(schematic, deck, tmp_path / "xschem")
    assert result.returncode != 0
    assert not deck.exists()


def test_committed_schematics_match_their_writer(tmp_path):
    result = subprocess.run([sys.executable, str(WRITER), str(tmp_path)], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for schematic in (TIMING, SETTLING):
        assert (tmp_path / schematic.name).read_text() == schematic.read_text(), \
            f"{schematic.name} differs from what benches/draw_testbenches.py writes"


# Clock

@pytest.mark.parametrize("bench, count", [("comparator_timing", 4), ("comparator_settling", 1)])
def test_decks_fire_in_the_block_timing(decks, bench, count):
    clocks = timing.check_clock(decks[bench].read_text())
    print(f"{bench}: {clocks}")
    assert clocks == [(pytest.approx(timing.HIGH), pytest.approx(timing.PERIOD))] * count
    delays = re.findall(r"\bpulse\(\S+ \S+ (\S+)", decks[bench].read_text(), re.I)
    assert [timing.nanoseconds(delay) for delay in delays] == [pytest.approx(timing.FIRST_EDGE)] * count


def test_timing_inputs_move_when_the_clock_falls(decks):
    sources = re.findall(r"^v(?:ip|in)\d \S+ cm pwl\((.*)\)$", decks["comparator_timing"].read_text(), re.M)
    assert len(sources) == 8
    for points in sources:
        times = [timing.nanoseconds(field) for field in points.split()[0::2]]
        values = points.split()[1::2]
        assert times[1] == pytest.approx(FALLING)
        assert values[0] == values[1] != values[2]


@pytest.mark.parametrize("width, period", [("4.98n", "10n"), ("3.48n", "7n"), ("3.55n", "10n"),
                                           ("3.4n", "10n")])
def test_other_clocks_are_refused(decks, width, period):
    text = decks["comparator_timing"].read_text().replace("3.48n 10n)", f"{width} {period})", 1)
    with pytest.raises(timing.ClockError):
        timing.check_clock(text)


@pytest.mark.parametrize("text", ["vclk clk 0 pulse(0 1.2 0.2n 20p 3.48n 10n)",
                                  "vclk clk 0 pulse(0 1.2 0.2n 20p 20p 3.48x 10n)",
                                  "vclk clk 0 dc 0"])
def test_garbled_or_missing_clock_is_refused(text):
    with pytest.raises(timing.ClockError):
        timing.check_clock(text)


# Timing deck runs, with a header and the cells in front of it as signoff gives them

def spiceinit(folder):
    lines = ["set ng_nomodcheck"]
    lines += [f"osdi {KIT / 'osdi' / name}" for name in OSDI if (KIT / "osdi" / name).is_file()]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, deck, header, netlist_file):
    body = deck.read_text().split("\n", 1)[1]
    run = deck.parent / f"run_{folder.name}.sp"
    run.write_text(f"* test run\n.include {header}\n.include {netlist_file}\n{body}")
    spiceinit(folder)
    print(f"ngspice -b {run}")
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return result, found


def stub_netlist(folder, delay_p=300e-12, delay_n=350e-12, delay_ready=400e-12, supply=10e-6,
                 clock_cap=10e-15, mode=0):
    path = folder / "stub.spice"
    path.write_text(
        f".param stub_offset=0 stub_hysteresis=0 stub_mode={mode}\n"
        f".param stub_delay_p={delay_p:.9g} stub_delay_n={delay_n:.9g} "
        f"stub_delay_ready={delay_ready:.9g}\n"
        f".param stub_supply={supply:.9g} stub_clock_cap={clock_cap:.9g}\n"
        f".include {STUB}\n")
    return path


@pytest.mark.parametrize("delay_p, delay_n", [(300e-12, 350e-12), (350e-12, 300e-12)])
def test_timing_deck_on_the_stub(decks, tmp_path, delay_p, delay_n):
    netlist_file = stub_netlist(tmp_path, delay_p, delay_n)
    result, values = run_deck(tmp_path, decks["comparator_timing"], DEVICES, netlist_file)
    assert result.returncode == 0, result.stderr

    # 10 uA for 10 ns and 10 fF charged to 1.2 V, times 1.2 V
    for size in ("25mv", "1mv"):
        assert values[f"decision_{size}_ps"] == pytest.approx(350.0, rel=0.01)
        assert values[f"ready_{size}_ps"] == pytest.approx(400.0, rel=0.01)
        assert values[f"energy_{size}_fj"] == pytest.approx(134.4, rel=0.01)


@pytest.mark.parametrize("delay, meets", [(0.99, True), (1.01, False)])
def test_decision_at_its_budget(decks, tmp_path, delay, meets):
    limit = row_limit("comparator_decision_budget")
    netlist_file = stub_netlist(tmp_path, delay * limit * 1e-12, delay * limit * 1e-12)
    result, values = run_deck(tmp_path, decks["comparator_timing"], DEVICES, netlist_file)
    assert result.returncode == 0, result.stderr
    print(f"decision {values['decision_25mv_ps']:.1f} ps against {limit} ps")
    assert (values["decision_25mv_ps"] <= limit) == meets


# With no clock load the energy is the supply current over 10 ns, times VDD twice
@pytest.mark.parametrize("energy, meets", [(0.99, True), (1.01, False)])
def test_energy_at_its_budget(decks, tmp_path, energy, meets):
    limit = row_limit("comparator_energy_budget")
    current = energy * limit * 1e-15 / (1.2 * 10e-9)
    netlist_file = stub_netlist(tmp_path, supply=current, clock_cap=0)
    result, values = run_deck(tmp_path, decks["comparator_timing"], DEVICES, netlist_file)
    assert result.returncode == 0, result.stderr
    print(f"energy {values['energy_25mv_fj']:.2f} fJ against {limit} fJ")
    assert (values["energy_25mv_fj"] <= limit) == meets


def test_timing_deck_without_decisions_prints_no_figures(decks, tmp_path):
    netlist_file = stub_netlist(tmp_path, mode=2)
    result, values = run_deck(tmp_path, decks["comparator_timing"], DEVICES, netlist_file)
    assert "decision_25mv_ps" not in values
    assert "decision_1mv_ps" not in values
    assert re.search(r"error", result.stdout + result.stderr, re.I)


@pytest.mark.parametrize("kind", ["missing", "no comparator"])
def test_timing_deck_without_a_comparator_fails(decks, tmp_path, kind):
    netlist_file = tmp_path / "broken.spice"
    if kind == "no comparator":
        netlist_file.write_text("* no comparator here\n")
    result, values = run_deck(tmp_path, decks["comparator_timing"], DEVICES, netlist_file)
    assert not values
    assert result.returncode != 0 or re.search(r"error", result.stdout + result.stderr, re.I)


def kit_header(folder):
    header = folder / "kit.spice"
    header.write_text(f".lib {KIT / 'models/cornerMOSlv.lib'} mos_tt\n"
                      f".lib {KIT / 'models/cornerCAP.lib'} cap_typ\n.temp 27\n.param vdd=1.2\n")
    return header


# Compare the bench's first firing at 25 mV with a run at a tenth of its largest step
def test_decision_time_against_a_finer_step(decks, tmp_path):
    assert SCHEMATIC.is_file(), f"no {SCHEMATIC}"
    header = kit_header(tmp_path)
    result, values = run_deck(tmp_path, decks["comparator_timing"], header, SCHEMATIC)
    assert result.returncode == 0, result.stderr
    bench = float(re.search(r"^d0a\s*=\s*(\S+)", result.stdout, re.M).group(1)) * 1e12

    fine = tmp_path / "fine.sp"
    fine.write_text(
        f"* finer step\n.include {header}\n.include {SCHEMATIC}\n.include {PATHS}\n"
        ".option reltol=1e-4\nvcm cm 0 {vdd/2}\nvdd vdd 0 {vdd}\n"
        "vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n 10n)\n"
        "vip sinp cm 12.5m\nvin sinn cm -12.5m\n"
        "x sinp sinn cm cm clk outp outn ready vdd 0 comparator_case\n"
        ".control\ntran 1p 1.2n 0 2p\n"
        "meas tran fine trig v(clk) val=0.6 rise=1 targ v(outp) val=0.6 rise=1\n"
        "let fine_ps = fine * 1e12\necho \"fine_ps = $&fine_ps\"\n.endc\n.end\n")
    spiceinit(tmp_path)
    result = subprocess.run(["ngspice", "-b", str(fine)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    fine_ps = float(re.search(r"^fine_ps = (\S+)$", result.stdout, re.M).group(1))
    print(f"first firing at 25 mV: {bench:.1f} ps in the bench, {fine_ps:.1f} ps with a 2 ps step")
    assert bench == pytest.approx(fine_ps, rel=0.05)
    assert values["decision_25mv_ps"] >= bench - 0.01
