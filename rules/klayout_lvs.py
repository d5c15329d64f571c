#!/usr/bin/env python3
# KLayout LVS of drawn cells

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ELEMENT_PREFIXES = "MRCXDQ"
POLY_RESISTORS = ("rppd", "rsil", "rhigh")


class CheckError(Exception):
    pass


def deck_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    if not deck.is_file():
        raise CheckError(f"no KLayout LVS deck at {deck}")
    return deck


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise CheckError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def drop_shorted_devices(text):
    """Return the netlist without MOS devices whose four terminals share one net,
    capacitors whose two plates share one net, and poly resistors whose two ends and
    substrate share one net.

    The kit's deck purges such dummies from the extracted layout only, so the
    schematic must lose them too or every cell with dummies mismatches.
    """
    kept = []
    dropped = 0
    subcircuits = 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            kept.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            kept.append(line)
        elif head in (".ends", ".end"):
            kept.append(line)
        elif head[0] in ELEMENT_PREFIXES.lower():
            if head[0] == "m":
                if len(words) < 6:
                    raise CheckError(f"MOS line with too few fields: {line}")
                if len(set(words[1:5])) == 1:
                    dropped += 1
                    continue
            if head[0] == "c":
                if len(words) < 4:
                    raise CheckError(f"capacitor line with too few fields: {line}")
                if words[1] == words[2]:
                    dropped += 1
                    continue
            if head[0] == "r" and any(word.lower() in POLY_RESISTORS for word in words[1:5]):
                if len(words) < 5 or words[4].lower() not in POLY_RESISTORS:
                    raise CheckError(f"poly resistor line is not 'R n1 n2 substrate model ...': {line}")
                if len(set(words[1:4])) == 1:
                    dropped += 1
                    continue
            kept.append(line)
        else:
            raise CheckError(f"unparsed netlist line: {line}")
    if subcircuits == 0:
        raise CheckError("netlist holds no .subckt")
    return "\n".join(kept) + "\n", dropped


def compare(gds, netlist, work, timeout):
    cell = gds.stem
    for path in (gds, netlist):
        if not path.is_file():
            raise CheckError(f"missing file {path}")
    work.mkdir(parents=True, exist_ok=True)
    schematic, dropped = drop_shorted_devices(netlist.read_text())
    prepared = work / f"{cell}.schematic.spice"
    prepared.write_text(schematic)
    lvsdb = work / f"{cell}.lvsdb"
    lvsdb.unlink(missing_ok=True)

    # Run the kit's deck; its exit code is 0 on a mismatch, so the database decides
    command = [sys.executable, str(deck_path()), f"--layout={gds}", f"--netlist={prepared}",
               f"--run_dir={work}", f"--topcell={cell}", "--run_mode=deep"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"the deck ran past {timeout} s")
    (work / f"{cell}.deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"the deck exited {result.returncode}; see {work}/{cell}.deck.log")
    if not lvsdb.is_file():
        raise CheckError(f"the deck wrote no {lvsdb.name}")

    # Read the cross-reference
    database = db.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise CheckError(f"unreadable {lvsdb.name}: {error}")
    xref = database.xref()
    circuits = 0
    devices = 0
    problems = []
    for pair in xref.each_circuit_pair():
        circuits += 1
        if pair.status() != db.NetlistCrossReference.Match:
            problems.append(f"circuit {pair.first().name if pair.first() else '-'}: {pair.status()}")
        for device in xref.each_device_pair(pair):
            if device.status() == db.NetlistCrossReference.Match:
                devices += 1
            else:
                layout = device.first().expanded_name() if device.first() else "-"
                reference = device.second().expanded_name() if device.second() else "-"
                problems.append(f"device {layout} / {reference}: {device.status()}")
        for net in xref.each_net_pair(pair):
            if net.status() != db.NetlistCrossReference.Match:
                layout = net.first().expanded_name() if net.first() else "-"
                reference = net.second().expanded_name() if net.second() else "-"
                problems.append(f"net {layout} / {reference}: {net.status()}")
    if circuits == 0 or devices == 0:
        problems.append("nothing was compared (no device in either netlist)")
    if problems:
        raise CheckError("; ".join(problems[:6]))
    return f"{devices} device(s) match, {dropped} shorted dummy line(s) left out of the schematic"


def listed_misses(pending):
    misses = {}
    if pending is None:
        return misses
    if not pending.is_file():
        raise CheckError(f"missing pending list {pending}")
    for line in pending.read_text().splitlines():
        match = re.match(r"^liftree-own:klayout_lvs:(\S+)\s+(.*)$", line)
        if match:
            misses[match.group(1)] = match.group(2)
    return misses


def main():
    parser = argparse.ArgumentParser(description="Compare drawn cells with their netlists in the kit's KLayout LVS deck.")
    parser.add_argument("gds", nargs="+", type=Path, help="layouts; each NAME.gds is compared with NAME.spice beside it")
    parser.add_argument("--work", type=Path, default=Path("build/klayout_lvs"))
    parser.add_argument("--pending", type=Path, help="pending list whose liftree-own:klayout_lvs:CELL rows are expected misses")
    parser.add_argument("--timeout", type=int, default=600)
    arguments = parser.parse_args()

    try:
        misses = listed_misses(arguments.pending)
    except CheckError as error:
        print(f"klayout_lvs: {error}")
        return 1

    unexpected = []
    for gds in arguments.gds:
        cell = gds.stem
        try:
            summary = compare(gds, gds.with_suffix(".spice"), arguments.work / cell, arguments.timeout)
        except CheckError as error:
            if cell in misses:
                print(f"miss  {cell}: {error} (listed: {misses[cell]})")
            else:
                print(f"FAIL  {cell}: {error}")
                unexpected.append(cell)
            continue
        if cell in misses:
            print(f"FAIL  {cell}: matches, so its pending row must go ({summary})")
            unexpected.append(cell)
        else:
            print(f"pass  {cell}: {summary}")

    if unexpected:
        print(f"klayout_lvs: {len(unexpected)} cell(s) failed: {' '.join(unexpected)}")
        return 1
    print(f"klayout_lvs: every cell matches or is a listed miss ({len(arguments.gds)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
