"""Compares the reduced array netlist with Magic's extraction at RFOUT and PA_D at 900 MHz.

The extraction and each reduced netlist run layout/merge_check.sp at tt with the kit's models, at
most JOBS at a time, the extraction once for all of them.
The check fails when the admittance at a port and code moves by more than ADMITTANCE of its
magnitude, or its conductance, which sets the cells' Q, by more than CONDUCTANCE.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

DECK = Path(__file__).resolve().parent / "merge_check.sp"
CODES = (0, 16, 31)
PORTS = ("rfout", "pa_d")
ADMITTANCE = 0.01
CONDUCTANCE = 0.02
JOBS = 2  # the machine is shared, so no more ngspice runs than this at once

LINE = re.compile(r"^\s*mergecheck code\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class CheckError(ValueError):
    pass


def read_admittances(log_path):
    """Admittance at each (code, port) that the deck printed in its log."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"{log_path}: cannot read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("mergecheck"):
            continue
        match = LINE.match(line)
        if not match or match.group(2) not in PORTS:
            raise CheckError(f"{log_path}:{number}: garbled line {line.strip()!r}")
        try:
            code = int(match.group(1))
            value = complex(float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise CheckError(f"{log_path}:{number}: not a number in {line.strip()!r}") from None
        if code not in CODES:
            raise CheckError(f"{log_path}:{number}: code {code} is not one of {CODES}")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise CheckError(f"{log_path}:{number}: non-finite admittance")
        key = (code, match.group(2))
        if key in found:
            raise CheckError(f"{log_path}:{number}: code {code} at {key[1]} printed twice")
        found[key] = value
    missing = [key for key in ((code, port) for code in CODES for port in PORTS) if key not in found]
    if missing:
        raise CheckError(f"{log_path}: no admittance at {missing}")
    return found


def figures(full, reduced):
    """Relative errors at each point and the worst of each kind, with where it was found."""
    points = {}
    for key in sorted(full):
        if key not in reduced:
            raise CheckError(f"the reduced netlist gave no admittance at code {key[0]} {key[1]}")
        if abs(full[key]) == 0.0 or full[key].real == 0.0:
            raise CheckError(f"the extraction gave no admittance at code {key[0]} {key[1]}")
        points[key] = {"admittance": abs(reduced[key] - full[key]) / abs(full[key]),
                       "conductance": (reduced[key].real - full[key].real) / full[key].real}
    worst_admittance = max(points, key=lambda key: (points[key]["admittance"], key))
    worst_conductance = max(points, key=lambda key: (abs(points[key]["conductance"]), key))
    return {"points": points,
            "admittance": (points[worst_admittance]["admittance"], worst_admittance),
            "conductance": (points[worst_conductance]["conductance"], worst_conductance)}


def simulate(netlist, folder):
    """Starts the deck on one netlist in its own folder; returns the process."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        raise CheckError(f"no kit .spiceinit at {kit} (set PDK_ROOT)")
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: no such netlist")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit, folder / ".spiceinit")
    shutil.copy(DECK, folder / "run.sp")
    shutil.copy(netlist, folder / "netlist.spice")
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env={**os.environ, "PDK": "ihp-sg13g2"})


def run_all(netlists, folder, start=None, jobs=JOBS):
    """Simulates every (name, netlist) in its own folder, at most jobs at once; raises on a failure."""
    start = start or simulate
    waiting = list(netlists)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, netlist = waiting.pop(0)
            running[name] = start(netlist, folder / name)
        done = [name for name, run in running.items() if run.poll() is not None]
        if not done:
            time.sleep(0.2)
        for name in done:
            if running.pop(name).returncode != 0:
                failed.append(name)
    if failed:
        raise CheckError(f"ngspice failed on the {', '.join(failed)} netlist, see "
                         f"{', '.join(str(folder / name / 'run.log') for name in failed)}")


def report(name, result):
    """Prints one reduced netlist's errors; returns whether it holds the limits."""
    for (code, port), point in result["points"].items():
        print(f"{name}: code {code:2d} {port:5s}  admittance {100 * point['admittance']:.3f} %  "
              f"conductance {100 * point['conductance']:+.3f} %")
    admittance, (code, port) = result["admittance"]
    print(f"{name}: worst admittance error {100 * admittance:.3f} % at code {code} {port} "
          f"(limit {100 * ADMITTANCE:g} %)")
    conductance, (code, port) = result["conductance"]
    print(f"{name}: worst conductance error {100 * conductance:+.3f} % at code {code} {port} "
          f"(limit {100 * CONDUCTANCE:g} %)")
    if admittance > ADMITTANCE or abs(conductance) > CONDUCTANCE:
        print(f"merge_check: {name} is off by more than the limits", file=sys.stderr)
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("full", help="Magic's extraction with wire resistance")
    parser.add_argument("reduced", nargs="+", help="what layout/merge.py wrote from it")
    parser.add_argument("folder", help="folder for the runs")
    args = parser.parse_args(argv)
    names = [Path(netlist).stem for netlist in args.reduced]
    try:
        if "full" in names or len(set(names)) != len(names):
            raise CheckError(f"reduced netlists need distinct names other than full: {names}")
        folder = Path(args.folder)
        run_all([("full", args.full), *zip(names, args.reduced)], folder)
        full = read_admittances(folder / "full" / "run.log")
        results = {name: figures(full, read_admittances(folder / name / "run.log")) for name in names}
    except (OSError, CheckError) as error:
        print(f"merge_check: {error}", file=sys.stderr)
        return 1
    held = [report(name, result) for name, result in results.items()]
    return 0 if all(held) else 1


if __name__ == "__main__":
    sys.exit(main())
