#!/usr/bin/env python3
"""Class-E design set and the ZVS schedule of the hulvar output network.

The design set is that of M. Acar, A. J. Annema and B. Nauta, "Analytical design
equations for class-E power amplifiers", IEEE Transactions on Circuits and
Systems I, vol. 54, no. 12, 2007 (sub-optimum operation with finite DC feed).
It is recomputed here from the ideal circuit instead of being typed in from the
paper: supply Vdd, DC-feed inductor L to the switch node, an ideal switch and a
capacitor C in shunt at that node, and a load branch of R in series with an
excess reactance X that carries a sinusoidal current (ideal series filter).
The normalisation is

    L = K_L R / w,  C = K_C / (w R),  X = K_X R,  P = K_P Vdd^2 / R,
    q = 1 / (w sqrt(L C)),

so K_L K_C = 1 / q^2, and X > 0 is inductive.

The switch opens at wt = 0 and closes at wt = 2 pi (1 - duty). At the closing
instant the switch voltage v is zero and its slope is

    k = (dv / d(wt)) / Vdd, taken just before the switch closes.

k = 0 is the optimum (zero voltage and zero slope). k < 0 means that v falls
to zero from above, k > 0 that v rises to zero from below.

The hulvar network has no series filter, and C_s with C_p passes much of the
drain harmonics, so the design set alone misplaces C_sh (with C_s of 7 pF, by
0.8 pF at code 31 and 2.5 pF at code 0). The schedule therefore also solves the
periodic steady state of the network itself (bond wire with its resistance,
C_sh, C_s, C_p and the load, with a resistive switch) and reports the C_sh that
gives zero drain voltage at turn-on there.
"""

import argparse
import math
import sys
from collections import namedtuple
from dataclasses import dataclass, field

import numpy as np

DesignSet = namedtuple("DesignSet", "k_l k_c k_x k_p")

GRID_POINTS = 2048  # samples of the off interval for the peak
Q_SCAN = np.geomspace(0.05, 6.0, 700)  # q searched for roots, in the design set and the network
BISECTIONS = 48


# INPUT CHECKS

def _real(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _duty(value):
    value = _real("duty", value)
    if not 0.0 < value < 1.0:
        raise ValueError(f"duty must lie inside (0, 1), got {value!r}")
    return value


# MATRIX EXPONENTIAL

def _expm(matrix):
    # Scaling and squaring with a Taylor series, since numpy has no expm.
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(matrix.shape[0], dtype=matrix.dtype)
    term = result.copy()
    for order in range(1, 19):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _modulated(matrix, row):
    # Appends the integral of (row . x) exp(-j t), so one exponential gives a Fourier coefficient.
    size = matrix.shape[0]
    augmented = np.zeros((size + 1, size + 1), dtype=complex)
    augmented[:size, :size] = matrix - 1j * np.eye(size)
    augmented[size, :size] = row
    return augmented


def _sample(matrix, state, length, points=GRID_POINTS):
    step = _expm(matrix * (length / points))
    states = np.empty((points + 1, len(state)))
    states[0] = state
    for index in range(points):
        states[index + 1] = step @ states[index]
    return states


# DESIGN SET
#
# Units: w = 1, Vdd = 1, C = 1, so L = 1 / q^2 and the load branch impedance in
# these units equals K_C (1 + j K_X). The load current is a cos(t) + b sin(t),
# phasor a - j b. State during the off interval:
#   v      switch voltage
#   i      feed current
#   w      integral of v
#   f, g   load current and its derivative
#   u      constant 1

V, I, W, F, G, U = range(6)


def _off_matrix(q):
    matrix = np.zeros((6, 6))
    matrix[V, I] = 1.0
    matrix[V, F] = -1.0
    matrix[I, U] = q * q
    matrix[I, V] = -q * q
    matrix[W, V] = 1.0
    matrix[F, G] = 1.0
    matrix[G, F] = -1.0
    return matrix


@dataclass
class _Basis:
    q: float
    t_on: float
    transition: np.ndarray  # off-interval state map
    fourier: np.ndarray  # integral of v exp(-j t) over the off interval, per initial state


def _basis(q, duty):
    t_on = 2.0 * math.pi * (1.0 - duty)
    matrix = _off_matrix(q)
    row = np.zeros(6)
    row[V] = 1.0
    modulated = _expm(_modulated(matrix, row) * t_on)
    return _Basis(q, t_on, _expm(matrix * t_on), modulated[6, :6])


def _initial_state(basis, k):
    # Unknowns are the feed current at opening and the load current's a and b.
    # Conditions: v = 0 and dv/dt = k at closing, and v averages to Vdd.
    unknown = [I, F, G]
    rows = np.array([
        basis.transition[V],
        basis.transition[I] - basis.transition[F],
        basis.transition[W],
    ])
    system = rows[:, unknown]
    target = np.array([0.0, k, 2.0 * math.pi]) - rows[:, U]
    if abs(np.linalg.det(system)) < 1e-12 * np.abs(system).max() ** 3:
        raise ValueError(f"no periodic solution at q = {basis.q:g}")
    state = np.zeros(6)
    state[unknown] = np.linalg.solve(system, target)
    state[U] = 1.0
    return state


def _phasors(basis, state):
    voltage = complex(basis.fourier @ state) / math.pi
    current = complex(state[F], -state[G])
    return voltage, current


@dataclass
class SteadyState:
    """Ideal periodic steady state at one (q, k, duty)."""

    q: float
    k: float
    duty: float
    design: DesignSet
    peak: float  # highest switch voltage over Vdd
    waveform: np.ndarray = field(repr=False)  # switch voltage over Vdd, off interval, uniform in wt


def steady_state(q, k, duty=0.5):
    """Ideal circuit at design variables q and k, with its design set and switch voltage."""
    q = _positive("q", q)
    k = _real("k", k)
    duty = _duty(duty)

    basis = _basis(q, duty)
    state = _initial_state(basis, k)
    voltage, current = _phasors(basis, state)
    if abs(current) == 0.0:
        raise ValueError(f"no load current at q = {q:g}, k = {k:g}")
    impedance = voltage / current
    if impedance.real <= 0.0:
        raise ValueError(f"negative load resistance at q = {q:g}, k = {k:g}")

    k_c = impedance.real
    design = DesignSet(1.0 / (q * q * k_c), k_c, impedance.imag / k_c, 0.5 * abs(current) ** 2 * k_c * k_c)
    waveform = _sample(_off_matrix(q), state, basis.t_on)[:, V]
    return SteadyState(q, k, duty, design, float(waveform.max()), waveform)


def design_set(q, k, duty=0.5):
    """Return K_L, K_C, K_X, K_P for design variables q and k at this duty.

    q = 1 / (w sqrt(L C)) must be positive. k is the switch voltage slope at
    turn-on, (dv / d(wt)) / Vdd, taken just before the switch closes, with the
    voltage itself zero there. k = 0 is the optimum. duty is the on fraction.
    """
    return steady_state(q, k, duty).design


class _Scan:
    """Phasors over the q grid, affine in k, shared by every code."""

    def __init__(self, duty, grid=Q_SCAN):
        self.duty = duty
        kept = []
        rows = []
        for q in grid:
            try:
                rows.append(self.phasors(q))
            except ValueError:
                continue
            kept.append(q)
        self.q = np.array(kept)
        self.rows = np.array(rows).T

    def phasors(self, q):
        basis = _basis(q, self.duty)
        fixed = _phasors(basis, _initial_state(basis, 0.0))
        unit = _phasors(basis, _initial_state(basis, 1.0))
        return np.array([fixed[0], unit[0] - fixed[0], fixed[1], unit[1] - fixed[1]])

    @staticmethod
    def mismatch(q, rows, k_l, k_x):
        # V(k) = Z I(k) has a real root k only where A and B are parallel.
        v_fixed, v_slope, i_fixed, i_slope = rows
        impedance = (1.0 + 1j * k_x) / (q * q * k_l)
        a = v_fixed - impedance * i_fixed
        b = v_slope - impedance * i_slope
        product = a * np.conj(b)
        return product.imag / (np.abs(a) * np.abs(b)), -product.real / np.abs(b) ** 2

    def roots(self, k_l, k_x, count=2):
        """Lowest-q solutions (q, k) of K_L(q, k) = k_l and K_X(q, k) = k_x."""
        sine, _ = self.mismatch(self.q, self.rows, k_l, k_x)
        found = []
        for index in np.nonzero(np.sign(sine[:-1]) * np.sign(sine[1:]) < 0)[0]:
            low, high, low_sine = self.q[index], self.q[index + 1], sine[index]
            for _ in range(BISECTIONS):
                middle = 0.5 * (low + high)
                middle_sine, _ = self.mismatch(middle, self.phasors(middle), k_l, k_x)
                if np.sign(middle_sine) == np.sign(low_sine):
                    low, low_sine = middle, middle_sine
                else:
                    high = middle
            q = 0.5 * (low + high)
            _, k = self.mismatch(q, self.phasors(q), k_l, k_x)

            # a sign change across a pole is no root
            try:
                check = design_set(q, float(k), self.duty)
            except ValueError:
                continue
            if abs(check.k_l / k_l - 1.0) < 1e-6 and abs(check.k_x - k_x) < 1e-6 * max(1.0, abs(k_x)):
                found.append((float(q), float(k)))
                if len(found) == count:
                    break
        return found


# NETWORK
#
# The hulvar network in time wt: bond wire L with series r from Vdd to the drain,
# C_sh at the drain, C_s from the drain to RFOUT, C_p and the load at RFOUT.
# States: feed current, drain voltage, RFOUT voltage, integral of the feed
# current, constant 1.

N_FEED, N_DRAIN, N_OUT, N_CHARGE, N_ONE = range(5)


@dataclass
class Network:
    l_feed: float = 2e-9
    q_feed: float = 60.0
    c_s: float = 7e-12
    freq: float = 900e6
    r_load: float = 50.0
    vdd: float = 0.80
    r_switch: float = 1e-3  # stands in for an ideal switch so the on interval stays an ordinary linear system
    duty: float = 0.5

    def __post_init__(self):
        for name in ("l_feed", "q_feed", "c_s", "freq", "r_load", "vdd", "r_switch"):
            setattr(self, name, _positive(name, getattr(self, name)))
        self.duty = _duty(self.duty)
        self.omega = 2.0 * math.pi * self.freq
        self.r_feed = self.omega * self.l_feed / self.q_feed

    def matrix(self, c_sh, c_p, closed):
        omega = self.omega
        matrix = np.zeros((5, 5))
        matrix[N_FEED, N_FEED] = -self.r_feed / (omega * self.l_feed)
        matrix[N_FEED, N_DRAIN] = -1.0 / (omega * self.l_feed)
        matrix[N_FEED, N_ONE] = self.vdd / (omega * self.l_feed)
        capacitance = np.array([[c_sh + self.c_s, -self.c_s], [-self.c_s, c_p + self.c_s]]) * omega
        currents = np.zeros((2, 5))
        currents[0, N_FEED] = 1.0
        currents[0, N_DRAIN] = -1.0 / self.r_switch if closed else 0.0
        currents[1, N_OUT] = -1.0 / self.r_load
        matrix[[N_DRAIN, N_OUT], :] = np.linalg.solve(capacitance, currents)
        matrix[N_CHARGE, N_FEED] = 1.0
        return matrix

    def periodic(self, c_sh, c_p):
        """Periodic state at switch opening, with the matrices and maps of both intervals."""
        t_off = 2.0 * math.pi * (1.0 - self.duty)
        t_on = 2.0 * math.pi * self.duty
        opened = self.matrix(c_sh, c_p, False)
        closed = self.matrix(c_sh, c_p, True)
        off_map = _expm(opened * t_off)
        on_map = _expm(closed * t_on)
        period = on_map @ off_map
        dynamic = [N_FEED, N_DRAIN, N_OUT]
        system = np.eye(3) - period[np.ix_(dynamic, dynamic)]
        start = np.zeros(5)
        start[dynamic] = np.linalg.solve(system, period[dynamic, N_ONE])
        start[N_ONE] = 1.0
        return start, off_map, opened, closed, t_off, t_on

    def turn_on_voltage(self, c_sh, c_p):
        """Drain voltage just before the switch closes, over Vdd."""
        try:
            start, off_map = self.periodic(c_sh, c_p)[:2]
        except np.linalg.LinAlgError:
            return math.nan
        return float((off_map @ start)[N_DRAIN]) / self.vdd

    def solve(self, c_sh, c_p):
        start, off_map, opened, closed, t_off, t_on = self.periodic(c_sh, c_p)
        row = np.zeros(5)
        row[N_OUT] = 1.0
        off_fourier = _expm(_modulated(opened, row) * t_off)[5, :5] @ start
        closing = off_map @ start
        on_shift = np.exp(-1j * t_off)  # on interval starts at wt = t_off
        on_fourier = on_shift * (_expm(_modulated(closed, row) * t_on)[5, :5] @ closing)
        output = (off_fourier + on_fourier) / math.pi
        power = abs(output) ** 2 / (2.0 * self.r_load)
        supply = self.vdd * float((_expm(closed * t_on) @ closing)[N_CHARGE]) / (2.0 * math.pi)
        drain = _sample(opened, start, t_off)[:, N_DRAIN]
        return {
            "turn_on": float(closing[N_DRAIN]) / self.vdd,
            "power": float(power),
            "efficiency": float(power / supply),
            "peak": float(drain.max()) / self.vdd,
        }

    def zvs_c_sh(self, c_p, grid=None):
        """C_sh values that give zero drain voltage at turn-on, highest first."""
        if grid is None:
            grid = 1.0 / (self.omega ** 2 * self.l_feed * Q_SCAN[::-1] ** 2)
        values = np.array([self.turn_on_voltage(c_sh, c_p) for c_sh in grid])
        found = []
        for index in np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0][::-1]:
            low, high, low_value = grid[index], grid[index + 1], values[index]
            for _ in range(BISECTIONS):
                middle = 0.5 * (low + high)
                value = self.turn_on_voltage(middle, c_p)
                if np.sign(value) == np.sign(low_value):
                    low, low_value = middle, value
                else:
                    high = middle
            c_sh = 0.5 * (low + high)
            if abs(self.turn_on_voltage(c_sh, c_p)) < 1e-6:
                found.append(float(c_sh))
        return found


# SCHEDULE

def load_branch(c_p, c_s, freq=900e6, r_load=50.0):
    """Series R and X seen from the switch node through C_s into C_p || r_load."""
    omega = 2.0 * math.pi * _positive("freq", freq)
    c_p = _positive("c_p", c_p)
    c_s = _positive("c_s", c_s)
    r_load = _positive("r_load", r_load)
    branch = 1.0 / (1.0 / r_load + 1j * omega * c_p) + 1.0 / (1j * omega * c_s)
    return branch.real, branch.imag


@dataclass
class CodePoint:
    code: int
    c_p: float
    r: float
    x: float
    q: float
    k: float
    c_sh: float  # design set, high branch
    power: float  # W, design set
    power_dbm: float
    peak: float  # highest drain voltage over Vdd, design set
    other_c_sh: float  # design set, next solution down (nan if none)
    network_c_sh: float  # network, high branch
    network_power_dbm: float
    network_peak: float
    network_efficiency: float
    network_other_c_sh: float  # network, next solution down (nan if none)


def schedule(c_p_list, c_s, l_feed=2e-9, q_feed=60.0, freq=900e6, r_load=50.0, vdd=0.80, duty=0.5,
             r_switch=1e-3):
    """Shunt capacitance at the switch node for ZVS at each code, code 0 first.

    The high-C_sh solution is taken at every code, both from the design set
    and from the network. A code with no solution raises ValueError.
    """
    if isinstance(c_p_list, (str, bytes)) or len(c_p_list) == 0:
        raise ValueError("c_p_list must be a non-empty list of capacitances")
    c_p_list = [_positive(f"c_p at code {code}", c_p) for code, c_p in enumerate(c_p_list)]
    network = Network(l_feed, q_feed, c_s, freq, r_load, vdd, r_switch, duty)
    omega = network.omega
    scan = _Scan(network.duty)

    points = []
    for code, c_p in enumerate(c_p_list):
        r, x = load_branch(c_p, network.c_s, network.freq, network.r_load)
        solutions = scan.roots(omega * network.l_feed / r, x / r)
        if not solutions:
            raise ValueError(f"no design-set solution at code {code} (C_p {c_p:.4g} F, R {r:.3g}, X {x:.3g})")
        q, k = solutions[0]
        state = steady_state(q, k, network.duty)
        c_sh = 1.0 / (omega * omega * network.l_feed * q * q)
        other = 1.0 / (omega * omega * network.l_feed * solutions[1][0] ** 2) if len(solutions) > 1 else math.nan
        power = state.design.k_p * network.vdd ** 2 / r

        network_roots = network.zvs_c_sh(c_p)
        if not network_roots:
            raise ValueError(f"no ZVS C_sh in the network at code {code} (C_p {c_p:.4g} F)")
        figures = network.solve(network_roots[0], c_p)

        points.append(CodePoint(code, c_p, r, x, q, k, c_sh, power, 10.0 * math.log10(power / 1e-3), state.peak,
                                other, network_roots[0], 10.0 * math.log10(figures["power"] / 1e-3),
                                figures["peak"], figures["efficiency"],
                                network_roots[1] if len(network_roots) > 1 else math.nan))
    return points


def bottom_zvs_scan(c_s_values, c_p, **network):
    """Highest ZVS C_sh of the network at one C_p for each C_s, nan where it has none."""
    c_p = _positive("c_p", c_p)
    found = []
    for c_s in c_s_values:
        roots = Network(c_s=_positive("c_s", c_s), **network).zvs_c_sh(c_p)
        found.append((float(c_s), roots[0] if roots else math.nan))
    return found


TradePoint = namedtuple("TradePoint", "c_sh turn_on efficiency power_dbm peak")


def _trade_point(network, c_sh, c_p):
    figures = network.solve(c_sh, c_p)
    return TradePoint(float(c_sh), figures["turn_on"] * network.vdd, figures["efficiency"],
                      10.0 * math.log10(figures["power"] / 1e-3), figures["peak"] * network.vdd)


def top_trade(network, c_p, turn_on_values, reach=3.0):
    """Network figures at each drain voltage at turn-on (V) above the ZVS point, and the most efficient point.

    Only the high-C_sh branch is searched, from its ZVS point up to reach times that C_sh.
    """
    c_p = _positive("c_p", c_p)
    roots = network.zvs_c_sh(c_p)
    if not roots:
        raise ValueError(f"no ZVS C_sh in the network at C_p {c_p:.4g} F")
    zvs = roots[0]
    grid = np.linspace(zvs, reach * zvs, 241)
    voltages = np.array([network.turn_on_voltage(c_sh, c_p) * network.vdd for c_sh in grid])

    points = []
    for target in turn_on_values:
        target = _real("turn-on voltage", target)
        if target == 0.0:
            points.append(_trade_point(network, zvs, c_p))
            continue
        above = np.nonzero(voltages >= target)[0]
        if target < 0.0 or not len(above):
            raise ValueError(f"no point at {target:g} V on the branch above the ZVS C_sh of {zvs:.4g} F")
        low, high = grid[above[0] - 1], grid[above[0]]
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if network.turn_on_voltage(middle, c_p) * network.vdd < target:
                low = middle
            else:
                high = middle
        points.append(_trade_point(network, 0.5 * (low + high), c_p))

    efficiency = [network.solve(c_sh, c_p)["efficiency"] for c_sh in grid]
    index = int(np.argmax(efficiency))
    if index == len(grid) - 1:
        raise ValueError(f"efficiency still rises at {reach:g} times the ZVS C_sh")
    low, high = grid[max(index - 1, 0)], grid[index + 1]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(BISECTIONS):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if network.solve(first, c_p)["efficiency"] >= network.solve(second, c_p)["efficiency"]:
            high = second
        else:
            low = first
    return points, _trade_point(network, 0.5 * (low + high), c_p)


def drain_mim_steps(c_sh_per_code):
    """Extra shunt capacitance of thermometer cell i, connected at codes above i."""
    if isinstance(c_sh_per_code, (str, bytes)):
        raise ValueError("c_sh_per_code must be a list of capacitances")
    values = [_real(f"c_sh at code {code}", value) for code, value in enumerate(c_sh_per_code)]
    if len(values) < 2:
        raise ValueError("need C_sh for at least two codes")
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    for cell, step in enumerate(steps):
        if step <= 0.0:
            raise ValueError(f"drain MIM of cell {cell} would be {step:.4g} F, not positive")
    return steps


# COMMAND LINE

def read_cp_file(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a capacitance: {text!r}") from None
    if not values:
        raise ValueError(f"{path}: no C_p values")
    return values


TRADE_TURN_ON = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)  # V


def _print_scan(values, shunts, scale, shunt_min):
    print(f"# ZVS C_sh at code 0 against nominal C_s, MIM scale {scale:g} on C_s and C_p")
    for c_s, c_sh in zip(values, shunts):
        if math.isnan(c_sh):
            print(f"C_s {c_s * 1e12:6.2f} pF  ZVS C_sh   none")
            continue
        margin = f"  margin {(c_sh - shunt_min) * 1e12:+.3f} pF" if shunt_min is not None else ""
        print(f"C_s {c_s * 1e12:6.2f} pF  ZVS C_sh {c_sh * 1e12:6.3f} pF{margin}")
    return 0


def _print_trade(points, best, c_s):
    print(f"# last code, C_s {c_s * 1e12:.3f} pF: C_sh above the ZVS point")
    print(f"{'turn-on/V':>9} {'C_sh/pF':>8} {'eta/%':>6} {'P/dBm':>6} {'peak/V':>7}")
    for point in points + [best]:
        print(f"{round(point.turn_on, 3) + 0.0:9.3f} {point.c_sh * 1e12:8.3f} {100.0 * point.efficiency:6.1f} {point.power_dbm:6.2f} "
              f"{point.peak:7.3f}{'  most efficient' if point is best else ''}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Class-E ZVS schedule of the hulvar output network.")
    parser.add_argument("--cs", type=float, help="series C_s in F")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--cp", help="C_p per code in F, comma separated, code 0 first")
    source.add_argument("--cp-file", help="file with one C_p per line, code 0 first")
    parser.add_argument("--vdd", type=float, default=0.80, help="drain supply in V (default 0.80)")
    parser.add_argument("--l-feed", type=float, default=2e-9, help="bond wire inductance in H (default 2n)")
    parser.add_argument("--q-feed", type=float, default=60.0, help="bond wire Q (default 60)")
    parser.add_argument("--freq", type=float, default=900e6, help="carrier in Hz (default 900M)")
    parser.add_argument("--load", type=float, default=50.0, help="load resistance in ohm (default 50)")
    parser.add_argument("--r-switch", type=float, default=1e-3, help="switch on-resistance in the network solve")
    parser.add_argument("--mim-scale", type=float, default=1.0,
                        help="factor on C_s and every C_p, for the MIM corners (0.9 and 1.1)")
    parser.add_argument("--shunt-min", type=float,
                        help="smallest C_sh in F that the switch, the open drain cells and their wiring present")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--scan-cs", help="C_s values in F, comma separated: the ZVS C_sh at code 0 for each")
    mode.add_argument("--trade", action="store_true",
                      help="drain voltage at turn-on against efficiency at the last code, over C_sh")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cp_file:
            c_p_list = read_cp_file(arguments.cp_file)
        else:
            c_p_list = [float(text) for text in arguments.cp.split(",") if text.strip()]
        scale = _positive("mim-scale", arguments.mim_scale)
        if arguments.shunt_min is not None:
            _positive("shunt-min", arguments.shunt_min)
        network = dict(l_feed=arguments.l_feed, q_feed=arguments.q_feed, freq=arguments.freq, r_load=arguments.load,
                       vdd=arguments.vdd, r_switch=arguments.r_switch)
        if arguments.scan_cs:
            values = [float(text) for text in arguments.scan_cs.split(",") if text.strip()]
            if not values:
                raise ValueError("--scan-cs needs at least one C_s")
            found = bottom_zvs_scan([scale * value for value in values], scale * c_p_list[0], **network)
            return _print_scan(values, [c_sh for _, c_sh in found], scale, arguments.shunt_min)
        if arguments.cs is None:
            raise ValueError("--cs is needed for the schedule and the trade")
        if arguments.trade:
            return _print_trade(*top_trade(Network(c_s=scale * arguments.cs, **network), scale * c_p_list[-1],
                                           TRADE_TURN_ON), scale * arguments.cs)
        points = schedule([scale * c_p for c_p in c_p_list], scale * arguments.cs, arguments.l_feed,
                          arguments.q_feed, arguments.freq, arguments.load, arguments.vdd,
                          r_switch=arguments.r_switch)
    except (OSError, ValueError) as error:
        print(f"classe: {error}", file=sys.stderr)
        return 1

    print(f"# C_s {scale * arguments.cs * 1e12:.3f} pF (MIM scale {scale:g}), bond wire {arguments.l_feed * 1e9:.3f} nH at Q {arguments.q_feed:g}, "
          f"{arguments.freq / 1e6:g} MHz, Vdd {arguments.vdd:.3f} V, load {arguments.load:g} ohm")
    print("# design set: ideal switch and series filter, lossless feed")
    print(f"# network: switch {arguments.r_switch:g} ohm, bond wire resistance, no filter")
    print(f"{'code':>4} {'C_p/pF':>7} {'R/ohm':>7} {'X/ohm':>7} {'q':>6} {'k':>7} {'C_sh/pF':>8} {'P/dBm':>6} "
          f"{'peak/Vdd':>8} | {'C_sh/pF':>8} {'P/dBm':>6} {'peak/Vdd':>8} {'eta/%':>6}")
    for point in points:
        print(f"{point.code:4d} {point.c_p * 1e12:7.3f} {point.r:7.2f} {point.x:7.2f} {point.q:6.3f} {point.k:7.3f} "
              f"{point.c_sh * 1e12:8.3f} {point.power_dbm:6.2f} {point.peak:8.3f} | "
              f"{point.network_c_sh * 1e12:8.3f} {point.network_power_dbm:6.2f} {point.network_peak:8.3f} "
              f"{100.0 * point.network_efficiency:6.1f}")
    bottom, top = points[0], points[-1]
    print(f"# network range {top.network_power_dbm - bottom.network_power_dbm:.2f} dB, "
          f"C_sh span {(top.network_c_sh - bottom.network_c_sh) * 1e12:.3f} pF")
    if arguments.shunt_min is not None:
        margin = bottom.network_c_sh - arguments.shunt_min
        print(f"# bottom code: ZVS C_sh {bottom.network_c_sh * 1e12:.3f} pF, hardware {arguments.shunt_min * 1e12:.3f} pF, "
              f"margin {margin * 1e12:+.3f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
