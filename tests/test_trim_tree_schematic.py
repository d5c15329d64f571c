# Trim tree schematic

import re
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells/trim_tree"
PORTS = ([f"P{tap}" for tap in range(17)] + [f"N{tap}" for tap in range(17)]
         + [f"TRIM{bit}" for bit in range(5)] + ["REFP", "REFN", "VDD", "VSS"])
SIZES = {"sg13_lv_nmos": ("0.6u", "0.13u"), "sg13_lv_pmos": ("1.0u", "0.13u")}
BODIES = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
SIDES = {"XREFP": ("P", "REFP"), "XREFN": ("N", "REFN")}


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(text):
    """Return the subcircuits in order as {name: (ports, devices, instances)}.

    A device is (name, drain, gate, source, body, model, {parameter: value}) and an
    instance is (name, nets, subcircuit).
    """
    circuits = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1], (words[2:], [], []))
        elif head == ".ends":
            current = None
        elif current is None:
            raise ValueError(f"line outside a subcircuit: {line}")
        elif head.startswith("m"):
            if len(words) < 6 or any("=" in word for word in words[1:6]) or any("=" not in word for word in words[6:]):
                raise ValueError(f"MOS line is not 'M d g s b model parameters': {line}")
            parameters = dict(word.split("=", 1) for word in words[6:])
            current[1].append((words[0], *words[1:6], parameters))
        elif head.startswith("x"):
            current[2].append((words[0], words[1:-1], words[-1]))
        else:
            raise ValueError(f"unexpected line: {line}")
    return circuits


def flatten(circuits, name, nets=None, path=""):
    """Return the devices of circuit name with hierarchical names and top-level nets."""
    ports, devices, instances = circuits[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, path + local)

    flat = []
    for device, drain, gate, source, body, model, parameters in devices:
        flat.append((path + device, net(drain), net(gate), net(source), net(body), model, parameters))
    for instance, connections, subcircuit in instances:
        if subcircuit not in circuits:
            raise ValueError(f"{path}{instance} calls unknown subcircuit {subcircuit}")
        inner_ports = circuits[subcircuit][0]
        if len(inner_ports) != len(connections):
            raise ValueError(f"{path}{instance} has {len(connections)} nets for {len(inner_ports)} ports")
        inner = {port: net(connection) for port, connection in zip(inner_ports, connections)}
        flat += flatten(circuits, subcircuit, inner, f"{path}{instance}/")
    return flat


def is_nmos(device):
    return device[5] == "sg13_lv_nmos"


def transmission_gates(devices):
    """Pair every NMOS with the PMOS between the same two nets on the complement gate; return
    pairs and leftovers. Gates between one pair of nets are paired by their gate nets."""
    by_ends = {}
    for device in devices:
        by_ends.setdefault((frozenset((device[1], device[3])), is_nmos(device)), []).append(device)
    gates = []
    single = []
    for (ends, nmos), found in by_ends.items():
        if not nmos:
            continue
        partners = list(by_ends.get((ends, False), []))
        # A gate with both ends on one net only loads that net
        pair = tuple(sorted(ends)) if len(ends) == 2 else tuple(ends) * 2
        for device in found:
            match = [pmos for pmos in partners if pmos[2] == complement(device[2])]
            if len(match) != 1 and len(found) == 1 and len(partners) == 1:
                match = partners
            if not match:
                single.append(device)
                continue
            partner = match[0]
            partners.remove(partner)
            gates.append((pair, device, partner))
        single += partners
    for (ends, nmos), found in by_ends.items():
        if not nmos and (ends, True) not in by_ends:
            single += found
    return gates, single


# Gates on HB that only load Y and X, off at every code from 16 up
LOADING = re.compile(r"^M[YX][12][NP]$")


def complement(net):
    """Return the net that must drive the PMOS beside an NMOS gated by net."""
    pairs = {"TRIM4": "HB"}
    for bit in range(4):
        pairs.update({f"S{bit}": f"SB{bit}", f"U{bit}": f"UB{bit}"})
    pairs.update({inverted: plain for plain, inverted in pairs.items()})
    return pairs.get(net)


def structure_problems(circuits):
    problems = []
    devices = flatten(circuits, "trim_tree")
    kinds = Counter(device[5] for device in devices)
    if kinds != Counter({"sg13_lv_nmos": 85, "sg13_lv_pmos": 85}):
        problems.append(f"device kinds {dict(kinds)}")
    for name, drain, gate, source, body, model, parameters in devices:
        if model not in SIZES:
            problems.append(f"{name} is a {model}")
            continue
        if (parameters.get("w"), parameters.get("l")) != SIZES[model]:
            problems.append(f"{name} is {parameters.get('w')}/{parameters.get('l')}")
        if parameters.get("ng") != "1" or parameters.get("m") != "1":
            problems.append(f"{name} has ng={parameters.get('ng')} m={parameters.get('m')}")
        if body != BODIES[model]:
            problems.append(f"{name} body on {body}")

    for instance, (side, output) in SIDES.items():
        mine = [device for device in devices if device[0].startswith(instance + "/")]
        gates, single = transmission_gates(mine)
        if single or len(gates) != 28:
            problems.append(f"{instance}: {len(gates)} transmission gates, unpaired {[d[0] for d in single]}")
        for ends, nmos, pmos in gates:
            if pmos[2] != complement(nmos[2]):
                problems.append(f"{instance}: gate {nmos[0]} on {nmos[2]} beside {pmos[0]} on {pmos[2]}")

        # Count the gates on each control net
        counts = Counter((device[2], is_nmos(device)) for device in mine)
        expected = {}
        for bit in range(4):
            expected.update({(f"S{bit}", True): 4, (f"SB{bit}", False): 4, (f"U{bit}", True): 1, (f"UB{bit}", False): 1})
        expected.update({("TRIM4", True): 3, ("HB", False): 3, ("HB", True): 5, ("TRIM4", False): 5})
        if counts != Counter(expected):
            problems.append(f"{instance}: gates per control net {dict(counts)}")

        # R(g) and Q carry five transmission gates, Y and X four: the series gates, two loading
        # gates each and stage 3
        nodes = Counter(net for ends, _, _ in gates for net in ends)
        for node, count in [(f"R{group}", 5) for group in range(4)] + [("Q", 5), ("Y", 4), ("X", 4)]:
            if nodes[f"{instance}/{node}"] != count:
                problems.append(f"{instance}: {node} carries {nodes[f'{instance}/{node}']} gate ends, not {count}")

        # Every tap reaches the output along exactly one three-gate path of working gates
        taps = {f"{side}{tap}" for tap in range(17)}
        edges = working_edges(gates)
        for tap in sorted(taps):
            paths = simple_paths(edges, tap, output, set(PORTS))
            if [len(path) for path in paths] != [4]:
                problems.append(f"{instance}: {tap} reaches {output} along {paths}")
    return problems


def working_edges(gates):
    """Return the net graph of the transmission gates, leaving out the loading gates of Y and X."""
    edges = {}
    for ends, nmos, _ in gates:
        if LOADING.match(nmos[0].split("/")[-1]):
            continue
        for here, there in (ends, ends[::-1]):
            edges.setdefault(here, []).append(there)
    return edges


def simple_paths(edges, start, end, stops):
    """Return every path from start to end that passes no net of stops on the way."""
    found = []
    stack = [[start]]
    while stack:
        path = stack.pop()
        for there in edges.get(path[-1], []):
            if there == end:
                found.append(path + [there])
            elif there not in path and there not in stops:
                stack.append(path + [there])
    return found


def logic_levels(devices, inputs):
    """Switch-level evaluation: a net takes the level of the supply it is switched to."""
    levels = {"VDD": 1, "VSS": 0, **inputs}
    while True:
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for name, drain, gate, source, body, model, parameters in devices:
            level = levels.get(gate)
            if level is not None and level == (1 if model == "sg13_lv_nmos" else 0):
                parent[root(drain)] = root(source)
        groups = {}
        for net in {device[index] for device in devices for index in (1, 3)} | set(levels):
            groups.setdefault(root(net), set()).add(net)
        changed = False
        for group in groups.values():
            driven = {levels[net] for net in group & {"VDD", "VSS"}}
            if len(driven) > 1:
                raise ValueError(f"VDD shorted to VSS through {sorted(group)}")
            if driven:
                level = driven.pop()
                for net in group:
                    if levels.get(net, level) != level:
                        raise ValueError(f"{net} is driven both ways")
                    if net not in levels:
                        levels[net] = level
                        changed = True
        if not changed:
            return levels


def selection_problems(circuits):
    problems = []
    devices = flatten(circuits, "trim_tree")
    for code in range(32):
        inputs = {f"TRIM{bit}": (code >> bit) & 1 for bit in range(5)}
        try:
            levels = logic_levels(devices, inputs)
        except ValueError as error:
            problems.append(f"code {code}: {error}")
            continue
        for instance, (side, output) in SIDES.items():
            mine = [device for device in devices if device[0].startswith(instance + "/")]
            gates, _ = transmission_gates(mine)
            edges = {}
            for ends, nmos, pmos in gates:
                nmos_on = levels.get(nmos[2])
                pmos_on = levels.get(pmos[2])
                if nmos_on is None or pmos_on is None:
                    problems.append(f"code {code}: gate of {nmos[0]} or {pmos[0]} floats")
                    continue
                if nmos_on == 1 and pmos_on == 0:
                    for here, there in (ends, ends[::-1]):
                        edges.setdefault(here, []).append(there)
                elif not (nmos_on == 0 and pmos_on == 1):
                    problems.append(f"code {code}: {nmos[0]} and {pmos[0]} are not both on or both off")

            # Collect the nets switched to the output
            reached = {output}
            stack = [output]
            while stack:
                for there in edges.get(stack.pop(), []):
                    if there not in reached:
                        reached.add(there)
                        stack.append(there)
            taps = sorted(reached & {f"{side}{tap}" for tap in range(17)})
            wanted = f"{side}{min(code, 16)}"
            paths = simple_paths(edges, wanted, output, set())
            switches = sum(len(edges.get(net, [])) for net in reached) // 2
            if taps != [wanted] or [len(path) for path in paths] != [4] or switches != 3:
                problems.append(f"code {code}: {output} reaches {taps} through {switches} gates, paths {paths}")
    return problems


def netlist(schematic, output, work):
    print("netlist", schematic)
    env = dict(os.environ, XSCHEM_WORK=str(work))
    return subprocess.run([str(ROOT / "cells/netlist"), str(schematic), str(output)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic")
    result = netlist(SOURCE / "trim_tree.sch", out / "trim_tree.spice", out / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    return (out / "trim_tree.spice").read_text()


def test_ports_in_order(text):
    circuits = read_netlist(text)
    assert list(circuits)[0] == "trim_tree"
    assert circuits["trim_tree"][0] == PORTS


def test_hierarchy(text):
    circuits = read_netlist(text)
    calls = Counter(subcircuit for _, _, subcircuit in circuits["trim_tree"][2])
    assert calls == Counter({"trim_selector": 2, "trim_predecoder": 2})
    kinds = {name: Counter(device[5] for device in circuit[1]) for name, circuit in circuits.items()}
    print(kinds)
    assert kinds == {"trim_tree": Counter({"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}),
                     "trim_selector": Counter({"sg13_lv_nmos": 28, "sg13_lv_pmos": 28}),
                     "trim_predecoder": Counter({"sg13_lv_nmos": 14, "sg13_lv_pmos": 14})}
    assert len(flatten(circuits, "trim_tree")) == 170


def test_structure(text):
    assert structure_problems(read_netlist(text)) == []


def test_connections(text):
    devices = flatten(read_netlist(text), "trim_tree")
    on_s0 = [device[0] for device in devices if device[0].startswith("XREFP/") and is_nmos(device) and device[2] == "S0"]
    assert len(on_s0) == 4, on_s0

    # T16 passes Y and X on its way to REFP
    gates, _ = transmission_gates([device for device in devices if device[0].startswith("XREFP/")])
    edges = working_edges(gates)
    assert simple_paths(edges, "P16", "REFP", set(PORTS)) == [["P16", "XREFP/Y", "XREFP/X", "REFP"]]


def test_every_code_selects_one_tap(text):
    assert selection_problems(read_netlist(text)) == []


def swap_nand_input(line):
    return line.replace(" A0 VSS VSS ", " A0B VSS VSS ") if line.startswith("MD3N0 ") else line


def short_path_of_tap16(line):
    if line.startswith(("MXAN ", "MXAP ")):
        return ""
    return line.replace(" Y ", " X ") if line.startswith(("MYAN ", "MYAP ")) else line


def light_y(line):
    return "" if line.startswith(("MY2N ", "MY2P ")) else line


def swap_select_lines(line):
    return line.replace(" S0 ", " S1 ") if line.startswith("MT4N ") else line


def wrong_body(line):
    return line.replace(" R0 VSS ", " R0 R0 ") if line.startswith("MT0N ") else line


def wrong_complement(line):
    return line.replace(" UB2 ", " UB1 ") if line.startswith("MR2P ") else line


def wider_switch(line):
    return line.replace("w=0.6u", "w=0.7u") if line.startswith("MQN ") else line


def swap_stage_three(line):
    if line.startswith("MQN "):
        return line.replace(" HB ", " H ")
    return line.replace(" H ", " HB ") if line.startswith("MQP ") else line


@pytest.mark.parametrize("edit, check", [
    (swap_nand_input, selection_problems),
    (short_path_of_tap16, structure_problems),
    (short_path_of_tap16, selection_problems),
    (light_y, structure_problems),
    (swap_select_lines, structure_problems),
    (swap_select_lines, selection_problems),
    (wrong_body, structure_problems),
    (wrong_complement, structure_problems),
    (wrong_complement, selection_problems),
    (wider_switch, structure_problems),
    (swap_stage_three, selection_problems),
])
def test_checks_see_a_changed_netlist(text, edit, check):
    lines = [edit(line) for line in text.splitlines()]
    assert lines != text.splitlines()
    problems = check(read_netlist("\n".join(lines)))
    print(edit.__name__, problems[:3])
    assert problems != []


def test_reader_refuses_garbled_netlists(text):
    with pytest.raises(ValueError):
        read_netlist(text.replace("MHN HB TRIM4 VSS VSS", "MHN HB TRIM4", 1))
    with pytest.raises(ValueError):
        flatten(read_netlist(text.replace(" trim_selector\n", " trim_selektor\n", 1)), "trim_tree")
    with pytest.raises(ValueError):
        read_netlist("RBAD A B 1k\n" + text)


def garble_selector_wire(project):
    path = project / "cells/trim_tree/trim_selector.sch"
    lines = path.read_text().splitlines(keepends=True)
    wire = next(line for line in lines if line.startswith("N -1380 -730 -1380 -760 "))
    path.write_text("".join(line for line in lines if line != wire))


def garble_pin(project):
    path = project / "cells/trim_tree/trim_tree.sch"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not (line.startswith("C {opin.sym}") and "lab=REFN}" in line)))


def garble_missing_predecoder(project):
    (project / "cells/trim_tree/trim_predecoder.sym").unlink()


@pytest.mark.parametrize("garble", [garble_selector_wire, garble_pin, garble_missing_predecoder])
def test_rule_fails_on_garbled_schematic(tmp_path, garble):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "cells", project / "cells")
    shutil.copy(ROOT / "Makefile", project / "Makefile")
    garble(project)

    print("make trim_tree.spice with", garble.__name__)
    result = subprocess.run(["make", "--no-print-directory", "build/cells/trim_tree.spice"],
                            cwd=project, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "netlist:" in result.stderr
    assert not (project / "build/cells/trim_tree.spice").exists()
