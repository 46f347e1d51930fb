"""Loss breakdown at code 31 from a copy of a top-bench run with zero-volt probes in the core's branches.

Usage: python3 bench/char/losses.py FOLDER, where FOLDER is a run folder of
`signoff sim signoff/hulvar.toml top --corner CORNER` (it holds run.sp and cells.spice).
The array's total comes from the current at every port of its instance in the core, so it holds
for an extracted array too. Only the schematic array is also split into drain and output cells.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCH))
import measure  # noqa: E402
import post  # noqa: E402
from measure import WaveformError  # noqa: E402

CELLS = 31
ARRAY = "hulvar_array"
ARRAY_INSTANCE = "Xarr"
CELL = "hulvar_cell"
GROUND = "VSS"
# A zero-volt source between the core's RFOUT or PA_D and the resistive extraction of the array
# stalled the transient at its first time points, so the current into the array at those two
# ports is taken by KCL from the probes on every other branch of the node.
RF_PORTS = ("RFOUT", "PA_D")

# PROBES
# Each instance gets a zero-volt source in series with the listed terminals; the source's current
# flows from the node into the device.
SWITCH_PROBES = [
    ("Xhv", ("hd", "hg", "hs")),
    ("Xlv", ("ld", "lg")),
]
CELL_PROBES = [
    ("Xco", ("po",)),
    ("Xro", ("pc",)),
    ("Xcd", ("pd",)),
    ("Xrd", ("pv",)),
]
CELL_SUMS = ("po", "pc", "pd", "pv")
CORE_PROBES = [
    ("Xdrv", (None, None, "drv")),
    ("Xcsh", ("sh",)),
]


def add_probes(text, instance, probes):
    """Insert a zero-volt source V{probe} before each named terminal of the instance line."""
    pattern = re.compile(rf"^{instance} (.*)$", re.MULTILINE)
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise WaveformError(f"{instance}: expected one instance line, found {len(matches)}")
    fields = matches[0].split()
    if len(fields) <= len(probes):
        raise WaveformError(f"{instance}: {len(fields)} fields, too few for {len(probes)} probed terminals")
    sources = []
    for position, probe in enumerate(probes):
        if probe is None:
            continue
        node = fields[position]
        fields[position] = f"probe_{probe}"
        sources.append(f"Vp{probe} {node} probe_{probe} 0")
    return pattern.sub(lambda _: "\n".join(sources + [f"{instance} {' '.join(fields)}"]), text, count=1)


def subckt_ports(text, name):
    """Port names of the one .subckt of that name, over its continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    matches = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if len(matches) != 1:
        raise WaveformError(f"{name}: expected one .subckt, found {len(matches)}")
    ports = [field for field in matches[0].split() if "=" not in field]
    if not ports:
        raise WaveformError(f"{name}: .subckt has no ports")
    return ports


def has_subckt(text, name):
    return re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def array_probe(port):
    return f"arr_{port.lower()}"


def series_ports(run, ports):
    """The array's ports to probe in series: all but its ground, which the core ties to the bench's
    node 0, and its RF ports, which are measured by KCL."""
    match = re.search(rf"^{ARRAY_INSTANCE} (.*)$", run, re.MULTILINE)
    if not match:
        raise WaveformError(f"{ARRAY_INSTANCE}: no instance line for the array")
    fields = match.group(1).split()
    if len(fields) != len(ports) + 1 or fields[-1].lower() != ARRAY:
        raise WaveformError(f"{ARRAY_INSTANCE}: {len(fields) - 1} nodes and {fields[-1]}, "
                            f"expected the {len(ports)} ports of {ARRAY}")
    core = re.search(r"^Xcore (.*)$", run, re.MULTILINE)
    if not core or core.group(1).split()[-2:] != ["0", "hulvar_core"]:
        raise WaveformError("Xcore: the core's VSS is not the bench's node 0")
    missing = [port for port in RF_PORTS if port not in ports]
    if missing:
        raise WaveformError(f"{ARRAY}: no port {missing[0]}")
    shared = [port for port in RF_PORTS if fields[:-1].count(fields[ports.index(port)]) != 1]
    if shared:
        raise WaveformError(f"{ARRAY_INSTANCE}: the node on {shared[0]} is on another port too, so KCL cannot "
                            "separate the array's current there")
    return [None if node == GROUND or port in RF_PORTS else port for port, node in zip(ports, fields)]


def element_nodes(line):
    fields = line.split()
    kind = fields[0][0].upper()
    if kind == "X":
        return [field for field in fields[1:] if "=" not in field][:-1]
    if kind in "RCLV":
        return fields[1:3]
    raise WaveformError(f"{fields[0]}: no rule for the terminals of this element")


def core_body(run):
    match = re.search(r"^\.subckt hulvar_core (.*?)$(.*?)^\.ends", run, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise WaveformError("run.sp: no hulvar_core subcircuit")
    body = [line for line in match.group(2).splitlines() if line.strip() and line[0] not in "*."]
    if any(line.startswith("+") for line in body):
        raise WaveformError("hulvar_core: continuation lines are not handled")
    return match.group(1).split(), body


def add_rf_probes(run, node):
    """Probe every other branch on the core's node, and the core's port, for the array's current there.

    Returns the deck, the top-level voltage of the node and the let expression of the current that
    flows from the node into the array.
    """
    ports, body = core_body(run)
    current, wanted = [], {}
    for line in body:
        name = line.split()[0]
        nodes = element_nodes(line)
        if name == ARRAY_INSTANCE or node not in nodes:
            continue
        if name.startswith("Vp") and nodes[0] == node:
            current.append(f"- v.xcore.{name.lower()}#branch")
            continue
        positions = [position for position, other in enumerate(nodes) if other == node]
        wanted[name] = [f"{node.lower()}_{name.lower()}{position}" if position in positions else None
                        for position in range(max(positions) + 1)]
    for name, probes in wanted.items():
        run = add_probes(run, name, probes)
        current += [f"- v.xcore.vp{probe}#branch" for probe in probes if probe]

    core = re.search(r"^Xcore (.*)$", run, re.MULTILINE).group(1).split()
    if node not in ports:
        raise WaveformError(f"hulvar_core: {node} is not a port")
    position = ports.index(node)
    top = core[position]
    run = add_probes(run, "Xcore", [None] * position + [f"core_{node.lower()}"])
    return run, f"v({top.lower()})", " ".join([f"vpcore_{node.lower()}#branch"] + current)


def mean_power(time, voltage, current, t0, t1):
    """Mean of v times i over [t0, t1]; the window should span whole periods."""
    return measure.window_mean(time, np.asarray(voltage) * np.asarray(current), t0, t1)


def cell_sum(probe):
    return " + ".join(f"v.xcore.xarr.x{cell}.vp{probe}#branch" for cell in range(CELLS))


# BRANCHES
# name: list of (node voltage, probe current); a device's power is the sum over its terminals
SWITCH = "v.xcore.xsw.vp{}#branch"
BRANCHES = {
    "hv_mw": [("v(pa_d)", SWITCH.format("hd")), ("v(vcas)", SWITCH.format("hg")),
              ("v(xcore.xsw.mid)", SWITCH.format("hs"))],
    "lv_mw": [("v(xcore.xsw.mid)", SWITCH.format("ld")), ("v(xcore.gate)", SWITCH.format("lg"))],
    "fixed_csh_mw": [("v(pa_d)", "v.xcore.vpsh#branch")],
    "driver_mw": [("v(vdrv)", "v.xcore.vpdrv#branch")],
}
CELL_BRANCHES = {
    "drain_cells_mw": [("v(pa_d)", "cell_pd"), ("v(vdrv)", "cell_pv")],
    "output_cells_mw": [("v(rfout)", "cell_po"), ("v(vcas)", "cell_pc")],
}


def array_branches(series, rf):
    """The array's power by port group, and in all, from the series probes on its bias and gate ports
    and the KCL currents at its RF ports (port: voltage and current)."""
    groups = {"array_rfout_mw": [rf["RFOUT"]], "array_pa_d_mw": [rf["PA_D"]], "array_bias_mw": []}
    for port in series:
        probe = array_probe(port)
        groups["array_bias_mw"].append((f"v(xcore.probe_{probe})", f"v.xcore.vp{probe}#branch"))
    return {"array_mw": [term for terms in groups.values() for term in terms], **groups}


def deck(folder):
    """The probed deck, the probed cells and the branches to measure, from a top-bench run folder."""
    run = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    ports = subckt_ports(cells, ARRAY)
    schematic = has_subckt(cells, CELL)
    branches = dict(BRANCHES)
    lets = {}
    for instance, probes in SWITCH_PROBES:
        cells = add_probes(cells, instance, probes)
    if schematic:
        for instance, probes in CELL_PROBES:
            cells = add_probes(cells, instance, probes)
        branches.update(CELL_BRANCHES)
        lets.update({f"cell_{probe}": cell_sum(probe) for probe in CELL_SUMS})
    for instance, probes in CORE_PROBES:
        run = add_probes(run, instance, probes)

    series = series_ports(run, ports)
    run = add_probes(run, ARRAY_INSTANCE, [array_probe(port) if port else None for port in series])
    rf = {}
    for port in RF_PORTS:
        node = re.search(rf"^{ARRAY_INSTANCE} (.*)$", run, re.MULTILINE).group(1).split()[ports.index(port)]
        run, voltage, current = add_rf_probes(run, node)
        lets[f"array_{port.lower()}_i"] = current
        rf[port] = (voltage, f"array_{port.lower()}_i")
    branches.update(array_branches([port for port in series if port], rf))
    run = run.replace(".include cells.spice", ".include cells_probed.spice")

    control = re.search(r"^\.control$.*?^\.endc$", run, re.MULTILINE | re.DOTALL)
    tran = re.search(r"^tran .*$", control.group(0) if control else "", re.MULTILINE)
    if not control or not tran:
        raise WaveformError(f"{folder / 'run.sp'}: no control block with a tran line")
    terms = [term for pairs in branches.values() for pair in pairs for term in pair]
    written = sorted(set(terms + ["v(rfout)", "v(vpa_b)", "vpa#branch"]))
    saved = [name for name in written if name not in lets]
    saved += sorted({name for expression in lets.values() for name in re.findall(r"[\w.()#]+#branch", expression)})
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(saved), tran.group(0)]
    lines += [f"let {name} = {expression}" for name, expression in lets.items()]
    lines += ["wrdata losses.dat " + " ".join(written), ".endc"]
    run = run[:control.start()] + "\n".join(lines) + run[control.end():]
    run = re.sub(r"^\.param trf=(\S+) code=\S+", r".param trf=\1 code=31", run, flags=re.MULTILINE)
    return run, cells, branches


def bond_resistance(run):
    match = re.search(r"^Rbw \S+ \S+ (\S+)", run, re.MULTILINE)
    if not match:
        raise WaveformError("run.sp: no bond wire resistor Rbw")
    return float(match.group(1))


def breakdown(trace, r_bond, branches):
    needed = {"time", "v(rfout)", "v(vpa_b)", "vpa#branch"}
    needed |= {name for pairs in branches.values() for pair in pairs for name in pair}
    missing = sorted(needed - set(trace))
    if missing:
        raise WaveformError(f"no trace for {', '.join(missing)}")
    start, cycles = post.TOP_WINDOW
    stop = start + cycles * post.PERIOD
    time = trace["time"]
    figures = {"drain_mw": -mean_power(time, trace["v(vpa_b)"], trace["vpa#branch"], start, stop)}
    figures["load_mw"] = mean_power(time, trace["v(rfout)"], trace["v(rfout)"] / post.LOAD, start, stop)
    figures["fundamental_mw"] = measure.fundamental_power(time, trace["v(rfout)"], post.CARRIER, start, cycles,
                                                          post.LOAD)
    figures["bond_mw"] = mean_power(time, trace["vpa#branch"], trace["vpa#branch"] * r_bond, start, stop)
    for name, terms in branches.items():
        figures[name] = sum(mean_power(time, trace[node], trace[current], start, stop) for node, current in terms)
    return {name: 1e3 * value for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        run, cells, branches = deck(args.folder)
        work = args.folder / "losses"
        work.mkdir(exist_ok=True)
        (work / "run.sp").write_text(run)
        (work / "cells_probed.spice").write_text(cells)
        spiceinit = args.folder / ".." / ".." / ".." / "spice" / ".spiceinit"
        if spiceinit.exists():
            (work / ".spiceinit").write_text(spiceinit.read_text())
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
        (work / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise WaveformError(f"ngspice failed, see {work / 'run.log'}")
        trace = measure.read_wrdata(work / "losses.dat")
        figures = breakdown(trace, bond_resistance(run), branches)
    except (OSError, WaveformError) as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
