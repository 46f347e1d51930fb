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
            "switch": {"drain_voltage": [-1.0, 1.0], "gate_voltage": [0.0, 1.2],
                       "current": [[0.0, 0.0], [-1.0 / on_resistance, 1.0 / on_resistance]],
                       "capacitance_voltage": [0.0, 1.0], "capacitance": [0.0, 0.0],
                       "turn_on_lag": 0.0, "turn_off_lag": 0.0},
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
    data["switch"]["current"] = [[0.0, 0.0], [0.0, 0.0]]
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
    weaker["switch"]["current"] = [[0.5 * value for value in row] for row in data["switch"]["current"]]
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


def test_switch_lags():
    data = case("model_tt.json")
    data["switch"]["turn_on_lag"] = 0.0
    data["switch"]["turn_off_lag"] = 0.0
    parameters = hulvar_model.parse_parameters(data)
    phase = np.linspace(0.0, 2.0 * math.pi, 50)
    assert hulvar_model.switch_drive(parameters, phase) == pytest.approx(
        hulvar_model.gate_voltage(parameters.gate, FREQ, phase), abs=1e-6)

    # one lag constant after the end of the rising edge, the drive is 1 - 1/e of the way up
    data["switch"]["turn_on_lag"] = 100e-12
    parameters = hulvar_model.parse_parameters(data)
    gate = parameters.gate
    edge_end = gate.lag - math.pi * gate.duty + 0.5 * OMEGA * gate.rise / 0.8
    drive = hulvar_model.switch_drive(parameters, np.array([edge_end, edge_end + OMEGA * 100e-12]))
    rise_lag = gate.rise / 0.8
    start = gate.high * (1.0 - 100e-12 / rise_lag * (1.0 - math.exp(-rise_lag / 100e-12)))
    expected = gate.high - (gate.high - start) * math.exp(-1.0)
    assert drive[0] == pytest.approx(start, rel=0.01)
    assert drive[1] == pytest.approx(expected, rel=0.01)


# PARAMETER FILE

def test_load_written_file():
    parameters = hulvar_model.load_parameters(CASES / "model_tt.json")
    assert len(parameters.codes) == hulvar_model.CODES
    assert parameters.series_capacitance == pytest.approx(13.55e-12, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        hulvar_model.load_parameters(tmp_path / "none.json")


@pytest.mark.parametrize("name, message", [
    ("model_garbled.json", "series_capacitance must be a number"),
    ("model_missing_key.json", "has no 'gate'"),
    ("model_truncated.json", "not JSON"),
    ("model_short_table.json", "one value per drain voltage"),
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
