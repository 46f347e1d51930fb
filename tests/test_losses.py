import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "char"))

import losses  # noqa: E402
from measure import WaveformError  # noqa: E402

PERIOD = 1.0 / 900e6


# PROBES

def test_probe_goes_in_series_with_the_named_terminals():
    text = "* cell\nXhv PA_D VCAS MID VSS sg13_hv_nmos w=2u\nXother A B\n"
    probed = losses.add_probes(text, "Xhv", ("hd", None, "hs"))
    assert "Vphd PA_D probe_hd 0" in probed
    assert "Vphs MID probe_hs 0" in probed
    assert "Xhv probe_hd VCAS probe_hs VSS sg13_hv_nmos w=2u" in probed
    assert "Vphg" not in probed
    assert "Xother A B" in probed


@pytest.mark.parametrize("text", ["Xlv MID GATE VSS VSS m\n", "Xhv A B C D m\nXhv E F G H m\n"])
def test_probe_needs_exactly_one_instance(text):
    with pytest.raises(WaveformError):
        losses.add_probes(text, "Xhv", ("hd",))


# MEAN POWER

def _wave(cycles=3, points=3000):
    time = np.linspace(0.0, cycles * PERIOD, points * cycles + 1)
    return time, 2.0 * math.pi * 900e6 * time


@pytest.mark.parametrize("amplitude, phase, expected", [
    (2.0, 0.0, 1.0),
    (-2.0, 0.0, -1.0),
    (2.0, math.pi / 2, 0.0),
    (0.5, 0.0, 0.25),
])
def test_mean_power_of_sines(amplitude, phase, expected):
    time, angle = _wave()
    value = losses.mean_power(time, np.cos(angle), amplitude * np.cos(angle + phase), 0.0, 3 * PERIOD)
    assert value == pytest.approx(expected, abs=1e-4)


def _trace(branches):
    start, cycles = losses.post.TOP_WINDOW
    time = np.linspace(0.0, start + (cycles + 1) * PERIOD, 40001)
    zero = np.zeros_like(time)
    trace = {name: zero for terms in branches.values() for pair in terms for name in pair}
    trace.update({"time": time, "v(vpa_b)": zero + 0.8, "vpa#branch": zero - 0.02, "v(rfout)": zero})
    return trace, 2.0 * math.pi * 900e6 * time


def test_breakdown_sums_terminals_and_signs():
    branches = {**losses.BRANCHES, **losses.CELL_BRANCHES}
    trace, angle = _trace(branches)
    zero = np.zeros_like(angle)
    trace.update({"v(rfout)": np.cos(angle), "v(pa_d)": 1.0 + np.cos(angle),
                  "v.xcore.xsw.vphd#branch": 0.01 * (1.0 + np.cos(angle)),
                  "v(vcas)": zero + 1.5, "v.xcore.xsw.vphg#branch": -0.002 + zero})
    figures = losses.breakdown(trace, 0.5, branches)
    assert figures["drain_mw"] == pytest.approx(16.0, rel=1e-6)
    assert figures["bond_mw"] == pytest.approx(0.2, rel=1e-6)
    assert figures["load_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["fundamental_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["hv_mw"] == pytest.approx(15.0 - 3.0, rel=1e-3)


PORTS = ["RFOUT", "PA_D", "TH0", "OFF", "VCAS", "VSS"]
SERIES = ["TH0", "OFF", "VCAS"]
RF = {"RFOUT": ("v(rfout)", "array_rfout_i"), "PA_D": ("v(pa_d)", "array_pa_d_i")}


def _port(trace, port, voltage, current):
    probe = losses.array_probe(port)
    trace[f"v(xcore.probe_{probe})"] = voltage
    trace[f"v.xcore.vp{probe}#branch"] = current


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_array_power_is_the_sum_over_its_ports(sign):
    branches = losses.array_branches(SERIES, RF)
    trace, angle = _trace(branches)
    zero = np.zeros_like(angle)
    trace.update({"v(rfout)": np.cos(angle), "array_rfout_i": sign * 0.004 * np.cos(angle),
                  "v(pa_d)": 0.8 + np.cos(angle), "array_pa_d_i": 0.002 * np.sin(angle) + 0.001})
    _port(trace, "VCAS", zero + 1.5, zero + 2e-5)
    _port(trace, "OFF", 0.3 * np.cos(angle), 0.001 * np.sin(angle))
    figures = losses.breakdown(trace, 0.5, branches)
    assert figures["array_rfout_mw"] == pytest.approx(sign * 2.0, rel=1e-3)
    assert figures["array_pa_d_mw"] == pytest.approx(0.8, rel=1e-3)
    assert figures["array_bias_mw"] == pytest.approx(0.03, rel=1e-3)
    assert figures["array_mw"] == pytest.approx(sign * 2.0 + 0.83, rel=1e-3)


def test_breakdown_without_a_probe_trace_fails():
    branches = losses.array_branches(SERIES, RF)
    trace, _ = _trace(branches)
    del trace["v.xcore.vparr_vcas#branch"]
    with pytest.raises(WaveformError):
        losses.breakdown(trace, 0.5, branches)


# DECKS

CORE = """.subckt hulvar_core RFIN EN TH0 PA_D RFOUT VSS
Xdrv GATE_IN GATE VDRV VSS hulvar_driver
Xsw PA_D GATE VCAS VSS hulvar_switch
Xarr RFOUT PA_D TH0 OFF VCAS VSS hulvar_array
Xcs1 PA_D RFOUT cap_cmim w=72.05u l=72.05u
Xcsh PA_D VSS cap_cmim w=40u l=40u
* wiring
Cwrf RFOUT VSS 100f
.ends hulvar_core
"""
RUN = """* run
.include cells.spice
""" + CORE + """Xcore rfin en th0 pa_d rfout 0 hulvar_core
.param trf=2n code=0
.control
tran 5p 47n 0 10p
wrdata top31.dat v(rfout)
.endc
.end
"""
SWITCH = """.subckt hulvar_switch PA_D GATE VCAS VSS
Xhv PA_D VCAS MID VSS sg13_hv_nmos w=2000u l=0.45u
Xlv MID GATE VSS VSS sg13_lv_nmos w=1800u l=0.13u
.ends hulvar_switch
"""
EXTRACTED = """.subckt hulvar_array RFOUT PA_D TH0
+ OFF VCAS VSS
XR0 x0_po VCAS VSS rppd l=95.16u w=0.5u
C1 x0_po VSS 11f
.ends hulvar_array
"""
SCHEMATIC = """.subckt hulvar_array RFOUT PA_D TH0 OFF VCAS VSS
X0 RFOUT PA_D TH0 OFF VCAS VSS hulvar_cell ld=5.90u
.ends hulvar_array
.subckt hulvar_cell RFOUT PA_D TH OFF VCAS VSS ld=10u
Xco RFOUT PO cap_cmim w={lo} l={lo}
Xro VCAS PO VSS rppd w=0.5u l={lro} b={bro}
Xcd PA_D PD cap_cmim w={ld} l={ld}
Xrd VDRV PD VSS rppd w=0.5u l={lrd} b={brd}
.ends hulvar_cell
"""


def _folder(path, cells, run=RUN):
    (path / "run.sp").write_text(run)
    (path / "cells.spice").write_text(cells + SWITCH)
    return path


def test_extracted_array_is_probed_at_its_ports(tmp_path):
    run, cells, branches = losses.deck(_folder(tmp_path, EXTRACTED))
    for port in SERIES:
        assert f"Vparr_{port.lower()} {port} probe_arr_{port.lower()} 0" in run
    assert "Xarr RFOUT PA_D probe_arr_th0 probe_arr_off probe_arr_vcas VSS hulvar_array" in run
    assert "Vparr_vss" not in run and "Vparr_rfout" not in run
    assert "Vphd PA_D probe_hd 0" in cells
    assert "drain_cells_mw" not in branches and "output_cells_mw" not in branches
    assert "Vppo" not in cells
    assert len(branches["array_mw"]) == len(SERIES) + 2
    assert ".param trf=2n code=31" in run
    assert "v.xcore.vparr_vcas#branch" in run.split("wrdata losses.dat")[1]


def test_rf_ports_take_the_current_by_kcl(tmp_path):
    run, _, branches = losses.deck(_folder(tmp_path, EXTRACTED))
    assert "Xcs1 probe_pa_d_xcs10 probe_rfout_xcs11 cap_cmim" in run
    assert "Xcore rfin en th0 probe_core_pa_d probe_core_rfout 0 hulvar_core" in run
    assert ("let array_rfout_i = vpcore_rfout#branch - v.xcore.vprfout_xcs11#branch"
            " - v.xcore.vprfout_cwrf0#branch") in run
    assert ("let array_pa_d_i = vpcore_pa_d#branch - v.xcore.vpsh#branch - v.xcore.vppa_d_xsw0#branch"
            " - v.xcore.vppa_d_xcs10#branch") in run
    assert branches["array_rfout_mw"] == [("v(rfout)", "array_rfout_i")]
    saved = run.split("\nsave ")[1].split("\n")[0].split()
    assert "v.xcore.vprfout_cwrf0#branch" in saved and "array_rfout_i" not in saved


def test_rf_node_with_an_unknown_element_fails(tmp_path):
    run = RUN.replace("Cwrf RFOUT VSS 100f", "Ewrf RFOUT VSS PA_D VSS 0.1")
    with pytest.raises(WaveformError, match="Ewrf"):
        losses.deck(_folder(tmp_path, EXTRACTED, run))


def test_schematic_array_keeps_the_cell_split(tmp_path):
    run, cells, branches = losses.deck(_folder(tmp_path, SCHEMATIC))
    assert "Vppo RFOUT probe_po 0" in cells
    assert "Vppv VDRV probe_pv 0" in cells
    assert "let cell_po = v.xcore.xarr.x0.vppo#branch" in run
    assert {"drain_cells_mw", "output_cells_mw", "array_mw"} <= set(branches)


@pytest.mark.parametrize("line", ["Xarr RFOUT PA_D TH0 OFF VCAS hulvar_array",
                                  "Xarr RFOUT PA_D TH0 OFF VCAS VSS hulvar_other",
                                  "Xarr RFOUT RFOUT TH0 OFF VCAS VSS hulvar_array"])
def test_array_instance_must_match_its_ports(tmp_path, line):
    run = RUN.replace("Xarr RFOUT PA_D TH0 OFF VCAS VSS hulvar_array", line)
    with pytest.raises(WaveformError):
        losses.deck(_folder(tmp_path, EXTRACTED, run))


def test_cells_without_the_array_fail(tmp_path):
    with pytest.raises(WaveformError):
        losses.deck(_folder(tmp_path, ""))


# INPUTS

def test_missing_run_folder_fails(tmp_path, capsys):
    assert losses.main([str(tmp_path)]) == 1
    assert "losses:" in capsys.readouterr().err


def test_deck_without_control_block_fails(tmp_path):
    run = RUN[:RUN.index(".control")] + ".end\n"
    with pytest.raises(WaveformError, match="control block"):
        losses.deck(_folder(tmp_path, SCHEMATIC, run))
