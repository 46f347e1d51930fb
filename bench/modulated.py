import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import evm  # noqa: E402
import hulvar_model  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
from measure import WaveformError  # noqa: E402
from model import BenchError  # noqa: E402

CARRIER = model_bench.CARRIER
PERIOD = model_bench.PERIOD
CELLS = model_bench.CELLS
CODES = model_bench.CODES
INTERVAL = 1.0 / (evm.SYMBOL_RATE * evm.OVERSAMPLING)  # s, the model's code update
INTERVALS = 17  # the first one is the lead-in, so 16 code changes follow

# RUN TIMING
START = model_bench.CORE_START  # EN and the carrier start here
FIRST_EDGE = START + INTERVAL  # end of the lead-in
EDGE = 0.1e-9  # TH ramp
GUARD = 0.2e-9  # every window ends this far ahead of the next TH edge
WINDOW_CYCLES = 9  # whole periods per window
SLOTS = 10  # windows per interval, back to back, the last one ending GUARD ahead of the next edge


# TABLE

def read_table(path):
    """Amplitude (V) and phase (rad) per code from a model_table.csv of the model bench."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["code", "amplitude_v", "phase_deg"]:
        raise BenchError(f"{path}: no header code, amplitude_v, phase_deg")
    amplitude, phase = [], []
    for number, row in enumerate(rows[1:], 2):
        try:
            code, value, angle = int(row[0]), float(row[1]), float(row[2])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: garbled row {row}") from None
        if code != len(amplitude):
            raise BenchError(f"{path}:{number}: code {code} out of order")
        if not (math.isfinite(value) and math.isfinite(angle)) or value <= 0.0:
            raise BenchError(f"{path}:{number}: amplitude {value} or phase {angle} is not usable")
        amplitude.append(value)
        phase.append(math.radians(angle))
    if len(amplitude) != CODES:
        raise BenchError(f"{path}: {len(amplitude)} codes, expected {CODES}")
    return np.array(amplitude), np.array(phase)


def fitted_table(folder, settings):
    # the model bench's block runs and fit in its own order, without its core runs
    model_bench.run_deck(folder, "driver", model_bench.driver_deck(settings))
    gate = model_bench.gate_timing(folder, settings)
    switch = model_bench.switch_tables(folder, settings, gate,
                                       model_bench.run_deck(folder, "switch", model_bench.switch_deck(settings, gate)))
    shunt, series = model_bench.array_admittances(model_bench.run_deck(folder, "array",
                                                                       model_bench.array_deck(settings)))
    first = hulvar_model.code_table(hulvar_model.parse_parameters(model_bench.fit(settings, switch, gate, shunt, series)),
                                    segments=model_bench.FIRST_SEGMENTS)
    model_bench.run_deck(folder, "swing", model_bench.swing_deck(settings, first["amplitude"]))
    output = model_bench.swing_admittances(folder, series)
    path = folder / "parameters.json"
    path.write_text(json.dumps(model_bench.fit(settings, switch, gate, shunt, series, output), indent=1) + "\n")
    table = hulvar_model.code_table(hulvar_model.load_parameters(path))
    model_bench.write_csv(folder / "model_table.csv", ["code", "amplitude_v", "phase_deg", "pout_dbm", "eta_pct"],
                          [[code, f"{table['amplitude'][code]:.6g}", f"{math.degrees(table['phase'][code]):.6g}",
                            f"{table['pout_dbm'][code]:.6g}", f"{100.0 * table['efficiency'][code]:.6g}"]
                           for code in range(CODES)])
    return folder / "model_table.csv"


# SEQUENCE

def choose_stretch(codes, count, first, last):
    """Start of the stretch of count samples within [first, last) that the run takes.

    Every sample after the first must change the code, with at least one rising step, one
    falling step and one step of a single code. Of those stretches the one with the largest
    step is taken, the earliest on a tie.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or count < 2:
        raise BenchError("codes must be one list and the stretch at least two samples long")
    best, start = None, None
    for index in range(max(first, 0), min(last, len(codes)) - count + 1):
        steps = np.diff(codes[index:index + count])
        if np.all(steps != 0) and np.any(steps > 0) and np.any(steps < 0) and np.any(np.abs(steps) == 1):
            largest = int(np.abs(steps).max())
            if best is None or largest > best:
                best, start = largest, index
    if start is None:
        raise BenchError(f"no stretch of {count} samples changes the code at every sample in both directions")
    return start


def code_sequence(amplitude, count):
    """Codes of the stretch, the envelope there on the table's scale, and the stretch's start."""
    taps = evm.rrc_taps()
    baseband = evm.shape(evm.dqpsk_symbols(evm.SYMBOLS + 2 * evm.SPAN), taps)
    envelope = np.abs(baseband)
    codes = evm.choose_codes(envelope, amplitude)

    # the samples that the EVM's spectrum takes, clear of the filters' ends
    settled = len(taps) - 1
    start = choose_stretch(codes, count, settled, len(codes) - settled)
    scaled = envelope * (amplitude.max() / envelope.max())
    return [int(code) for code in codes[start:start + count]], scaled[start:start + count], start


def interval_ends(count):
    return [FIRST_EDGE + index * INTERVAL for index in range(count)]


def th_breakpoints(codes, vdd):
    """(time, level) breakpoints of each TH line for the sequence, thermometer coded."""
    lines = []
    for line in range(CELLS):
        points = [(0.0, vdd if codes[0] > line else 0.0)]
        for index in range(1, len(codes)):
            before, after = codes[index - 1] > line, codes[index] > line
            if before != after:
                edge = FIRST_EDGE + (index - 1) * INTERVAL
                points += [(edge, vdd if before else 0.0), (edge + EDGE, vdd if after else 0.0)]
        lines.append(points)
    return lines


# DECK

def deck(settings, codes):
    vdd = settings["SIGNOFF_VDD"]
    stop = interval_ends(len(codes))[-1]
    toggled = range(min(codes), max(codes))
    plates = " ".join(f"v(xcore.xarr.x{line}_po) v(xcore.xarr.x{line}_pd)" for line in toggled)
    title = f"* hulvar modulated: core under the codes {' '.join(map(str, codes))}, {INTERVAL * 1e9:.4g} ns each"
    lines = [title] + model_bench.head("", settings, core=True)[1:]
    lines += [f".include {ROOT / 'bench' / 'lib' / 'fixture.inc'}", ""]
    lines += model_bench.carrier(START)
    lines += ["",
              "* ENABLE AND CODE",
              f"VEN en_s 0 pwl(0 0 {START} 0 {START + 0.1e-9:.4g} {{vdd}})",
              "Ren en_s en 1k",
              "VDE det_en 0 0"]
    for line, points in enumerate(th_breakpoints(codes, vdd)):
        if len(points) == 1:
            lines.append(f"Vth{line} th{line}_s 0 {points[0][1]:.6g}")
        else:
            lines.append(f"Vth{line} th{line}_s 0 pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")")
        lines.append(f"Rth{line} th{line}_s th{line} 1k")
    lines += ["",
              "Xcore " + model_bench.CORE_PINS,
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              f"save v(rfout) v(rfin) {plates}",
              f"tran 5p {stop:.6g} 0 10p",
              "wrdata modulated.dat v(rfout) v(rfin)"]
    if plates:
        lines.append(f"wrdata plates.dat {plates}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# MEASURES

def slot_starts(count):
    """Start of every window, one row per interval, the end window last."""
    span = WINDOW_CYCLES * PERIOD
    return np.array([[end - GUARD - (SLOTS - slot) * span for slot in range(SLOTS)] for end in interval_ends(count)])


def interval_phasors(time, output, reference, count):
    """RFOUT's fundamental relative to RFIN's in every window, one row per interval."""
    starts = slot_starts(count)
    phasors = np.empty(starts.shape, dtype=complex)
    for index, row in enumerate(starts):
        for slot, start in enumerate(row):
            out = measure.fundamental(time, output, CARRIER, start, WINDOW_CYCLES)
            drive = measure.fundamental(time, reference, CARRIER, start, WINDOW_CYCLES)
            if abs(drive) == 0.0:
                raise WaveformError(f"no RFIN carrier in interval {index}")
            phasors[index, slot] = out * abs(drive) / drive
    return phasors


def common_gain(measured, tabled):
    """Least-squares complex gain from the tabled outputs to the measured ones."""
    measured = np.asarray(measured, dtype=complex)
    tabled = np.asarray(tabled, dtype=complex)
    if measured.shape != tabled.shape or measured.ndim != 1 or measured.size == 0:
        raise BenchError(f"measured {measured.shape} and tabled {tabled.shape} outputs differ")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(tabled))):
        raise BenchError("an output is not a finite number")
    gain = np.vdot(tabled, measured) / np.vdot(tabled, tabled)
    if abs(gain) == 0.0:
        raise BenchError("the measured outputs carry none of the tabled ones")
    return complex(gain)


def difference(measured, tabled, gain):
    """EVM of measured against tabled after the gain, in dB, and each interval's error."""
    measured = np.asarray(measured, dtype=complex)
    tabled = np.asarray(tabled, dtype=complex)
    if measured.shape != tabled.shape or not np.all(np.isfinite(measured)):
        raise BenchError("measured outputs missing or not finite")
    corrected = measured / gain
    error = corrected - tabled
    ratio = corrected / tabled
    return {"evm_db": 10.0 * math.log10(np.sum(np.abs(error) ** 2) / np.sum(np.abs(tabled) ** 2)),
            "error": error,
            "amplitude_db": 20.0 * np.log10(np.abs(ratio)),
            "phase_deg": np.degrees(np.angle(ratio))}


def worst_interval(error):
    error = np.asarray(error, dtype=complex)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise BenchError("no finite errors to judge")
    return int(np.argmax(np.abs(error)))


# OUTPUT

def main(argv=None):
    parser = argparse.ArgumentParser(description="Core under a code sequence from the EVM's signal.")
    parser.add_argument("--intervals", type=int, default=INTERVALS, help="codes held in turn, the lead-in first")
    parser.add_argument("--table", help="model_table.csv of a model bench run at the same corner, in place of a fit")
    arguments = parser.parse_args(argv)
    if arguments.intervals < 3:
        raise BenchError("the run needs the lead-in and at least two code changes")

    settings = model_bench.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    model_bench.write_spiceinit(folder)

    # TABLE AND SEQUENCE
    table_path = Path(arguments.table) if arguments.table else fitted_table(folder, settings)
    amplitude, phase = read_table(table_path)
    codes, envelope, start = code_sequence(amplitude, arguments.intervals)

    # TRANSISTORS
    model_bench.run_deck(folder, "modulated", deck(settings, codes))
    trace = measure.read_wrdata(folder / "modulated.dat", ["v(rfout)", "v(rfin)"])
    phasors = interval_phasors(trace["time"], trace["v(rfout)"], trace["v(rfin)"], len(codes))

    # COMPARISON
    # the lead-in starts from the operating point, so only the intervals after a change are judged
    stepped = slice(1, len(codes))
    tabled = (amplitude[codes] * np.exp(1j * phase[codes]))[stepped]
    gain = common_gain(phasors[stepped, -1], tabled)
    slots = [difference(phasors[stepped, slot], tabled, gain) for slot in range(SLOTS)]
    end, early = slots[-1], slots[0]
    worst = worst_interval(end["error"])
    steps = np.diff(codes)
    run_evm, _ = evm.evm_db(phasors[stepped, -1], envelope[stepped])
    table_evm, _ = evm.evm_db(tabled, envelope[stepped])

    # FIGURES
    emit = model_bench.emit
    emit("stretch_start_sample", start)
    emit("code_changes", int(np.count_nonzero(steps)))
    emit("step_largest", int(np.abs(steps).max()))
    emit("evm_difference_db", end["evm_db"])
    emit("evm_difference_early_db", early["evm_db"])
    emit("evm_difference_unfitted_db", difference(phasors[stepped, -1], tabled, 1.0)["evm_db"])
    emit("fit_gain_db", 20.0 * math.log10(abs(gain)))
    emit("fit_phase_deg", math.degrees(math.atan2(gain.imag, gain.real)))
    emit("worst_interval", worst + 1)
    emit("worst_code", codes[worst + 1])
    emit("worst_step", int(steps[worst]))
    emit("worst_amplitude_error_db", end["amplitude_db"][worst])
    emit("worst_phase_error_deg", end["phase_deg"][worst])
    emit("worst_early_amplitude_error_db", early["amplitude_db"][worst])
    emit("worst_early_phase_error_deg", early["phase_deg"][worst])
    emit("stretch_evm_table_db", table_evm)
    emit("stretch_evm_run_db", run_evm)
    emit("model_evm_db", evm.evm_figures(amplitude, phase)["evm_db"])

    ends = interval_ends(len(codes))
    model_bench.write_csv(
        folder / "modulated_intervals.csv",
        ["interval", "code", "step", "end_ns", "table_amplitude_v", "table_phase_deg", "run_amplitude_v",
         "run_phase_deg", "error_amplitude_db", "error_phase_deg", "early_error_amplitude_db", "early_error_phase_deg"],
        [[index + 1, codes[index + 1], int(steps[index]), f"{1e9 * ends[index + 1]:.6g}",
          f"{abs(tabled[index]):.6g}", f"{math.degrees(np.angle(tabled[index])):.6g}",
          f"{abs(phasors[index + 1, -1]):.6g}", f"{math.degrees(np.angle(phasors[index + 1, -1])):.6g}",
          f"{end['amplitude_db'][index]:.6g}", f"{end['phase_deg'][index]:.6g}",
          f"{early['amplitude_db'][index]:.6g}", f"{early['phase_deg'][index]:.6g}"]
         for index in range(len(tabled))])
    after_edge = slot_starts(2)[1] - ends[0]
    model_bench.write_csv(folder / "modulated_slots.csv", ["slot", "start_after_edge_ns", "evm_difference_db"],
                          [[slot, f"{1e9 * after_edge[slot]:.4g}", f"{slots[slot]['evm_db']:.6g}"]
                           for slot in range(SLOTS)])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, hulvar_model.ParameterError, ValueError, ArithmeticError, OSError) as error:
        print(f"modulated: {error}", file=sys.stderr)
        sys.exit(1)
