#!/usr/bin/env python3
"""Merge parallel devices of an extracted netlist"""

import re
import sys
from collections import OrderedDict


class NetlistError(Exception):
    """A netlist line that cannot be read."""


MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AVERAGED = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_instance(line, terminals):
    tokens = line.split()
    if len(tokens) < terminals + 2:
        raise NetlistError(f"too few fields: {line}")
    name, nets, model = tokens[0], tokens[1:terminals + 1], tokens[terminals + 1]
    params = OrderedDict()
    for token in tokens[terminals + 2:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"parameter without a value: {line}")
        params[key.lower()] = value
    return name, nets, model, params


def number(value, line):
    try:
        return float(value)
    except ValueError as error:
        raise NetlistError(f"parameter {value} is not a number: {line}") from error


def drop_shielded_overlap(text, per_area):
    """Take the metal4 to metal3 overlap under each MIM top plate out of the wiring capacitance.

    The top plate shields metal3 from the metal4 above it, and the MIM model already holds that
    field, but the extraction rules count the overlap as wiring. per_area is in aF/um2.
    """
    lines = logical_lines(text)
    area = {}
    for line in lines:
        if line.startswith(("X", "x")) and MIM.search(line):
            _, nets, _, params = split_instance(line, 2)
            if nets[0] != nets[1]:
                pair = frozenset(nets)
                area[pair] = area.get(pair, 0.0) + number(params["w"], line) * number(params["l"], line)
    output = []
    for line in lines:
        fields = line.split()
        if line.startswith(("C", "c")) and len(fields) == 4 and frozenset(fields[1:3]) in area:
            pair = frozenset(fields[1:3])
            value = number(fields[3], line) - area.pop(pair) * per_area * 1e-18
            if value < 0:
                raise NetlistError(f"less wiring capacitance than the overlap under the MIM plates: {line}")
            line = f"{fields[0]} {fields[1]} {fields[2]} {value:.6g}"
        output.append(line)
    if area:
        names = ", ".join("-".join(sorted(pair)) for pair in area)
        raise NetlistError(f"no wiring capacitance between the plates of {names}")
    return "\n".join(output) + "\n"


def merge(text):
    """Return the netlist with identical parallel MOSFETs and MIM units folded into one instance each.

    A folded instance carries m = N for its current and charge and mult = N for the kit's mismatch
    model, so N independent units and one folded unit have the same mean and sigma. MOSFET
    drain and source are put in a fixed order first, with their areas and perimeters, and the
    diffusion areas and perimeters of a group are averaged, so its total junction is kept.
    """
    groups = OrderedDict()
    output = []
    for line in logical_lines(text):
        if not line.startswith(("X", "x")) or not (MOS.search(line) or MIM.search(line)):
            output.append(line)
            continue
        if MOS.search(line):
            name, (drain, gate, source, body), model, params = split_instance(line, 4)
            if drain > source:
                drain, source = source, drain
                params = OrderedDict((SWAPPED.get(key, key), value) for key, value in params.items())
            nets = (drain, gate, source, body)
        else:
            name, nets, model, params = split_instance(line, 2)
            nets = tuple(nets)
            if nets[0] == nets[1]:
                continue
        for key in ("m", "mult"):
            if key in params and number(params[key], line) != 1:
                raise NetlistError(f"instance already multiplied: {line}")
            params.pop(key, None)
        shape = tuple(sorted((key, value) for key, value in params.items() if key not in AVERAGED))
        key = (model, nets, shape)
        if key not in groups:
            groups[key] = {"name": name, "params": params, "sums": {}, "seen": {}, "count": 0}
            output.append(key)
        group = groups[key]
        group["count"] += 1
        for item in AVERAGED:
            if item in params:
                group["sums"][item] = group["sums"].get(item, 0.0) + number(params[item], line)
                group["seen"][item] = group["seen"].get(item, 0) + 1

    lines = []
    for entry in output:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        model, nets, _ = entry
        group = groups[entry]
        params = OrderedDict(group["params"])
        for item, total in group["sums"].items():
            if group["seen"][item] != group["count"]:
                raise NetlistError(f"{item} is given for only some of the units of {group['name']}")
            params[item] = f"{total / group['count']:.6g}"
        params["m"] = str(group["count"])
        params["mult"] = str(group["count"])
        fields = [group["name"], *nets, model] + [f"{key}={value}" for key, value in params.items()]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_parallel.py EXTRACTED MERGED [SHIELDED_OVERLAP_AF_PER_UM2]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if len(argv) == 4:
            text = drop_shielded_overlap(text, number(argv[3], "overlap argument"))
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    before = sum(1 for line in logical_lines(text) if MOS.search(line) or MIM.search(line))
    after = sum(1 for line in merged.splitlines() if MOS.search(line) or MIM.search(line))
    print(f"merge_parallel: {before} MOSFET and MIM instances folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
