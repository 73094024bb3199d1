#!/usr/bin/env python3
"""Pins of the xschem symbols and the rcdsm testbench"""

import re
import sys
from collections import Counter
from pathlib import Path

TOP = "rcdsm"
DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}
ATTRIBUTE = re.compile(r'([A-Za-z_]\w*)=("(?:[^"\\]|\\.)*"|[^\s"]+)')
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class PinError(Exception):
    """A file that is missing, unreadable or cannot be parsed."""


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinError(f"cannot read {path}: {error}") from error


def records(text, path):
    """Split an xschem file into its objects, each ending at a newline outside braces."""
    found = []
    current = ""
    depth = 0
    escaped = False
    for character in text:
        current += character
        if escaped:
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise PinError(f"{path}: a closing brace without an opening one")
        elif character == "\n" and depth == 0:
            found.append(current.strip())
            current = ""
    if depth != 0:
        raise PinError(f"{path}: a brace is left open at the end of the file")
    if current.strip():
        found.append(current.strip())
    return [record for record in found if record]


def attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


def symbol_pins(path):
    """Pin names and directions of an xschem symbol, in the order of its pin boxes."""
    text = read_text(path)
    if not text.startswith("v {xschem version="):
        raise PinError(f"{path}: not an xschem file")
    pins = []
    for record in records(text, path):
        fields = record.split(None, 6)
        if fields[0] != "B" or len(fields) < 2 or fields[1] != "5":
            continue
        if (len(fields) < 7 or not all(NUMBER.match(field) for field in fields[2:6])
                or not fields[6].startswith("{") or not fields[6].endswith("}")):
            raise PinError(f"{path}: garbled pin box: {record}")
        properties = attributes(fields[6][1:-1])
        name, direction = properties.get("name"), properties.get("dir")
        if not name:
            raise PinError(f"{path}: a pin box without a name: {record}")
        if direction not in ("in", "out", "inout"):
            raise PinError(f"{path}: pin {name} has no direction in, out or inout")
        pins.append((name, direction))
    if not pins:
        raise PinError(f"{path}: no pins")
    repeated = [name for name, count in Counter(name for name, _ in pins).items() if count > 1]
    if repeated:
        raise PinError(f"{path}: pin {', '.join(repeated)} appears twice")
    return pins


def logical_lines(text, path):
    """Join SPICE continuation lines, and the '*+' lines that continue a *.PININFO comment."""
    lines = []
    element = None
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if element is None:
                raise PinError(f"{path}: a continuation line follows no element: {raw}")
            lines[element] += " " + stripped[1:].strip()
        elif stripped.startswith("*+"):
            if lines and lines[-1].upper().startswith("*.PININFO"):
                lines[-1] += " " + stripped[2:].strip()
        else:
            lines.append(stripped)
            if stripped and not stripped.startswith("*"):
                element = len(lines) - 1
    return lines


def nodes(tokens):
    """Tokens up to the first parameter."""
    found = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        found.append(token)
    return found


def subckt(path, cell):
    """Ports of the .subckt line of one cell and, when the netlister wrote it, its *.PININFO."""
    lines = logical_lines(read_text(path), path)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]]
    if not starts:
        raise PinError(f"{path}: no .subckt {cell} line")
    if len(starts) > 1:
        raise PinError(f"{path}: .subckt {cell} is defined {len(starts)} times")
    ports = nodes(lines[starts[0]].split()[2:])
    if not ports:
        raise PinError(f"{path}: .subckt {cell} has no ports")

    # Read the *.PININFO comment up to the cell's .ends
    info = None
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.upper().startswith("*.PININFO"):
            info = []
            for token in line.split()[1:]:
                name, colon, kind = token.rpartition(":")
                if not colon or kind not in DIRECTIONS:
                    raise PinError(f"{path}: garbled *.PININFO entry {token}")
                info.append((name, DIRECTIONS[kind]))
            break
    return ports, info


def instances(path, cell):
    """Name and nets of every instance of one subcircuit in a netlist."""
    found = []
    for line in logical_lines(read_text(path), path):
        if not line or line[0] not in "xX":
            continue
        tokens = nodes(line.split())
        if len(tokens) < 2:
            raise PinError(f"{path}: garbled instance line: {line}")
        if tokens[-1] == cell:
            found.append((tokens[0], tokens[1:-1]))
    return found


def differences(found, expected, found_name, expected_name):
    """What keeps one ordered list of pins from matching another."""
    if found == expected:
        return []
    surplus = Counter(found) - Counter(expected)
    shortfall = Counter(expected) - Counter(found)
    problems = []
    if shortfall:
        problems.append(f"{found_name} lacks {', '.join(sorted(shortfall))} of {expected_name}")
    if surplus:
        problems.append(f"{found_name} has {', '.join(sorted(surplus))}, which {expected_name} lacks")
    if not problems:
        position = next(index for index, (one, other) in enumerate(zip(found, expected)) if one != other)
        problems.append(f"{found_name} has {found[position]} at position {position + 1}, "
                        f"where {expected_name} has {expected[position]}")
    return problems


def check_leaf(cell, cells, netlists):
    symbol = cells / f"{cell}.sym"
    netlist = netlists / f"{cell}.spice"
    pins = symbol_pins(symbol)
    ports, info = subckt(netlist, cell)
    if info is None:
        raise PinError(f"{netlist}: no *.PININFO line for {cell}")
    names = [name for name, _ in pins]
    problems = differences(names, ports, symbol.name, f".subckt {cell} in {netlist}")

    # The netlister writes .subckt in the symbol's order and *.PININFO in the schematic's, so
    # only *.PININFO shows a symbol that reorders the ports against the schematic
    problems += differences(names, [name for name, _ in info], symbol.name, f"the schematic's pins ({cell}.sch)")
    schematic = dict(info)
    problems += [f"{symbol.name}: pin {name} is {direction}, the schematic has {schematic[name]}"
                 for name, direction in pins if name in schematic and schematic[name] != direction]
    return len(pins), problems


def check_composite(cell, cells):
    symbol = cells / f"{cell}.sym"
    netlist = cells / f"{cell}.spice"
    names = [name for name, _ in symbol_pins(symbol)]
    ports, _ = subckt(netlist, cell)
    return len(names), differences(names, ports, symbol.name, f".subckt {cell} in {netlist}")


def check_testbench(testbench, cells, top):
    ports, _ = subckt(cells / f"{top}.spice", top)
    found = instances(testbench, top)
    if len(found) != 1:
        return None, [f"{testbench} holds {len(found)} instances of {top}, not one"]
    name, nets = found[0]
    return name, differences(nets, ports, f"instance {name} in {testbench}",
                             f".subckt {top} in {cells / top}.spice")


def check(cells, netlists, testbench, top=TOP):
    """Run every check, report each as it finishes, and return the problems."""
    cells, netlists, testbench = Path(cells), Path(netlists), Path(testbench)
    problems = []

    def report(label, outcome):
        if outcome:
            for problem in outcome:
                print(f"check_pins: FAIL {label}: {problem}", flush=True)
            problems.extend(f"{label}: {problem}" for problem in outcome)

    # Check every leaf cell's symbol against its netlist
    leaves = sorted(path.stem for path in cells.glob("*.sch"))
    if not leaves:
        report(str(cells), ["no leaf cells (*.sch)"])
    for cell in leaves:
        try:
            count, outcome = check_leaf(cell, cells, netlists)
        except PinError as error:
            report(cell, [str(error)])
            continue
        report(cell, outcome)
        if not outcome:
            print(f"check_pins: {cell}.sym has the {count} pins of .subckt {cell} and of {cell}.sch, "
                  f"in order and direction", flush=True)

    # Check the symbols of composite cells against their SPICE subcircuits
    for symbol in sorted(cells.glob("*.sym")):
        cell = symbol.stem
        if cell in leaves:
            continue
        if not (cells / f"{cell}.spice").exists():
            report(cell, [f"{symbol} has neither {cell}.sch nor {cell}.spice beside it"])
            continue
        try:
            count, outcome = check_composite(cell, cells)
        except PinError as error:
            report(cell, [str(error)])
            continue
        report(cell, outcome)
        if not outcome:
            print(f"check_pins: {cell}.sym has the {count} pins of .subckt {cell} in {cell}.spice, in order",
                  flush=True)

    # Check the testbench's instance of the top cell
    try:
        name, outcome = check_testbench(testbench, cells, top)
    except PinError as error:
        name, outcome = None, [str(error)]
    report(f"{top} in {testbench.name}", outcome)
    if not outcome:
        print(f"check_pins: {name} in {testbench} connects the ports of .subckt {top}, in order", flush=True)
    return problems


def main(argv):
    if len(argv) not in (4, 5):
        print(f"usage: check_pins.py CELL_DIR NETLIST_DIR TESTBENCH_NETLIST [TOP_CELL, default {TOP}]",
              file=sys.stderr)
        return 2
    problems = check(*argv[1:])
    if problems:
        print(f"check_pins: {len(problems)} {'problem' if len(problems) == 1 else 'problems'} found", flush=True)
        return 1
    print("check_pins: every symbol and the testbench agree with the netlists", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
