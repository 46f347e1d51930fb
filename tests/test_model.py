import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))

import classe  # noqa: E402
import hulvar_model  # noqa: E402
from hulvar_model import ParameterError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = 900e6
OMEGA = 2.0 * math.pi * FREQ
VDD = 0.8
LOAD = 50.0


def linear_switch(lower_resistance=1e-3, cascode_resistance=1e-3, middle_capacitance=1e-15):
    # both devices as plain resistors, the cascode always on and the lower device on above half the gate swing
    ends = [-1.0, 4.0]
    return {"drain_voltage": ends, "middle_voltage": ends,
            "cascode_current": [[(drain - middle) / cascode_resistance for drain in ends] for middle in ends],
            "gate_voltage": [0.0, 0.5, 0.7, 1.2],
            "lower_current": [[0.0, 0.0], [0.0, 0.0], [middle / lower_resistance for middle in ends],
                              [middle / lower_resistance for middle in ends]],
            "capacitance_voltage": [0.0, 1.0], "drain_capacitance": [0.0, 0.0],
            "middle_capacitance": [middle_capacitance, middle_capacitance],
            "turn_on_lag": 0.0, "turn_off_lag": 0.0}


def design_set_network(q, k=0.0, on_resistance=1e-3, quality=200.0):
    # The design set assumes a sinusoidal load current, so C_s gets a series inductance with a
    # loaded Q of 200 that keeps the harmonics out of the load.
    design = classe.design_set(q, k)
    series_inductance = quality * LOAD / OMEGA
    series_capacitance = 1.0 / (OMEGA * (OMEGA * series_inductance - design.k_x * LOAD))
    code = {"drain": {"capacitance": design.k_c / (OMEGA * LOAD), "conductance": 0.0,
                      "branch_capacitance": 0.0, "branch_resistance": 0.0},
            "output": {"capacitance": 1e-16, "conductance": 0.0, "branch_capacitance": 0.0, "branch_resistance": 0.0}}
    data = {"frequency": FREQ, "supply": VDD,
            "feed_inductance": design.k_l * LOAD / OMEGA, "feed_quality": 1e9,
            "load_resistance": LOAD,
            "series_capacitance": series_capacitance, "series_conductance": 0.0,
            "series_inductance": series_inductance,
            "switch": linear_switch(on_resistance),
            "gate": {"high": 1.2, "duty": 0.5, "rise": 0.0, "fall": 0.0, "lag": 0.0},
            "codes": [code] * hulvar_model.CODES}
    return design, data


def case(name):
    return json.loads((CASES / name).read_text())


# IDEAL SWITCH

@pytest.mark.parametrize("q", [1.0, 1.5])
def test_ideal_switch_gives_the_design_set_power(q):
    design, data = design_set_network(q)
    operation = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    assert operation.power == pytest.approx(design.k_p * VDD ** 2 / LOAD, rel=0.01)
    assert operation.efficiency == pytest.approx(1.0, abs=1e-3)
    assert abs(operation.turn_on) < 0.01 * VDD


def test_later_gate_delays_the_output():
    _, data = design_set_network(1.3)
    early = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    data["gate"]["lag"] = 0.3
    late = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    shift = math.remainder(late.phase - early.phase, 2.0 * math.pi)
    assert shift == pytest.approx(-0.3, abs=1e-3)


# PORT LOSSES

def test_port_conductance_draws_no_dc():
    # with the switch open the network carries no RF, so a port conductance must take nothing
    _, data = design_set_network(1.3)
    data["switch"]["lower_current"] = [[0.0, 0.0]] * 4
    data["codes"] = [{"drain": dict(data["codes"][0]["drain"], conductance=1e-3),
                      "output": data["codes"][0]["output"]}] * hulvar_model.CODES
    data["series_conductance"] = 1e-3
    operation = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    assert abs(operation.supply_power) < 1e-9
    assert operation.power < 1e-12


def test_port_conductance_takes_power_at_rf():
    _, data = design_set_network(1.3)
    lossless = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    data["codes"] = [{"drain": dict(data["codes"][0]["drain"], conductance=2e-3),
                      "output": data["codes"][0]["output"]}] * hulvar_model.CODES
    lossy = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    assert lossy.power < lossless.power
    assert lossy.efficiency < lossless.efficiency - 0.02


def test_branch_with_a_tiny_resistance_is_a_capacitance():
    _, data = design_set_network(1.3)
    drain = data["codes"][0]["drain"]
    split = dict(drain, capacitance=0.6 * drain["capacitance"], branch_capacitance=0.4 * drain["capacitance"],
                 branch_resistance=1e-6)
    whole = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    data["codes"] = [{"drain": split, "output": data["codes"][0]["output"]}] * hulvar_model.CODES
    branched = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    assert branched.power == pytest.approx(whole.power, rel=1e-4)
    assert branched.phase == pytest.approx(whole.phase, abs=1e-4)


def test_branch_loss_grows_with_its_resistance():
    # a branch with a resistance of 1/(w C_b) loses more than one with a tenth of it
    _, data = design_set_network(1.3)
    drain = data["codes"][0]["drain"]
    powers = []
    for resistance in (0.1, 1.0):
        branch = dict(drain, capacitance=0.6 * drain["capacitance"], branch_capacitance=0.4 * drain["capacitance"],
                      branch_resistance=resistance / (OMEGA * 0.4 * drain["capacitance"]))
        data["codes"] = [{"drain": branch, "output": data["codes"][0]["output"]}] * hulvar_model.CODES
        powers.append(hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0).efficiency)
    assert powers[1] < powers[0] - 0.02


# FITTED SWITCH

def test_double_on_resistance_lowers_power():
    data = case("model_tt.json")
    weaker = copy.deepcopy(data)
    for key in ("cascode_current", "lower_current"):
        weaker["switch"][key] = [[0.5 * value for value in row] for row in data["switch"][key]]
    for code in (0, 31):
        nominal = hulvar_model.solve_code(hulvar_model.parse_parameters(data), code)
        lowered = hulvar_model.solve_code(hulvar_model.parse_parameters(weaker), code)
        assert 10.0 * math.log10(nominal.power / lowered.power) > 0.3
    # near its design point (code 31) a weaker switch also loses efficiency; at code 0, far from
    # it, the weaker switch draws less supply current as well and the efficiency may move either way
    nominal = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 31)
    lowered = hulvar_model.solve_code(hulvar_model.parse_parameters(weaker), 31)
    assert lowered.efficiency < nominal.efficiency - 0.02


def test_table_of_the_fitted_set():
    table = hulvar_model.code_table(hulvar_model.load_parameters(CASES / "model_tt.json"), segments=128)
    assert set(table) == {"amplitude", "phase", "pout_dbm", "efficiency"}
    assert all(len(values) == hulvar_model.CODES for values in table.values())
    assert np.all(np.diff(table["pout_dbm"]) > 0.0)
    dbm = 10.0 * np.log10(np.array(table["amplitude"]) ** 2 / (2.0 * LOAD) / 1e-3)
    assert dbm == pytest.approx(table["pout_dbm"], abs=1e-9)


# GATE

def test_gate_trapezoid():
    gate = hulvar_model.Gate(high=1.2, duty=0.4, rise=80e-12, fall=40e-12, lag=1.0)
    half = math.pi * 0.4
    levels = hulvar_model.gate_voltage(gate, FREQ, np.array([1.0, 1.0 - half, 1.0 + half, 1.0 + math.pi]))
    assert levels == pytest.approx([1.2, 0.6, 0.6, 0.0], abs=1e-9)

    # 10 to 90 % of the rising edge takes the rise time
    span = OMEGA * 80e-12
    edge = hulvar_model.gate_voltage(gate, FREQ, np.array([1.0 - half - 0.5 * span, 1.0 - half + 0.5 * span]))
    assert edge == pytest.approx([0.12, 1.08], abs=1e-9)


def test_periodic_lag_of_a_square_wave():
    # n samples high and n low, each held for step: with equal constants the level at the end of
    # the high half is 1 / (1 + exp(-n step / tau)) in the periodic steady state
    samples, step, constant = 40, 5e-12, 80e-12
    square = np.concatenate([np.ones(samples), np.zeros(samples)])
    decay = math.exp(-samples * step / constant)
    level = hulvar_model.periodic_lag(square, step, constant, constant)
    assert level[samples - 1] == pytest.approx(1.0 / (1.0 + decay), rel=1e-9)
    assert level[-1] == pytest.approx(decay / (1.0 + decay), rel=1e-9)

    # with no lag on the way down, every high half starts from 0
    level = hulvar_model.periodic_lag(square, step, constant, 0.0)
    assert level[samples - 1] == pytest.approx(1.0 - decay, rel=1e-9)
    assert level[samples:] == pytest.approx(0.0, abs=1e-12)


# SWITCH WITH ITS MIDDLE NODE

def table_switch(cascode, lower):
    drain = np.linspace(-0.5, 2.5, 31)
    middle = np.linspace(-0.5, 1.5, 21)
    gate = np.array([0.0, 0.5, 1.0])
    data = {"drain_voltage": list(drain), "middle_voltage": list(middle),
            "cascode_current": [[cascode(d, m) for d in drain] for m in middle],
            "gate_voltage": list(gate), "lower_current": [[lower(m, g) for m in middle] for g in gate],
            "capacitance_voltage": [0.0, 1.0], "drain_capacitance": [1e-12, 0.5e-12],
            "middle_capacitance": [2e-12, 1e-12], "turn_on_lag": 0.0, "turn_off_lag": 0.0}
    return hulvar_model.parse_switch(data)


def test_cascode_conductance_is_current_over_the_voltage_across_it():
    switch = table_switch(lambda d, m: (d - m) * (2.0 - m), lambda m, g: 0.0)
    assert switch.cascode_conductance([1.0, 0.0, 0.5], [0.5, 0.5, 0.5]) == pytest.approx([1.5, 1.5, 1.5], rel=1e-9)
    assert switch.cascode([1.0], [0.5]) == pytest.approx([0.75], rel=1e-9)


def test_lower_conductance_follows_the_gate():
    switch = table_switch(lambda d, m: 0.0, lambda m, g: 2.0 * g * m)
    assert switch.lower_conductance([0.4, -0.3, 0.0], [1.0, 0.5, 1.0]) == pytest.approx([2.0, 1.0, 2.0], rel=1e-9)


def test_capacitances_against_voltage():
    switch = table_switch(lambda d, m: 0.0, lambda m, g: 0.0)
    drain, middle = switch.capacitances([0.5, 2.0], [0.25, -0.5])
    assert drain == pytest.approx([0.75e-12, 0.5e-12])
    assert middle == pytest.approx([1.75e-12, 2e-12])


def test_closed_cascode_puts_the_middle_capacitance_at_pa_d():
    _, data = design_set_network(1.3)
    extra = 2e-12
    data["switch"]["drain_capacitance"] = [extra, extra]
    at_drain = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    data["switch"] = linear_switch(middle_capacitance=extra)
    at_middle = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    assert at_middle.power == pytest.approx(at_drain.power, rel=1e-3)
    assert at_middle.phase == pytest.approx(at_drain.phase, abs=1e-3)


def test_the_two_devices_add_in_series():
    _, data = design_set_network(1.3)
    data["switch"] = linear_switch(lower_resistance=2.0, cascode_resistance=1e-3)
    lower = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    data["switch"] = linear_switch(lower_resistance=1.0, cascode_resistance=1.0 + 1e-3)
    split = hulvar_model.solve_code(hulvar_model.parse_parameters(data), 0)
    assert split.power == pytest.approx(lower.power, rel=1e-3)
    assert split.efficiency == pytest.approx(lower.efficiency, abs=1e-3)
    assert lower.efficiency < 0.9


# PARAMETER FILE

def test_load_written_file():
    parameters = hulvar_model.load_parameters(CASES / "model_tt.json")
    assert len(parameters.codes) == hulvar_model.CODES
    assert parameters.series_capacitance == pytest.approx(15.60e-12, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        hulvar_model.load_parameters(tmp_path / "none.json")


@pytest.mark.parametrize("name, message", [
    ("model_garbled.json", "series_capacitance must be a number"),
    ("model_missing_key.json", "has no 'gate'"),
    ("model_truncated.json", "not JSON"),
    ("model_short_table.json", "values each"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(ParameterError, match=message):
        hulvar_model.load_parameters(CASES / name)


@pytest.mark.parametrize("change", [
    lambda data: data["codes"].pop(),
    lambda data: data["codes"][5]["drain"].update(capacitance=-1e-12),
    lambda data: data["codes"][5]["drain"].pop("branch_resistance"),
    lambda data: data["codes"][5]["output"].update(branch_capacitance=1e-12, branch_resistance=0.0),
    lambda data: data["gate"].update(duty=1.0),
    lambda data: data["switch"].update(turn_on_lag=True),
    lambda data: data.update(supply=float("nan")),
    lambda data: data["switch"].update(capacitance_voltage=[0.0, 0.0]),
    lambda data: data["switch"].update(middle_capacitance=[0.0] * len(data["switch"]["middle_capacitance"])),
    lambda data: data["switch"]["lower_current"].pop(),
    lambda data: data["switch"].pop("middle_voltage"),
])
def test_bad_value_fails(change):
    data = case("model_tt.json")
    change(data)
    with pytest.raises(ParameterError):
        hulvar_model.parse_parameters(data)


@pytest.mark.parametrize("code", [-1, 32, 1.0, True])
def test_bad_code_fails(code):
    with pytest.raises(ParameterError):
        hulvar_model.solve_code(hulvar_model.load_parameters(CASES / "model_tt.json"), code)
