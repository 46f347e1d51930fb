"""Figures of the hulvar benches from the traces and measures that each deck leaves in its run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import steps  # noqa: E402
from measure import WaveformError  # noqa: E402

CARRIER = 900e6
PERIOD = 1.0 / CARRIER
LOAD = 50.0
CELLS = 31

# BENCH TIMING
# These follow the sources in the decks; change both together. The code-stepping decks are written
# by bench/steps.py from its own timing.
TOP_WINDOW = (24 * PERIOD, 18)  # start after EN at 2 ns, cycles
SWEEP_FIRST, SWEEP_DWELL = steps.FIRST, steps.DWELL  # first TH edge and dwell per code
SWEEP_START = steps.START  # plate and peak figures start once the carrier has run 10 ns
SWEEP_POWER_CYCLES = 9
SWEEP_DET_SPAN = 2e-9
# end of each read window and its code: down from code 31 to 16, and from 16 to 0, held, then code 1
SWEEPDOWN_HIGH = steps.high_ends()
SWEEPDOWN_LOW = steps.low_ends()
WAKE_PEAK_SPAN = 20e-9
WAKE_STOP = 40e-9
FALL_STOP = 70e-9
PD_RUN = (10e-9, 38e-9)  # EN high and the carrier running, ahead of EN falling at 40 ns
PD_WINDOWS = ((1.4e-6, 1.5e-6), (1.95e-6, 2.05e-6))  # RFIN held high, then low, with EN low
SYSTEM_POWER_CYCLES = 9
SYSTEM_LAST_ALIGN = 0.2e-9  # LAST and TH30 leave the logic on the same edge through equal bridges
DETSTART_FINAL_SPAN = 100e-9  # the reference's final value is its mean at the end of each run
DETSTART_TOLERANCE = 0.1
REFERENCE_FLOOR_V = 20e-3  # a reference that never started sits near 0 V across its resistor

EDGE_GUARD = 0.2e-9  # every window ends this far ahead of the next TH edge

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


def emit(name, value):
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_log(log_path):
    try:
        return Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"{log_path}: cannot read ({error.strerror})") from None


def measures(log_path):
    """Every 'name = value' line that ngspice printed, by name; a repeated name raises."""
    found = {}
    for line in read_log(log_path).splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise WaveformError(f"{log_path}: {name} has no number ({value})") from None
        if name in found and found[name] != number:
            raise WaveformError(f"{log_path}: {name} printed twice with different values")
        found[name] = number
    return found


def log_cases(log, pattern, label):
    """Matches of pattern in the run log, one per case, numbered from 0 in order."""
    cases = [match for match in map(pattern.match, read_log(log).splitlines()) if match]
    if not cases or [int(match.group(1)) for match in cases] != list(range(len(cases))):
        raise WaveformError(f"{log}: {label} cases missing or out of order")
    return cases


def plate_extremes(found, prefix="", cells=None):
    """Lowest and highest point of the output (po) and drain (pd) plates of the given cells.

    cells maps each plate to the cells whose switch was open; a plate with no open cell gives nan.
    """
    cells = cells or {"po": range(CELLS), "pd": range(CELLS)}
    result = {}
    for plate in ("po", "pd"):
        for kind in ("min", "max"):
            names = [f"{plate}_{kind}_{prefix}{cell}" for cell in range(CELLS)]
            missing = [name for name in names if name not in found]
            if missing:
                raise WaveformError(f"plate measure missing: {missing[0]} (and {len(missing) - 1} more)")
            values = [found[f"{plate}_{kind}_{prefix}{cell}"] for cell in cells[plate]]
            if not values:
                result[(plate, kind)] = math.nan
            else:
                result[(plate, kind)] = min(values) if kind == "min" else max(values)
    return result


def required(found, name):
    if name not in found:
        raise WaveformError(f"measure missing: {name}")
    return found[name]


def plate_recovery(found, names, edges, stop):
    """Longest time from a plate's edge to its last 0.2 V crossing, in ns, and the lowest settled point.

    names gives each plate's crossing and settled-minimum measures. A plate whose last crossing comes
    before its edge, or that never crosses, stays below 0.2 V to the end of the run, so it counts as
    recovering at the stop.
    """
    recovery, settled = [], []
    for (crossing, floor), edge in zip(names, edges):
        if floor not in found:
            raise WaveformError(f"settled plate measure missing: {floor}")
        settled.append(found[floor])
        last = found.get(crossing, -math.inf)
        recovery.append((last if last >= edge else stop) - edge)
    if not recovery:
        raise WaveformError("no plate to judge")
    return 1e9 * max(recovery), min(settled)


def smallest_step(levels):
    return min(later - earlier for earlier, later in zip(levels, levels[1:]))


def lowest(*values):
    return min(value for value in values if not math.isnan(value))


def highest(*values):
    return max(value for value in values if not math.isnan(value))


def supply_power(trace, node, branch, t0, t1):
    return -measure.window_mean(trace["time"], trace[node], t0, t1) * measure.window_mean(
        trace["time"], trace[branch], t0, t1)


def turn_on_voltages(trace, t0, t1, threshold):
    """Drain voltage at each rising crossing of the switch gate through threshold in [t0, t1]."""
    time, gate, drain = trace["time"], trace["v(xcore.gate)"], trace["v(pa_d)"]
    inside = (time >= t0) & (time <= t1)
    index = (gate[:-1] < threshold) & (gate[1:] >= threshold) & inside[:-1] & inside[1:]
    rows = index.nonzero()[0]
    if len(rows) == 0:
        raise WaveformError(f"no switch turn-on between {t0:g} and {t1:g}")
    fraction = (threshold - gate[rows]) / (gate[rows + 1] - gate[rows])
    return drain[rows] + fraction * (drain[rows + 1] - drain[rows])


# BENCHES

def top(folder):
    start, cycles = TOP_WINDOW
    stop = start + cycles * PERIOD
    figures = {}
    for code in (31, 0):
        trace = measure.read_wrdata(folder / f"top{code}.dat",
                                    ["v(rfout)", "v(pa_d)", "vpa#branch", "vd#branch", "vc#branch",
                                     "v(vcas)", "v(vdrv)", "v(vpa_b)", "v(vdrv_b)", "v(vcas_b)",
                                     "v(xcore.xsw.mid)"])
        time = trace["time"]
        power = measure.fundamental_power(time, trace["v(rfout)"], CARRIER, start, cycles, LOAD)
        drain = supply_power(trace, "v(vpa_b)", "vpa#branch", start, stop)
        figures[code] = power, drain, trace
    power31, drain31, trace31 = figures[31]
    power0 = figures[0][0]
    time = trace31["time"]
    total = (drain31 + supply_power(trace31, "v(vdrv_b)", "vd#branch", start, stop)
             + supply_power(trace31, "v(vcas_b)", "vc#branch", start, stop))
    emit("pout_top_dbm", measure.power_dbm(power31))
    emit("pout_bottom_dbm", measure.power_dbm(power0))
    emit("eta_top_pct", 100.0 * power31 / drain31)
    emit("range_db", measure.power_dbm(power31) - measure.power_dbm(power0))
    for order in (2, 3):
        emit(f"h{order}_dbc", measure.harmonic_dbc(time, trace31["v(rfout)"], CARRIER, start, cycles, order))
    emit("ptotal_top_mw", 1e3 * total)
    emit("pdrain_top_mw", 1e3 * drain31)
    for rail in ("vcas", "vdrv"):
        swing = (measure.window_peak(time, trace31[f"v({rail})"], start, stop)
                 - measure.window_min(time, trace31[f"v({rail})"], start, stop))
        emit(f"{rail}_ripple_mv", 1e3 * swing)
    for name, node in (("vpeak_top_v", "v(pa_d)"), ("lv_drain_max_v", "v(xcore.xsw.mid)")):
        emit(name, max(measure.window_peak(figures[code][2]["time"], figures[code][2][node], start, stop)
                       for code in (31, 0)))


def code_windows(trace, ends, codes, cycles, label):
    """Fundamental power in the last `cycles` periods before each end time, where the code observer
    must read the expected code."""
    time = trace["time"]
    powers = []
    for end, code in zip(ends, codes):
        start = end - EDGE_GUARD - cycles * PERIOD
        seen = measure.window_mean(time, trace["v(code)"], start, end - EDGE_GUARD)
        if abs(seen - code) > 0.25:
            raise WaveformError(f"{label}: window ending {end * 1e9:.1f} ns sees code {seen:.2f}, not {code}")
        powers.append(measure.fundamental_power(time, trace["v(rfout)"], CARRIER, start, cycles, LOAD))
    return powers


# Detector devices whose terminals carry the detected carrier: drain, gate and source nodes ("0" is VSS).
DETECTOR_DEVICES = (
    ("follower", "v(xcore.xdet.fd)", "v(xcore.xdet.gate)", "v(xcore.xdet.hold)"),
    ("hold sink", "v(xcore.xdet.hold)", "v(xcore.xdet.nb)", "0"),
    ("output follower", "0", "v(xcore.xdet.filt)", "v(det)"),
    ("output source", "v(det)", "v(xcore.xdet.pb)", "v(xcore.xdet.ven)"),
)


def terminal_stress(trace, devices, t0, t1):
    """Highest gate-drain, gate-source or drain-source voltage of any of the devices over [t0, t1]."""
    time = trace["time"]
    worst = -math.inf
    for _, *nodes in devices:
        values = [trace[node] if node != "0" else 0.0 * time for node in nodes]
        for first, second in ((0, 1), (1, 2), (0, 2)):
            difference = values[first] - values[second]
            worst = max(worst, measure.window_peak(time, difference, t0, t1),
                        -measure.window_min(time, difference, t0, t1))
    return worst


def detector_levels(trace, ends):
    """Mean DET and its peak-to-peak ripple over the read span before each end."""
    time, det = trace["time"], trace["v(det)"]
    levels, ripples = [], []
    for end in ends:
        start, stop = end - EDGE_GUARD - SWEEP_DET_SPAN, end - EDGE_GUARD
        levels.append(measure.window_mean(time, det, start, stop))
        ripples.append(measure.window_peak(time, det, start, stop) - measure.window_min(time, det, start, stop))
    return levels, ripples


def code_turn_on(trace, ends):
    """Largest drain voltage magnitude at switch turn-on over the power window of each code."""
    time = trace["time"]
    threshold = 0.5 * measure.window_mean(time, trace["v(vdrv_b)"], SWEEP_START, ends[-1])
    return [float(abs(turn_on_voltages(trace, end - EDGE_GUARD - SWEEP_POWER_CYCLES * PERIOD, end - EDGE_GUARD,
                                       threshold)).max()) for end in ends]


def sweep(folder):
    names = ["v(rfout)", "v(pa_d)", "v(det)", "v(code)", "v(xcore.gate)", "v(vdrv_b)", "vpa#branch", "v(vpa_b)"]
    names += sorted({node for _, *nodes in DETECTOR_DEVICES for node in nodes if node != "0"} - set(names))
    trace = measure.read_wrdata(folder / "sweep.dat", names)
    time = trace["time"]
    ends = [SWEEP_FIRST + code * SWEEP_DWELL for code in range(CELLS + 1)]
    powers = code_windows(trace, ends, range(CELLS + 1), SWEEP_POWER_CYCLES, "sweep")
    drains = [supply_power(trace, "v(vpa_b)", "vpa#branch", end - EDGE_GUARD - SWEEP_POWER_CYCLES * PERIOD,
                           end - EDGE_GUARD) for end in ends]
    levels, ripples = detector_levels(trace, ends)
    stress = terminal_stress(trace, DETECTOR_DEVICES, SWEEP_START, ends[-1])
    turn_on = code_turn_on(trace, ends)
    found = measures(folder / "run.log")
    plates = plate_extremes(found)
    settled = [f"po_settled_min_{cell}" for cell in range(CELLS)]
    if any(name not in found for name in settled):
        raise WaveformError("settled plate measures missing")

    dbm = [measure.power_dbm(power) for power in powers]
    for code, (value, level, power, drain) in enumerate(zip(dbm, levels, powers, drains)):
        emit(f"pout_code{code}_dbm", value)
        emit(f"eta_code{code}_pct", 100.0 * power / drain)
        emit(f"det_code{code}_v", level)
    emit("vpeak_max_v", measure.window_peak(time, trace["v(pa_d)"], SWEEP_START, ends[-1]))
    emit("det_rising_steps", measure.rising_steps(levels))
    emit("det_step_min_mv", 1e3 * smallest_step(levels))
    emit("det_step0_mv", 1e3 * (levels[1] - levels[0]))
    emit("det_ripple_mv", 1e3 * max(ripples))
    emit("det_bottom_v", levels[0])
    emit("det_top_v", levels[-1])
    emit("det_stress_v", stress)
    emit("pout_rising_steps", measure.rising_steps(dbm))
    emit("pout_step_min_db", smallest_step(dbm))
    for code, value in enumerate(turn_on):
        emit(f"zvs_von_code{code}_v", value)
    emit("zvs_von_max_v", max(turn_on))
    emit("zvs_von_worst_code", float(turn_on.index(max(turn_on))))
    emit("plate_out_low_v", plates[("po", "min")])
    emit("plate_out_high_v", plates[("po", "max")])
    emit("plate_drain_low_v", plates[("pd", "min")])
    emit("plate_drain_high_v", plates[("pd", "max")])
    emit("plate_out_low_settled_v", min(found[name] for name in settled))
    emit("plate_low_v", min(plates[("po", "min")], plates[("pd", "min")]))
    emit("plate_high_v", max(plates[("po", "max")], plates[("pd", "max")]))
    # line k rises at the start of code k + 1, where output plate k opens
    recovery, settled = plate_recovery(found, [(f"po_up_{cell}", f"po_floor_{cell}") for cell in range(CELLS)],
                                       ends[:CELLS], ends[-1])
    emit("plate_recovery_ns", recovery)
    emit("plate_low_settled_v", settled)
    emit("lv_drain_max_v", required(found, "lv_drain_max"))


def sweepdown(folder, name, windows, held):
    """Detector steps as the code falls; with held, the drift over a held code and the step back up."""
    trace = measure.read_wrdata(folder / f"{name}.dat", ["v(rfout)", "v(det)", "v(code)"])
    ends = [end for end, _ in windows]
    codes = [code for _, code in windows]
    powers = code_windows(trace, ends, codes, SWEEP_POWER_CYCLES, name)
    levels, ripples = detector_levels(trace, ends)
    count = len(windows) - 2 if held else len(windows)
    down = levels[:count]
    falls = [earlier - later for earlier, later in zip(down, down[1:])]
    dbm = [measure.power_dbm(power) for power in powers[:count]]

    for code, level in zip(codes, down):
        emit(f"det_down_code{code}_v", level)
    emit("det_falling_steps", measure.rising_steps(down[::-1]))
    emit("det_fall_step_min_mv", 1e3 * min(falls))
    emit("det_ripple_mv", 1e3 * max(ripples))
    emit("pout_falling_steps", measure.rising_steps(dbm[::-1]))
    if held:
        hold, back = levels[count], levels[count + 1]
        emit("det_hold_drift_mv", 1e3 * abs(hold - down[-1]))
        emit("det_return_step_mv", 1e3 * (back - hold))
        emit("det_reverse_step_min_mv", 1e3 * min(min(falls), back - hold))


WAKE_CASE = re.compile(r"^\s*wake_case\s+(\d+)\s+code\s+(\d+)\s+en_ns\s+([-+0-9.eE]+)")


def wake(folder):
    log = folder / "run.log"
    cases = [(int(m.group(1)), int(m.group(2)), float(m.group(3)) * 1e-9)
             for m in log_cases(log, WAKE_CASE, "wake")]
    if 31 not in {code for _, code, _ in cases}:
        raise WaveformError(f"{log}: no wake case at code 31")
    found = measures(log)

    wake_times, peaks, lows, highs, middles = [], [], [], [], []
    for number, code, enable in cases:
        middles.append(required(found, f"lv_drain_max_{number}"))
        trace = measure.read_wrdata(folder / f"wake{number}.dat", ["v(rfout)", "v(pa_d)"])
        time = trace["time"]
        peaks.append(measure.window_peak(time, trace["v(pa_d)"], enable, enable + WAKE_PEAK_SPAN))
        # output switches are open below the code, drain switches at and above it
        plates = plate_extremes(found, prefix=f"{number}_",
                                cells={"po": range(min(code, CELLS)), "pd": range(code, CELLS)})
        lows.append(lowest(plates[("po", "min")], plates[("pd", "min")]))
        highs.append(highest(plates[("po", "max")], plates[("pd", "max")]))
        if code == 31:
            ends, powers = measure.cycle_powers(time, trace["v(rfout)"], CARRIER, enable, WAKE_STOP, LOAD)
            settled = measure.settle_time(ends, [measure.power_dbm(power) for power in powers], 1.0)
            wake_times.append(settled - enable)
    emit("wake_ns", 1e9 * max(wake_times))
    emit("vpeak_v", max(peaks))
    emit("wake_plate_low_v", min(lows))
    emit("wake_plate_high_v", max(highs))
    emit("lv_drain_max_v", max(middles))


FALL_CASE = re.compile(r"^\s*fall_case\s+(\d+)\s+tfall_ns\s+([-+0-9.eE]+)")


def fall(folder):
    """Drain plates and drain peak after the step from code 31 to code 0, worst over the step phases."""
    log = folder / "run.log"
    cases = [(int(m.group(1)), float(m.group(2)) * 1e-9) for m in log_cases(log, FALL_CASE, "fall")]
    found = measures(log)
    lows, peaks, recoveries, settled, middles = [], [], [], [], []
    for number, tfall in cases:
        middles.append(required(found, f"lv_drain_max_{number}"))
        names = [f"pd_min_{number}_{cell}" for cell in range(CELLS)] + [f"fall_vpeak_{number}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise WaveformError(f"fall measure missing: {missing[0]}")
        lows.append(min(found[name] for name in names[:-1]))
        peaks.append(found[names[-1]])
        recovery, floor = plate_recovery(found, [(f"pd_up_{number}_{cell}", f"pd_floor_{number}_{cell}")
                                                 for cell in range(CELLS)], [tfall] * CELLS, FALL_STOP)
        recoveries.append(recovery)
        settled.append(floor)
    emit("fall_plate_low_v", min(lows))
    emit("fall_vpeak_v", max(peaks))
    emit("fall_plate_recovery_ns", max(recoveries))
    emit("fall_plate_low_settled_v", min(settled))
    emit("lv_drain_max_v", max(middles))


def pd(folder):
    """Supply current and every switch gate after EN falls on a running amplifier."""
    trace = measure.read_wrdata(folder / "pd.dat", ["vpa#branch", "vd#branch", "vc#branch", "v(en)", "v(xcore.gate)"])
    time = trace["time"]
    enable = measure.window_mean(time, trace["v(en)"], *PD_RUN)
    if measure.window_peak(time, trace["v(xcore.gate)"], *PD_RUN) < 0.5 * enable:
        raise WaveformError("the switch gate did not run before EN fell")

    currents = []
    for start, stop in PD_WINDOWS:
        if measure.window_peak(time, trace["v(en)"], start, stop) > 0.1 * enable:
            raise WaveformError(f"EN is not low between {start:g} and {stop:g}")
        currents.append(-sum(measure.window_mean(time, trace[branch], start, stop)
                             for branch in ("vpa#branch", "vd#branch", "vc#branch")))

    found = measures(folder / "run.log")
    names = ["gate_switch_max"] + [f"gate_{kind}_max_{cell}" for cell in range(CELLS) for kind in ("go", "gd")]
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"gate measure missing: {missing[0]} (and {len(missing) - 1} more)")

    emit("idd_pd_ua", 1e6 * max(currents))
    emit("ipa_pd_ua", -1e6 * min(measure.window_mean(time, trace["vpa#branch"], start, stop)
                                 for start, stop in PD_WINDOWS))
    emit("gate_switch_pd_v", found["gate_switch_max"])
    emit("gate_array_pd_v", max(found[name] for name in names[1:]))
    emit("gate_pd_max_v", max(found[name] for name in names))


def system_schedule(folder):
    """End time and expected code of each window, in the order that the deck applied them."""
    found = measures(folder / "run.log")
    try:
        count = int(found["system_codes"])
        ends = [found[f"system_end_{index}"] * 1e-9 for index in range(count)]
        wanted = [int(found[f"system_code_{index}"]) for index in range(count)]
    except KeyError as error:
        raise WaveformError(f"system schedule missing: {error}") from None
    return ends, wanted


def system_power(trace, ends, wanted):
    powers = code_windows(trace, ends, wanted, SYSTEM_POWER_CYCLES, "system")
    dbm = [measure.power_dbm(power) for power in powers]
    emit("rising_steps", measure.rising_steps(dbm))
    emit("step_min_db", smallest_step(dbm))
    emit("pout_first_dbm", dbm[0])
    emit("pout_last_dbm", dbm[-1])


def system(folder):
    """Output power in the last cycles of each code that the logic applied, in the order applied."""
    trace = measure.read_wrdata(folder / "system.dat", ["v(rfout)", "v(code)"])
    system_power(trace, *system_schedule(folder))


def rising_crossings(time, trace, level, t0, t1):
    inside = (time >= t0) & (time <= t1)
    values = trace[inside]
    return int(np.sum((values[:-1] < level) & (values[1:] >= level)))


def last_flag(trace, end):
    """Rises of LAST up to end, and the time from the code observer reaching 31 to the rise.

    The lag is nan when LAST does not rise exactly once or the observer never reaches 31 near it.
    """
    time, last, code = trace["time"], trace["v(last)"], trace["v(code)"]
    threshold = 0.5 * measure.window_mean(time, trace["v(vdrv_b)"], time[0], end)
    rises = rising_crossings(time, last, threshold, time[0], end)
    if rises != 1:
        return rises, math.nan
    rise = measure.crossing_time(time, last, threshold, time[0], end)
    if measure.window_min(time, last, rise + EDGE_GUARD, end) < threshold:
        return rises, math.nan
    try:
        reached = measure.crossing_time(time, code, CELLS - 0.5, max(time[0], rise - 25e-9), end)
    except WaveformError:
        return rises, math.nan
    return rises, rise - reached


def system_full(folder):
    """The test-mode run: output power and DET per code as the sequencer steps, and the LAST flag."""
    trace = measure.read_wrdata(folder / "system.dat", ["v(rfout)", "v(code)", "v(det)", "v(last)", "v(vdrv_b)"])
    ends, wanted = system_schedule(folder)
    system_power(trace, ends, wanted)
    levels, ripples = detector_levels(trace, ends)
    emit("det_rising_steps", measure.rising_steps(levels))
    emit("det_step_min_mv", 1e3 * smallest_step(levels))
    emit("det_ripple_mv", 1e3 * max(ripples))
    emit("det_bottom_v", levels[0])
    emit("det_top_v", levels[-1])
    rises, lag = last_flag(trace, ends[-1])
    emit("last_rises", rises)
    if not math.isnan(lag):
        emit("last_lag_ns", 1e9 * lag)
    emit("last_at_code31", float(wanted[-1] == CELLS and not math.isnan(lag) and abs(lag) <= SYSTEM_LAST_ALIGN))


DETSTART_CASE = re.compile(r"^\s*detstart_case\s+(\d+)\s+(edge|ramp)\b")


def detstart(folder):
    """From DET_EN rising, or from VDRV at 90 % in its ramp, to the reference within 10 % of its final value.

    The reference current is read as the voltage across the resistor that sets it.
    """
    log = folder / "run.log"
    cases = {match.group(2): int(match.group(1)) for match in log_cases(log, DETSTART_CASE, "detstart")}
    if set(cases) != {"edge", "ramp"}:
        raise WaveformError(f"{log}: detstart needs one edge and one ramp case, has {sorted(cases)}")
    startup = {}
    for kind, number in cases.items():
        trace = measure.read_wrdata(folder / f"detstart{number}.dat", ["v(vdrv)", "v(det_en)", "v(xdet.sr)"])
        time = trace["time"]
        end = time[-1]
        final = measure.window_mean(time, trace["v(xdet.sr)"], end - DETSTART_FINAL_SPAN, end)
        if final < REFERENCE_FLOOR_V:
            raise WaveformError(f"detstart {kind}: the reference did not start ({1e3 * final:.3g} mV)")
        node, share = ("v(det_en)", 0.5) if kind == "edge" else ("v(vdrv)", 0.9)
        level = share * measure.window_mean(time, trace[node], end - DETSTART_FINAL_SPAN, end)
        start = measure.crossing_time(time, trace[node], level, time[0], end)
        settled = measure.entry_time(time, trace["v(xdet.sr)"], final, DETSTART_TOLERANCE, start)
        startup[kind] = settled - start
        emit(f"reference_{kind}_mv", 1e3 * final)
    emit("startup_edge_ns", 1e9 * startup["edge"])
    emit("startup_ramp_ns", 1e9 * startup["ramp"])
    emit("startup_ns", 1e9 * max(startup.values()))


BENCHES = {"top": top, "sweep": sweep, "wake": wake, "fall": fall, "pd": pd,
           "system": system, "system_full": system_full, "detstart": detstart,
           "sweepdown_high": lambda folder: sweepdown(folder, "sweepdown_high", SWEEPDOWN_HIGH, held=False),
           "sweepdown_low": lambda folder: sweepdown(folder, "sweepdown_low", SWEEPDOWN_LOW, held=True)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except WaveformError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
