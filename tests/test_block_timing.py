# Block clock timing and the clocks of the comparator and slice decks

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_timing as timing  # noqa: E402
import comparator_search as search  # noqa: E402
import slice_search as slices  # noqa: E402

DEVICES = ROOT / "tests/cases/stub_devices.spice"
STUB = ROOT / "tests/cases/comparator_stub.spice"
SLICE = ROOT / "tests/cases/slice_stub.spice"
LADDER = ROOT / "tests/cases/ladder_stub.spice"
TIMING_DECKS = [ROOT / "benches/comparator_timing.sp", ROOT / "build/benches/comparator_timing.spice"]


def pulse(width="3.48n", period="10n", rise="20p", fall="20p", delay="0.2n"):
    return f"vclk clk 0 pulse(0 {{vdd}} {delay} {rise} {fall} {width} {period})"


def refused(text, says):
    with pytest.raises(timing.ClockError) as error:
        timing.check_clock(text)
    print(f"refused: {error.value}")
    assert says in str(error.value)


def test_block_clock_passes():
    line = timing.clock_source()
    print(line)
    assert line == "vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n 10n)"
    [(high, period)] = timing.check_clock(line)
    assert high == pytest.approx(3.5)
    assert period == pytest.approx(10.0)


def test_clock_source_takes_its_names():
    line = timing.clock_source("vclk3", "clk3", "1.2")
    assert line.startswith("vclk3 clk3 0 pulse(0 1.2 ")
    assert timing.check_clock(line) == [(pytest.approx(3.5), pytest.approx(10.0))]


@pytest.mark.parametrize("width", ["4.98n", "4980p", "4.98e-9"])
def test_fifty_percent_clock_is_refused(width):
    refused(pulse(width=width), "50 %")


@pytest.mark.parametrize("width, passes", [("3.531n", False), ("3.529n", True),
                                           ("3.429n", False), ("3.431n", True)])
def test_high_time_at_its_tolerance(width, passes):
    if passes:
        [(high, period)] = timing.check_clock(pulse(width=width))
        print(f"width {width}: high {high:.3f} ns")
        assert abs(high - timing.HIGH) <= timing.TOLERANCE
    else:
        refused(pulse(width=width), "not 3.5 ns within 50 ps")


def test_high_time_counts_half_of_each_edge():
    assert timing.check_clock(pulse(width="3.4n", rise="100p", fall="100p"))[0][0] == \
        pytest.approx(3.5)
    refused(pulse(width="3.48n", rise="100p", fall="100p"), "not 3.5 ns")


@pytest.mark.parametrize("period", ["10.05n", "9.99n", "20n", "7.5n"])
def test_wrong_period_is_refused(period):
    refused(pulse(period=period), "period")


@pytest.mark.parametrize("fields", [("0.2n", "0.02n", "20p", "3.48e-9", "0.01u"),
                                    ("200p", "20ps", "20P", "3480p", "10ns"),
                                    ("2e-10", "2e-11", "2e-11", "3.48e-9", "1e-8")])
def test_unit_suffixes_are_read(fields):
    delay, rise, fall, width, period = fields
    [(high, length)] = timing.check_clock(pulse(width, period, rise, fall, delay))
    assert high == pytest.approx(3.5)
    assert length == pytest.approx(10.0)


@pytest.mark.parametrize("line, says", [
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48x 10n)", "garbled"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p {width} 10n)", "garbled"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48meg 10n)", "garbled"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n 10n", "closing parenthesis"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n)", "6 fields"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n)", "3 fields"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n 10n 4 9)", "9 fields"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p -3.48n 10n)", "negative"),
    ("vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n 0)", "no period"),
])
def test_garbled_pulse_is_refused(line, says):
    refused(line, says)


@pytest.mark.parametrize("text", ["", "vclk clk 0 dc 0\n",
                                  "* vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.48n 10n)\n",
                                  "\x00\x17 garbage \x01\n"])
def test_missing_pulse_is_refused(text):
    refused(text, "no pulse clock")


def test_continued_and_braced_pulse_is_read():
    text = "vclk clk 0\n+ pulse(0 {vdd * (1)} 0.2n\n+ 20p 20p 3.48n 10n) ; block clock\n"
    assert len(timing.check_clock(text)) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_one_fifty_percent_clock_among_good_ones_is_refused(order):
    lines = [timing.clock_source("vclk0", "clk0"), pulse(width="4.98n")]
    if order:
        lines.reverse()
    refused("\n".join(lines), "50 %")


def test_read_time_lies_inside_the_high_phase():
    for firing in (0, 1, search.MOST_FIRINGS - 1):
        edge = timing.rising(firing)
        read = edge + search.READ
        print(f"firing {firing}: rises at {edge:g} ns, read at {read:g} ns, "
              f"paused at {timing.falling(firing):g} ns")
        assert edge + timing.EDGE < read < edge + timing.HIGH
        assert timing.falling(firing) == pytest.approx(edge + timing.HIGH + timing.EDGE)
        assert timing.falling(firing) < timing.rising(firing + 1)


# Decks that the benches write, so that a bench drifting back to a 50 % clock fails here
def test_comparator_search_deck_fires_in_the_block_timing(tmp_path):
    deck = search.Bench.deck(search.REFERENCES, DEVICES, tmp_path / "comparator.spice", "ref")
    clocks = timing.check_clock(deck)
    print(f"comparator_search deck: {clocks}")
    assert len(clocks) == 1


@pytest.mark.parametrize("kinds", [("ladder",), ("ladder", "ideal")])
def test_slice_search_deck_fires_in_the_block_timing(tmp_path, kinds):
    bench = slices.SliceBench.__new__(slices.SliceBench)
    bench.ladder = LADDER
    places = [slices.Place(k, kind) for kind in kinds for k in slices.SLICES]
    deck = bench.deck(places, DEVICES, SLICE, "slices")
    clocks = timing.check_clock(deck)
    print(f"slice_search deck with {', '.join(kinds)} taps: {clocks}")
    assert len(clocks) == 1


# The timing bench is a plain deck or an xschem testbench netlisted into build/benches
def test_timing_deck_fires_in_the_block_timing():
    decks = [path for path in TIMING_DECKS if path.is_file()]
    assert decks, "no timing deck at " + " or ".join(str(path.relative_to(ROOT))
                                                     for path in TIMING_DECKS)
    failures = []
    for path in decks:
        try:
            clocks = timing.check_clock(path.read_text(errors="replace"))
            print(f"{path.relative_to(ROOT)}: {len(clocks)} clocks in the block's timing")
        except timing.ClockError as error:
            failures.append(f"{path.relative_to(ROOT)}: {error}")
    assert not failures, "\n".join(failures)
