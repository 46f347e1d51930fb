"""Reduces Magic's extracted hulvar_array netlist for the core benches.

Parallel MOS fingers of one size become m copies of one finger (see copies), the straight legs of each rppd become one resistor of their
summed length (the inner contact heads are dropped), and capacitance is kept: a leg joint's
capacitance moves half to each end of its resistor, a floating piece of metal becomes a capacitance
to VSS at each net it couples to (its series load with the other nets grounded), and a coupling
under SMALL goes to VSS at both ends.

An extraction with wire resistance is reduced otherwise. The contact head between two rppd legs
becomes one node, and the terminals of each finger group become one node behind a resistor that
keeps the group's mean spreading resistance. Couplings under SMALL go to VSS first, then each wire
node between two wires folds into them, its capacitance split by conductance. The rppd legs stay
apart.
"""

import argparse
import heapq
import re
import sys
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SMALL = 0.1e-15
GROUND = "VSS"
FLOATING = "Rfloat"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
LEG_PARAMETERS = {"l", "w", "postsim"}
ANCHOR = "\0"

# WIRE REDUCTION
# A wire under SHORT is a joint, because the smallest impedance in the array, a drain switch's
# on-resistance, is some ohms. A node folds only while its capacitance over its conductance stays
# under TAU, which keeps its own RC under 0.03 rad at the fifth harmonic of 900 MHz. Folds stop at
# DEGREE wires: wider stars split their couplings over more node pairs, and the fill made the
# KLU factorisation of the top bench three times slower for 30% fewer nodes.
SHORT = 0.01
TAU = 1e-12
DEGREE = 2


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


def net(node):
    """The net that a node of Magic's resistive extraction belongs to (NET__piece)."""
    return node.split("__", 1)[0]


def add(capacitors, first, second, value):
    key = tuple(sorted((first, second)))
    capacitors[key] = capacitors.get(key, 0.0) + value


class Joints:
    """Union of nodes, each class named by a port, then by its net's own name, then alphabetically."""

    def __init__(self, ports):
        self.ports = ports
        self.parent = {}

    def rank(self, node):
        return (node.startswith(ANCHOR), node not in self.ports, "__" in node, node)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            if self.rank(second) < self.rank(first):
                first, second = second, first
            self.parent[second] = first

    def mapping(self):
        return {node: self.find(node) for node in self.parent if self.find(node) != node}


def rename_capacitors(capacitors, mapping):
    renamed = {}
    for (first, second), value in capacitors.items():
        first, second = mapping.get(first, first), mapping.get(second, second)
        if first != second:
            add(renamed, first, second, value)
    return renamed


def adjacency(wires):
    """Conductances between nodes, parallel wires summed and wires inside one node dropped."""
    graph = {}
    for first, second, ohms in wires:
        if first == second:
            continue
        conductance = 1.0 / ohms
        for one, other in ((first, second), (second, first)):
            neighbours = graph.setdefault(one, {})
            neighbours[other] = neighbours.get(other, 0.0) + conductance
    return graph


def component(graph, start):
    seen = {start}
    stack = [start]
    while stack:
        for neighbour in graph.get(stack.pop(), {}):
            if neighbour not in seen:
                seen.add(neighbour)
                stack.append(neighbour)
    return seen


def spreading(graph, groups, kept):
    """Resistance to add behind each group's joined node, so that it keeps its mean spreading.

    With the other kept nodes grounded, the weighted mean voltage of the group's nodes under currents
    in proportion to the weights is the group's spreading resistance; joining the nodes leaves only
    the resistance out of the joined node, which is never larger.
    """
    result = []
    done = {}
    for nodes, weights in groups:
        if len(nodes) == 1:
            result.append(0.0)
            continue
        first = next(iter(nodes))
        if first not in done:
            members = sorted(component(graph, first))
            index = {node: position for position, node in enumerate(members)}
            laplacian = np.zeros((len(members), len(members)))
            for node in members:
                for neighbour, conductance in graph.get(node, {}).items():
                    laplacian[index[node], index[neighbour]] -= conductance
                    laplacian[index[node], index[node]] += conductance
            outer = [index[node] for node in members if node in kept]
            inner = [index[node] for node in members if node not in kept]
            schur = laplacian[np.ix_(outer, outer)]
            if inner:
                schur = schur - laplacian[np.ix_(outer, inner)] @ np.linalg.solve(
                    laplacian[np.ix_(inner, inner)], laplacian[np.ix_(inner, outer)])
            place = {members[position]: row for row, position in enumerate(outer)}
            for node in members:
                done[node] = (place, schur)
        place, schur = done[first]
        missing = [node for node in nodes if node not in place]
        if missing:
            raise NetlistError(f"finger terminals {sorted(nodes)[:3]} are not joined by wires")
        if len(nodes) == len(place):
            result.append(0.0)
            continue
        rows = [place[node] for node in sorted(nodes)]
        share = np.array([weights[node] for node in sorted(nodes)], dtype=float)
        share /= share.sum()
        block = schur[np.ix_(rows, rows)]
        mean = share @ np.linalg.solve(block, share)
        joined = 1.0 / block.sum()
        result.append(max(mean - joined, 0.0))
    return result


def couple(coupled, first, second, value):
    for one, other in ((first, second), (second, first)):
        neighbours = coupled.setdefault(one, {})
        neighbours[other] = neighbours.get(other, 0.0) + value


def fold(graph, capacitors, protected):
    """Star-mesh elimination of every wire node that is not protected, smallest degree first."""
    coupled = {}
    for (first, second), value in capacitors.items():
        coupled.setdefault(first, {})[second] = value
        coupled.setdefault(second, {})[first] = value
    heap = [(len(neighbours), node) for node, neighbours in graph.items() if node not in protected]
    heapq.heapify(heap)
    kept = set()
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in graph or node in kept:
            continue
        neighbours = graph[node]
        if degree != len(neighbours):
            heapq.heappush(heap, (len(neighbours), node))
            continue
        if degree > DEGREE:
            break
        total = sum(neighbours.values())
        couplings = coupled.pop(node, {})
        if sum(couplings.values()) > TAU * total:
            coupled[node] = couplings
            kept.add(node)
            continue

        # star to mesh
        items = sorted(neighbours.items())
        for neighbour, _ in items:
            del graph[neighbour][node]
        for position, (one, first) in enumerate(items):
            for other, second in items[position + 1:]:
                conductance = first * second / total
                graph[one][other] = graph[one].get(other, 0.0) + conductance
                graph[other][one] = graph[other].get(one, 0.0) + conductance
        del graph[node]

        # capacitance split by conductance
        for other, value in couplings.items():
            del coupled[other][node]
            for one, conductance in items:
                if one != other:
                    share = value * conductance / total
                    couple(coupled, one, other, share)

        for neighbour, _ in items:
            if neighbour not in protected:
                heapq.heappush(heap, (len(graph[neighbour]), neighbour))
    capacitors.clear()
    for first, others in coupled.items():
        for second, value in others.items():
            if first < second:
                capacitors[(first, second)] = value


def group_key(finger):
    drain, gate, source, bulk = finger["nodes"]
    return (finger["model"], net(gate), net(bulk), frozenset((net(drain), net(source))), finger["values"]["l"])


def reduce_wires(wires, capacitors, fingers, legs, others, ports, floating):
    """Joins rppd heads and finger terminals and folds wire nodes; returns the wires left."""
    joints = Joints(ports)

    # rppd heads
    uses = {}
    for leg in legs:
        for node in leg["nodes"][:2]:
            uses.setdefault(net(node), set()).add("leg")
        uses.setdefault(net(leg["nodes"][2]), set()).add("other")
    for device in fingers + others:
        for node in device["nodes"]:
            uses.setdefault(net(node), set()).add("other")
    heads = {name for name, found in uses.items() if found == {"leg"} and name not in ports}
    nodes = {node for first, second, _ in wires for node in (first, second)}
    for node in nodes:
        if net(node) in heads:
            joints.join(net(node), node)
    for first, second, ohms in wires:
        if ohms < SHORT:
            joints.join(first, second)
    mapping = joints.mapping()
    for device in fingers + legs + others:
        device["nodes"] = [mapping.get(node, node) for node in device["nodes"]]
    wires = [(mapping.get(first, first), mapping.get(second, second), ohms) for first, second, ohms in wires]
    renamed = rename_capacitors(capacitors, mapping)
    capacitors.clear()
    capacitors.update(renamed)
    graph = adjacency(wires)

    # finger groups
    joints = Joints(ports)
    weights = {}
    keys = {}
    for finger in fingers:
        key = group_key(finger)
        keys.setdefault(key, len(keys))
        drain, gate, source, bulk = finger["nodes"]
        roles = {"gate": [gate], "bulk": [bulk]}
        for role, node in (("drain", drain), ("source", source)):
            roles.setdefault(net(node) if len(key[3]) == 2 else role, []).append(node)
        for role, members in roles.items():
            anchor = f"{ANCHOR}{keys[key]} {role}"
            for node in members:
                joints.join(anchor, node)
                weights[node] = weights.get(node, 0) + 1
    classes = {}
    for node in weights:
        classes.setdefault(joints.find(node), set()).add(node)
    groups = sorted((sorted(members), members) for members in classes.values())
    kept = set(ports) | {node for node in graph if "__" not in node}
    for device in fingers + legs + others:
        kept.update(device["nodes"])
    resistances = spreading(graph, [(members, weights) for _, members in groups], kept)

    wire_side, device_side = {}, {}
    for (_, members), resistance in zip(groups, resistances):
        head = min(members, key=joints.rank)
        inner = head if resistance < SHORT else f"{head}__fingers"
        for node in members:
            if node != head:
                wire_side[node] = head
            device_side[node] = inner
        if inner != head:
            wires.append((head, inner, resistance))
    for device in fingers:
        device["nodes"] = [device_side.get(node, node) for node in device["nodes"]]
    for device in legs + others:
        device["nodes"] = [wire_side.get(node, node) for node in device["nodes"]]
    moved = {node: device_side[node] for node in device_side if wire_side.get(node) is not None}
    renamed = rename_capacitors(capacitors, moved)
    capacitors.clear()
    capacitors.update(renamed)
    wires = [(wire_side.get(first, first), wire_side.get(second, second), ohms) for first, second, ohms in wires]
    graph = adjacency(wires)

    # fold
    protected = set(ports) | set(floating) | {node for node in graph if "__" not in node}
    for device in fingers + legs + others:
        protected.update(device["nodes"])
    lump(capacitors)
    fold(graph, capacitors, protected)
    return sorted((first, second, 1.0 / conductance) for first, neighbours in graph.items()
                  for second, conductance in neighbours.items() if first < second)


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
        first, second, bulk, length, width, extra = remaining.pop()
        inner = []
        for side in (0, 1):
            while True:
                end = first if side == 0 else second
                if end not in joints:
                    break
                partner = next((leg for leg in remaining if end in leg[:2]), None)
                if partner is None:
                    break
                if net(partner[2]) != net(bulk) or partner[4] != width or partner[5] != extra:
                    raise NetlistError(f"rppd legs at {end} differ in bulk, width or parameters")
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
        result.append((first, second, bulk, length, width, extra))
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
        for net_name, value in branches.items():
            if net_name != GROUND and net_name not in floating:
                add(capacitors, net_name, GROUND, value * (total - value) / total)


def lump(capacitors):
    """Moves each coupling under SMALL to VSS at both of its nodes."""
    for pair in [pair for pair, value in capacitors.items() if value < SMALL and GROUND not in pair]:
        value = capacitors.pop(pair)
        for node in pair:
            add(capacitors, node, GROUND, value)


def device_nodes(words):
    """Node fields of a subcircuit line: every word before the model, which precedes the parameters."""
    end = next((position for position, word in enumerate(words) if "=" in word), len(words))
    return list(range(1, end - 1))


def copies(fingers):
    """Parallel fingers of one size as m copies of one finger with the mean junctions.

    In the kit's PSP models a device with ng fingers does not behave as ng single fingers: an off
    hv switch of 58 fingers loses about ten times more at 900 MHz, so the fingers that Magic
    extracts one by one are joined by m, which gives the same admittance.
    """
    devices = {}
    for finger in fingers:
        drain, gate, source, bulk = finger["nodes"]
        values = finger["values"]
        if "m" in values:
            raise NetlistError(f"finger with m: {finger['name']}")
        size = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS))
        key = (finger["model"], gate, bulk, frozenset((drain, source)), size)
        if key not in devices:
            devices[key] = {"name": finger["name"], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                            "model": finger["model"], "values": dict(values), "copies": 0,
                            "sums": dict.fromkeys(JUNCTIONS, 0.0)}
        device = devices[key]
        swap = device["drain"] != drain
        for name in JUNCTIONS:
            device["sums"][SWAPPED[name] if swap else name] += number(values.get(name, "0"))
        device["copies"] += 1
    for device in devices.values():
        mean = {name: value / device["copies"] for name, value in device["sums"].items()}
        device["values"].update({"as": f"{mean['as'] * 1e12:.6g}p", "ad": f"{mean['ad'] * 1e12:.6g}p",
                                 "ps": f"{mean['ps'] * 1e6:.6g}u", "pd": f"{mean['pd'] * 1e6:.6g}u",
                                 })
        if device["copies"] > 1:
            device["values"]["m"] = str(device["copies"])
    return devices


def merge(text, repeat=False):
    """Returns the reduced netlist: merged fingers, joined resistor legs and the capacitance kept.

    With repeat, m copies are written as that many instances of one finger, so that each finger
    keeps its own mismatch draw.
    """
    head, body, tail = [], [], []
    fingers, legs, others, wires = [], [], [], []
    capacitors = {}
    floating = set()
    ports = set()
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
            ports.update(words[2:])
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
        if words[0][0] in "Rr":
            if len(words) != 4 or "=" in line:
                raise NetlistError(f"not a wire resistor: {line!r}")
            ohms = number(words[3])
            if not ohms >= 0.0:
                raise NetlistError(f"negative wire resistor: {line!r}")
            wires.append((words[1], words[2], ohms))
            continue
        if words[0][0] in "Xx" and len(words) > 4 and words[4] == "rppd":
            values = parameters(words[5:], line)
            if set(values) - LEG_PARAMETERS or "l" not in values or "w" not in values:
                raise NetlistError(f"rppd with other parameters than l, w and postsim: {line!r}")
            extra = tuple(sorted((key, value) for key, value in values.items() if key not in ("l", "w")))
            legs.append({"words": words, "nodes": words[1:4], "length": number(values["l"]), "width": values["w"],
                         "extra": extra})
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            values = parameters(words[6:], line)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"MOS without w or l: {line!r}")
            fingers.append({"name": words[0], "nodes": words[1:5], "model": words[5], "values": values})
            continue
        if words[0][0] in "Xx":
            positions = device_nodes(words)
            others.append({"line": len(body), "words": words, "nodes": [words[position] for position in positions]})
        body.append(line)
    if inside or not tail:
        raise NetlistError("no complete .subckt")

    reduced = reduce_wires(wires, capacitors, fingers, legs, others, ports, floating) if wires else []
    for device in others:
        positions = device_nodes(device["words"])
        if [device["words"][position] for position in positions] != device["nodes"]:
            words = list(device["words"])
            for position, node in zip(positions, device["nodes"]):
                words[position] = node
            body[device["line"]] = " ".join(words)

    merged = []
    if wires:
        # The kit's rppd puts half of its body's capacitance at each end, so one joined body loads
        # its ends with every leg's share, which the legs' own resistance hides at 900 MHz; joined
        # legs moved the susceptance at RFOUT by 6% against the extraction, so they stay apart here.
        devices = copies(fingers)
        for leg in legs:
            words = list(leg["words"])
            words[1:4] = leg["nodes"]
            merged.append(" ".join(words))
    else:
        devices = copies(fingers)
        used = {node for line in body for node in line.split()[1:] if "=" not in node}
        used.update(node for device in devices.values() for node in (device["drain"], device["gate"], device["source"]))
        resistors = [[*leg["nodes"], leg["length"], leg["width"], leg["extra"]] for leg in legs]
        for index, (first, second, bulk, length, width, extra) in enumerate(chains(resistors, capacitors, used)):
            fields = "".join(f" {key}={value}" for key, value in extra)
            merged.append(f"XR{index} {first} {second} {bulk} rppd l={length * 1e6:.6g}u w={width}{fields}")
    ground_floating(capacitors, floating)
    if not wires:
        lump(capacitors)
    for device in devices.values():
        values = dict(device["values"])
        count = int(values.pop("m", "1")) if repeat else 1
        fields = " ".join(f"{key}={value}" for key, value in values.items())
        for index in range(count):
            name = f"{device['name']}_{index}" if count > 1 else device["name"]
            merged.append(f"{name} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                          f"{device['model']} {fields}")
    for index, (first, second, ohms) in enumerate(reduced):
        merged.append(f"Rm{index} {first} {second} {ohms:.6g}")
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        merged.append(f"Cm{index} {first} {second} {value:.6g}")
    return "\n".join(head + merged + body + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist that signoff extract wrote")
    parser.add_argument("target")
    parser.add_argument("--repeat", action="store_true", help="one instance per finger in place of m copies")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.source).read_text(), repeat=args.repeat)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text("* Generated by layout/merge.py from Magic's extraction; do not edit.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
