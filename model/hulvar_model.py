"""Amplitude and phase of the hulvar output per code, from parameters fitted on block runs.

The network is the one on the chip: the bond wire (L with its series loss) from the drain
supply to PA_D, the shunt capacitance at PA_D with its loss, C_s from PA_D to RFOUT, the
output-side capacitance C_p with its loss at RFOUT, and the load. Each lossy capacitance is a
parallel G and C, with a series R and C branch beside it, so that its loss grows with frequency
as the array's does from the carrier to its third harmonic (the wires and closed switches in
series with the cells' capacitors). These conductances are losses at RF and carry no DC.

The switch at PA_D is its two devices with their middle node (MID) between them. The cascode is
a current table i(v_drain, v_middle) from PA_D to MID with its gate on VCAS, and the lower
device a current table i(v_middle, v_gate) from MID to ground. PA_D and MID each carry the
switch's own capacitance against voltage. With the gate low, MID's charge goes in and out
through the cascode near its threshold every period, and that is the switch's loss in the off
state. The lower device follows the driver's trapezoid at once. The cascode's current builds up
well after MID has fallen, so its conductance follows its table through a first-order lag, a
long one while it rises and a short one while it falls.

The period is cut into equal segments. In each one the two devices are frozen at their secant
conductances (current over the voltage across the device) and the capacitances that the last
pass found at the segment's middle, so the network is linear there and one matrix exponential
carries the state across it (design/classe.py). The periodic state is solved exactly for the
frozen network, and the passes repeat until the PA_D and MID waveforms stop moving.

Time runs as phase wt, with RFIN's fundamental proportional to cos(wt), so every phasor is
relative to RFIN.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import classe  # noqa: E402

CODES = 32
SEGMENTS = 256
PASSES = 80
RELAXATION = 0.5  # share of each pass's new PA_D and MID waveforms that is taken, at first
SLOWER = 0.7  # the share shrinks by this at each pass that moves the waveforms more than the last
TOLERANCE = 1e-4  # V of PA_D or MID waveform change between passes; the period solve rounds to some 10 uV
SMALL_VOLTAGE = 1e-3  # V across a device, below which it takes its slope at zero
LAG_PERIODS = 8


class ParameterError(ValueError):
    pass


# PARAMETER FILE

def _number(where, value, minimum=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where} must be finite, got {value!r}")
    if minimum is not None and value < minimum:
        raise ParameterError(f"{where} must be at least {minimum:g}, got {value!r}")
    if above is not None and value <= above:
        raise ParameterError(f"{where} must be above {above:g}, got {value!r}")
    return value


def _field(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} must be a table, got {table!r}")
    if key not in table:
        raise ParameterError(f"{where} has no {key!r}")
    return table[key]


def _vector(where, value, rising=False, minimum=None):
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"{where} must be a list of at least two numbers")
    values = np.array([_number(f"{where}[{index}]", item, minimum) for index, item in enumerate(value)])
    if rising and np.any(np.diff(values) <= 0.0):
        raise ParameterError(f"{where} must rise")
    return values


def _table(x_grid, y_grid, rows, x, y):
    """Bilinear lookup in a table with one row over x_grid per y_grid value, held at its edges."""
    x = np.clip(np.atleast_1d(np.asarray(x, dtype=float)), x_grid[0], x_grid[-1])
    y = np.clip(np.atleast_1d(np.asarray(y, dtype=float)), y_grid[0], y_grid[-1])
    x, y = np.broadcast_arrays(x, y)
    position = np.interp(y, y_grid, np.arange(len(y_grid)))
    lower = np.minimum(np.floor(position).astype(int), len(y_grid) - 2)
    fraction = position - lower
    values = np.array([np.interp(x, x_grid, row) for row in rows])
    columns = np.arange(len(x))
    return (1.0 - fraction) * values[lower, columns] + fraction * values[lower + 1, columns]


@dataclass
class Switch:
    drain_voltage: np.ndarray  # V, rising, PA_D levels of the cascode table
    middle_voltage: np.ndarray  # V, rising, MID levels of both tables
    cascode_current: np.ndarray  # A from PA_D to MID, one row over drain_voltage per middle voltage
    gate_voltage: np.ndarray  # V, rising
    lower_current: np.ndarray  # A from MID to ground, one row over middle_voltage per gate voltage
    capacitance_voltage: np.ndarray  # V, rising
    drain_capacitance: np.ndarray  # F at PA_D, MID held
    middle_capacitance: np.ndarray  # F at MID, PA_D held
    turn_on_lag: float  # s, time constant of the cascode's conductance behind its table while it rises
    turn_off_lag: float  # s, the same while it falls

    def cascode(self, drain, middle):
        return _table(self.drain_voltage, self.middle_voltage, self.cascode_current, drain, middle)

    def lower(self, middle, gate):
        return _table(self.middle_voltage, self.gate_voltage, self.lower_current, middle, gate)

    def cascode_conductance(self, drain, middle):
        """Secant conductance i / (v_drain - v_middle), and the slope at zero near it."""
        drain, middle = np.broadcast_arrays(np.asarray(drain, dtype=float), np.asarray(middle, dtype=float))
        across = drain - middle
        across = np.where(np.abs(across) < SMALL_VOLTAGE, SMALL_VOLTAGE, across)
        return self.cascode(middle + across, middle) / across

    def lower_conductance(self, middle, gate):
        """Secant conductance i / v_middle, and the slope at zero near it."""
        middle = np.asarray(middle, dtype=float)
        probe = np.where(np.abs(middle) < SMALL_VOLTAGE, SMALL_VOLTAGE, middle)
        return self.lower(probe, gate) / probe

    def capacitances(self, drain, middle):
        return (np.interp(drain, self.capacitance_voltage, self.drain_capacitance),
                np.interp(middle, self.capacitance_voltage, self.middle_capacitance))


@dataclass
class Gate:
    high: float  # V
    duty: float  # share of the period above half swing
    rise: float  # s, 10 to 90 %
    fall: float  # s, 90 to 10 %
    lag: float  # rad, middle of the on pulse after the peak of RFIN's fundamental


@dataclass
class Port:
    capacitance: float  # F to VSS, the switch's own excluded at PA_D
    conductance: float  # S to VSS
    branch_capacitance: float  # F, in series with branch_resistance to VSS; 0 for no branch
    branch_resistance: float  # ohm


@dataclass
class Code:
    drain: Port  # PA_D
    output: Port  # RFOUT


@dataclass
class Parameters:
    frequency: float
    supply: float  # V, drain supply (VPA)
    feed_inductance: float
    feed_quality: float
    load_resistance: float
    series_capacitance: float  # C_s
    series_conductance: float  # loss across C_s
    series_inductance: float  # in series with C_s, none on the chip
    switch: Switch
    gate: Gate
    codes: list


def _port(where, table):
    return Port(*(_number(f"{where}.{key}", _field(table, key, where), minimum=0.0)
                  for key in ("capacitance", "conductance", "branch_capacitance", "branch_resistance")))


def _rows(where, value, count, length):
    if not isinstance(value, list) or len(value) != count:
        raise ParameterError(f"{where} must hold {count} rows")
    rows = [_vector(f"{where}[{index}]", row) for index, row in enumerate(value)]
    if any(len(row) != length for row in rows):
        raise ParameterError(f"{where} rows must hold {length} values each")
    return np.array(rows)


def parse_switch(table):
    def vector(key, **options):
        return _vector(f"switch.{key}", _field(table, key, "switch"), **options)

    drain_voltage = vector("drain_voltage", rising=True)
    middle_voltage = vector("middle_voltage", rising=True)
    gate_voltage = vector("gate_voltage", rising=True)
    cascode = _rows("switch.cascode_current (one per middle voltage, over drain_voltage)",
                    _field(table, "cascode_current", "switch"), len(middle_voltage), len(drain_voltage))
    lower = _rows("switch.lower_current (one per gate voltage, over middle_voltage)",
                  _field(table, "lower_current", "switch"), len(gate_voltage), len(middle_voltage))
    capacitance_voltage = vector("capacitance_voltage", rising=True)
    capacitances = [vector(key, minimum=0.0) for key in ("drain_capacitance", "middle_capacitance")]
    for key, values in zip(("drain_capacitance", "middle_capacitance"), capacitances):
        if len(values) != len(capacitance_voltage):
            raise ParameterError(f"switch.{key} must hold one value per capacitance_voltage")
    if capacitances[1].min() <= 0.0:
        raise ParameterError("switch.middle_capacitance must be above 0 at every voltage")
    lags = [_number(f"switch.{key}", _field(table, key, "switch"), minimum=0.0)
            for key in ("turn_on_lag", "turn_off_lag")]
    return Switch(drain_voltage, middle_voltage, cascode, gate_voltage, lower, capacitance_voltage,
                  *capacitances, *lags)


def parse_parameters(data):
    """Parameters from the decoded JSON; a missing key or a bad value raises ParameterError."""
    where = "parameters"
    switch = parse_switch(_field(data, "switch", where))
    gate_table = _field(data, "gate", where)
    code_list = _field(data, "codes", where)

    gate = Gate(_number("gate.high", _field(gate_table, "high", "gate"), above=0.0),
                _number("gate.duty", _field(gate_table, "duty", "gate"), above=0.0),
                _number("gate.rise", _field(gate_table, "rise", "gate"), minimum=0.0),
                _number("gate.fall", _field(gate_table, "fall", "gate"), minimum=0.0),
                _number("gate.lag", _field(gate_table, "lag", "gate")))
    if gate.duty >= 1.0:
        raise ParameterError(f"gate.duty must be under 1, got {gate.duty!r}")

    if not isinstance(code_list, list) or len(code_list) != CODES:
        raise ParameterError(f"codes must be a list of {CODES} tables, code 0 first")
    codes = []
    for index, entry in enumerate(code_list):
        codes.append(Code(*(_port(f"codes[{index}].{side}", _field(entry, side, f"codes[{index}]"))
                            for side in ("drain", "output"))))

    parameters = Parameters(
        _number("frequency", _field(data, "frequency", where), above=0.0),
        _number("supply", _field(data, "supply", where), above=0.0),
        _number("feed_inductance", _field(data, "feed_inductance", where), above=0.0),
        _number("feed_quality", _field(data, "feed_quality", where), above=0.0),
        _number("load_resistance", _field(data, "load_resistance", where), above=0.0),
        _number("series_capacitance", _field(data, "series_capacitance", where), above=0.0),
        _number("series_conductance", _field(data, "series_conductance", where), minimum=0.0),
        _number("series_inductance", _field(data, "series_inductance", where), minimum=0.0),
        switch,
        gate,
        codes)
    for index, code in enumerate(codes):
        for side, port in (("drain", code.drain), ("output", code.output)):
            if port.branch_capacitance > 0.0 and port.branch_resistance <= 0.0:
                raise ParameterError(f"codes[{index}].{side}: a series branch needs a resistance above 0")
    if parameters.series_inductance > 0.0 and min(code.output.capacitance for code in codes) <= 0.0:
        raise ParameterError("a series inductance needs output capacitance at every code")
    return parameters


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return parse_parameters(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# GATE

def gate_voltage(gate, frequency, phase):
    """Trapezoid at the switch gate against phase wt."""
    omega = 2.0 * math.pi * frequency
    offset = np.mod(np.asarray(phase) - gate.lag + math.pi, 2.0 * math.pi) - math.pi
    half = math.pi * gate.duty
    rise = omega * gate.rise / 0.8  # full ramp from the 10 to 90 % time
    fall = omega * gate.fall / 0.8
    rising = (offset + half) / rise + 0.5 if rise > 0.0 else np.where(offset >= -half, 1.0, 0.0)
    falling = (half - offset) / fall + 0.5 if fall > 0.0 else np.where(offset < half, 1.0, 0.0)
    return gate.high * np.clip(np.minimum(rising, falling), 0.0, 1.0)


def periodic_lag(values, step, rising, falling, periods=LAG_PERIODS):
    """One period of values, sampled every step seconds, through a first-order lag in its periodic steady state.

    The lag's time constant is rising while the output climbs and falling while it drops.
    """
    values = np.asarray(values, dtype=float)
    keep_rising = math.exp(-step / rising) if rising > 0.0 else 0.0
    keep_falling = math.exp(-step / falling) if falling > 0.0 else 0.0
    output = np.empty_like(values)
    level = values[-1]
    # the last period has forgotten the start
    for _ in range(periods):
        for index, value in enumerate(values):
            keep = keep_rising if value > level else keep_falling
            level = keep * level + (1.0 - keep) * value
            output[index] = level
    return output


# NETWORK
#
# States: node voltages (PA_D, RFOUT, MID, the joint between the series inductance and C_s when
# there is one, and the inner node of each port's series branch), inductor currents (bond wire,
# series), the integral of the bond wire current over wt, and a constant 1.

class Network:
    def __init__(self, parameters, code):
        self.parameters = parameters
        self.code = parameters.codes[code]
        self.omega = 2.0 * math.pi * parameters.frequency

        # PA_D, RFOUT and MID, and the joint under a series inductance
        self.middle = 2
        self.joint = 3 if parameters.series_inductance > 0.0 else None
        self.nodes = 3 if self.joint is None else 4
        # each port's series branch has an inner node
        self.branches = []
        for node, port in ((0, self.code.drain), (1, self.code.output)):
            if port.branch_capacitance > 0.0:
                self.branches.append((node, self.nodes, port))
                self.nodes += 1
        self.inductors = 2 if self.joint is not None else 1
        self.feed = self.nodes
        self.charge = self.nodes + self.inductors
        self.one = self.charge + 1
        self.size = self.one + 1

    def matrix(self, drain_capacitance, middle_capacitance, cascode_conductance, lower_conductance):
        p = self.parameters
        drain, output, middle = 0, 1, self.middle
        capacitance = np.zeros((self.nodes, self.nodes))
        conductance = np.zeros((self.nodes, self.nodes))

        def between(table, a, b, value):
            table[a, a] += value
            if b is not None:
                table[b, b] += value
                table[a, b] -= value
                table[b, a] -= value

        for node, port in ((drain, self.code.drain), (output, self.code.output)):
            between(capacitance, node, None, port.capacitance)
            between(conductance, node, None, port.conductance)
        for node, inner, port in self.branches:
            between(capacitance, inner, None, port.branch_capacitance)
            between(conductance, node, inner, 1.0 / port.branch_resistance)
        between(capacitance, drain, None, drain_capacitance)
        between(capacitance, middle, None, middle_capacitance)
        between(conductance, drain, middle, cascode_conductance)
        between(conductance, middle, None, lower_conductance)
        between(conductance, output, None, 1.0 / p.load_resistance)
        plate = drain if self.joint is None else self.joint
        between(capacitance, plate, output, p.series_capacitance)
        between(conductance, plate, output, p.series_conductance)

        # inductors: (from node or supply, to node, inductance, resistance)
        feed_resistance = self.omega * p.feed_inductance / p.feed_quality
        inductors = [(None, drain, p.feed_inductance, feed_resistance)]
        if self.joint is not None:
            inductors.append((drain, self.joint, p.series_inductance, 0.0))

        # The port and C_s conductances stand for losses at RF, so they carry no current at the
        # nodes' DC levels (PA_D and the joint at the supply, RFOUT at 0 V): each is fed from a
        # source at its node's DC level
        dc_current = np.zeros(self.nodes)
        dc_current[drain] += self.code.drain.conductance * p.supply
        dc_current[plate] += p.series_conductance * p.supply
        dc_current[output] -= p.series_conductance * p.supply

        matrix = np.zeros((self.size, self.size))
        inverse = np.linalg.inv(capacitance) / self.omega
        matrix[:self.nodes, :self.nodes] = -inverse @ conductance
        matrix[:self.nodes, self.one] = inverse @ dc_current
        for index, (start, end, inductance, resistance) in enumerate(inductors):
            column = self.nodes + index
            incidence = np.zeros(self.nodes)
            incidence[end] += 1.0
            if start is not None:
                incidence[start] -= 1.0
            matrix[:self.nodes, column] = inverse @ incidence
            scale = 1.0 / (self.omega * inductance)
            if start is None:
                matrix[column, self.one] = p.supply * scale
            else:
                matrix[column, start] = scale
            matrix[column, end] -= scale
            matrix[column, column] = -resistance * scale
        matrix[self.charge, self.feed] = 1.0
        return matrix


@dataclass
class Operation:
    amplitude: float  # V, peak of the RFOUT fundamental
    phase: float  # rad, relative to the RFIN fundamental
    power: float  # W, fundamental into the load
    supply_power: float  # W, from the drain supply
    efficiency: float
    turn_on: float  # V, drain at the middle of the switch's rising gate edge
    drain: np.ndarray  # V at the segment ends, one period
    passes: int


def solve_code(parameters, code, segments=SEGMENTS):
    """Periodic steady state at one code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ParameterError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    network = Network(parameters, int(code))
    step = 2.0 * math.pi / segments
    start = parameters.gate.lag - math.pi * parameters.gate.duty  # the switch's turn-on
    phases = start + step * np.arange(segments + 1)
    middles = phases[:-1] + 0.5 * step
    gate = gate_voltage(parameters.gate, parameters.frequency, middles)
    duration = 1.0 / (parameters.frequency * segments)
    dynamic = [index for index in range(network.size) if index not in (network.charge, network.one)]

    switch = parameters.switch
    # PA_D and MID at the middle of each segment
    levels = np.full((2, segments), parameters.supply)
    # The cascode's lag switches between its two constants as the conductance turns, which can
    # leave the passes circling a few tens of uV apart. A pass that moves more than the last one
    # takes a smaller share, and the share grows back after each pass that moves less, because a
    # share held small leaves the passes crawling.
    relaxation, last_change = RELAXATION, math.inf
    for passes in range(1, PASSES + 1):
        drain_level, middle_level = levels
        cascode = periodic_lag(switch.cascode_conductance(drain_level, middle_level), duration,
                               switch.turn_on_lag, switch.turn_off_lag)
        elements = zip(*switch.capacitances(drain_level, middle_level), cascode,
                       switch.lower_conductance(middle_level, gate))
        matrices = [network.matrix(*element) for element in elements]
        maps = [classe._expm(matrix * step) for matrix in matrices]

        period = np.eye(network.size)
        for segment_map in maps:
            period = segment_map @ period
        state = np.zeros(network.size)
        state[network.one] = 1.0
        system = np.eye(len(dynamic)) - period[np.ix_(dynamic, dynamic)]
        state[dynamic] = np.linalg.solve(system, period[dynamic, network.one])
        states = [state]
        for segment_map in maps:
            states.append(segment_map @ states[-1])
        states = np.array(states)

        nodes = states[:, [0, network.middle]].T
        target = 0.5 * (nodes[:, :-1] + nodes[:, 1:])
        change = np.abs(target - levels).max()
        if change < TOLERANCE:
            break
        if change > last_change:
            relaxation *= SLOWER
        else:
            relaxation = min(RELAXATION, relaxation / math.sqrt(SLOWER))
        last_change = change
        levels = levels + relaxation * (target - levels)
    else:
        raise ArithmeticError(f"code {code}: the PA_D and MID waveforms still moved {change:.3g} V "
                              f"after {PASSES} passes")
    drain = states[:, 0]

    row = np.zeros(network.size)
    row[1] = 1.0
    fourier = 0.0j
    for index, matrix in enumerate(matrices):
        segment = classe._expm(classe._modulated(matrix, row) * step)[network.size, :network.size]
        fourier += np.exp(-1j * phases[index]) * complex(segment @ states[index])
    output = fourier / math.pi

    power = abs(output) ** 2 / (2.0 * parameters.load_resistance)
    supply_power = parameters.supply * states[-1, network.charge] / (2.0 * math.pi)
    return Operation(abs(output), math.atan2(output.imag, output.real), power, supply_power,
                     power / supply_power if supply_power > 0.0 else math.nan, float(drain[0]), drain, passes)


def code_table(parameters, segments=SEGMENTS):
    """Amplitude (V), phase (rad), pout_dbm and drain efficiency at every code, code 0 first."""
    table = {"amplitude": [], "phase": [], "pout_dbm": [], "efficiency": []}
    for code in range(CODES):
        operation = solve_code(parameters, code, segments)
        table["amplitude"].append(operation.amplitude)
        table["phase"].append(operation.phase)
        table["pout_dbm"].append(10.0 * math.log10(operation.power / 1e-3))
        table["efficiency"].append(operation.efficiency)
    table["phase"] = list(np.unwrap(table["phase"]))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output amplitude and phase of hulvar per code.")
    parser.add_argument("parameters", help="parameter file written by bench/model.py")
    arguments = parser.parse_args(argv)
    try:
        table = code_table(load_parameters(arguments.parameters))
    except (ParameterError, ArithmeticError) as error:
        print(f"hulvar_model: {error}", file=sys.stderr)
        return 1
    print(f"{'code':>4} {'amplitude/V':>11} {'phase/deg':>9} {'pout/dBm':>8} {'eta/%':>6}")
    for code in range(CODES):
        print(f"{code:4d} {table['amplitude'][code]:11.4f} {math.degrees(table['phase'][code]):9.2f} "
              f"{table['pout_dbm'][code]:8.3f} {100.0 * table['efficiency'][code]:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
