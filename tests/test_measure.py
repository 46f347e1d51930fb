import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
from measure import WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = 900e6
PERIOD = 1.0 / FREQ
OMEGA = 2.0 * math.pi * FREQ


def uneven_grid(stop, seed=7, shortest=0.5e-12, longest=8e-12):
    # Random steps, as a transient run would take.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop - shortest], stop)


def degrees(phasor):
    return math.degrees(cmath.phase(phasor))


# READING

def test_read_ngspice_file():
    traces = measure.read_wrdata(CASES / "wrdata_sine.txt", ["time", "V(RFOUT)", "i(vpa)"])
    assert list(traces) == ["time", "v(rfout)", "i(vpa)"]
    assert len(traces["time"]) == 376
    assert traces["time"][1] == pytest.approx(1e-13)
    assert traces["v(rfout)"][1] == pytest.approx(3.958406532556e-04)
    assert traces["i(vpa)"][0] == pytest.approx(-0.02)
    assert len(np.unique(np.round(np.diff(traces["time"]), 16))) > 2


def test_ngspice_sine_fundamental():
    traces = measure.read_wrdata(CASES / "wrdata_sine.txt")
    phasor = measure.fundamental(traces["time"], traces["v(rfout)"], FREQ, PERIOD, 2)
    assert abs(phasor) == pytest.approx(0.7, abs=2e-3)
    assert degrees(phasor) == pytest.approx(-90.0, abs=0.3)


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt", "wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_no_header.txt",
    "wrdata_short_row.txt", "wrdata_text_value.txt", "wrdata_nan_value.txt", "wrdata_time_backwards.txt",
    "wrdata_repeated_time.txt", "wrdata_two_scales.txt",
])
def test_bad_files_raise(name):
    with pytest.raises(WaveformError):
        measure.read_wrdata(CASES / name)


def test_absent_name_raises():
    with pytest.raises(WaveformError, match="v\\(pa_d\\)"):
        measure.read_wrdata(CASES / "wrdata_sine.txt", ["time", "v(pa_d)"])


# FUNDAMENTAL

def test_sine_amplitude_and_phase():
    t = uneven_grid(6 * PERIOD)
    sine = measure.fundamental(t, 0.7 * np.sin(OMEGA * t), FREQ, 1.3e-9, 3)
    cosine = measure.fundamental(t, 0.7 * np.cos(OMEGA * t), FREQ, 1.3e-9, 3)
    assert abs(sine) == pytest.approx(0.7, abs=5e-4)
    assert abs(cosine) == pytest.approx(0.7, abs=5e-4)
    assert degrees(cosine) == pytest.approx(0.0, abs=0.05)
    assert degrees(sine) == pytest.approx(-90.0, abs=0.05)
    assert degrees(cosine / sine) == pytest.approx(90.0, abs=0.05)


def test_phase_sign():
    t = uneven_grid(4 * PERIOD)
    late = measure.fundamental(t, 0.5 * np.cos(OMEGA * t - math.radians(30.0)), FREQ, 0.0, 3)
    early = measure.fundamental(t, 0.5 * np.cos(OMEGA * t + math.radians(30.0)), FREQ, 0.0, 3)
    assert degrees(late) == pytest.approx(-30.0, abs=0.05)
    assert degrees(early) == pytest.approx(30.0, abs=0.05)


def test_offset_and_harmonic_ignored():
    t = uneven_grid(4 * PERIOD)
    v = 0.8 + 0.35 * np.cos(OMEGA * t) + 0.3 * np.cos(2.0 * OMEGA * t) + 0.1 * np.sin(3.0 * OMEGA * t)
    assert abs(measure.fundamental(t, v, FREQ, 0.2e-9, 3)) == pytest.approx(0.35, abs=5e-4)


def test_power_into_50_ohm():
    t = uneven_grid(4 * PERIOD)
    watts = measure.fundamental_power(t, 0.7 * np.sin(OMEGA * t), FREQ, 0.0, 3, 50.0)
    assert watts == pytest.approx(4.9e-3, rel=2e-3)
    assert measure.power_dbm(watts) == pytest.approx(6.902, abs=0.01)
    assert measure.power_dbm(1e-3) == 0.0
    assert measure.power_dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)


def test_square_wave():
    # 1 V square wave with 1 ps edges, on a grid that has the edges
    edges = np.arange(0.0, 5 * PERIOD, PERIOD / 2)
    corners = np.sort(np.concatenate([edges, edges + 1e-12]))
    t = np.union1d(uneven_grid(5 * PERIOD), corners)
    phase = (t % PERIOD) / PERIOD
    v = np.where(phase < 0.5, 1.0, -1.0)
    ramp = phase < 1e-12 / PERIOD
    v = np.where(ramp, -1.0 + 2.0 * phase * PERIOD / 1e-12, v)
    fall = (phase >= 0.5) & (phase < 0.5 + 1e-12 / PERIOD)
    v = np.where(fall, 1.0 - 2.0 * (phase - 0.5) * PERIOD / 1e-12, v)
    phasor = measure.fundamental(t, v, FREQ, PERIOD, 3)
    assert abs(phasor) == pytest.approx(4.0 / math.pi, abs=2e-3)
    assert degrees(phasor) == pytest.approx(-90.0, abs=0.5)


def test_window_outside_data_raises():
    t = uneven_grid(4 * PERIOD)
    v = np.sin(OMEGA * t)
    with pytest.raises(WaveformError):
        measure.fundamental(t, v, FREQ, 2 * PERIOD, 3)
    with pytest.raises(WaveformError):
        measure.fundamental(t, v, FREQ, -PERIOD, 1)
    with pytest.raises(WaveformError):
        measure.fundamental(t, v, FREQ, 0.0, 0)
    with pytest.raises(WaveformError):
        measure.fundamental(t, v, FREQ, 0.0, 1.5)
    with pytest.raises(WaveformError):
        measure.fundamental(t[::-1], v, FREQ, 0.0, 1)
    with pytest.raises(WaveformError):
        measure.fundamental(t, v[:-1], FREQ, 0.0, 1)


@pytest.mark.parametrize("watts", [0.0, -1e-3, float("nan"), "1e-3", []])
def test_bad_power_raises(watts):
    with pytest.raises(WaveformError):
        measure.power_dbm(watts)


# WINDOWS

def test_window_mean_is_time_weighted():
    assert measure.window_mean([0.0, 1.0, 4.0], [0.0, 2.0, 2.0], 0.0, 4.0) == pytest.approx(1.75)
    assert measure.window_mean([0.0, 3.0, 4.0], [2.0, 2.0, 0.0], 0.0, 4.0) == pytest.approx(1.75)
    assert measure.window_mean([0.0, 1.0, 4.0], [0.0, 2.0, 2.0], 0.5, 2.0) == pytest.approx(2.75 / 1.5)


def test_window_mean_of_sine_with_offset():
    t = uneven_grid(4 * PERIOD)
    mean = measure.window_mean(t, 0.8 + 0.7 * np.sin(OMEGA * t), 0.3e-9, 0.3e-9 + 3 * PERIOD)
    assert mean == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("values", [[5.0, 1.0, 3.0, 2.0], [2.0, 3.0, 1.0, 5.0]])
def test_window_peak_and_min(values):
    t = [0.0, 1.0, 2.5, 3.0]
    assert measure.window_peak(t, values, 0.0, 3.0) == 5.0
    assert measure.window_min(t, values, 0.0, 3.0) == 1.0


def test_window_edges_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    x = [0.0, 4.0, -2.0, 6.0]
    assert measure.window_peak(t, x, 1.5, 2.5) == pytest.approx(2.0)
    assert measure.window_min(t, x, 1.5, 2.5) == pytest.approx(-2.0)
    assert measure.window_peak(t, x, 0.0, 0.5) == pytest.approx(2.0)
    assert measure.window_min(t, x, 2.25, 3.0) == pytest.approx(0.0)


@pytest.mark.parametrize("window", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0), (1.0, 1.0)])
def test_window_outside_raises(window):
    for function in (measure.window_mean, measure.window_peak, measure.window_min):
        with pytest.raises(WaveformError):
            function([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0], *window)


# CYCLE POWERS AND SETTLING

def test_cycle_powers_follow_amplitude():
    t = uneven_grid(8 * PERIOD)
    amplitude = np.where(t < 4 * PERIOD, 0.35, 0.7)
    times, watts = measure.cycle_powers(t, amplitude * np.cos(OMEGA * t), FREQ, 0.0, 8 * PERIOD, 50.0)
    assert len(times) == 8
    assert times[0] == pytest.approx(PERIOD)
    assert times[-1] == pytest.approx(8 * PERIOD)
    assert watts[:3] == pytest.approx(0.35 ** 2 / 100.0, rel=2e-3)
    assert watts[5:] == pytest.approx(0.7 ** 2 / 100.0, rel=2e-3)
    single = measure.fundamental_power(t, amplitude * np.cos(OMEGA * t), FREQ, 6 * PERIOD, 1, 50.0)
    assert watts[6] == pytest.approx(single, rel=1e-9)


def test_cycle_powers_need_a_period():
    t = uneven_grid(4 * PERIOD)
    with pytest.raises(WaveformError):
        measure.cycle_powers(t, np.cos(OMEGA * t), FREQ, 0.0, 0.5 * PERIOD, 50.0)
    with pytest.raises(WaveformError):
        measure.cycle_powers(t, np.cos(OMEGA * t), FREQ, 2 * PERIOD, 6 * PERIOD, 50.0)


def test_settle_time_of_exponential():
    # within 1 dB once 20 exp(-t / 5 ns) <= 1, at 5 ln 20 = 14.98 ns
    times = np.arange(1, 91) * PERIOD
    powers = 9.0 - 20.0 * np.exp(-times / 5e-9)
    expected = math.ceil(5e-9 * math.log(20.0) / PERIOD) * PERIOD
    assert measure.settle_time(times, powers) == pytest.approx(expected)
    assert measure.settle_time(times, -powers) == pytest.approx(expected)
    assert measure.settle_time(times, powers, tol_db=0.5) > expected


def test_settle_time_after_late_excursion():
    times = np.arange(20) * 1e-9
    powers = np.full(20, 8.0)
    powers[:4] = [-10.0, 0.0, 5.0, 7.5]
    assert measure.settle_time(times, powers) == pytest.approx(3e-9)
    powers[14] = 6.5
    assert measure.settle_time(times, powers) == pytest.approx(15e-9)
    powers[14] = 9.5
    assert measure.settle_time(times, powers) == pytest.approx(15e-9)


@pytest.mark.parametrize("powers", [[0.0, 2.0, 4.0, 6.0, 8.0], [0.0, 5.0, 0.0, 5.0, 0.0], [8.0]])
def test_settle_time_never_settles(powers):
    with pytest.raises(WaveformError):
        measure.settle_time(np.arange(len(powers)) * 1e-9, powers)


@pytest.mark.parametrize("times, powers", [([], []), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 1.0]),
                                           ([0.0, 1.0], [1.0, float("nan")])])
def test_settle_time_bad_input(times, powers):
    with pytest.raises(WaveformError):
        measure.settle_time(times, powers)


def test_rising_steps():
    assert measure.rising_steps([1.0, 2.0, 3.0]) == 2
    assert measure.rising_steps([3.0, 2.0, 1.0]) == 0
    assert measure.rising_steps([1.0, 2.0, 2.0, 3.0]) == 2
    assert measure.rising_steps([1.0, 3.0, 2.0, 4.0]) == 2
    assert measure.rising_steps(list(range(32))) == 31


@pytest.mark.parametrize("levels", [[], [1.0], [1.0, float("nan")], "12", None])
def test_rising_steps_bad_input(levels):
    with pytest.raises(WaveformError):
        measure.rising_steps(levels)


# HARMONICS

def test_harmonic_levels():
    t = uneven_grid(6 * PERIOD)
    v = 0.8 * np.cos(OMEGA * t) + 0.08 * np.sin(2 * OMEGA * t + 0.3) + 0.008 * np.cos(3 * OMEGA * t)
    assert measure.harmonic_dbc(t, v, FREQ, PERIOD, 4, 2) == pytest.approx(-20.0, abs=0.01)
    assert measure.harmonic_dbc(t, v, FREQ, PERIOD, 4, 3) == pytest.approx(-40.0, abs=0.05)


def test_harmonic_is_relative_to_the_fundamental():
    t = uneven_grid(6 * PERIOD)
    v = 0.1 * np.cos(OMEGA * t) + 0.2 * np.cos(2 * OMEGA * t)
    assert measure.harmonic_dbc(t, v, FREQ, PERIOD, 4, 2) == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("order", [1, 0, 2.0, True, "2"])
def test_harmonic_bad_order_raises(order):
    t = uneven_grid(6 * PERIOD)
    with pytest.raises(WaveformError):
        measure.harmonic_dbc(t, np.cos(OMEGA * t), FREQ, PERIOD, 4, order)


def test_harmonic_without_fundamental_raises():
    t = np.linspace(0.0, 6 * PERIOD, 601)
    with pytest.raises(WaveformError):
        measure.harmonic_dbc(t, 0.0 * t, FREQ, PERIOD, 4, 2)


# CROSSINGS AND ENTRY

def test_crossing_time_interpolates_both_directions():
    t = np.linspace(0.0, 10e-9, 11)
    x = np.concatenate([np.linspace(0.0, 1.0, 6), np.linspace(0.8, 0.0, 5)])
    assert measure.crossing_time(t, x, 0.25, 0.0, 10e-9) == pytest.approx(1.25e-9)
    assert measure.crossing_time(t, x, 0.5, 0.0, 10e-9, rising=False) == pytest.approx(7.5e-9)
    # from a window start past the rising edge, the first rising crossing is missing
    with pytest.raises(WaveformError, match="no rising crossing"):
        measure.crossing_time(t, x, 0.25, 6e-9, 10e-9)


@pytest.mark.parametrize("level", [float("nan"), "0.5", None])
def test_crossing_time_bad_level_raises(level):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError):
        measure.crossing_time(t, t, level, 0.0, 1.0)


def test_entry_time_of_overshoot():
    t = np.linspace(0.0, 100e-9, 1001)
    x = 1.0 + 0.5 * np.exp(-t / 10e-9)
    # 0.5 exp(-t/tau) = 0.1 at t = tau ln 5
    assert measure.entry_time(t, x, 1.0, 0.1, 0.0) == pytest.approx(10e-9 * math.log(5), rel=1e-3)
    # undershoot settles at the same time
    assert measure.entry_time(t, 2.0 - x, 1.0, 0.1, 0.0) == pytest.approx(10e-9 * math.log(5), rel=1e-3)


def test_entry_time_already_inside_returns_the_start():
    t = np.linspace(0.0, 100e-9, 101)
    x = np.where(t < 20e-9, 0.0, 1.02)
    assert measure.entry_time(t, x, 1.0, 0.1, 30e-9) == pytest.approx(30e-9)


def test_entry_time_late_excursion_counts():
    t = np.linspace(0.0, 100e-9, 101)
    x = np.ones_like(t)
    x[61:70] = 1.5  # 61 to 69 ns, back to 1.0 at 70 ns, so the band edge 1.1 is crossed at 69.8 ns
    assert measure.entry_time(t, x, 1.0, 0.1, 0.0) == pytest.approx(69.8e-9, abs=0.01e-9)


@pytest.mark.parametrize("final", [0.0, float("inf")])
def test_entry_time_bad_final_raises(final):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError):
        measure.entry_time(t, t, final, 0.1, 0.0)


def test_entry_time_never_settles_raises():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError, match="never settles"):
        measure.entry_time(t, t, 0.5, 0.1, 0.0)
