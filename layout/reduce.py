#!/usr/bin/env python3
"""Reduced netlist of an extracted block"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^(-?[0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ReduceError(ValueError):
    """An extracted netlist that cannot be read."""


def number(text):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ReduceError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(fields):
    values = {}
    for field in fields:
        if "=" not in field:
            raise ReduceError(f"expected name=value, found {field!r}")
        name, value = field.split("=", 1)
        values[name] = value
    return values


def read(path):
    """Header, subcircuit line, element lines and the closing line."""
    lines = Path(path).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ReduceError(f"{path}: continuation lines are not read")
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReduceError(f"{path}: expected exactly one subcircuit")
    return lines[:starts[0]], lines[starts[0]], lines[starts[0] + 1:ends[0]], lines[ends[0]:]


def merge_fingers(devices):
    """One device for every group of fingers with the same nets and length.

    Source and drain are swapped where needed, so that fingers that share a
    strip in opposite directions fall into one group. Widths, junction areas
    and perimeters add up and ng counts the fingers.
    """
    groups = defaultdict(list)
    for name, nets, model, values in devices:
        drain, gate, source, body = nets
        area_d, area_s = values["ad"], values["as"]
        perimeter_d, perimeter_s = values["pd"], values["ps"]
        if drain > source:
            drain, source = source, drain
            area_d, area_s = area_s, area_d
            perimeter_d, perimeter_s = perimeter_s, perimeter_d
        key = (drain, gate, source, body, model, values["l"])
        groups[key].append((name, number(values["w"]), number(area_d), number(area_s),
                            number(perimeter_d), number(perimeter_s)))
    merged = []
    for (drain, gate, source, body, model, length), fingers in groups.items():
        totals = [sum(finger[k] for finger in fingers) for k in range(1, 6)]
        merged.append(
            f"{fingers[0][0]} {drain} {gate} {source} {body} {model} "
            f"w={totals[0] * 1e6:.6g}u l={length} ng={len(fingers)} "
            f"ad={totals[1] * 1e12:.6g}p as={totals[2] * 1e12:.6g}p "
            f"pd={totals[3] * 1e6:.6g}u ps={totals[4] * 1e6:.6g}u")
    return merged


def merge_chains(resistors, keep):
    """Series rppd segments joined at inner nodes, as one resistor each.

    Returns the joined resistors and a map from every removed inner node to
    the chain end that takes its capacitance.
    """
    ends = defaultdict(list)
    for index, (name, a, b, body, model, values) in enumerate(resistors):
        ends[a].append(index)
        ends[b].append(index)
    inner = {node for node, members in ends.items() if len(members) == 2 and node not in keep}

    used = set()
    joined, moved = [], {}
    for start, (name, a, b, body, model, values) in enumerate(resistors):
        if start in used or (a in inner and b in inner):
            continue
        if a in inner:
            a, b = b, a
        # Walk from the outer end a through inner nodes to the far end
        chain, nodes, node, index = [start], [], b, start
        while node in inner:
            nodes.append(node)
            index = next(i for i in ends[node] if i != index)
            chain.append(index)
            other = resistors[index]
            node = other[2] if other[1] == node else other[1]
        used.update(chain)
        widths = {resistors[i][5]["w"] for i in chain}
        if len(widths) != 1:
            raise ReduceError(f"chain from {name} joins widths {sorted(widths)}")
        length = sum(number(resistors[i][5]["l"]) for i in chain)
        joined.append(f"{name} {a} {node} {body} {model} l={length * 1e6:.6g}u w={widths.pop()}")
        for position, inner_node in enumerate(nodes):
            moved[inner_node] = a if position < len(nodes) / 2 else node
    if len(used) != len(resistors):
        raise ReduceError("a ring of resistor segments has no outer end")
    return joined, moved


def reduce(source, target):
    header, subckt, body, tail = read(source)
    ports = set(subckt.split()[2:])

    # Sort the elements
    devices, resistors, others, capacitors, floats = [], [], [], [], []
    dropped = 0
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) > 5 and fields[5] in MOS_MODELS:
            devices.append((fields[0], fields[1:5], fields[5], parameters(fields[6:])))
        elif kind == "X" and len(fields) > 4 and fields[4] == "rppd":
            resistors.append((fields[0], fields[1], fields[2], fields[3], fields[4],
                              parameters(fields[5:])))
        elif kind == "X" and len(fields) > 3 and fields[3] == "cap_cmim" and fields[1] == fields[2]:
            dropped += 1
        elif kind == "X":
            others.append(line)
        elif kind == "C":
            capacitors.append(fields)
        elif kind == "R" and fields[0].lower().startswith("rfloat"):
            floats.append(fields)
        else:
            raise ReduceError(f"{source}: cannot place the line {line!r}")

    # Keep every net that a device other than a resistor touches
    keep = set(ports)
    for _, nets, _, _ in devices:
        keep.update(nets)
    for line in others:
        keep.update(line.split()[1:3])

    mos = merge_fingers(devices)
    joined, moved = merge_chains(resistors, keep)

    # Move the capacitance of removed nodes to the chain ends
    caps = []
    for name, a, b, value in (fields[:4] for fields in capacitors):
        a, b = moved.get(a, a), moved.get(b, b)
        if a != b:
            caps.append(f"{name} {a} {b} {value}")
    rfloat = [" ".join(fields) for fields in floats if fields[1] not in moved]

    text = "\n".join(
        ["* Reduced by layout/reduce.py from the extraction below: fingers merged,"
         " series rppd segments joined, shorted dummy MIMs dropped"]
        + header + [subckt] + mos + joined + others + caps + rfloat + tail) + "\n"
    Path(target).write_text(text)
    print(f"reduce.py: {len(devices)} MOS fingers to {len(mos)} devices, "
          f"{len(resistors)} rppd segments to {len(joined)}, {dropped} dummy MIMs dropped, "
          f"{len(caps)} of {len(capacitors)} capacitors kept, wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target", help="reduced netlist")
    arguments = parser.parse_args(argv)
    try:
        reduce(arguments.source, arguments.target)
    except (OSError, ReduceError) as error:
        print(f"reduce.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
