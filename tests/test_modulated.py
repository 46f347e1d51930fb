import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("modulated_bench", ROOT / "bench" / "modulated.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

OMEGA = 2.0 * math.pi * bench.CARRIER
VDD = 1.2


def write_table(path, rows, header="code,amplitude_v,phase_deg,pout_dbm,eta_pct"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def table_rows(codes=bench.CODES):
    return [f"{code},{0.3 + 0.02 * code:.6g},{60 + 0.5 * code:.6g},0,40" for code in range(codes)]


def carrier_trace(amplitudes, phases, stop):
    # RFOUT holds each interval's phasor against an RFIN cosine that starts at 30 degrees
    time = np.arange(0.0, stop, 5e-12)
    ends = np.array(bench.interval_ends(len(amplitudes)))
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(amplitudes) - 1)
    drive = math.radians(30.0)
    output = np.asarray(amplitudes)[index] * np.cos(OMEGA * time + drive + np.asarray(phases)[index])
    reference = 0.6 + 0.6 * np.cos(OMEGA * time + drive)
    return time, output, reference


# TABLE

def test_table_read_in_code_order(tmp_path):
    amplitude, phase = bench.read_table(write_table(tmp_path / "table.csv", table_rows()))
    assert amplitude[0] == pytest.approx(0.3)
    assert amplitude[31] == pytest.approx(0.92)
    assert phase[31] == pytest.approx(math.radians(75.5))


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_table(tmp_path / "absent.csv")


def test_table_garbled_number_fails(tmp_path):
    rows = table_rows()
    rows[7] = "7,0.44,sixty,0,40"
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_table(write_table(tmp_path / "table.csv", rows))


def test_table_short_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="31 codes"):
        bench.read_table(write_table(tmp_path / "table.csv", table_rows(31)))


def test_table_codes_out_of_order_fail(tmp_path):
    rows = table_rows()
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(bench.BenchError, match="out of order"):
        bench.read_table(write_table(tmp_path / "table.csv", rows))


def test_table_without_header_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="header"):
        bench.read_table(write_table(tmp_path / "table.csv", table_rows(), header="0,0.3,60,0,40"))


# STRETCH

def test_stretch_takes_the_largest_step_in_either_order():
    # the repeated codes between the two stretches keep every window across them out
    small = [10, 11, 13, 12, 10]  # largest step 2
    large = [20, 21, 26, 25, 22]  # largest step 5
    assert bench.choose_stretch(small + [10, 20] + large, 5, 0, 12) == 7
    assert bench.choose_stretch(large + [22, 10] + small, 5, 0, 12) == 0


def test_stretch_takes_the_earliest_on_a_tie():
    assert bench.choose_stretch([5, 6, 8, 7, 7, 9, 10, 12, 11, 11], 4, 0, 10) == 0


def test_stretch_needs_both_directions_and_a_single_step():
    with pytest.raises(bench.BenchError, match="no stretch"):
        bench.choose_stretch([1, 2, 3, 4, 5, 6], 4, 0, 6)
    with pytest.raises(bench.BenchError, match="no stretch"):
        bench.choose_stretch([10, 12, 14, 12, 10, 12], 4, 0, 6)


def test_stretch_stays_inside_its_range():
    codes = [5, 6, 8, 7, 7, 20, 21, 30, 29]
    assert bench.choose_stretch(codes, 4, 0, len(codes)) == 5
    assert bench.choose_stretch(codes, 4, 0, 5) == 0
    with pytest.raises(bench.BenchError):
        bench.choose_stretch(codes, 4, 6, len(codes))


def test_sequence_follows_the_table():
    amplitude = 0.3 + 0.02 * np.arange(bench.CODES)
    codes, envelope, start = bench.code_sequence(amplitude, 17)
    assert len(codes) == 17 and len(envelope) == 17
    steps = np.diff(codes)
    assert np.all(steps != 0) and steps.max() > 0 and steps.min() < 0
    # each code is the table's nearest to its envelope sample, clipped at the ends
    for code, level in zip(codes, envelope):
        assert abs(amplitude[code] - min(max(level, amplitude[0]), amplitude[-1])) <= 0.0100001


# THERMOMETER

@pytest.mark.parametrize("codes", [[0, 11, 19, 24, 23, 31], [31, 30, 0, 1]])
def test_th_lines_give_the_code_in_every_interval(codes):
    lines = bench.th_breakpoints(codes, VDD)
    middles = [end - 0.5 * bench.INTERVAL for end in bench.interval_ends(len(codes))]
    for code, time in zip(codes, middles):
        high = sum(np.interp(time, [t for t, _ in points] + [1.0], [v for _, v in points] + [points[-1][1]]) > 0.5 * VDD
                   for points in lines)
        assert high == code


# PHASORS

def test_phasors_of_a_known_trace():
    amplitudes = [0.8, 0.4, 0.6]
    phases = [math.radians(70.0), math.radians(-20.0), math.radians(65.0)]
    stop = bench.interval_ends(3)[-1]
    time, output, reference = carrier_trace(amplitudes, phases, stop)
    phasors = bench.interval_phasors(time, output, reference, 3)
    assert phasors.shape == (3, bench.SLOTS)
    for index in range(3):
        assert np.abs(phasors[index]) == pytest.approx(amplitudes[index], rel=1e-4)
        assert np.degrees(np.angle(phasors[index])) == pytest.approx(math.degrees(phases[index]), abs=0.01)


def test_phasors_of_a_short_trace_fail():
    stop = bench.interval_ends(3)[-1]
    time, output, reference = carrier_trace([0.8, 0.4, 0.6], [0.0, 0.0, 0.0], stop - 5e-9)
    with pytest.raises(bench.WaveformError):
        bench.interval_phasors(time, output, reference, 3)


def test_windows_end_ahead_of_the_next_edge():
    starts = bench.slot_starts(4)
    ends = np.array(bench.interval_ends(4))
    last = starts[:, -1] + bench.WINDOW_CYCLES * bench.PERIOD
    assert last == pytest.approx(ends - bench.GUARD)
    assert np.all(starts[1:, 0] > ends[:-1])


# DIFFERENCE

GAIN = 0.9 * np.exp(1j * math.radians(12.0))
TABLED = np.array([0.5, 0.6, 0.7, 0.8]) * np.exp(1j * math.radians(60.0))


@pytest.mark.parametrize("errors, worst", [([0.2, -0.1, -0.1, 0.0], 0), ([-0.1, 0.0, -0.1, 0.2], 3)])
def test_difference_known_answer_in_either_order(errors, worst):
    # amplitude errors along each output, less their projection on the table, so the gain fit is exact
    size = np.abs(TABLED)
    errors = np.array(errors)
    errors = errors - np.sum(size * errors) / np.sum(size ** 2) * size
    measured = GAIN * (TABLED + errors * TABLED / size)
    gain = bench.common_gain(measured, TABLED)
    assert gain == pytest.approx(GAIN, rel=1e-12)
    result = bench.difference(measured, TABLED, gain)
    expected = 10.0 * math.log10(np.sum(errors ** 2) / np.sum(size ** 2))
    assert result["evm_db"] == pytest.approx(expected, abs=1e-9)
    assert bench.worst_interval(result["error"]) == worst
    assert result["amplitude_db"][worst] == pytest.approx(20.0 * math.log10(1.0 + errors[worst] / size[worst]),
                                                          abs=1e-9)
    assert result["phase_deg"] == pytest.approx(np.zeros(4), abs=1e-9)


def test_difference_of_ten_percent_is_minus_twenty_db():
    measured = GAIN * TABLED * np.array([1.1, 0.9, 1.1, 0.9])
    result = bench.difference(measured, TABLED, GAIN)
    assert result["evm_db"] == pytest.approx(-20.0, abs=1e-9)
    assert result["amplitude_db"][0] == pytest.approx(20.0 * math.log10(1.1), abs=1e-9)
    assert result["amplitude_db"][1] == pytest.approx(20.0 * math.log10(0.9), abs=1e-9)


def test_difference_phase_has_a_sign():
    turn = np.exp(1j * np.radians([2.0, -1.0, -1.0, 0.0]))
    measured = GAIN * TABLED * turn
    result = bench.difference(measured, TABLED, bench.common_gain(measured, TABLED))
    weights = np.abs(TABLED) ** 2
    fitted = np.degrees(np.angle(np.sum(weights * turn) / np.sum(weights)))
    assert bench.worst_interval(result["error"]) == 0
    assert result["phase_deg"] == pytest.approx(np.array([2.0, -1.0, -1.0, 0.0]) - fitted, abs=1e-9)
    assert result["phase_deg"][0] > 2.0


def test_worst_interval_in_either_order():
    assert bench.worst_interval([0.01, 0.03j, -0.02]) == 1
    assert bench.worst_interval([-0.02, 0.01, 0.03j][::-1]) == 0


def test_difference_of_unequal_lengths_fails():
    with pytest.raises(bench.BenchError):
        bench.common_gain(TABLED[:3], TABLED)


def test_difference_of_a_missing_output_fails():
    measured = TABLED.copy()
    measured[2] = complex(math.nan, 0.0)
    with pytest.raises(bench.BenchError):
        bench.common_gain(measured, TABLED)
    with pytest.raises(bench.BenchError):
        bench.difference(measured, TABLED, 1.0)


def test_no_errors_to_judge_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_interval([])
