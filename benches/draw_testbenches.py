#!/usr/bin/env python3
# Comparator testbench writer

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "written by benches/draw_testbenches.py"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Block timing: first rising edge at 0.2 ns, 3.5 ns high, 10 ns period
CLOCK = "pulse(0 {vdd} 0.2n 20p 20p 3.48n 10n)"
FALLING = "3.7n"
EDGE_END = "3.72n"

# Comparator symbol pins, relative to its origin
INPUTS = (("INP", -80), ("INN", -40), ("REFP", 0), ("REFN", 40), ("CLK", 80))
OUTPUTS = (("OUTP", -40), ("OUTN", 0), ("READY", 40))


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


class Sheet:
    def __init__(self, title):
        self.texts = [f"T {{{NOTE}}} -200 -760 0 0 0.3 0.3 {{}}",
                      f"T {{{title}}} -200 -720 0 0 0.8 0.8 {{}}"]
        self.wires = []
        self.parts = []
        self.labels = 0

    def text(self, x, y, words, size=0.4):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def part(self, symbol, x, y, attributes, flip=0):
        self.parts.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        self.part("lab_pin.sym", x, y, f"name=l{self.labels} sig_type=std_logic lab={net}",
                  flip=1 if right else 0)

    # Stub from a pin to a label
    def stub(self, x, y, dx, dy, net):
        self.wire(x, y, x + dx, y + dy)
        self.label(x + dx, y + dy, net, right=dx > 0)

    # Resistor, capacitor or source standing upright, first pin on top
    def upright(self, symbol, x, y, name, value, top, bottom):
        self.part(f"{symbol}.sym", x, y, f'name={name} value="{escape(value)}"')
        self.stub(x, y - 30, 0, -20, top)
        self.stub(x, y + 30, 0, 20, bottom)

    def comparator(self, x, y, name, nets):
        self.part("comparator/comparator.sym", x, y, f"name={name}")
        for pin, offset in INPUTS:
            self.stub(x - 140, y + offset, -40, 0, nets[pin])
        for pin, offset in OUTPUTS:
            self.stub(x + 140, y + offset, 40, 0, nets[pin])
        self.stub(x, y - 140, 0, -20, nets["VDD"])
        self.stub(x, y + 140, 0, 20, nets["VSS"])

    def trim_path(self, x, y, name, source, output, supply):
        self.part("../benches/trim_path.sym", x, y, f"name={name}")
        self.stub(x - 60, y, -30, 0, source)
        self.stub(x + 60, y, 30, 0, output)
        self.stub(x, y - 40, 0, -20, supply)
        self.stub(x, y + 40, 0, 20, "0")

    # Comparator with the bench's source network: 1 kOhm inputs, 5 kOhm and a trim path on
    # each reference, 5 fF on each output. A suffix such as [14:1] makes every part a vector.
    def case(self, x, y, name, suffix, inputs, references, clock, supply, shared_inputs=False):
        sinp, sinn = inputs
        srefp, srefn = references
        nets = {"INP": f"inp{suffix}", "INN": f"inn{suffix}", "REFP": f"refp{suffix}",
                "REFN": f"refn{suffix}", "CLK": clock, "OUTP": f"outp{suffix}",
                "OUTN": f"outn{suffix}", "READY": f"ready{suffix}", "VDD": supply, "VSS": "0"}
        if shared_inputs:
            nets["INP"], nets["INN"] = sinp, sinn
        else:
            self.upright("res", x, y - 200, f"rinp{suffix}", "1k", sinp, nets["INP"])
            self.upright("res", x + 100, y - 200, f"rinn{suffix}", "1k", sinn, nets["INN"])
        self.upright("res", x, y + 200, f"rrefp{suffix}", "5k", srefp, f"tapp{suffix}")
        self.upright("res", x + 100, y + 200, f"rrefn{suffix}", "5k", srefn, f"tapn{suffix}")
        self.trim_path(x + 50, y + 360, f"xpathp{suffix}", f"tapp{suffix}", nets["REFP"], supply)
        self.trim_path(x + 50, y + 540, f"xpathn{suffix}", f"tapn{suffix}", nets["REFN"], supply)
        self.comparator(x + 400, y, name, nets)
        for index, pin in enumerate(("OUTP", "OUTN", "READY")):
            self.upright("capa", x + 680 + 80 * index, y + 240, f"c{pin.lower()}{suffix}", "5f",
                         nets[pin], "0")

    def code(self, x, y, name, text):
        self.part("code_shown.sym", x, y, f'name={name} only_toplevel=true value="{escape(text)}"')

    def write(self, path):
        path.write_text(HEADER + "\n".join(self.texts + self.wires + self.parts) + "\n")
        print(f"wrote {path}")


TIMING_CONTROL = """\
.include benches/comparator_paths.inc
.option reltol=1e-4

.control
set num_threads=1

* Largest step 20 ps, which a test holds within 5 % of a 2 ps step
tran 5p 15n 0 20p
let half = v(vdd0)[0] / 2

* Clock edge to the rising output, first and second firing of each comparator
meas tran d0a trig v(clk0) val=$&half rise=1 targ v(outp0) val=$&half rise=1
meas tran d0b trig v(clk0) val=$&half rise=2 targ v(outn0) val=$&half rise=1
meas tran d1a trig v(clk1) val=$&half rise=1 targ v(outn1) val=$&half rise=1
meas tran d1b trig v(clk1) val=$&half rise=2 targ v(outp1) val=$&half rise=1

* At 1 mV the comparator's own offset may turn the decision, so either output rising counts.
* In reset both outputs are low and in a decision only one rises, so their sum shows the rising one.
let either2 = v(outp2) + v(outn2)
let either3 = v(outp3) + v(outn3)
meas tran d2a trig v(clk2) val=$&half rise=1 targ either2 val=$&half rise=1
meas tran d2b trig v(clk2) val=$&half rise=2 targ either2 val=$&half rise=2
meas tran d3a trig v(clk3) val=$&half rise=1 targ either3 val=$&half rise=1
meas tran d3b trig v(clk3) val=$&half rise=2 targ either3 val=$&half rise=2

* Clock edge to READY
meas tran r0a trig v(clk0) val=$&half rise=1 targ v(ready0) val=$&half rise=1
meas tran r0b trig v(clk0) val=$&half rise=2 targ v(ready0) val=$&half rise=2
meas tran r1a trig v(clk1) val=$&half rise=1 targ v(ready1) val=$&half rise=1
meas tran r1b trig v(clk1) val=$&half rise=2 targ v(ready1) val=$&half rise=2
meas tran r2a trig v(clk2) val=$&half rise=1 targ v(ready2) val=$&half rise=1
meas tran r2b trig v(clk2) val=$&half rise=2 targ v(ready2) val=$&half rise=2
meas tran r3a trig v(clk3) val=$&half rise=1 targ v(ready3) val=$&half rise=1
meas tran r3b trig v(clk3) val=$&half rise=2 targ v(ready3) val=$&half rise=2

* Charge of the first full cycle, evaluation and reset, from 0.2 ns to 10.2 ns.
* The supply counts all that the comparator pin VDD draws. The clock counts the charge that its
* source pushes into CLK from the rising edge to the falling edge, which a CMOS clock driver
* draws from VDD. The input and reference sources are not counted.
meas tran q0 integ i(vdd0) from=0.2n to=10.2n
meas tran q1 integ i(vdd1) from=0.2n to=10.2n
meas tran q2 integ i(vdd2) from=0.2n to=10.2n
meas tran q3 integ i(vdd3) from=0.2n to=10.2n
meas tran c0 integ i(vclk0) from=0.2n to=3.7n
meas tran c1 integ i(vclk1) from=0.2n to=3.7n
meas tran c2 integ i(vclk2) from=0.2n to=3.7n
meas tran c3 integ i(vclk3) from=0.2n to=3.7n

* Pick the worst of both signs and both histories
let e0 = -(q0 + c0) * 2 * half * 1e15
let e1 = -(q1 + c1) * 2 * half * 1e15
let e2 = -(q2 + c2) * 2 * half * 1e15
let e3 = -(q3 + c3) * 2 * half * 1e15
compose delays25 values $&d0a $&d0b $&d1a $&d1b
compose delays1 values $&d2a $&d2b $&d3a $&d3b
compose ready25 values $&r0a $&r0b $&r1a $&r1b
compose ready1 values $&r2a $&r2b $&r3a $&r3b
compose energies25 values $&e0 $&e1
compose energies1 values $&e2 $&e3
let decision_25mv_ps = vecmax(delays25) * 1e12
let decision_1mv_ps = vecmax(delays1) * 1e12
let ready_25mv_ps = vecmax(ready25) * 1e12
let ready_1mv_ps = vecmax(ready1) * 1e12
let energy_25mv_fj = vecmax(energies25)
let energy_1mv_fj = vecmax(energies1)
echo decision_25mv_ps = $&decision_25mv_ps
echo decision_1mv_ps = $&decision_1mv_ps
echo ready_25mv_ps = $&ready_25mv_ps
echo ready_1mv_ps = $&ready_1mv_ps
echo energy_25mv_fj = $&energy_25mv_fj
echo energy_1mv_fj = $&energy_1mv_fj
.endc
"""


def timing(folder):
    sheet = Sheet("comparator_timing")
    sheet.text(-200, -660, "Each comparator has its own supply and clock, so that their charges can be "
               "read apart. The input changes sign when the clock falls at 3.7 ns,")
    sheet.text(-200, -630, "so the second firing at 10.2 ns follows a decision the other way. "
               "Both references sit at mid-supply.")
    sheet.upright("vsource", -100, 0, "vcm", "{vdd/2}", "cm", "0")
    cases = (("25 mV overdrive, positive then negative", "12.5m"),
             ("25 mV overdrive, negative then positive", "-12.5m"),
             ("1 mV overdrive, positive then negative", "0.5m"),
             ("1 mV overdrive, negative then positive", "-0.5m"))
    for index, (title, half) in enumerate(cases):
        x = 200 + 1200 * index
        other = half[1:] if half.startswith("-") else "-" + half
        sheet.text(x, -500, title)
        sheet.upright("vsource", x, -360, f"vdd{index}", "{vdd}", f"vdd{index}", "0")
        sheet.upright("vsource", x + 100, -360, f"vclk{index}", CLOCK, f"clk{index}", "0")
        sheet.upright("vsource", x + 200, -360, f"vip{index}",
                      f"pwl(0 {half} {FALLING} {half} {EDGE_END} {other})", f"sinp{index}", "cm")
        sheet.upright("vsource", x + 300, -360, f"vin{index}",
                      f"pwl(0 {other} {FALLING} {other} {EDGE_END} {half})", f"sinn{index}", "cm")
        sheet.case(x, 0, f"x{index}", index, (f"sinp{index}", f"sinn{index}"), ("cm", "cm"),
                   f"clk{index}", f"vdd{index}")
    sheet.code(200, 800, "control", TIMING_CONTROL)
    sheet.write(folder / "comparator_timing.sch")


SETTLING_CONTROL = """\
.include benches/comparator_paths.inc
.option reltol=1e-4

* Stimulus of the three runs: reference step, input step, firing
.param reference_start=0 input_start=1 fire=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every reference source steps from 0 V at 0.2 ns, the input sits at full scale
tran 10p 30.2n 0 200p
wrdata reference_settling.txt v(srefp) v(srefn) v(xdut.hrefp) v(xdut.hrefn)

* The input steps from minus to plus full scale at 0.2 ns
alterparam reference_start=1
alterparam input_start=-1
reset
tran 5p 10.2n 0 50p
wrdata input_settling.txt v(sinp) v(sinn) v(xdut.hinp) v(xdut.hinn)

* xdut fires once and resets while the other 14 stay in reset
alterparam input_start=1
alterparam fire=1
reset
tran 5p 10.2n 0 50p
wrdata firing.txt v(clk) v(inp) v(inn) v(tapp) v(tapn)
.endc
"""


def settling(folder):
    sheet = Sheet("comparator_settling")
    sheet.text(-200, -660, "15 comparators on one 1 kOhm input a side, each with its own 5 kOhm "
               "and trim path on each reference. xdut is probed and fired, and the other 14 stay in reset.")
    sheet.text(-200, -630, "Three runs: every reference steps from 0 V, the input steps by full "
               "scale (0.4 V a side), and xdut fires once in the block's timing.")
    sheet.upright("vsource", -100, -360, "vdd", "{vdd}", "vdd", "0")
    sheet.upright("vsource", 0, -360, "vcm", "{vdd/2}", "cm", "0")
    sheet.upright("vsource", 100, -360, "vclk", CLOCK.replace("{vdd}", "{fire*vdd}"), "clk", "0")
    sheet.upright("vsource", 200, -360, "vinp", "pwl(0 {0.2*input_start} 0.2n {0.2*input_start} "
                  "0.22n 0.2)", "sinp", "cm")
    sheet.upright("vsource", 300, -360, "vinn", "pwl(0 {-0.2*input_start} 0.2n {-0.2*input_start} "
                  "0.22n -0.2)", "sinn", "cm")
    sheet.upright("vsource", 400, -360, "vrefp", "pwl(0 {reference_start*(vdd/2+0.175)} 0.2n "
                  "{reference_start*(vdd/2+0.175)} 0.22n {vdd/2+0.175})", "srefp", "0")
    sheet.upright("vsource", 500, -360, "vrefn", "pwl(0 {reference_start*(vdd/2-0.175)} 0.2n "
                  "{reference_start*(vdd/2-0.175)} 0.22n {vdd/2-0.175})", "srefn", "0")
    sheet.upright("res", 200, -160, "rinp", "1k", "sinp", "inp")
    sheet.upright("res", 300, -160, "rinn", "1k", "sinn", "inn")
    sheet.text(200, 20, "probed and fired")
    sheet.case(200, 200, "xdut", "", ("inp", "inn"), ("srefp", "srefn"), "clk", "vdd",
               shared_inputs=True)
    sheet.text(1400, 20, "in reset")
    sheet.case(1400, 200, "xother[14:1]", "[14:1]", ("inp", "inn"), ("srefp", "srefn"), "0", "vdd",
               shared_inputs=True)
    sheet.code(200, 1000, "control", SETTLING_CONTROL)
    sheet.write(folder / "comparator_settling.sch")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    timing(folder)
    settling(folder)


if __name__ == "__main__":
    main()
