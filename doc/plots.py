"""Draws the datasheet's curves from the folder of a sign-off run of signoff/hulvar.toml."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import post  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_hot_bcs", "ss_cold", "ff_cold"]
CODES = 32
PERIOD = 1.0 / 900e6
SWEEP_FIGURE = re.compile(r"^(pout|eta|det)_code(\d+)_(dbm|pct|v) = ([-+0-9.eE]+)$")
TURN_ON_FIGURE = re.compile(r"^zvs_von_code(\d+)_v = ([-+0-9.eE]+)$")
ZVS_LIMIT = 0.3


# READING

def sweep_figures(run, corner):
    """Output power, drain efficiency and DET per code from one sweep run's post.log."""
    path = Path(run) / "spec" / "sweep" / corner / "post.log"
    curves = {"pout": [None] * CODES, "eta": [None] * CODES, "det": [None] * CODES}
    for line in path.read_text().splitlines():
        match = SWEEP_FIGURE.match(line.strip())
        if match and int(match.group(2)) < CODES:
            curves[match.group(1)][int(match.group(2))] = float(match.group(4))
    for name, values in curves.items():
        if None in values:
            raise ValueError(f"{path}: {name} is missing at code {values.index(None)}")
    return curves


def turn_on_curve(run, corner):
    """Drain voltage at switch turn-on per code from one sweep run's post.log.

    A run whose post.log predates the per-code figures is read from its own traces instead, with
    the same measure.
    """
    folder = Path(run) / "spec" / "sweep" / corner
    values = [None] * CODES
    for line in (folder / "post.log").read_text().splitlines():
        match = TURN_ON_FIGURE.match(line.strip())
        if match and int(match.group(1)) < CODES:
            values[int(match.group(1))] = float(match.group(2))
    if values.count(None) == CODES:
        if not (folder / "sweep.dat").exists():
            raise ValueError(f"{folder}: no turn-on figures in post.log and no sweep.dat to take them from")
        trace = measure.read_wrdata(folder / "sweep.dat", ["v(pa_d)", "v(xcore.gate)", "v(vdrv_b)"])
        return post.code_turn_on(trace, [post.SWEEP_FIRST + code * post.SWEEP_DWELL for code in range(CODES)])
    if None in values:
        raise ValueError(f"{folder / 'post.log'}: turn-on is missing at code {values.index(None)}")
    return values


def model_table(run, corner):
    """Model and transistor output power per code from one model run's CSV files."""
    folder = Path(run) / "spec" / "model" / corner
    model = read_csv(folder / "model_table.csv", ["code", "pout_dbm"])
    transistors = read_csv(folder / "model_transistor.csv", ["code", "pout_dbm"])
    return model, transistors


def constellation(run, corner):
    return read_csv(Path(run) / "spec" / "model" / corner / "model_constellation.csv",
                    ["received_i", "received_q", "reference_i", "reference_q"])


def read_csv(path, columns):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]}")
    return {name: np.array([float(row[name]) for row in rows]) for name in columns}


# PLOTS

def pyplot():
    # matplotlib is imported only to draw, so the readers above run where it is not installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def finish(figure, path, title):
    plt = pyplot()
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def power_curves(run, label, path):
    plt = pyplot()
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for corner in CORNERS:
        curves = sweep_figures(run, corner)
        power.plot(range(CODES), curves["pout"], marker=".", label=corner)
        efficiency.plot(range(CODES), curves["eta"], marker=".", label=corner)
    power.axhline(8.0, color="grey", linestyle="--", linewidth=0.8)
    efficiency.axhline(35.0, color="grey", linestyle="--", linewidth=0.8)
    power.set(xlabel="code", ylabel="output power (dBm)", title="Fundamental into 50 ohm")
    efficiency.set(xlabel="code", ylabel="drain efficiency (%)", title="Drain efficiency")
    for axes in (power, efficiency):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    finish(figure, path, f"sweep bench, extracted array, {label}")


def efficiency_and_detector(run, label, path):
    plt = pyplot()
    figure, (efficiency, detector) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for corner in CORNERS:
        curves = sweep_figures(run, corner)
        efficiency.plot(curves["pout"], curves["eta"], marker=".", label=corner)
        detector.plot(range(CODES), curves["det"], marker=".", label=corner)
    efficiency.set(xlabel="output power (dBm)", ylabel="drain efficiency (%)",
                   title="Efficiency against output power")
    detector.set(xlabel="code", ylabel="DET (V)", title="Test-mode detector, 5 pF load")
    for axes in (efficiency, detector):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    finish(figure, path, f"sweep bench, extracted array, {label}")


def drain_waveforms(run, label, path, corner="tt", periods=3):
    plt = pyplot()
    figure, axes = plt.subplots(1, 1, figsize=(6, 3.4), dpi=90)
    for code, colour in ((31, "tab:blue"), (0, "tab:green")):
        trace = measure.read_wrdata(Path(run) / "spec" / "top" / corner / f"top{code}.dat",
                                    ["v(pa_d)", "v(rfout)"])
        time = trace["time"]
        shown = time >= time[-1] - periods * PERIOD
        start = time[shown][0]
        axes.plot((time[shown] - start) * 1e9, trace["v(pa_d)"][shown], color=colour,
                  label=f"PA_D, code {code}")
        axes.plot((time[shown] - start) * 1e9, trace["v(rfout)"][shown], color=colour,
                  linestyle=":", label=f"RFOUT, code {code}")
    axes.set(xlabel="time (ns)", ylabel="voltage (V)", title=f"Drain and output, {corner}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, path, f"top bench, extracted array, {label}")


def turn_on_curves(run, label, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 1, figsize=(6, 3.4), dpi=90)
    for corner in CORNERS:
        axes.plot(range(CODES), turn_on_curve(run, corner), marker=".", label=corner)
    axes.axhline(ZVS_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="code", ylabel="drain at turn-on (V)", title="Drain voltage at switch turn-on", ylim=(0, None))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, path, f"sweep bench, extracted array, {label}")


def model_curves(run, label, path):
    plt = pyplot()
    figure, (power, scatter) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner in CORNERS:
        model, transistors = model_table(run, corner)
        line, = power.plot(model["code"], model["pout_dbm"], label=f"model {corner}")
        power.plot(transistors["code"], transistors["pout_dbm"], marker="o", linestyle="none",
                   color=line.get_color(), markersize=4)
    power.set(xlabel="code", ylabel="output power (dBm)",
              title="Model (lines) and transistors (dots)")
    power.grid(True, linewidth=0.3)
    power.legend(fontsize=6)
    points = constellation(run, "tt")
    scatter.plot(points["received_i"], points["received_q"], ".", markersize=2, label="received")
    scatter.plot(points["reference_i"], points["reference_q"], "x", color="black", label="ideal")
    scatter.set(xlabel="I", ylabel="Q", title="pi/4-DQPSK after the matched filter, tt", aspect="equal")
    scatter.grid(True, linewidth=0.3)
    scatter.legend(fontsize=7)
    finish(figure, path, f"model bench, model fitted to the extracted array, {label}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/hulvar", help="folder of the sign-off run")
    parser.add_argument("--label", required=True, help="how the plots name the run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    power_curves(args.run, args.label, out / "curves_power.png")
    efficiency_and_detector(args.run, args.label, out / "curves_efficiency_detector.png")
    drain_waveforms(args.run, args.label, out / "curves_drain.png")
    turn_on_curves(args.run, args.label, out / "curves_zvs.png")
    model_curves(args.run, args.label, out / "curves_model.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
