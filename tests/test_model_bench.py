import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQ = 900e6
PERIOD = 1.0 / FREQ
OMEGA = 2.0 * math.pi * FREQ


def write_trace(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def trapezoid(t, high, start, rise, width, fall, period):
    # 0 to 100 % ramps, start of the rising ramp at `start`
    phase = np.mod(t - start, period)
    up = np.clip(phase / rise, 0.0, 1.0)
    down = np.clip((rise + width + fall - phase) / fall, 0.0, 1.0)
    return high * np.minimum(up, down)


# LAG

def test_first_order_lag_of_a_step():
    time = np.linspace(0.0, 1e-9, 2001)
    step = np.where(time >= 0.1e-9, 1.0, 0.0)
    lagged = bench.first_order_lag(time, step, [0.0, 100e-12, 200e-12])
    at = np.searchsorted(time, 0.3e-9)
    assert lagged[0, at] == pytest.approx(1.0)
    assert lagged[1, at] == pytest.approx(1.0 - math.exp(-2.0), abs=2e-3)
    assert lagged[2, at] == pytest.approx(1.0 - math.exp(-1.0), abs=2e-3)


def test_first_order_lag_rejects_a_negative_constant():
    with pytest.raises(bench.BenchError):
        bench.first_order_lag([0.0, 1.0], [0.0, 1.0], [-1e-12])


@pytest.mark.parametrize("constant", [40e-12, 160e-12])
def test_lag_constant_found(constant):
    time = np.linspace(0.0, 3e-9, 3001)
    gate = trapezoid(time, 1.2, 0.2e-9, 80e-12, 1.5e-9, 60e-12, 10e-9)
    drive = bench.first_order_lag(time, gate, [constant])[0]

    def current_of_gate(level):
        return 0.15 * np.clip(level - 0.4, 0.0, None)

    def response(constants):
        return current_of_gate(bench.first_order_lag(time, gate, constants))

    current = current_of_gate(drive)
    on = bench.lag_constant(time, current, response, 0.28e-9, 1.28e-9)
    off = bench.lag_constant(time, current, response, 1.84e-9, 2.84e-9)
    assert on == pytest.approx(constant, abs=1.5e-12)
    assert off == pytest.approx(constant, abs=1.5e-12)


def test_lag_constant_beyond_the_range_fails():
    time = np.linspace(0.0, 3e-9, 3001)
    gate = trapezoid(time, 1.2, 0.2e-9, 80e-12, 1.5e-9, 60e-12, 10e-9)
    current = 0.1 * bench.first_order_lag(time, gate, [2e-9])[0]
    with pytest.raises(bench.BenchError, match="longest"):
        bench.lag_constant(time, current, lambda constants: 0.1 * bench.first_order_lag(time, gate, constants),
                           0.28e-9, 1.28e-9)


def test_lag_constant_outside_the_data_fails():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(bench.WaveformError):
        bench.lag_constant(time, time, lambda constants: np.zeros((len(constants), len(time))), 0.5e-9, 2e-9)


def test_lag_constant_refuses_a_response_of_the_wrong_shape():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(bench.BenchError, match="shape"):
        bench.lag_constant(time, time, lambda constants: np.zeros((2, len(time))), 0.2e-9, 0.8e-9)


# SWITCH

NETLIST = """* cells
.subckt other A B
R1 A B 1k
.ends other

.subckt hulvar_switch PA_D GATE VCAS VSS
* CASCODE
Xhv PA_D VCAS MID VSS sg13_hv_nmos w=2000u l=0.45u ng=200
Xlv MID GATE VSS VSS sg13_lv_nmos w=1800u l=0.13u ng=360
Cmid MID VSS 60f
.ends hulvar_switch
"""


def test_middle_subcircuit_brings_out_mid():
    lines = bench.middle_subcircuit(NETLIST).splitlines()
    assert lines[0] == ".subckt hulvar_switch_mid PA_D GATE VCAS VSS MID"
    assert lines[-1] == ".ends hulvar_switch_mid"
    assert lines[2].startswith("Xhv PA_D VCAS MID VSS sg13_hv_nmos")
    assert "Cmid MID VSS 60f" in lines
    assert not any("R1" in line for line in lines)


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("hulvar_switch", "hulvar_other"), "no hulvar_switch"),
    (NETLIST.replace("PA_D GATE VCAS VSS\n", "PA_D GATE VSS\n"), "pins"),
    (NETLIST.replace("MID", "N1"), "no MID"),
])
def test_middle_subcircuit_bad_netlist_fails(netlist, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.middle_subcircuit(netlist)


def _capacitance_lines(drain, middle):
    return [f"modelsw {level:.6g} {OMEGA * drain(level):.8g} {OMEGA * middle(level):.8g}"
            for level in bench.capacitance_levels()]


def test_switch_capacitances():
    table = bench.switch_capacitances(["other text"] + _capacitance_lines(lambda v: 1e-12 - 0.1e-12 * v,
                                                                          lambda v: 2e-12 + 0.5e-12 * v))
    at = int(np.argmin(np.abs(np.array(table["capacitance_voltage"]) - 1.0)))
    assert table["capacitance_voltage"][at] == pytest.approx(1.0)
    assert table["drain_capacitance"][at] == pytest.approx(0.9e-12, rel=1e-6)
    assert table["middle_capacitance"][at] == pytest.approx(2.5e-12, rel=1e-6)


@pytest.mark.parametrize("lines, message", [
    (_capacitance_lines(lambda v: 1e-12, lambda v: 1e-12)[1:], "capacitance levels"),
    (["modelsw 0 1e-3"], "garbled"),
    (["modelsw 0 x 1e-3"], "not a number"),
    (["modelsw 0 nan 1e-3"], "not finite"),
    (_capacitance_lines(lambda v: 1e-12, lambda v: -1e-12), "not positive"),
])
def test_switch_capacitances_bad_input_fails(lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.switch_capacitances(lines)


def test_sweep_rows_turn_the_sign(tmp_path):
    sweep = (-0.2, 0.2, 0.1)
    levels = bench.sweep_levels(sweep)
    for index in range(2):
        write_trace(tmp_path / f"sw{index}.dat", {"v-sweep": levels, "i(vd)": -(index + 1) * levels})
    voltage, rows = bench.sweep_rows(tmp_path, "sw", 2, "i(vd)", sweep)
    assert voltage == pytest.approx([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert rows[1] == pytest.approx([-0.4, -0.2, 0.0, 0.2, 0.4])


def test_sweep_rows_with_another_sweep_fails(tmp_path):
    write_trace(tmp_path / "sw0.dat", {"v-sweep": np.array([0.0, 0.1]), "i(vd)": np.array([0.0, 1.0])})
    with pytest.raises(bench.BenchError, match="sweep differs"):
        bench.sweep_rows(tmp_path, "sw", 1, "i(vd)", (0.0, 0.2, 0.1))


def switch_data(cascode, lower_resistance, drain_capacitance, middle_capacitance):
    # the lower device is a resistor that conducts only with the gate high
    drain = np.linspace(-0.5, 2.5, 7)
    middle = np.linspace(-0.5, 1.5, 21)
    return {"drain_voltage": list(drain), "middle_voltage": list(middle),
            "cascode_current": [[cascode(d, m) for d in drain] for m in middle],
            "gate_voltage": [0.0, 0.6, 1.2],
            "lower_current": [[0.0] * len(middle), [0.0] * len(middle), list(middle / lower_resistance)],
            "capacitance_voltage": [0.0, 1.0], "drain_capacitance": [drain_capacitance] * 2,
            "middle_capacitance": [middle_capacitance] * 2, "turn_on_lag": 0.0, "turn_off_lag": 0.0}


def table_switch(*arguments):
    return bench.hulvar_model.parse_switch(switch_data(*arguments))


def test_on_resistance_adds_both_devices():
    switch = table_switch(lambda d, m: (d - m) / 0.8, 1.7, 1e-12, 2e-12)
    assert bench.on_resistance(switch, 0.05, 1.2) == pytest.approx(2.5, rel=1e-6)


def test_held_admittance_is_the_middle_capacitance_behind_the_cascode():
    switch = table_switch(lambda d, m: (d - m) / 200.0, 1.0, 0.7e-12, 1.9e-12)
    admittance = bench.held_admittance(switch, 0.8, [FREQ, 2.0 * FREQ])
    for frequency, value in zip([FREQ, 2.0 * FREQ], admittance):
        omega = 2.0 * math.pi * frequency
        middle = 1j * omega * 1.9e-12
        assert value == pytest.approx(1j * omega * 0.7e-12 + middle / (1.0 + 200.0 * middle), rel=1e-6)


@pytest.mark.parametrize("conductance", [2e-3, 0.0])
def test_fit_takes_the_switch_model_off_pa_d(conductance):
    # the PA_D port of the array run holds the switch model's own admittance at VPA on top of the array's
    switch = switch_data(lambda d, m: (d - m) / 200.0, 1.0, 0.7e-12, 1.9e-12)
    shunt = []
    for harmonic in (1, 2, 3):
        omega = harmonic * OMEGA
        middle = 1j * omega * 1.9e-12
        own = 1j * omega * 0.7e-12 + middle / (1.0 + 200.0 * middle)
        shunt.append((conductance + 1j * omega * 4e-12 + own, 0.01 + 1j * omega * 2e-12))
    settings = {"SIGNOFF_VPA": 0.8, "SIGNOFF_CORNER": "tt"}
    gate = {"high": 1.2, "duty": 0.5, "rise": 80e-12, "fall": 60e-12, "lag": 1.0}
    data = bench.fit(settings, switch, gate, [shunt] * 32, complex(1e-4, OMEGA * 15e-12))
    drain = data["codes"][7]["drain"]
    assert drain["capacitance"] == pytest.approx(4e-12, rel=1e-4)
    assert drain["conductance"] == pytest.approx(conductance, abs=1e-9)
    assert drain["branch_capacitance"] == 0.0
    assert data["series_capacitance"] == pytest.approx(15e-12)


def test_held_drain_response_recovers_a_cascode_lag():
    # the current after a gate step, from the model's own response at a known lag, must give that lag back
    # a cascode that opens up as MID falls, so its conductance has something to lag
    switch = table_switch(lambda d, m: (d - m) * (1.5 - m), 1.0, 1e-12, 2e-12)
    time = np.linspace(0.0, 1.5e-9, 301)
    gate = trapezoid(time, 1.2, 0.2e-9, 60e-12, 2e-9, 60e-12, 10e-9)
    response = bench.held_drain_response(switch, 0.8, time, gate)
    constants = np.arange(0.0, 300e-12, 10e-12)
    current = response([120e-12])[0]
    # at the end MID sits where (0.8 - m)(1.5 - m) = m, within the table's interpolation
    middle = (3.3 - math.sqrt(3.3 ** 2 - 4.0 * 1.2)) / 2.0
    assert current[-1] == pytest.approx(middle, rel=3e-3)
    assert bench.lag_constant(time, current, response, 0.26e-9, 1.2e-9, constants) == pytest.approx(120e-12)
    # without a lag the cascode follows its table at once and has settled 40 ps after the edge
    at = np.searchsorted(time, 0.3e-9)
    assert response([0.0])[0][at] == pytest.approx(current[-1], rel=1e-3)
    assert response([0.0])[0][at] > 1.08 * current[at]


# DRIVER

def test_gate_timing(tmp_path):
    start, rise, fall, duty = 0.31e-9, 100e-12, 55e-12, 0.46
    time = np.arange(0.0, bench.DRIVER_STOP + 1e-12, 1e-12)
    # RFIN's fundamental peaks in the middle of its high half, at 0.2 ns
    rfin = trapezoid(time, 1.2, 0.2e-9 - 0.25 * PERIOD - 25e-12, 50e-12, 0.5 * PERIOD - 50e-12, 50e-12, PERIOD)
    gate = trapezoid(time, 1.2, start - 0.5 * rise / 0.8, rise / 0.8, duty * PERIOD - 0.5 * (rise + fall) / 0.8,
                     fall / 0.8, PERIOD)
    write_trace(tmp_path / "driver.dat", {"time": time, "v(rfin)": rfin, "v(gate)": gate})
    timing = bench.gate_timing(tmp_path, {"SIGNOFF_VDD": 1.2})
    assert timing["duty"] == pytest.approx(duty, abs=2e-3)
    assert timing["rise"] == pytest.approx(rise, abs=1e-12)
    assert timing["fall"] == pytest.approx(fall, abs=1e-12)
    assert timing["high"] == pytest.approx(1.2)
    middle = start + 0.5 * duty * PERIOD
    assert timing["lag"] == pytest.approx(OMEGA * (middle - 0.2e-9), abs=0.01)


def test_gate_timing_missing_trace_fails(tmp_path):
    with pytest.raises(bench.WaveformError):
        bench.gate_timing(tmp_path, {"SIGNOFF_VDD": 1.2})


# ARRAY

def test_array_admittances():
    lines = [f"modelac shunt {code} {harmonic} {0.001 * code * harmonic} {0.03 + 0.001 * code} "
             f"{0.1 - 0.001 * code} {0.15 * harmonic}"
             for code in range(32) for harmonic in (1, 2, 3)]
    lines += ["modelac series 31 1 0.0002 0.0766 0 0", "other text"]
    shunt, series = bench.array_admittances(lines)
    assert len(shunt[5]) == 3
    assert shunt[5][0][0] == pytest.approx(complex(0.005, 0.035))
    assert shunt[5][0][1] == pytest.approx(complex(0.095, 0.15))
    assert shunt[5][2][0] == pytest.approx(complex(0.015, 0.035))
    assert shunt[5][1][1] == pytest.approx(complex(0.095, 0.30))
    assert shunt[31][0][0] == pytest.approx(complex(0.031, 0.061))
    assert series == complex(0.0002, 0.0766)


def _all_lines(skip=None):
    return [f"modelac shunt {code} {harmonic} 1 2 3 4" for code in range(32) for harmonic in (1, 2, 3)
            if (code, harmonic) != skip]


@pytest.mark.parametrize("lines, message", [
    (["modelac shunt 0 1 2 3 4"], "garbled"),
    (["modelac shunt 0 1 1 2 x 4"], "not a number"),
    (["modelac shunt 0 1 1 2 nan 4"], "non-finite"),
    (["modelac shunt 0 4 1 2 3 4"], "harmonic 4 out of range"),
    (["modelac shunt 0 1 1 2 3 4", "modelac shunt 0 1 1 2 3 4"], "twice"),
    (_all_lines(skip=(7, 2)) + ["modelac series 31 1 1 2 0 0"], r"no admittance at codes \[7\]"),
    (_all_lines(), "no C_s"),
])
def test_array_admittances_bad_input_fails(lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.array_admittances(lines)


def _port_admittance(omega, conductance, capacitance, branch, resistance):
    return conductance + 1j * omega * capacitance + 1j * omega * branch / (1.0 + 1j * omega * resistance * branch)


def test_port_fit_finds_a_known_branch():
    omega = 2.0 * math.pi * bench.CARRIER
    tau = bench.BRANCH_TIMES[400]
    known = {"conductance": 2e-4, "capacitance": 5e-12, "branch": 2e-12}
    resistance = tau / known["branch"]
    admittances = [_port_admittance(k * omega, known["conductance"], known["capacitance"], known["branch"], resistance)
                   for k in (1, 2, 3)]
    port = bench.port_fit([value.real for value in admittances], admittances[0])
    assert port["branch_capacitance"] == pytest.approx(known["branch"], rel=1e-3)
    assert port["branch_resistance"] == pytest.approx(resistance, rel=1e-3)
    assert port["conductance"] == pytest.approx(known["conductance"], rel=1e-2)
    assert port["capacitance"] == pytest.approx(known["capacitance"], rel=1e-3)


def test_port_fit_matches_the_carrier_it_is_given():
    omega = 2.0 * math.pi * bench.CARRIER
    carrier = complex(3e-3, omega * 8e-12)
    port = bench.port_fit([2e-3, 5e-3, 9e-3], carrier)
    fitted = _port_admittance(omega, port["conductance"], port["capacitance"], port["branch_capacitance"],
                              port["branch_resistance"])
    assert fitted == pytest.approx(carrier, rel=1e-9)
    assert port["conductance"] >= 0.0 and port["capacitance"] >= 0.0


@pytest.mark.parametrize("conductances", [[1e-4, 5e-3, 1e-2], [1e-3, 1e-2, 2e-1]])
def test_port_fit_held_at_its_bounds_stays_positive(conductances):
    omega = 2.0 * math.pi * bench.CARRIER
    port = bench.port_fit(conductances, complex(conductances[0], omega * 5e-12))
    assert port["conductance"] >= 0.0 and port["capacitance"] >= 0.0
    assert port["branch_capacitance"] > 0.0


@pytest.mark.parametrize("conductances", [[2e-3, 2e-3, 2e-3], [2e-3, 1e-3, 0.5e-3]])
def test_port_fit_without_a_rise_has_no_branch(conductances):
    omega = 2.0 * math.pi * bench.CARRIER
    port = bench.port_fit(conductances, complex(2e-3, omega * 5e-12))
    assert port == {"capacitance": pytest.approx(5e-12), "conductance": 2e-3,
                    "branch_capacitance": 0.0, "branch_resistance": 0.0}


def test_port_fit_needs_a_harmonic():
    with pytest.raises(bench.BenchError, match="harmonic"):
        bench.port_fit([1e-3], complex(1e-3, 1e-2))


# CARRIER

@pytest.mark.parametrize("deck", ["driver", "core"])
def test_carrier_runs_drive_rfin_through_the_buffer(deck):
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": 1.2}
    text = bench.driver_deck(settings) if deck == "driver" else bench.core_deck(settings, 31)
    lines = text.splitlines()
    assert "Rrf rfin_s rfin_a 50" in lines
    assert f".include {ROOT / 'bench' / 'lib' / 'carrier.inc'}" in lines
    assert not any(line.split()[:1] == ["Rrf"] and line.split()[2] == "rfin" for line in lines)
    assert "Xcar rfin rfin_a vcar 0 sg13g2_buf_4" in (ROOT / "bench" / "lib" / "carrier.inc").read_text().splitlines()


# CORE

def test_core_figures(tmp_path):
    time = np.arange(0.0, bench.CORE_STOP + 1e-12, 1e-12)
    amplitude, phase = 0.9, math.radians(70.0)
    rfin = trapezoid(time, 1.2, -0.25 * PERIOD - 25e-12, 50e-12, 0.5 * PERIOD - 50e-12, 50e-12, PERIOD)
    write_trace(tmp_path / "core7.dat", {"time": time,
                                          "v(rfout)": amplitude * np.cos(OMEGA * time + phase),
                                          "v(rfin)": rfin,
                                          "v(vpa_b)": np.full_like(time, 0.8),
                                          "vpa#branch": np.full_like(time, -0.02)})
    figures = bench.core_figures(tmp_path, 7)
    power = amplitude ** 2 / 100.0
    assert figures["pout_dbm"] == pytest.approx(10.0 * math.log10(power / 1e-3), abs=1e-3)
    assert figures["phase"] == pytest.approx(phase, abs=1e-3)
    assert figures["efficiency"] == pytest.approx(power / 0.016, rel=1e-3)


def test_core_figures_without_supply_fails(tmp_path):
    time = np.arange(0.0, bench.CORE_STOP + 1e-12, 1e-12)
    write_trace(tmp_path / "core3.dat", {"time": time, "v(rfout)": np.cos(OMEGA * time),
                                          "v(rfin)": np.cos(OMEGA * time), "v(vpa_b)": np.full_like(time, 0.8),
                                          "vpa#branch": np.full_like(time, 0.01)})
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.core_figures(tmp_path, 3)


def test_core_figures_missing_vector_fails(tmp_path):
    time = np.arange(0.0, bench.CORE_STOP + 1e-12, 1e-12)
    write_trace(tmp_path / "core3.dat", {"time": time, "v(rfout)": np.cos(OMEGA * time)})
    with pytest.raises(bench.WaveformError, match="no vector"):
        bench.core_figures(tmp_path, 3)


# COMPARISON

def test_largest_error_in_both_orders():
    assert bench.largest_error({0: 1.0, 5: 0.0, 9: 3.0}, {0: 0.5, 5: 0.8}) == pytest.approx(0.8)
    assert bench.largest_error({0: 0.5, 5: 0.8}, {0: 1.0, 5: 0.0}) == pytest.approx(0.8)


@pytest.mark.parametrize("transistor", [{}, {4: 1.0}])
def test_largest_error_bad_input_fails(transistor):
    with pytest.raises(bench.BenchError):
        bench.largest_error({0: 1.0}, transistor)


def test_compared_codes_hold_the_smallest_step():
    levels = list(np.linspace(-1.0, 9.0, 32))
    levels[17] = levels[16] + 0.01
    codes, worst = bench.compared_codes({"pout_dbm": levels})
    assert worst == 16
    assert {0, 16, 17, 31} <= set(codes)
    assert len(codes) >= 8
    assert codes == sorted(codes)


# SWING

def test_swing_windows_step_down_from_the_top():
    windows = bench.swing_windows()
    assert [code for code, _, _ in windows] == list(range(31, -1, -1))
    assert windows[0] == (31, 0.0, bench.SWING_FIRST)
    for (_, _, end), (_, start, _) in zip(windows, windows[1:]):
        assert start == pytest.approx(end)


def test_swing_admittances(tmp_path):
    series = complex(1e-4, OMEGA * 13.5e-12)
    admittance = {code: complex(0.001 * code, OMEGA * (2e-12 + 0.5e-12 * (31 - code))) for code in range(32)}
    stop = bench.swing_windows()[-1][2]
    time = np.arange(0.0, stop + 1e-12, 1e-12)
    voltage = np.zeros_like(time)
    current = np.zeros_like(time)
    for code, start, end in bench.swing_windows():
        inside = (time >= start) & (time < end)
        phasor = (0.3 + 0.01 * code) * np.exp(1j * OMEGA * time[inside])
        voltage[inside] = phasor.real
        current[inside] = ((admittance[code] + series) * phasor).real
    write_trace(tmp_path / "swing.dat", {"time": time, "i(vo)": current, "v(rfout)": voltage})
    found = bench.swing_admittances(tmp_path, series)
    for code in (0, 16, 31):
        assert found[code] == pytest.approx(admittance[code], rel=1e-3)


def test_swing_admittances_missing_trace_fails(tmp_path):
    with pytest.raises(bench.WaveformError):
        bench.swing_admittances(tmp_path, 0j)


# FIT-ONLY FIGURES

def fitted(capsys, pout):
    bench.fitted_figures({"pout_dbm": np.array(pout)})
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_fitted_figures_give_the_smallest_step_and_its_code(capsys):
    figures = fitted(capsys, [0.0, 0.3, 0.4, 0.9])
    assert float(figures["model_step_min_db"]) == pytest.approx(0.1)
    assert int(figures["model_step_min_code"]) == 1
    assert float(figures["model_range_db"]) == pytest.approx(0.9)
    # unequal steps, the smallest first and then last
    figures = fitted(capsys, [0.0, 0.1, 0.5, 0.9])
    assert float(figures["model_step_min_db"]) == pytest.approx(0.1)
    assert int(figures["model_step_min_code"]) == 0
    figures = fitted(capsys, [0.0, 0.4, 0.8, 0.9])
    assert float(figures["model_step_min_db"]) == pytest.approx(0.1)
    assert int(figures["model_step_min_code"]) == 2


def test_fitted_figures_keep_the_sign_of_a_falling_step(capsys):
    figures = fitted(capsys, [0.0, 0.3, 0.1, 0.9])
    assert float(figures["model_step_min_db"]) == pytest.approx(-0.2)
    assert int(figures["model_step_min_code"]) == 1


def test_fitted_figures_refuse_a_table_that_is_not_finite(capsys):
    with pytest.raises(bench.BenchError):
        fitted(capsys, [0.0, float("nan"), 0.4])


def test_an_unknown_option_fails():
    with pytest.raises(SystemExit) as stop:
        bench.main(["--fit"])
    assert stop.value.code != 0
