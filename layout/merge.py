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

The lumped reduction (--lumped) is for the core benches. The heads and finger groups are joined as
above, rppd legs are joined in graded groups (see chains), every wire node that is neither a port,
a named node nor a device terminal folds, and each net's remaining mesh becomes a tree of its
terminals (see forest). The couplings between every two nets then join into one (see gather).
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

# LUMPED REDUCTION
# Every wire node folds, so each net becomes a dense mesh between its terminals. A net of up to
# CLIQUE nodes keeps that mesh, and a larger one becomes a tree (see tree), which adds no fill to
# the factorisation. A tree edge is shorted while no terminal's resistance to the root moves by
# more than SHARE, and a branch hangs from a higher hub while that moves the path it shares with
# its neighbours by no more than SHARE of its resistance to the root, or BIAS on a net that reaches
# no MIM and no hv switch (CARRIERS), which carries bias and gate drive alone. At 5% and 20% the
# conductance at PA_D stays within 1.1% of the extraction. BIAS on VSS as well, or SHARE at 10%,
# moved it by 3.7%.
# An rppd chain of up to APART legs keeps them apart, because the conductance at RFOUT at code 31
# is mostly the output plate resistors' own loss, and grouping their four legs as 1, 1 and 2
# raised it by 2%. Longer chains join in groups that double away from the plate (1, 1, 2, 4): one
# rppd puts half its body capacitance on the plate, 4.4 times the susceptance of the eight legs at
# 900 MHz, and the four groups keep the 392 um drain plate resistor within 3% of them.
CLIQUE = 4
SHARE = 0.05
BIAS = 0.2
CARRIERS = {"cap_cmim", "sg13_hv_nmos"}
APART = 4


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


def fold(graph, capacitors, protected, degree_limit=DEGREE):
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
        if degree_limit is not None and degree > degree_limit:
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


def tree(graph, members, root, prefix):
    """A rooted tree through new hub nodes that stands in for one net's resistor mesh.

    Returns each node's parent and the resistance to it. Every member keeps its resistance to the
    root exactly, and two members meet at a hub whose resistance from the root is the mean shared
    resistance of the two groups that meet there (average linkage on the resistance matrix with
    the root grounded).
    """
    others = sorted(node for node in members if node != root)
    index = {node: position for position, node in enumerate(others)}
    laplacian = np.zeros((len(others), len(others)))
    for node in others:
        for neighbour, conductance in graph[node].items():
            laplacian[index[node], index[node]] += conductance
            if neighbour != root:
                laplacian[index[node], index[neighbour]] -= conductance
    shared = np.linalg.inv(laplacian)
    depth = list(np.diag(shared))
    names = list(others)
    sizes = [1] * len(others)
    linkage = shared.copy()
    np.fill_diagonal(linkage, -np.inf)
    active = list(range(len(others)))
    parents = {}
    while len(active) > 1:
        block = linkage[np.ix_(active, active)]
        row, column = np.unravel_index(np.argmax(block), block.shape)
        first, second = active[row], active[column]
        level = min(block[row, column], depth[first], depth[second])
        hub = f"{prefix}__hub{len(parents) // 2}"
        parents[names[first]] = (hub, depth[first] - level)
        parents[names[second]] = (hub, depth[second] - level)
        weight = sizes[first] + sizes[second]
        merged = (sizes[first] * linkage[first] + sizes[second] * linkage[second]) / weight
        linkage[first] = merged
        linkage[:, first] = merged
        linkage[first, first] = -np.inf
        linkage[second] = -np.inf
        linkage[:, second] = -np.inf
        names[first], depth[first], sizes[first] = hub, max(level, 0.0), sizes[first] + sizes[second]
        active.remove(second)
    parents[names[active[0]]] = (root, depth[active[0]])
    return parents


def descend(children, root):
    """Nodes of a tree, each before its children."""
    order, stack = [], [root]
    while stack:
        node = stack.pop()
        order.append(node)
        stack.extend(children.get(node, []))
    return order


def simplify(parents, members, root, share, hang):
    """Re-hangs the tree's branches within hang and shorts its edges within share (see SHARE);
    returns the edges left and the members that were joined, as a mapping to the member that
    stands for them."""
    children = {}
    for child, (hub, _) in parents.items():
        children.setdefault(hub, []).append(child)
    depth = {root: 0.0}
    for node in descend(children, root):
        for child in children.get(node, []):
            depth[child] = depth[node] + parents[child][1]

    # branches that share little with their neighbours hang from a higher hub
    lowest = {}
    for node in reversed(descend(children, root)):
        values = [lowest[child] for child in children.get(node, [])]
        if node in members:
            values.append(depth[node])
        lowest[node] = min(values) if values else float("inf")
    stack = list(children.get(root, []))
    while stack:
        node = stack.pop()
        hub = parents[node][0]
        target = hub
        while target != root and depth[hub] - depth[parents[target][0]] <= hang * lowest[node]:
            target = parents[target][0]
        if target != hub:
            children[hub].remove(node)
            parents[node] = (target, depth[node] - depth[target])
            children[target].append(node)
        stack.extend(children.get(node, []))

    # hubs left with one branch join it in series
    for hub in [node for node in depth if node not in members and node != root]:
        branches = children.pop(hub, [])
        if len(branches) > 1:
            children[hub] = branches
            continue
        above, ohms = parents.pop(hub)
        children[above].remove(hub)
        for child in branches:
            parents[child] = (above, ohms + parents[child][1])
            children[above].append(child)
        del depth[hub]

    # short edges
    floor = {node: (1.0 - share) * depth[node] for node in members}
    held = {node: [node] if node in members else [] for node in depth}
    for child, (hub, ohms) in sorted(parents.items(), key=lambda item: (item[1][1], item[0])):
        if parents.get(child, (None,))[0] != hub:
            continue
        below = [member for node in descend(children, child) for member in held[node]]
        if ohms >= SHORT and any(depth[member] - ohms < floor[member] for member in below):
            continue
        for member in below:
            depth[member] -= ohms
        del parents[child]
        children[hub].remove(child)
        for grandchild in children.pop(child, []):
            parents[grandchild] = (hub, parents[grandchild][1])
            children.setdefault(hub, []).append(grandchild)
        held[hub].extend(held.pop(child))

    name, joined = {}, {}
    for node, inside in held.items():
        if node == root:
            head = root
        elif inside:
            head = min(inside, key=lambda member: ("__" in member, member))
        else:
            head = node
        name[node] = head
        for member in inside:
            if member != head:
                joined[member] = head
    return [(name[hub], name[child], ohms) for child, (hub, ohms) in parents.items()], joined


def forest(graph, ports, carriers):
    """Replaces the resistor mesh of every net of more than CLIQUE nodes by its simplified tree,
    re-hung within SHARE on the nets in carriers and within BIAS elsewhere.

    Returns the terminals that were joined, as a mapping.
    """
    seen, joined = set(), {}
    trees = 0
    for start in sorted(graph):
        if start in seen:
            continue
        members = component(graph, start)
        seen |= members
        if len(members) <= CLIQUE:
            continue
        root = min(members, key=lambda node: (node not in ports, "__" in node, node))
        parents = tree(graph, members, root, f"{net(root)}__tree{trees}")
        trees += 1
        for node in members:
            del graph[node]
        edges, found = simplify(parents, members, root, SHARE, SHARE if net(root) in carriers else BIAS)
        joined.update(found)
        for first, second, ohms in edges:
            conductance = 1.0 / max(ohms, SHORT)
            for one, other in ((first, second), (second, first)):
                neighbours = graph.setdefault(one, {})
                neighbours[other] = neighbours.get(other, 0.0) + conductance
    return joined


def gather(capacitors):
    """Joins the couplings between every two nets into one, between the node of each net that
    takes the largest share. Couplings to VSS itself stay where they are, as they add no fill."""
    pairs = {}
    for (first, second), value in capacitors.items():
        nets = (net(first), net(second))
        if nets[0] != nets[1] and GROUND not in (first, second):
            pairs.setdefault(tuple(sorted(nets)), []).append((first, second, value))
    for items in pairs.values():
        shares = {}
        for first, second, value in items:
            del capacitors[(first, second)]
            for node in (first, second):
                shares[node] = shares.get(node, 0.0) + value
        first, second = items[0][:2]
        ends = [max((node for node in shares if net(node) == net(end)), key=lambda node: (shares[node], node))
                for end in (first, second)]
        add(capacitors, *ends, sum(value for _, _, value in items))


def group_key(finger):
    drain, gate, source, bulk = finger["nodes"]
    return (finger["model"], net(gate), net(bulk), frozenset((net(drain), net(source))), finger["values"]["l"])


def reduce_wires(wires, capacitors, fingers, legs, others, ports, floating, lumped=False):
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
    if lumped:
        used = set(graph) | set(ports) | set(floating)
        for device in fingers + others:
            used.update(device["nodes"])
        resistors = [[*leg["nodes"], leg["length"], leg["width"], leg["extra"]] for leg in legs]
        joined = chains(resistors, capacitors, used, ports)
        legs[:] = [{"nodes": [first, second, bulk], "length": length, "width": width, "extra": extra}
                   for first, second, bulk, length, width, extra in joined]
    protected = set(ports) | set(floating) | {node for node in graph if "__" not in node}
    for device in fingers + legs + others:
        protected.update(device["nodes"])
    lump(capacitors)
    if lumped:
        fold(graph, capacitors, protected, degree_limit=None)
        carriers = {net(node) for device in fingers if device["model"] in CARRIERS
                    for node in device["nodes"]}
        carriers.update(net(node) for device in others if set(device["words"]) & CARRIERS
                        for node in device["nodes"])
        joined = forest(graph, ports, carriers)
        for device in fingers + legs + others:
            device["nodes"] = [joined.get(node, node) for node in device["nodes"]]
        renamed = rename_capacitors(capacitors, joined)
        capacitors.clear()
        capacitors.update(renamed)
        gather(capacitors)
        lump(capacitors)
    else:
        fold(graph, capacitors, protected)
    return sorted((first, second, 1.0 / conductance) for first, neighbours in graph.items()
                  for second, conductance in neighbours.items() if first < second)


def grading(count, graded):
    """Leg counts of the groups of a chain, doubling away from each graded end (first, last).

    A chain of up to APART legs keeps them apart.
    """
    if count <= APART:
        return [1] * count
    front, back = [], []
    remaining = count
    progress = True
    while progress:
        progress = False
        for side, grade in ((front, graded[0]), (back, graded[1])):
            size = max(1, sum(side))
            if grade and size < remaining:
                side.append(size)
                remaining -= size
                progress = True
    return front + [remaining] + back[::-1]


def chains(resistors, capacitors, used, ports=None):
    """Joins rppd legs in series through nodes that only two legs and capacitors touch.

    Without ports every chain becomes one resistor. With ports, a chain is joined in groups that
    double in length away from each end off a port (see grading), and each group takes the bulk of
    its middle leg.
    """
    touches = {}
    for leg in resistors:
        for node in leg[:2]:
            touches[node] = touches.get(node, 0) + 1
    joints = {node for node, count in touches.items() if count == 2 and node not in used}
    remaining = list(resistors)
    result = []
    while remaining:
        first, second, bulk, length, width, extra = remaining.pop()
        nodes, lengths, bulks = [first, second], [length], [bulk]
        for side in (0, 1):
            while True:
                end = nodes[0] if side == 0 else nodes[-1]
                if end not in joints:
                    break
                partner = next((leg for leg in remaining if end in leg[:2]), None)
                if partner is None:
                    break
                if net(partner[2]) != net(bulk) or partner[4] != width or partner[5] != extra:
                    raise NetlistError(f"rppd legs at {end} differ in bulk, width or parameters")
                remaining.remove(partner)
                far = partner[1] if partner[0] == end else partner[0]
                if side == 0:
                    nodes.insert(0, far)
                    lengths.insert(0, partner[3])
                    bulks.insert(0, partner[2])
                else:
                    nodes.append(far)
                    lengths.append(partner[3])
                    bulks.append(partner[2])
        if ports is None:
            sizes = [len(lengths)]
        else:
            sizes = grading(len(lengths), [net(node) not in ports for node in (nodes[0], nodes[-1])])
        start = 0
        for size in sizes:
            stop = start + size
            ends = (nodes[start], nodes[stop])
            for node in nodes[start + 1:stop]:
                for pair in [pair for pair in capacitors if node in pair]:
                    value = capacitors.pop(pair)
                    other = pair[0] if pair[1] == node else pair[1]
                    for end in ends:
                        if end != other:
                            add(capacitors, end, other, value / 2.0)
            middle = bulk if size == len(lengths) else bulks[start + size // 2]
            result.append((*ends, middle, sum(lengths[start:stop]), width, extra))
            start = stop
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


def merge(text, repeat=False, lumped=False):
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

    if lumped and not wires:
        raise NetlistError("no wire resistors in the extraction")
    reduced = reduce_wires(wires, capacitors, fingers, legs, others, ports, floating, lumped) if wires else []
    for device in others:
        positions = device_nodes(device["words"])
        if [device["words"][position] for position in positions] != device["nodes"]:
            words = list(device["words"])
            for position, node in zip(positions, device["nodes"]):
                words[position] = node
            body[device["line"]] = " ".join(words)

    merged = []
    if lumped:
        devices = copies(fingers)
        for index, leg in enumerate(legs):
            fields = "".join(f" {key}={value}" for key, value in leg["extra"])
            first, second, bulk = leg["nodes"]
            merged.append(f"XR{index} {first} {second} {bulk} rppd l={leg['length'] * 1e6:.6g}u w={leg['width']}{fields}")
    elif wires:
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
    parser.add_argument("--lumped", action="store_true", help="fold every wire node and keep each net as a tree")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.source).read_text(), repeat=args.repeat, lumped=args.lumped)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text("* Generated by layout/merge.py from Magic's extraction; do not edit.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
