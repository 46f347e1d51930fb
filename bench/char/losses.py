"""Loss breakdown at code 31 from a copy of a top-bench run with zero-volt probes in the core's branches.

Usage: python3 bench/char/losses.py FOLDER, where FOLDER is a run folder of
`signoff sim signoff/hulvar.toml top --corner CORNER` (it holds run.sp and cells.spice).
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

# PROBES
# Each instance gets a zero-volt source in series with the listed terminals; the source's current
# flows from the node into the device.
CELL_PROBES = [
    ("Xhv", ("hd", "hg", "hs")),
    ("Xlv", ("ld", "lg")),
    ("Xco", ("po",)),
    ("Xro", ("pc",)),
    ("Xcd", ("pd",)),
    ("Xrd", ("pv",)),
]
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
    sources = []
    for position, probe in enumerate(probes):
        if probe is None:
            continue
        node = fields[position]
        fields[position] = f"probe_{probe}"
        sources.append(f"Vp{probe} {node} probe_{probe} 0")
    return pattern.sub(lambda _: "\n".join(sources + [f"{instance} {' '.join(fields)}"]), text, count=1)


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
    "drain_cells_mw": [("v(pa_d)", "cell_pd"), ("v(vdrv)", "cell_pv")],
    "output_cells_mw": [("v(rfout)", "cell_po"), ("v(vcas)", "cell_pc")],
    "fixed_csh_mw": [("v(pa_d)", "v.xcore.vpsh#branch")],
    "driver_mw": [("v(vdrv)", "v.xcore.vpdrv#branch")],
}


def deck(folder):
    run = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    for instance, probes in CELL_PROBES:
        cells = add_probes(cells, instance, probes)
    for instance, probes in CORE_PROBES:
        run = add_probes(run, instance, probes)
    run = run.replace(".include cells.spice", ".include cells_probed.spice")

    control = re.search(r"^\.control$.*?^\.endc$", run, re.MULTILINE | re.DOTALL)
    tran = re.search(r"^tran .*$", control.group(0) if control else "", re.MULTILINE)
    if not control or not tran:
        raise WaveformError(f"{folder / 'run.sp'}: no control block with a tran line")
    nodes = sorted({node for terms in BRANCHES.values() for node, _ in terms}
                   | {"v(vpa_b)", "vpa#branch"})
    switch_probes = [current for terms in BRANCHES.values() for _, current in terms if current.startswith("v.")]
    cell_probes = [f"v.xcore.xarr.x{cell}.vp{probe}#branch" for cell in range(CELLS)
                   for probe in ("po", "pc", "pd", "pv")]
    sums = [f"let cell_{probe} = {cell_sum(probe)}" for probe in ("po", "pc", "pd", "pv")]
    written = nodes + sorted(set(switch_probes)) + [f"cell_{probe}" for probe in ("po", "pc", "pd", "pv")]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(nodes + sorted(set(switch_probes)) + cell_probes), tran.group(0)]
    lines += sums + ["wrdata losses.dat " + " ".join(written), ".endc"]
    run = run[:control.start()] + "\n".join(lines) + run[control.end():]
    run = re.sub(r"^\.param trf=(\S+) code=\S+", r".param trf=\1 code=31", run, flags=re.MULTILINE)
    return run, cells


def bond_resistance(run):
    match = re.search(r"^Rbw \S+ \S+ (\S+)", run, re.MULTILINE)
    if not match:
        raise WaveformError("run.sp: no bond wire resistor Rbw")
    return float(match.group(1))


def breakdown(trace, r_bond):
    start, cycles = post.TOP_WINDOW
    stop = start + cycles * post.PERIOD
    time = trace["time"]
    figures = {"drain_mw": -mean_power(time, trace["v(vpa_b)"], trace["vpa#branch"], start, stop)}
    figures["load_mw"] = mean_power(time, trace["v(rfout)"], trace["v(rfout)"] / post.LOAD, start, stop)
    figures["fundamental_mw"] = measure.fundamental_power(time, trace["v(rfout)"], post.CARRIER, start, cycles,
                                                          post.LOAD)
    figures["bond_mw"] = mean_power(time, trace["vpa#branch"], trace["vpa#branch"] * r_bond, start, stop)
    for name, terms in BRANCHES.items():
        figures[name] = sum(mean_power(time, trace[node], trace[current], start, stop) for node, current in terms)
    return {name: 1e3 * value for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        run, cells = deck(args.folder)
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
        names = [node for terms in BRANCHES.values() for node, _ in terms]
        trace = measure.read_wrdata(work / "losses.dat", names)
        figures = breakdown(trace, bond_resistance(run))
    except (OSError, WaveformError) as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
