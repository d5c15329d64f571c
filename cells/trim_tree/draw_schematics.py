#!/usr/bin/env python3
# Trim tree schematic writer

from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "written by cells/trim_tree/draw_schematics.py"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NMOS = ("sg13_lv_nmos", "0.6u")
PMOS = ("sg13_lv_pmos", "1.0u")


class Sheet:
    def __init__(self, title):
        self.texts = [f"T {{{NOTE}}} -1800 -960 0 0 0.3 0.3 {{}}",
                      f"T {{{title}}} -1800 -920 0 0 0.8 0.8 {{}}"]
        self.wires = []
        self.parts = []
        self.labels = 0

    def text(self, x, y, words, size=0.5):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def part(self, symbol, x, y, flip, attributes):
        self.parts.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right=False, symbol="lab_pin.sym"):
        self.labels += 1
        self.part(symbol, x, y, 1 if right else 0, f"name=l{self.labels} sig_type=std_logic lab={net}")

    def port(self, x, y, kind, net):
        self.labels += 1
        self.part(f"{kind}.sym", x, y, 1 if kind == "iopin" else 0, f"name=p{self.labels} lab={net}")

    def ports(self, x, y, names, kind):
        for row, name in enumerate(names):
            self.port(x, y + 30 * row, kind, name)
        return y + 30 * len(names) + 20

    def mos(self, device, name, x, y, flip=0):
        model, width = device
        self.part(f"sg13g2_pr/{model}.sym", x, y, flip,
                  f"name={name}\nl=0.13u\nw={width}\nng=1\nm=1\nmodel={model}\nspiceprefix=X")

    def write(self, path):
        path.write_text(HEADER + "\n".join(self.texts + self.wires + self.parts) + "\n")
        print(f"wrote {path.relative_to(HERE.parent.parent)}")


# Transmission gate: NMOS left, PMOS right, terminals joined above and below
def tgate(sheet, x, y, name, ngate, pgate, top=None):
    sheet.mos(NMOS, f"{name}N", x, y)
    sheet.mos(PMOS, f"{name}P", x + 200, y, flip=1)
    sheet.wire((x - 20, y), (x - 50, y))
    sheet.label(x - 50, y, ngate)
    sheet.wire((x + 220, y), (x + 250, y))
    sheet.label(x + 250, y, pgate, right=True)
    sheet.wire((x + 20, y), (x + 50, y))
    sheet.label(x + 50, y, "VSS", right=True)
    sheet.wire((x + 180, y), (x + 150, y))
    sheet.label(x + 150, y, "VDD")
    sheet.wire((x + 20, y - 30), (x + 20, y - 60), (x + 100, y - 60), (x + 180, y - 60), (x + 180, y - 30))
    sheet.wire((x + 20, y + 30), (x + 20, y + 60), (x + 100, y + 60), (x + 180, y + 60), (x + 180, y + 30))
    if top:
        sheet.wire((x + 100, y - 60), (x + 100, y - 90))
        sheet.label(x + 100, y - 90, top)
    return (x + 100, y - 60), (x + 100, y + 60)


# Inverter: input on the left at (x, y), output on the right at (x + 140, y)
def inverter(sheet, x, y, name, source, output, wired_input=False):
    gate = x + 60
    drain = x + 100
    sheet.mos(PMOS, f"{name}P", x + 80, y - 90)
    sheet.mos(NMOS, f"{name}N", x + 80, y + 90)
    sheet.wire((drain, y - 120), (drain, y - 150))
    sheet.label(drain, y - 150, "VDD")
    sheet.wire((drain, y + 120), (drain, y + 150))
    sheet.label(drain, y + 150, "VSS")
    sheet.wire((drain, y - 90), (drain + 30, y - 90))
    sheet.label(drain + 30, y - 90, "VDD", right=True)
    sheet.wire((drain, y + 90), (drain + 30, y + 90))
    sheet.label(drain + 30, y + 90, "VSS", right=True)
    sheet.wire((gate, y - 90), (x + 30, y - 90), (x + 30, y), (x + 30, y + 90), (gate, y + 90))
    sheet.wire((drain, y - 60), (drain, y), (drain, y + 60))
    if not wired_input:
        sheet.wire((x + 30, y), (x, y))
        sheet.label(x, y, source)
    sheet.wire((drain, y), (x + 140, y))
    sheet.label(x + 140, y, output, right=True)


# NAND2: parallel PMOS above, series NMOS below; output node at (x + 180, y)
def nand(sheet, x, y, name, upper, lower, middle):
    sheet.mos(PMOS, f"{name}P1", x, y - 90)
    sheet.mos(PMOS, f"{name}P0", x + 200, y - 90, flip=1)
    sheet.mos(NMOS, f"{name}N1", x, y + 60)
    sheet.mos(NMOS, f"{name}N0", x, y + 180)
    for device_x, gate_x, net, right in ((x + 20, x - 20, upper, False), (x + 180, x + 220, lower, True)):
        sheet.wire((device_x, y - 120), (device_x, y - 150))
        sheet.label(device_x, y - 150, "VDD", right=right)
        sheet.wire((gate_x, y - 90), (gate_x + (30 if right else -30), y - 90))
        sheet.label(gate_x + (30 if right else -30), y - 90, net, right=right)
    sheet.wire((x + 20, y - 90), (x + 50, y - 90))
    sheet.label(x + 50, y - 90, "VDD", right=True)
    sheet.wire((x + 180, y - 90), (x + 150, y - 90))
    sheet.label(x + 150, y - 90, "VDD")
    sheet.wire((x + 20, y - 60), (x + 20, y), (x + 100, y), (x + 180, y), (x + 180, y - 60))
    sheet.wire((x + 20, y), (x + 20, y + 30))
    sheet.wire((x + 20, y + 90), (x + 20, y + 120), (x + 20, y + 150))
    sheet.label(x + 20, y + 120, middle, symbol="lab_wire.sym")
    sheet.wire((x + 20, y + 210), (x + 20, y + 240))
    sheet.label(x + 20, y + 240, "VSS")
    for gate_y, net in ((y + 60, upper), (y + 180, lower)):
        sheet.wire((x - 20, gate_y), (x - 50, gate_y))
        sheet.label(x - 50, gate_y, net)
        sheet.wire((x + 20, gate_y), (x + 50, gate_y))
        sheet.label(x + 50, gate_y, "VSS", right=True)
    return x + 180, y


def selector():
    sheet = Sheet("trim_selector")
    y = sheet.ports(-1800, -820, [f"T{tap}" for tap in range(17)], "ipin")
    y = sheet.ports(-1800, y, [f"{bus}{bit}" for bus in ("S", "SB", "U", "UB") for bit in range(4)] + ["H", "HB"], "ipin")
    y = sheet.ports(-1800, y, ["OUT"], "opin")
    sheet.ports(-1800, y, ["VDD", "VSS"], "iopin")

    # Stage 1, code bits 1 and 0
    sheet.text(-1400, -920, "stage 1: 4:1 on bits 1 and 0 (S)")
    for group in range(4):
        row = -700 + 400 * group
        joints = []
        for bit in range(4):
            tap = 4 * group + bit
            _, bottom = tgate(sheet, -1400 + 400 * bit, row, f"T{tap}", f"S{bit}", f"SB{bit}", top=f"T{tap}")
            sheet.wire(bottom, (bottom[0], row + 120))
            joints.append((bottom[0], row + 120))
        sheet.wire(*joints, (200, row + 120))
        sheet.label(200, row + 120, f"R{group}", right=True)

    # Stage 2, code bits 3 and 2
    sheet.text(300, -920, "stage 2: 4:1 on bits 3 and 2 (U)")
    bus = []
    for group in range(4):
        row = -700 + 400 * group
        _, (bottom_x, bottom_y) = tgate(sheet, 400, row, f"R{group}", f"U{group}", f"UB{group}", top=f"R{group}")
        sheet.wire((bottom_x + 80, bottom_y), (800, bottom_y))
        bus.append((800, bottom_y))
    sheet.wire(*bus)
    sheet.wire(bus[0], (800, -820), (1200, -820), (1200, -760))
    sheet.label(800, -820, "Q", symbol="lab_wire.sym")

    # Stage 3, bit 4 picks the seventeenth tap
    sheet.text(1000, -920, "stage 3: 2:1 on bit 4 (H)")
    _, out_q = tgate(sheet, 1100, -700, "Q", "HB", "H")
    _, out_x = tgate(sheet, 1100, 500, "X", "H", "HB", top="X")
    sheet.wire((out_q[0] + 80, out_q[1]), (1500, out_q[1]), (1500, out_x[1]), (out_x[0] + 80, out_x[1]))
    sheet.wire((1500, out_q[1]), (1600, out_q[1]))
    sheet.label(1600, out_q[1], "OUT", right=True)

    # Tap 16's path, node by node loaded like a group node and like Q
    sheet.text(1800, -100, "tap 16: Y is loaded like R(g), X like Q", 0.5)
    for node, row, first, parts in (("Y", 100, "T16", [("YA", "H", "HB")] + [(f"Y{bit}", "HB", "H") for bit in (1, 2)]),
                                    ("X", 400, "Y", [("XA", "H", "HB")] + [(f"X{bit}", "HB", "H") for bit in (1, 2)])):
        joints = []
        for index, (name, ngate, pgate) in enumerate(parts):
            top = first if index == 0 else "T16"
            _, bottom = tgate(sheet, 1800 + 350 * index, row, name, ngate, pgate, top=top)
            sheet.wire(bottom, (bottom[0], row + 100))
            joints.append((bottom[0], row + 100))
        sheet.wire(*joints, (3200, row + 100))
        sheet.label(3200, row + 100, node, right=True)
    sheet.text(1800, 620, "The gates on HB are off at every code from 16 up and hold Y and X at", 0.35)
    sheet.text(1800, 650, "T16 below it. They give Y and X the off gates of a group node and of", 0.35)
    sheet.text(1800, 680, "Q, so each tap's path is three gates long with alike loads.", 0.35)
    sheet.write(HERE / "trim_selector.sch")


def predecoder():
    sheet = Sheet("trim_predecoder")
    y = sheet.ports(-1800, -820, ["A0", "A1"], "ipin")
    y = sheet.ports(-1800, y, [f"Y{k}" for k in range(4)] + [f"YB{k}" for k in range(4)], "opin")
    sheet.ports(-1800, y, ["VDD", "VSS"], "iopin")

    # Input inverters
    sheet.text(-1300, -920, "input inverters")
    inverter(sheet, -1300, -600, "I0", "A0", "A0B")
    inverter(sheet, -1300, -200, "I1", "A1", "A1B")

    # One NAND2 and output inverter per code
    sheet.text(-700, -920, "NAND2 and output inverter, Yk high for (A1, A0) = k")
    for k in range(4):
        row = -700 + 500 * k
        upper = "A1" if k & 2 else "A1B"
        lower = "A0" if k & 1 else "A0B"
        output = nand(sheet, -600, row, f"D{k}", upper, lower, f"NS{k}")
        sheet.wire(output, (-240, row), (-130, row))
        sheet.label(-240, row, f"YB{k}", symbol="lab_wire.sym")
        inverter(sheet, -160, row, f"O{k}", f"YB{k}", f"Y{k}", wired_input=True)
    sheet.write(HERE / "trim_predecoder.sch")


def symbol(left, right):
    """Write a box symbol; pins keep the order given, which sets the .subckt line."""
    rows = max(len(left), len(right))
    top = -10 * rows - 20
    bottom = top + 20 * rows + 40
    lines = ["v {xschem version=3.4.7 file_version=1.2\n* " + NOTE + "\n}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    pins = {}
    for names, sign in ((left, -1), (right, 1)):
        for row, pin in enumerate(names):
            if pin is None:
                continue
            y = top + 30 + 20 * row
            lines.append(f"L 4 {sign * 140} {y} {sign * 120} {y} {{}}")
            lines.append(f"T {{{pin}}} {sign * 115} {y - 6} 0 {1 if sign > 0 else 0} 0.2 0.2 {{}}")
            pins[pin] = (sign * 140, y, "in" if sign < 0 else "out")
    lines += [f"L 4 0 {top - 20} 0 {top} {{}}", f"T {{VDD}} -12 {top + 5} 0 0 0.2 0.2 {{}}",
              f"L 4 0 {bottom + 20} 0 {bottom} {{}}", f"T {{VSS}} -12 {bottom - 17} 0 0 0.2 0.2 {{}}",
              f"P 4 5 -120 {top} 120 {top} 120 {bottom} -120 {bottom} -120 {top} {{}}",
              "T {@symname} -60 -10 0 0 0.3 0.3 {}", f"T {{@name}} 125 {top - 15} 0 0 0.2 0.2 {{}}"]
    pins["VDD"] = (0, top - 20, "inout")
    pins["VSS"] = (0, bottom + 20, "inout")
    return lines, pins


def write_symbol(name, order, left, right):
    lines, pins = symbol(left, right)
    assert sorted(order) == sorted(pins), name
    for pin in order:
        x, y, direction = pins[pin]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
    path = HERE / f"{name}.sym"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE.parent.parent)}")
    return pins


# Instance with a labelled stub on every pin
def instance(sheet, symbol_name, name, x, y, pins, nets):
    sheet.part(f"trim_tree/{symbol_name}.sym", x, y, 0, f"name={name}")
    for pin, (px, py, _) in pins.items():
        net = nets.get(pin, pin)
        if px:
            end = x + px + (30 if px > 0 else -30)
            sheet.wire((x + px, y + py), (end, y + py))
            sheet.label(end, y + py, net, right=px > 0)
        else:
            end = y + py + (-30 if py < 0 else 30)
            sheet.wire((x, y + py), (x, end))
            sheet.label(x, end, net)


BUSES = [f"{bus}{bit}" for bus in ("S", "SB", "U", "UB") for bit in range(4)]
SELECTOR_PORTS = [f"T{tap}" for tap in range(17)] + ["OUT"] + BUSES + ["H", "HB", "VDD", "VSS"]
PREDECODER_PORTS = ["A0", "A1"] + [f"Y{k}" for k in range(4)] + [f"YB{k}" for k in range(4)] + ["VDD", "VSS"]
TREE_PORTS = ([f"P{tap}" for tap in range(17)] + [f"N{tap}" for tap in range(17)]
              + [f"TRIM{bit}" for bit in range(5)] + ["REFP", "REFN", "VDD", "VSS"])


def symbols():
    selector_pins = write_symbol("trim_selector", SELECTOR_PORTS,
                                 SELECTOR_PORTS[:17] + [None] + BUSES + ["H", "HB"], [None] * 17 + ["OUT"])
    predecoder_pins = write_symbol("trim_predecoder", PREDECODER_PORTS, ["A0", "A1"],
                                   PREDECODER_PORTS[2:6] + [None] + PREDECODER_PORTS[6:10])
    write_symbol("trim_tree", TREE_PORTS, TREE_PORTS[:17] + [None] + TREE_PORTS[17:34] + [None] + TREE_PORTS[34:39],
                 [None] * 17 + ["REFP", None, "REFN"])
    return selector_pins, predecoder_pins


def tree(selector_pins, predecoder_pins):
    sheet = Sheet("trim_tree")
    y = sheet.ports(-1800, -820, TREE_PORTS[:39], "ipin")
    y = sheet.ports(-1800, y, ["REFP", "REFN"], "opin")
    sheet.ports(-1800, y, ["VDD", "VSS"], "iopin")

    # Predecoders and the bit 4 inverter
    sheet.text(-1200, -920, "predecoders")
    for index, (bus, low, high) in enumerate((("S", 0, 1), ("U", 2, 3))):
        nets = {"A0": f"TRIM{low}", "A1": f"TRIM{high}"}
        nets.update({f"Y{k}": f"{bus}{k}" for k in range(4)})
        nets.update({f"YB{k}": f"{bus}B{k}" for k in range(4)})
        instance(sheet, "trim_predecoder", f"XTRIM{low}{high}", -1000, -600 + 500 * index, predecoder_pins, nets)
    inverter(sheet, -1100, 400, "H", "TRIM4", "HB")

    # One selector a side
    sheet.text(-300, -920, "selectors")
    for index, (side, output) in enumerate((("P", "REFP"), ("N", "REFN"))):
        nets = {f"T{tap}": f"{side}{tap}" for tap in range(17)}
        nets.update({"OUT": output, "H": "TRIM4"})
        instance(sheet, "trim_selector", f"X{output}", -200 + 700 * index, 0, selector_pins, nets)
    sheet.write(HERE / "trim_tree.sch")


def main():
    selector_pins, predecoder_pins = symbols()
    selector()
    predecoder()
    tree(selector_pins, predecoder_pins)


if __name__ == "__main__":
    main()
