"""Reduces Magic's extracted hulvar_array netlist for the core benches.

Parallel MOS fingers become one device, the straight legs of each rppd become one resistor of their
summed length (the inner contact heads are dropped), and capacitance is kept: a leg joint's
capacitance moves half to each end of its resistor, a floating piece of metal becomes a capacitance
to VSS at each net it couples to (its series load with the other nets grounded), and a coupling
under SMALL goes to VSS at both ends.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SMALL = 0.1e-15
GROUND = "VSS"
FLOATING = "Rfloat"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        found[key.lower()] = value
    return found


def add(capacitors, first, second, value):
    key = tuple(sorted((first, second)))
    capacitors[key] = capacitors.get(key, 0.0) + value


def chains(resistors, capacitors, used):
    """Joins rppd legs in series through nodes that only two legs and capacitors touch."""
    touches = {}
    for leg in resistors:
        for node in leg[:2]:
            touches[node] = touches.get(node, 0) + 1
    joints = {node for node, count in touches.items() if count == 2 and node not in used}
    remaining = list(resistors)
    result = []
    while remaining:
        first, second, bulk, length, width = remaining.pop()
        inner = []
        for side in (0, 1):
            while True:
                end = first if side == 0 else second
                if end not in joints:
                    break
                partner = next((leg for leg in remaining if end in leg[:2]), None)
                if partner is None:
                    break
                if partner[2] != bulk or partner[4] != width:
                    raise NetlistError(f"rppd legs at {end} differ in bulk or width")
                remaining.remove(partner)
                far = partner[1] if partner[0] == end else partner[0]
                inner.append(end)
                length += partner[3]
                if side == 0:
                    first = far
                else:
                    second = far
        for node in inner:
            for pair in [pair for pair in capacitors if node in pair]:
                value = capacitors.pop(pair)
                other = pair[0] if pair[1] == node else pair[1]
                for end in (first, second):
                    if end != other:
                        add(capacitors, end, other, value / 2.0)
        result.append((first, second, bulk, length, width))
    return result


def ground_floating(capacitors, floating):
    """Replaces each floating node by its series load on every net that it couples to.

    A coupling between two floating nodes is dropped.
    """
    for node in sorted(floating):
        pairs = [pair for pair in capacitors if node in pair]
        if not pairs:
            raise NetlistError(f"floating node {node} has no capacitance")
        branches = {(pair[0] if pair[1] == node else pair[1]): capacitors.pop(pair) for pair in pairs}
        total = sum(branches.values())
        for net, value in branches.items():
            if net != GROUND and net not in floating:
                add(capacitors, net, GROUND, value * (total - value) / total)


def lump(capacitors):
    """Moves each coupling under SMALL to VSS at both of its nodes."""
    for pair in [pair for pair, value in capacitors.items() if value < SMALL and GROUND not in pair]:
        value = capacitors.pop(pair)
        for node in pair:
            add(capacitors, node, GROUND, value)


def merge(text):
    """Returns the reduced netlist: merged fingers, joined resistor legs and the capacitance kept."""
    head, body, tail = [], [], []
    devices = {}
    capacitors = {}
    resistors = []
    floating = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            (body if inside else head).append(line)
            continue
        if words[0].lower() == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            head.append(line)
            continue
        if words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
            tail.append(line)
            continue
        if not inside:
            raise NetlistError(f"element outside the subcircuit: {line!r}")
        if words[0].startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line!r}")
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"not a capacitor: {line!r}")
            add(capacitors, words[1], words[2], number(words[3]))
            continue
        if words[0].startswith(FLOATING):
            if len(words) != 4 or words[2] != "0":
                raise NetlistError(f"not a floating-node resistor: {line!r}")
            floating.add(words[1])
            continue
        if words[0][0] in "Xx" and len(words) > 4 and words[4] == "rppd":
            values = parameters(words[5:], line)
            if set(values) - {"l", "w"} or "l" not in values or "w" not in values:
                raise NetlistError(f"rppd with other parameters than l and w: {line!r}")
            resistors.append([words[1], words[2], words[3], number(values["l"]), values["w"]])
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], line)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"MOS without w or l: {line!r}")
            key = (model, gate, bulk, frozenset((drain, source)), values["l"])
            if key in devices:
                first = devices[key]
                swap = first["drain"] != drain
                for name in SUMMED:
                    into = SWAPPED.get(name, name) if swap else name
                    first["sums"][into] += number(values.get(name, "0"))
                first["fingers"] += 1
            else:
                devices[key] = {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                                "model": model, "values": values, "fingers": 1,
                                "sums": {name: number(values.get(name, "0")) for name in SUMMED}}
            continue
        body.append(line)
    if inside or not tail:
        raise NetlistError("no complete .subckt")

    merged = []
    used = {node for line in body for node in line.split()[1:] if "=" not in node}
    used.update(node for device in devices.values() for node in (device["drain"], device["gate"], device["source"]))
    for index, (first, second, bulk, length, width) in enumerate(chains(resistors, capacitors, used)):
        merged.append(f"XR{index} {first} {second} {bulk} rppd l={length * 1e6:.6g}u w={width}")
    ground_floating(capacitors, floating)
    lump(capacitors)
    for device in devices.values():
        values = dict(device["values"])
        values.update({"w": f"{device['sums']['w'] * 1e6:.6g}u", "ng": str(device["fingers"]),
                       "as": f"{device['sums']['as'] * 1e12:.6g}p", "ad": f"{device['sums']['ad'] * 1e12:.6g}p",
                       "ps": f"{device['sums']['ps'] * 1e6:.6g}u", "pd": f"{device['sums']['pd'] * 1e6:.6g}u"})
        fields = " ".join(f"{key}={value}" for key, value in values.items())
        merged.append(f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                      f"{device['model']} {fields}")
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        merged.append(f"Cm{index} {first} {second} {value:.6g}")
    return "\n".join(head + merged + body + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist that signoff extract wrote")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.source).read_text())
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text("* Generated by layout/merge.py from Magic's extraction; do not edit.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
