"""Benches write their traces with

    set wr_singlescale
    set wr_vecnames
    set numdgt=12
    wrdata FILE v(rfout) i(vpa) ...

numdgt=12 keeps close time points apart (the default prints 9 digits). Every
function works on the piecewise-linear trace through the samples, because the
transient step is not uniform. Phasors follow v(t) = Re{V exp(j w t)} with t = 0
at the start of the run, so a cosine has phase 0 and a sine -90 degrees.
Every failure raises WaveformError.
"""

import math
import pathlib

import numpy as np


class WaveformError(ValueError):
    pass


# READING

def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of numpy arrays keyed by lower-case name.

    The first column is the scale (time), which must rise at every row. When
    names are given, each must be present.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = [name.lower() for name in lines[0][1]]
    if _numeric(header[0]):
        raise WaveformError(f"{path}: no header line (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated names in header {header} (set wr_singlescale)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {fields}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0.0):
        row = int(np.argmax(steps <= 0.0))
        raise WaveformError(f"{path}: {header[0]} does not rise after data row {row + 1}")

    traces = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in traces:
            raise WaveformError(f"{path}: no vector {name!r} (has {', '.join(header)})")
    return traces


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# CHECKS

def _number(name, value, positive=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise WaveformError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0.0):
        raise WaveformError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return value


def _array(name, value):
    if isinstance(value, (str, bytes)):
        raise WaveformError(f"{name} must be numeric, got {value!r}")
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} must be numeric, got {value!r}") from None


def _trace(t, x, minimum=2):
    if isinstance(t, (str, bytes)) or isinstance(x, (str, bytes)):
        raise WaveformError("trace must be numeric")
    try:
        t = np.asarray(t, dtype=float)
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("trace must be numeric") from None
    if t.ndim != 1 or t.shape != x.shape:
        raise WaveformError(f"time and value must be 1-D of one length, got {t.shape} and {x.shape}")
    if len(t) == 0:
        raise WaveformError("empty trace")
    if len(t) < minimum:
        raise WaveformError(f"trace needs at least {minimum} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise WaveformError("trace has a non-finite value")
    if np.any(np.diff(t) <= 0.0):
        raise WaveformError("time does not rise")
    return t, x


def _inside(t, start, stop):
    start = _number("window start", start)
    stop = _number("window stop", stop)
    if not stop > start:
        raise WaveformError(f"window stop {stop:g} is not after start {start:g}")

    # allow rounding of a window end computed from a period count
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise WaveformError(f"window {start:g} to {stop:g} is outside the data ({t[0]:g} to {t[-1]:g})")
    return max(start, t[0]), min(stop, t[-1])


def _with_points(t, x, points):
    # Trace inside [points[0], points[-1]] with the given points added.
    inner = t[(t > points[0]) & (t < points[-1])]
    grid = np.union1d(inner, points)
    return grid, np.interp(grid, t, x)


# FUNDAMENTAL

def _segment_integrals(t, x, omega):
    # Exact integral of the linear segment times exp(-j w t) on every segment.
    h = np.diff(t)
    z = -1j * omega * h
    small = np.abs(z) < 0.05
    safe = np.where(small, 1.0, z)
    grow = np.exp(safe)
    first = np.where(small, 0.0, (grow - 1.0 - safe) / safe ** 2)
    second = np.where(small, 0.0, (grow * (safe - 1.0) + 1.0) / safe ** 2)
    term = np.ones_like(z)
    first_series = np.zeros_like(z)
    second_series = np.zeros_like(z)
    factorial = 1.0
    for order in range(8):
        first_series += term / math.factorial(order + 2)
        second_series += term / (factorial * (order + 2))
        term = term * z
        factorial *= order + 1
    first = np.where(small, first_series, first)
    second = np.where(small, second_series, second)
    return h * np.exp(-1j * omega * t[:-1]) * (x[:-1] * first + x[1:] * second)


def _cycles(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < 1:
        raise WaveformError(f"cycles must be a positive integer, got {value!r}")
    return int(value)


def fundamental(t, v, freq, t_start, cycles):
    """Peak phasor of v at freq over exactly `cycles` periods from t_start."""
    t, v = _trace(t, v)
    freq = _number("freq", freq, positive=True)
    cycles = _cycles(cycles)
    start, stop = _inside(t, t_start, t_start + cycles / freq)
    grid, values = _with_points(t, v, np.array([start, stop]))
    omega = 2.0 * math.pi * freq
    return complex(2.0 * _segment_integrals(grid, values, omega).sum() / (stop - start))


def fundamental_power(t, v, freq, t_start, cycles, r_load):
    r_load = _number("r_load", r_load, positive=True)
    return abs(fundamental(t, v, freq, t_start, cycles)) ** 2 / (2.0 * r_load)


def harmonic_dbc(t, v, freq, t_start, cycles, order):
    """Level of harmonic `order` of freq relative to the fundamental, in dB, over `cycles` periods."""
    if isinstance(order, (bool, np.bool_)) or not isinstance(order, (int, np.integer)) or order < 2:
        raise WaveformError(f"order must be an integer of at least 2, got {order!r}")
    cycles = _cycles(cycles)
    first = abs(fundamental(t, v, freq, t_start, cycles))
    if first == 0.0:
        raise WaveformError("no fundamental to refer the harmonic to")
    harmonic = abs(fundamental(t, v, order * freq, t_start, order * cycles))
    if harmonic == 0.0:
        raise WaveformError(f"harmonic {order} is exactly zero")
    return 20.0 * math.log10(harmonic / first)


def power_dbm(watts):
    values = _array("power", watts)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise WaveformError(f"power must be positive and finite, got {watts!r}")
    result = 10.0 * np.log10(values / 1e-3)
    return float(result) if result.ndim == 0 else result


def cycle_powers(t, v, freq, t_start, t_stop, r_load):
    """Fundamental power in each whole carrier period from t_start to t_stop.

    Returns the end time of each period and its power in W.
    """
    t, v = _trace(t, v)
    freq = _number("freq", freq, positive=True)
    r_load = _number("r_load", r_load, positive=True)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    count = int(math.floor((t_stop - t_start) * freq + 1e-9))
    if count < 1:
        raise WaveformError(f"no whole period between {t_start:g} and {t_stop:g}")
    edges = t_start + np.arange(count + 1) / freq
    start, stop = _inside(t, edges[0], edges[-1])
    edges[0], edges[-1] = start, stop

    grid, values = _with_points(t, v, edges)
    running = np.concatenate([[0.0], np.cumsum(_segment_integrals(grid, values, 2.0 * math.pi * freq))])
    at_edges = running[np.searchsorted(grid, edges)]
    phasors = 2.0 * freq * np.diff(at_edges)
    return edges[1:], np.abs(phasors) ** 2 / (2.0 * r_load)


# WINDOWS

def window_mean(t, x, t0, t1):
    """Time-weighted mean of the trace over [t0, t1]."""
    t, x = _trace(t, x)
    start, stop = _inside(t, t0, t1)
    grid, values = _with_points(t, x, np.array([start, stop]))
    return float(np.sum(np.diff(grid) * (values[:-1] + values[1:])) / (2.0 * (stop - start)))


def window_peak(t, x, t0, t1):
    t, x = _trace(t, x)
    start, stop = _inside(t, t0, t1)
    return float(_with_points(t, x, np.array([start, stop]))[1].max())


def window_min(t, x, t0, t1):
    t, x = _trace(t, x)
    start, stop = _inside(t, t0, t1)
    return float(_with_points(t, x, np.array([start, stop]))[1].min())


def crossing_time(t, x, level, t0, t1, rising=True):
    """First time in [t0, t1] at which the trace crosses level in the given direction."""
    t, x = _trace(t, x)
    level = _number("level", level)
    start, stop = _inside(t, t0, t1)
    grid, values = _with_points(t, x, np.array([start, stop]))
    below, above = values[:-1] < level, values[1:] >= level
    if not rising:
        below, above = values[:-1] > level, values[1:] <= level
    rows = np.nonzero(below & above)[0]
    if len(rows) == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:g} between {start:g} and {stop:g}")
    row = rows[0]
    fraction = (level - values[row]) / (values[row + 1] - values[row])
    return float(grid[row] + fraction * (grid[row + 1] - grid[row]))


def entry_time(t, x, final, tolerance, t0):
    """Time from which the trace stays within tolerance (a fraction) of final, searched from t0.

    Returns t0 when the trace is already inside at t0. A trace outside the band at its last
    sample never settled, which raises.
    """
    t, x = _trace(t, x)
    final = _number("final", final)
    tolerance = _number("tolerance", tolerance, positive=True)
    start, _ = _inside(t, t0, t[-1])
    band = tolerance * abs(final)
    if band == 0.0:
        raise WaveformError("final value is zero, so the band is empty")
    grid, values = _with_points(t, x, np.array([start, t[-1]]))
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return float(start)
    row = int(outside[-1])
    if row == len(values) - 1:
        raise WaveformError(f"never settles within {100 * tolerance:g}% of {final:g}")
    edge = final + np.sign(values[row] - final) * band
    fraction = (edge - values[row]) / (values[row + 1] - values[row])
    return float(grid[row] + fraction * (grid[row + 1] - grid[row]))


# SEQUENCES

def settle_time(times, powers_dbm, tol_db=1.0, min_settled=2):
    """First time after which every value stays within tol_db of the final value.

    The final value is the last one, so the run must extend past settling.
    Fewer than min_settled values inside the band at the end means the
    sequence never settled, which raises.
    """
    times, values = _trace(times, powers_dbm, minimum=1)
    tol_db = _number("tol_db", tol_db, positive=True)
    if isinstance(min_settled, bool) or not isinstance(min_settled, int) or min_settled < 1:
        raise WaveformError(f"min_settled must be a positive integer, got {min_settled!r}")
    outside = np.nonzero(np.abs(values - values[-1]) > tol_db)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(values) - first < min_settled:
        raise WaveformError(f"never settles within {tol_db:g} dB of the last value")
    return float(times[first])


def rising_steps(levels):
    """Number of consecutive pairs in which the level strictly rises."""
    values = _array("levels", levels)
    if values.ndim != 1 or len(values) < 2:
        raise WaveformError("need at least two levels")
    if not np.all(np.isfinite(values)):
        raise WaveformError("levels have a non-finite value")
    return int(np.sum(np.diff(values) > 0.0))
