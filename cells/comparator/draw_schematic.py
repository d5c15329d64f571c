#!/usr/bin/env python3
# Comparator schematic writer

from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "written by cells/comparator/draw_schematic.py"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PORTS = [("INP", "ipin"), ("INN", "ipin"), ("REFP", "ipin"), ("REFN", "ipin"), ("CLK", "ipin"),
         ("OUTP", "opin"), ("OUTN", "opin"), ("READY", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

# Sizes in um
INPUT_W, INPUT_L, INPUT_FINGERS = 5.0, 0.3, 4
TAIL_W, TAIL_FINGERS = 4.0, 4
LATCH_NMOS_W, LATCH_PMOS_W, LATCH_FINGERS = 1.4, 0.6, 2
RESET_W = 0.3
INVERTER_NMOS_W, INVERTER_PMOS_W = 0.6, 1.2
LOGIC_NMOS_W, LOGIC_PMOS_W = 0.3, 0.6
CLOCK_NMOS_W, CLOCK_PMOS_W = 0.45, 0.9
TAIL_DRIVER_NMOS_W, TAIL_DRIVER_PMOS_W = 0.8, 1.6
DRIVE_NMOS_W, DRIVE_PMOS_W = 0.6, 1.2
PASS_W, PASS_L = 0.3, 0.13
SWITCH_NMOS_W, SWITCH_PMOS_W = 0.6, 1.2
HOLD_W, HOLD_L = 2.0, 2.0
L = 0.13

# Groups of devices: title, then (name, model, drain, gate, source, body, w, l, fingers);
# a capacitor is (name, "cap_cmim", top, bottom, w, l)
GROUPS = [
    ("clock inverters and switch drive", [
        ("C1N", "nmos", "CLKB", "CLK", "VSS", "VSS", CLOCK_NMOS_W, L, 1),
        ("C1P", "pmos", "CLKB", "CLK", "VDD", "VDD", CLOCK_PMOS_W, L, 1),
        ("C2N", "nmos", "TCLK", "CLKB", "VSS", "VSS", TAIL_DRIVER_NMOS_W, L, 1),
        ("C2P", "pmos", "TCLK", "CLKB", "VDD", "VDD", TAIL_DRIVER_PMOS_W, L, 1),
        ("S1N", "nmos", "SN", "CLK", "VSS", "VSS", LOGIC_NMOS_W, L, 1),
        ("S2N", "nmos", "SN", "READY", "VSS", "VSS", LOGIC_NMOS_W, L, 1),
        ("S1P", "pmos", "SS", "READY", "VDD", "VDD", LOGIC_PMOS_W, L, 1),
        ("S2P", "pmos", "SN", "CLK", "SS", "VDD", LOGIC_PMOS_W, L, 1),
        ("S3N", "nmos", "SWB", "SN", "VSS", "VSS", DRIVE_NMOS_W, L, 1),
        ("S3P", "pmos", "SWB", "SN", "VDD", "VDD", DRIVE_PMOS_W, L, 1),
        ("S4N", "nmos", "SN", "VDD", "SW", "VSS", PASS_W, PASS_L, 1),
        ("S4P", "pmos", "SN", "VSS", "SW", "VDD", PASS_W, PASS_L, 1),
    ]),
    ("sampling switches", [
        (f"H{side}{half}", kind, pin, gate, held, body, width, L, 1)
        for side, pin, held in (("P", "INP", "HINP"), ("N", "INN", "HINN"),
                                ("RP", "REFP", "HREFP"), ("RN", "REFN", "HREFN"))
        for half, kind, gate, body, width in (("N", "nmos", "SW", "VSS", SWITCH_NMOS_W),
                                              ("P", "pmos", "SWB", "VDD", SWITCH_PMOS_W))
    ]),
    ("hold capacitors", [
        (f"CH{side}{unit}", "cap_cmim", held, "VSS", HOLD_W, HOLD_L)
        for side, held in (("P", "HINP"), ("N", "HINN"), ("RP", "HREFP"), ("RN", "HREFN"))
        for unit in (1, 2)
    ]),
    ("input pairs and clocked tail", [
        ("MT", "nmos", "TAIL", "TCLK", "VSS", "VSS", TAIL_W, L, TAIL_FINGERS),
        ("M1", "nmos", "XP", "HINP", "TAIL", "VSS", INPUT_W, INPUT_L, INPUT_FINGERS),
        ("M2", "nmos", "XN", "HINN", "TAIL", "VSS", INPUT_W, INPUT_L, INPUT_FINGERS),
        ("M3", "nmos", "XP", "HREFN", "TAIL", "VSS", INPUT_W, INPUT_L, INPUT_FINGERS),
        ("M4", "nmos", "XN", "HREFP", "TAIL", "VSS", INPUT_W, INPUT_L, INPUT_FINGERS),
    ]),
    ("latch and reset switches", [
        ("M5", "nmos", "QN", "QP", "XP", "VSS", LATCH_NMOS_W, L, LATCH_FINGERS),
        ("M6", "nmos", "QP", "QN", "XN", "VSS", LATCH_NMOS_W, L, LATCH_FINGERS),
        ("M7", "pmos", "QN", "QP", "VDD", "VDD", LATCH_PMOS_W, L, LATCH_FINGERS),
        ("M8", "pmos", "QP", "QN", "VDD", "VDD", LATCH_PMOS_W, L, LATCH_FINGERS),
        ("MR1", "pmos", "QN", "TCLK", "VDD", "VDD", RESET_W, L, 1),
        ("MR2", "pmos", "QP", "TCLK", "VDD", "VDD", RESET_W, L, 1),
        ("MR3", "pmos", "XP", "TCLK", "VDD", "VDD", RESET_W, L, 1),
        ("MR4", "pmos", "XN", "TCLK", "VDD", "VDD", RESET_W, L, 1),
    ]),
    ("output inverters and ready detector", [
        ("MI1N", "nmos", "OUTP", "QN", "VSS", "VSS", INVERTER_NMOS_W, L, 1),
        ("MI1P", "pmos", "OUTP", "QN", "VDD", "VDD", INVERTER_PMOS_W, L, 1),
        ("MI2N", "nmos", "OUTN", "QP", "VSS", "VSS", INVERTER_NMOS_W, L, 1),
        ("MI2P", "pmos", "OUTN", "QP", "VDD", "VDD", INVERTER_PMOS_W, L, 1),
        ("MN1", "nmos", "NR", "OUTP", "VSS", "VSS", LOGIC_NMOS_W, L, 1),
        ("MN2", "nmos", "NR", "OUTN", "VSS", "VSS", LOGIC_NMOS_W, L, 1),
        ("MN3", "pmos", "NR", "OUTP", "NS", "VDD", LOGIC_PMOS_W, L, 1),
        ("MN4", "pmos", "NS", "OUTN", "VDD", "VDD", LOGIC_PMOS_W, L, 1),
        ("MRN", "nmos", "READY", "NR", "VSS", "VSS", LOGIC_NMOS_W, L, 1),
        ("MRP", "pmos", "READY", "NR", "VDD", "VDD", LOGIC_PMOS_W, L, 1),
    ]),
]


def number(value):
    return f"{value:g}u"


class Sheet:
    def __init__(self, title):
        self.lines = [f"T {{{NOTE}}} -1800 -960 0 0 0.3 0.3 {{}}",
                      f"T {{{title}}} -1800 -920 0 0 0.8 0.8 {{}}"]
        self.labels = 0

    def text(self, x, y, words, size=0.5):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def part(self, symbol, x, y, flip, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        self.part("lab_pin.sym", x, y, 1 if right else 0, f"name=l{self.labels} sig_type=std_logic lab={net}")

    # Pin stub from (x, y) to (x + dx, y + dy) with the net's label at its end
    def stub(self, x, y, dx, dy, net):
        self.wire(x, y, x + dx, y + dy)
        self.label(x + dx, y + dy, net, right=dx > 0)

    def port(self, x, y, kind, net):
        self.labels += 1
        self.part(f"{kind}.sym", x, y, 1 if kind == "iopin" else 0, f"name=p{self.labels} lab={net}")

    def mos(self, x, y, device):
        name, kind, drain, gate, source, body, width, length, fingers = device
        model = f"sg13_lv_{kind}"
        self.part(f"sg13g2_pr/{model}.sym", x, y, 0,
                  f"name={name}\nl={number(length)}\nw={number(width)}\nng={fingers}\nm=1\n"
                  f"model={model}\nspiceprefix=X")
        self.stub(x - 20, y, -40, 0, gate)
        # The kit's PMOS symbol has its drain at the bottom
        upper, lower = (source, drain) if kind == "pmos" else (drain, source)
        self.stub(x + 20, y - 30, 0, -30, upper)
        self.stub(x + 20, y + 30, 0, 30, lower)
        self.stub(x + 20, y, 40, 0, body)

    def capacitor(self, x, y, device):
        name, model, top, bottom, width, length = device
        self.part("sg13g2_pr/cap_cmim.sym", x, y, 0,
                  f"name={name}\nmodel={model}\nw={number(width)}\nl={number(length)}\nm=1\nspiceprefix=X")
        self.stub(x, y - 30, 0, -30, top)
        self.stub(x, y + 30, 0, 30, bottom)

    def write(self, path):
        path.write_text(HEADER + "\n".join(self.lines) + "\n")
        print(f"wrote {path.relative_to(HERE.parent.parent)}")


def main():
    sheet = Sheet("comparator")
    for row, (name, kind) in enumerate(PORTS):
        sheet.port(-1800, -820 + 30 * row, kind, name)

    # One column of devices a group, four devices a row
    for column, (title, devices) in enumerate(GROUPS):
        x0 = -1400 + 700 * column
        sheet.text(x0 - 100, -880, title, 0.4)
        for index, device in enumerate(devices):
            x = x0 + 160 * (index % 4)
            y = -760 + 200 * (index // 4)
            if device[1] == "cap_cmim":
                sheet.capacitor(x, y, device)
            else:
                sheet.mos(x, y, device)
    sheet.write(HERE / "comparator.sch")


if __name__ == "__main__":
    main()
