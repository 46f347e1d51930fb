"""Amplitude and phase of the hulvar output per code, from parameters fitted on block runs.

The network is the one on the chip: the bond wire (L with its series loss) from the drain
supply to PA_D, the shunt capacitance at PA_D with its loss, C_s from PA_D to RFOUT, the
output-side capacitance C_p with its loss at RFOUT, and the load. Each lossy capacitance is a
parallel G and C, with a series R and C branch beside it, so that its loss grows with frequency
as the array's does from the carrier to its third harmonic (the wires and closed switches in
series with the cells' capacitors). These conductances are losses at RF and carry no DC. The
switch at PA_D is a current table i(v_drain, v_gate) from a DC run of the switch, in parallel
with its drain capacitance against voltage. Its current follows the driver's trapezoid through a first-order
lag, a long one on the rising edge and a short one on the falling edge.

The period is cut into equal segments. In each one the switch is frozen at the conductance
i(v)/v and the capacitance that the last pass found at the segment's middle, so the network
is linear there and one matrix exponential carries the state across it (design/classe.py).
The periodic state is solved exactly for the frozen network, and the passes repeat until the
drain waveform stops moving.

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
RELAXATION = 0.5  # share of each pass's new drain waveform that is taken
TOLERANCE = 1e-5  # V of drain waveform change between passes; the period solve rounds to a few uV
SMALL_DRAIN = 1e-3  # V, below which the switch takes its slope at the origin
GATE_POINTS = 2048  # per period, for the switch's lags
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


@dataclass
class Switch:
    drain_voltage: np.ndarray  # V, rising
    gate_voltage: np.ndarray  # V, rising
    current: np.ndarray  # A, one row per gate voltage
    capacitance_voltage: np.ndarray  # V, rising
    capacitance: np.ndarray  # F
    turn_on_lag: float  # s, time constant of the current behind a rising gate
    turn_off_lag: float  # s, the same for a falling gate

    def current_at(self, drain, gate):
        drain = np.clip(drain, self.drain_voltage[0], self.drain_voltage[-1])
        gate = np.clip(gate, self.gate_voltage[0], self.gate_voltage[-1])
        rows = np.array([np.interp(drain, self.drain_voltage, row) for row in self.current])
        position = np.interp(gate, self.gate_voltage, np.arange(len(self.gate_voltage)))
        lower = np.minimum(np.floor(position).astype(int), len(self.gate_voltage) - 2)
        fraction = position - lower
        columns = np.arange(len(drain))
        return (1.0 - fraction) * rows[lower, columns] + fraction * rows[lower + 1, columns]

    def conductance(self, drain, gate):
        """Secant conductance i(v)/v from the table, and its slope at the origin near zero."""
        drain = np.asarray(drain, dtype=float)
        probe = np.where(np.abs(drain) < SMALL_DRAIN, SMALL_DRAIN, drain)
        return self.current_at(probe, gate) / probe

    def drain_capacitance(self, drain):
        return np.interp(drain, self.capacitance_voltage, self.capacitance)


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


def parse_parameters(data):
    """Parameters from the decoded JSON; a missing key or a bad value raises ParameterError."""
    where = "parameters"
    switch_table = _field(data, "switch", where)
    gate_table = _field(data, "gate", where)
    code_list = _field(data, "codes", where)

    drain_voltage = _vector("switch.drain_voltage", _field(switch_table, "drain_voltage", "switch"), rising=True)
    gate_voltage = _vector("switch.gate_voltage", _field(switch_table, "gate_voltage", "switch"), rising=True)
    rows = _field(switch_table, "current", "switch")
    if not isinstance(rows, list) or len(rows) != len(gate_voltage):
        raise ParameterError(f"switch.current must hold one row per gate voltage ({len(gate_voltage)})")
    current = [_vector(f"switch.current[{index}]", row) for index, row in enumerate(rows)]
    if any(len(row) != len(drain_voltage) for row in current):
        raise ParameterError(f"switch.current rows must hold one value per drain voltage ({len(drain_voltage)})")
    current = np.array(current)
    capacitance_voltage = _vector("switch.capacitance_voltage", _field(switch_table, "capacitance_voltage", "switch"),
                                  rising=True)
    capacitance = _vector("switch.capacitance", _field(switch_table, "capacitance", "switch"), minimum=0.0)
    if len(capacitance) != len(capacitance_voltage):
        raise ParameterError("switch.capacitance must hold one value per capacitance_voltage")

    lags = [_number(f"switch.{key}", _field(switch_table, key, "switch"), minimum=0.0)
            for key in ("turn_on_lag", "turn_off_lag")]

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
        Switch(drain_voltage, gate_voltage, current, capacitance_voltage, capacitance, *lags),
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


def switch_drive(parameters, phase, points=GATE_POINTS, periods=LAG_PERIODS):
    """Gate voltage that the switch current follows: the trapezoid through the switch's two lags.

    The cascode's current builds up well after its gate has risen, so the lag on the rising edge
    is much longer than the one on the falling edge.
    """
    switch = parameters.switch
    step = 1.0 / (parameters.frequency * points)
    grid = 2.0 * math.pi * np.arange(points * periods + 1) / points
    gate = gate_voltage(parameters.gate, parameters.frequency, grid)
    rising = math.exp(-step / switch.turn_on_lag) if switch.turn_on_lag > 0.0 else 0.0
    falling = math.exp(-step / switch.turn_off_lag) if switch.turn_off_lag > 0.0 else 0.0
    drive = np.empty_like(gate)
    drive[0] = gate[0]
    for index in range(1, len(gate)):
        keep = rising if gate[index] > drive[index - 1] else falling
        drive[index] = keep * drive[index - 1] + (1.0 - keep) * gate[index]

    # the last period has forgotten the start
    last = slice(len(grid) - points - 1, len(grid))
    return np.interp(np.mod(phase, 2.0 * math.pi), grid[last] - grid[last][0], drive[last])


# NETWORK
#
# States: node voltages (PA_D, RFOUT, the joint between the series inductance and C_s when
# there is one, and the inner node of each port's series branch), inductor currents (bond wire,
# series), the integral of the bond wire
# current over wt, and a constant 1.

class Network:
    def __init__(self, parameters, code):
        self.parameters = parameters
        self.code = parameters.codes[code]
        self.omega = 2.0 * math.pi * parameters.frequency

        # PA_D and RFOUT, and the joint under a series inductance
        self.joint = 2 if parameters.series_inductance > 0.0 else None
        self.nodes = 2 if self.joint is None else 3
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

    def matrix(self, switch_capacitance, switch_conductance):
        p = self.parameters
        drain, output = 0, 1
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
        between(capacitance, drain, None, switch_capacitance)
        between(conductance, drain, None, switch_conductance)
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
    gate = switch_drive(parameters, middles)
    dynamic = [index for index in range(network.size) if index not in (network.charge, network.one)]

    drain_middle = np.full(segments, parameters.supply)
    for passes in range(1, PASSES + 1):
        capacitance = parameters.switch.drain_capacitance(drain_middle)
        conductance = parameters.switch.conductance(drain_middle, gate)
        matrices = [network.matrix(c, g) for c, g in zip(capacitance, conductance)]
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

        drain = states[:, 0]
        target = 0.5 * (drain[:-1] + drain[1:])
        change = np.abs(target - drain_middle).max()
        drain_middle = drain_middle + RELAXATION * (target - drain_middle)
        if change < TOLERANCE:
            break
    else:
        raise ArithmeticError(f"code {code}: the drain waveform still moved {change:.3g} V after {PASSES} passes")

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
