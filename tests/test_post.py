import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import post  # noqa: E402
import steps  # noqa: E402
from measure import WaveformError  # noqa: E402

OMEGA = 2 * math.pi * post.CARRIER


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def grid(stop, step=5e-12):
    # uneven steps, as a transient run gives
    base = np.arange(0.0, stop, step)
    return base + 0.3 * step * np.sin(np.arange(len(base)))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# TOP

def top_trace(time, amplitude, drain_current):
    ones = np.ones_like(time)
    rfout = amplitude * (np.cos(OMEGA * time) + 0.1 * np.sin(2 * OMEGA * time) + 0.03 * np.cos(3 * OMEGA * time))
    return {"time": time, "v(rfout)": rfout, "v(pa_d)": 1.0 + np.sin(OMEGA * time),
            "vpa#branch": -drain_current * ones, "vd#branch": -2e-3 * ones, "vc#branch": 0 * ones,
            "v(vcas)": 1.5 + 0.01 * np.sin(OMEGA * time), "v(vdrv)": 1.2 + 0.02 * np.sin(OMEGA * time),
            "v(vpa_b)": 0.8 * ones, "v(vdrv_b)": 1.2 * ones, "v(vcas_b)": 1.5 * ones,
            "v(xcore.xsw.mid)": amplitude + 0.5 * np.sin(OMEGA * time)}


def test_top_known_answer(folder, capsys):
    time = grid(47e-9)
    write(folder / "top31.dat", top_trace(time, 0.8, 0.02))
    write(folder / "top0.dat", top_trace(time, 0.3, 0.01))
    post.top(folder)
    result = figures(capsys)
    assert result["pout_top_dbm"] == pytest.approx(10 * math.log10(0.8 ** 2 / 100 / 1e-3), abs=0.01)
    assert result["eta_top_pct"] == pytest.approx(100 * 6.4e-3 / 16e-3, rel=1e-3)
    assert result["range_db"] == pytest.approx(20 * math.log10(0.8 / 0.3), abs=0.01)
    assert result["ptotal_top_mw"] == pytest.approx(16.0 + 2.4, rel=1e-3)
    assert result["vdrv_ripple_mv"] == pytest.approx(40.0, rel=0.01)
    assert result["vcas_ripple_mv"] == pytest.approx(20.0, rel=0.01)
    assert result["lv_drain_max_v"] == pytest.approx(1.3, abs=0.01)  # code 31 run, 0.8 + 0.5
    assert result["h2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.05)


def test_top_range_has_a_sign(folder, capsys):
    time = grid(47e-9)
    write(folder / "top31.dat", top_trace(time, 0.3, 0.02))
    write(folder / "top0.dat", top_trace(time, 0.8, 0.01))
    post.top(folder)
    assert figures(capsys)["range_db"] == pytest.approx(-20 * math.log10(0.8 / 0.3), abs=0.01)


def test_top_missing_trace_fails(folder):
    write(folder / "top31.dat", top_trace(grid(47e-9), 0.8, 0.02))
    with pytest.raises(WaveformError):
        post.top(folder)


def test_top_short_run_fails(folder):
    time = grid(30e-9)
    write(folder / "top31.dat", top_trace(time, 0.8, 0.02))
    write(folder / "top0.dat", top_trace(time, 0.3, 0.01))
    with pytest.raises(WaveformError):
        post.top(folder)


# SWEEP

def plate_log(low_cell, high_cell, missing=None, prefix="", recovery=None):
    """recovery maps a cell to (ns from its edge to its last 0.2 V crossing, settled low); others
    cross 2 ns after the edge and settle at 0.6 V."""
    lines = [] if prefix else ["lv_drain_max        =  1.420000e+00 at=  5.0e-07"]
    for cell in range(post.CELLS):
        if not prefix:
            edge = post.SWEEP_FIRST + cell * post.SWEEP_DWELL
            delay, floor = (recovery or {}).get(cell, (2.0, 0.6))
            if delay is not None:
                lines.append(f"po_up_{cell} = {edge + delay * 1e-9:.9e}")
            lines.append(f"po_floor_{cell} = {floor:.6e} at= 1.0e-06")
        for plate in ("po", "pd"):
            low = 0.3 if cell != low_cell else 0.1
            high = 2.0 if cell != high_cell else 3.4
            if f"{plate}_min_{prefix}{cell}" != missing:
                lines.append(f"{plate}_min_{prefix}{cell}          =  {low:.6e} at=  1.0e-08")
            lines.append(f"{plate}_max_{prefix}{cell}          =  {high:.6e} at=  1.0e-08")
        if not prefix:
            lines.append(f"po_settled_min_{cell} = {0.5 + 0.01 * cell:.6e} at= 1.0e-08")
    return "\n".join(lines) + "\n"


def sweep_trace(falling_code=None, ven=1.2):
    time = grid(post.SWEEP_FIRST + post.CELLS * post.SWEEP_DWELL + 1e-9, 10e-12)
    ones = np.ones_like(time)
    code = np.clip(np.floor((time - post.SWEEP_FIRST) / post.SWEEP_DWELL) + 1, 0, post.CELLS)
    code[time < post.SWEEP_FIRST] = 0
    amplitude = 0.3 + 0.02 * code
    # 0.2 mV of ripple at 1 GHz, two whole periods in each 2 ns read span
    det = 0.2 + 0.005 * code + 0.1e-3 * np.sin(2 * math.pi * 1e9 * time)
    if falling_code is not None:
        det = np.where(code == falling_code, det - 0.01, det)
    gate = np.where(np.sin(OMEGA * time) > 0, 1.2, 0.0)
    drain = 0.05 + 0.5 * (1 - np.sin(OMEGA * time)) + 0.02 * code
    return {"time": time, "v(rfout)": amplitude * np.cos(OMEGA * time), "v(pa_d)": drain, "v(det)": det,
            "v(code)": code, "v(xcore.gate)": gate, "v(vdrv_b)": 1.2 * ones,
            "vpa#branch": -0.02 * ones, "v(vpa_b)": 0.8 * ones,
            # follower: drain 1.0 V, gate down to -0.15 V, so 1.15 V from drain to gate
            "v(xcore.xdet.fd)": 1.0 * ones, "v(xcore.xdet.gate)": 0.35 + 0.5 * np.sin(OMEGA * time),
            "v(xcore.xdet.hold)": 0.3 * ones, "v(xcore.xdet.nb)": 0.25 * ones, "v(xcore.xdet.filt)": 0.3 * ones,
            "v(xcore.xdet.pb)": 0.7 * ones, "v(xcore.xdet.ven)": ven * ones}


def test_sweep_known_answer(folder, capsys):
    write(folder / "sweep.dat", sweep_trace(falling_code=12))
    (folder / "run.log").write_text(plate_log(low_cell=30, high_cell=0))
    post.sweep(folder)
    result = figures(capsys)
    assert result["det_rising_steps"] == 30  # code 12 dips below code 11
    assert result["det_step_min_mv"] == pytest.approx(-5.0, abs=0.01)
    assert result["det_ripple_mv"] == pytest.approx(0.2, rel=0.01)
    assert result["pout_rising_steps"] == 31
    assert result["det_step0_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["pout_code0_dbm"] == pytest.approx(10 * math.log10(0.3 ** 2 / 100 / 1e-3), abs=0.01)
    # 0.9 mW and 1.6 mW into 50 ohm from 16 mW of drain power
    assert result["eta_code0_pct"] == pytest.approx(100 * 0.3 ** 2 / 100 / 16e-3, rel=1e-3)
    assert result["eta_code31_pct"] == pytest.approx(100 * 0.92 ** 2 / 100 / 16e-3, rel=1e-3)
    assert result["det_stress_v"] == pytest.approx(1.15, abs=0.002)
    assert result["plate_low_v"] == pytest.approx(0.1)
    assert result["plate_high_v"] == pytest.approx(3.4)
    assert result["plate_out_low_settled_v"] == pytest.approx(0.5)
    # gate rises where sin crosses zero upwards, drain there is 0.55 + 0.02 code
    assert result["zvs_von_max_v"] == pytest.approx(0.55 + 0.62, abs=0.02)  # within one 10 ps sample
    assert result["zvs_von_worst_code"] == 31
    assert result["lv_drain_max_v"] == pytest.approx(1.42)


def test_sweep_turn_on_per_code(folder, capsys):
    write(folder / "sweep.dat", sweep_trace())
    (folder / "run.log").write_text(plate_log(0, 30))
    post.sweep(folder)
    result = figures(capsys)
    for code in range(post.CELLS + 1):
        assert result[f"zvs_von_code{code}_v"] == pytest.approx(0.55 + 0.02 * code, abs=0.02)
    assert result["zvs_von_max_v"] == max(result[f"zvs_von_code{code}_v"] for code in range(post.CELLS + 1))


def test_sweep_turn_on_worst_code_falling(folder, capsys):
    trace = sweep_trace()
    trace["v(pa_d)"] = trace["v(pa_d)"] + 0.02 * (post.CELLS - 2 * trace["v(code)"])
    write(folder / "sweep.dat", trace)
    (folder / "run.log").write_text(plate_log(0, 30))
    post.sweep(folder)
    result = figures(capsys)
    assert result["zvs_von_code0_v"] == pytest.approx(0.55 + 0.62, abs=0.02)
    assert result["zvs_von_code31_v"] == pytest.approx(0.55, abs=0.02)
    assert result["zvs_von_worst_code"] == 0


def test_sweep_turn_on_below_ground_counts_by_magnitude(folder, capsys):
    trace = sweep_trace()
    trace["v(pa_d)"] = np.where(trace["v(code)"] == 5, trace["v(pa_d)"] - 1.5, trace["v(pa_d)"])
    write(folder / "sweep.dat", trace)
    (folder / "run.log").write_text(plate_log(0, 30))
    post.sweep(folder)
    result = figures(capsys)
    assert result["zvs_von_code5_v"] == pytest.approx(1.5 - 0.55 - 0.1, abs=0.02)
    assert result["zvs_von_code4_v"] == pytest.approx(0.55 + 0.08, abs=0.02)


@pytest.mark.parametrize("cycle", [0, -1])
def test_sweep_turn_on_takes_the_worst_cycle(folder, capsys, cycle):
    trace = sweep_trace()
    end = post.SWEEP_FIRST + 7 * post.SWEEP_DWELL - post.EDGE_GUARD
    instants = np.arange(np.ceil((end - post.SWEEP_POWER_CYCLES * post.PERIOD) / post.PERIOD),
                         np.floor(end / post.PERIOD) + 1) * post.PERIOD
    bump = np.exp(-((trace["time"] - instants[cycle]) / 50e-12) ** 2)
    trace["v(pa_d)"] = trace["v(pa_d)"] + 0.4 * bump
    write(folder / "sweep.dat", trace)
    (folder / "run.log").write_text(plate_log(0, 30))
    post.sweep(folder)
    result = figures(capsys)
    assert result["zvs_von_code7_v"] == pytest.approx(0.55 + 0.14 + 0.4, abs=0.03)
    assert result["zvs_von_code8_v"] == pytest.approx(0.55 + 0.16, abs=0.02)


def test_sweep_code_without_turn_on_fails(folder):
    trace = sweep_trace()
    trace["v(xcore.gate)"] = np.where(trace["v(code)"] == 20, 0.0, trace["v(xcore.gate)"])
    write(folder / "sweep.dat", trace)
    (folder / "run.log").write_text(plate_log(0, 30))
    with pytest.raises(WaveformError, match="no switch turn-on"):
        post.sweep(folder)


def test_sweep_stress_takes_the_worst_device(folder, capsys):
    # VEN at 1.45 V puts 1.25 V from source to drain on the output source, over the follower's 1.15 V
    write(folder / "sweep.dat", sweep_trace(ven=1.45))
    (folder / "run.log").write_text(plate_log(0, 30))
    post.sweep(folder)
    assert figures(capsys)["det_stress_v"] == pytest.approx(1.45 - 0.2, abs=0.002)


def test_sweep_missing_detector_node_fails(folder):
    trace = sweep_trace()
    del trace["v(xcore.xdet.gate)"]
    write(folder / "sweep.dat", trace)
    (folder / "run.log").write_text(plate_log(0, 30))
    with pytest.raises(WaveformError, match="xdet.gate"):
        post.sweep(folder)


def test_sweep_plate_extremes_in_either_order(folder, capsys):
    write(folder / "sweep.dat", sweep_trace())
    (folder / "run.log").write_text(plate_log(low_cell=0, high_cell=30))
    post.sweep(folder)
    result = figures(capsys)
    assert (result["plate_low_v"], result["plate_high_v"]) == (pytest.approx(0.1), pytest.approx(3.4))


def test_sweep_plate_recovery_takes_the_slowest_plate(folder, capsys):
    write(folder / "sweep.dat", sweep_trace())
    (folder / "run.log").write_text(plate_log(0, 30, recovery={3: (7.5, 0.35), 20: (4.0, 0.25)}))
    post.sweep(folder)
    result = figures(capsys)
    assert result["plate_recovery_ns"] == pytest.approx(7.5, abs=1e-6)
    assert result["plate_low_settled_v"] == pytest.approx(0.25)


def test_sweep_plate_recovery_in_either_order(folder, capsys):
    write(folder / "sweep.dat", sweep_trace())
    (folder / "run.log").write_text(plate_log(0, 30, recovery={3: (4.0, 0.25), 20: (7.5, 0.35)}))
    post.sweep(folder)
    result = figures(capsys)
    assert result["plate_recovery_ns"] == pytest.approx(7.5, abs=1e-6)
    assert result["plate_low_settled_v"] == pytest.approx(0.25)


def test_sweep_plate_that_never_recovers_counts_to_the_end(folder, capsys):
    # a last crossing ahead of the edge, or none, leaves the plate below 0.2 V to the end of the run
    end = post.SWEEP_FIRST + post.CELLS * post.SWEEP_DWELL
    write(folder / "sweep.dat", sweep_trace())
    (folder / "run.log").write_text(plate_log(0, 30, recovery={5: (-20.0, 0.1)}))
    post.sweep(folder)
    edge5 = post.SWEEP_FIRST + 5 * post.SWEEP_DWELL
    assert figures(capsys)["plate_recovery_ns"] == pytest.approx(1e9 * (end - edge5), abs=1e-6)
    (folder / "run.log").write_text(plate_log(0, 30, recovery={9: (None, 0.1)}))
    post.sweep(folder)
    edge9 = post.SWEEP_FIRST + 9 * post.SWEEP_DWELL
    assert figures(capsys)["plate_recovery_ns"] == pytest.approx(1e9 * (end - edge9), abs=1e-6)


def test_sweep_missing_settled_plate_measure_fails(folder):
    write(folder / "sweep.dat", sweep_trace())
    log = "\n".join(line for line in plate_log(0, 30).splitlines() if not line.startswith("po_floor_4 "))
    (folder / "run.log").write_text(log + "\n")
    with pytest.raises(WaveformError, match="po_floor_4"):
        post.sweep(folder)


def test_sweep_missing_plate_measure_fails(folder):
    write(folder / "sweep.dat", sweep_trace())
    (folder / "run.log").write_text(plate_log(0, 30, missing="pd_min_7"))
    with pytest.raises(WaveformError, match="pd_min_7"):
        post.sweep(folder)


def test_sweep_wrong_code_fails(folder):
    trace = sweep_trace()
    trace["v(code)"] = np.clip(trace["v(code)"] - 1, 0, None)
    write(folder / "sweep.dat", trace)
    (folder / "run.log").write_text(plate_log(0, 30))
    with pytest.raises(WaveformError, match="sees code"):
        post.sweep(folder)


# SWEEPDOWN

def sweepdown_trace(top, bottom, held=False, hold_drift=0.0, return_step=0.005, small_fall=None):
    """Code top from `first`, then down one code per dwell to bottom; held for the hold time more, then code
    bottom + 1, on the decks' own timing.

    The low run starts at code 31 and steps to code 16 at the first step, LOW_ENTRY ahead of its first fall.
    """
    dwell = steps.DWELL
    first = steps.FIRST if top == 31 else steps.FIRST + steps.LOW_ENTRY
    low_start = first + (top - 1 - bottom) * dwell
    back = low_start + dwell + steps.HOLD
    stop = back + dwell if held else low_start + dwell
    time = grid(stop + 1e-9, 10e-12)
    code = np.clip(top - np.floor((time - first) / dwell) - 1, bottom, top)
    code[time < first] = top
    code[time < steps.FIRST] = 31
    det = 0.2 + 0.005 * code + 0.1e-3 * np.sin(2 * math.pi * 1e9 * time)
    if small_fall is not None:
        det = np.where(code == small_fall, det + 0.004, det)  # that code falls by only 1 mV from the one above
    if held:
        code[time >= back] = bottom + 1
        first_read = low_start + dwell
        inside = (time >= first_read) & (time < back)
        det = np.where(inside, det + hold_drift * (time - first_read) / steps.HOLD, det)
        det = np.where(time >= back, 0.2 + 0.005 * bottom + hold_drift + return_step, det)
    amplitude = 0.3 + 0.02 * code
    return {"time": time, "v(rfout)": amplitude * np.cos(OMEGA * time), "v(det)": det, "v(code)": code}


def run_low(folder):
    post.sweepdown(folder, "sweepdown_low", post.SWEEPDOWN_LOW, held=True)


def test_sweepdown_high_known_answer(folder, capsys):
    write(folder / "sweepdown_high.dat", sweepdown_trace(31, 16, small_fall=20))
    post.sweepdown(folder, "sweepdown_high", post.SWEEPDOWN_HIGH, held=False)
    result = figures(capsys)
    assert result["det_falling_steps"] == 15
    assert result["pout_falling_steps"] == 15
    assert result["det_fall_step_min_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["det_down_code31_v"] == pytest.approx(0.355, abs=1e-4)
    assert result["det_ripple_mv"] == pytest.approx(0.2, rel=0.01)
    assert "det_hold_drift_mv" not in result


def test_sweepdown_low_known_answer(folder, capsys):
    write(folder / "sweepdown_low.dat", sweepdown_trace(16, 0, held=True, hold_drift=0.4e-3, small_fall=7))
    run_low(folder)
    result = figures(capsys)
    assert result["det_falling_steps"] == 16
    assert result["det_fall_step_min_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["det_hold_drift_mv"] == pytest.approx(0.4, abs=0.01)
    assert result["det_return_step_mv"] == pytest.approx(5.0, abs=0.02)
    assert result["det_reverse_step_min_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["det_down_code0_v"] == pytest.approx(0.2, abs=1e-4)


def test_sweepdown_drift_either_way_and_the_return_step(folder, capsys):
    write(folder / "sweepdown_low.dat", sweepdown_trace(16, 0, held=True, hold_drift=-0.7e-3, return_step=0.0005))
    run_low(folder)
    result = figures(capsys)
    assert result["det_hold_drift_mv"] == pytest.approx(0.7, abs=0.01)
    assert result["det_reverse_step_min_mv"] == pytest.approx(0.5, abs=0.02)  # the return step is the smaller


def test_sweepdown_rising_step_counts_against(folder, capsys):
    trace = sweepdown_trace(31, 16)
    trace["v(det)"] = np.where(trace["v(code)"] == 25, trace["v(det)"] + 0.012, trace["v(det)"])
    write(folder / "sweepdown_high.dat", trace)
    post.sweepdown(folder, "sweepdown_high", post.SWEEPDOWN_HIGH, held=False)
    result = figures(capsys)
    assert result["det_falling_steps"] == 14
    assert result["det_fall_step_min_mv"] == pytest.approx(-7.0, abs=0.01)


def test_sweepdown_short_run_fails(folder):
    trace = sweepdown_trace(16, 0, held=True)
    keep = trace["time"] < post.SWEEPDOWN_LOW[-1][0] - 40e-9
    write(folder / "sweepdown_low.dat", {name: values[keep] for name, values in trace.items()})
    with pytest.raises(WaveformError, match="outside the data"):
        run_low(folder)


def test_sweepdown_wrong_code_fails(folder):
    trace = sweepdown_trace(16, 0, held=True)
    trace["v(code)"] = np.minimum(trace["v(code)"] + 1, 31)
    write(folder / "sweepdown_low.dat", trace)
    with pytest.raises(WaveformError, match="sees code"):
        run_low(folder)


def test_sweepdown_missing_trace_fails(folder):
    with pytest.raises(WaveformError, match="cannot read"):
        run_low(folder)


# WAKE

def test_wake_known_answer(folder, capsys):
    time = grid(post.WAKE_STOP)
    enables = [10e-9, 10.5e-9]
    codes = [31, 0]
    log = ""
    for number, enable in enumerate(enables):
        settle = 20e-9 if number == 0 else 35e-9
        amplitude = np.where(time < enable, 0.0, 0.8 * (1 - np.exp(-(time - enable) / (settle / 2.3))))
        drain = np.where((time > enable) & (time < enable + 3e-9), 3.0 + number * 0.2, 2.0)
        write(folder / f"wake{number}.dat", {"time": time, "v(rfout)": amplitude * np.cos(OMEGA * time),
                                             "v(pa_d)": drain})
        log += (f"wake_case {number} code {codes[number]} en_ns {enable * 1e9:.2f}\n"
                f"lv_drain_max_{number} = {1.5 - 0.2 * number}\n" + plate_log(5, 6, prefix=f"{number}_"))
    (folder / "run.log").write_text(log)
    post.wake(folder)
    result = figures(capsys)
    # 1 dB in power is 0.891 of the last cycle's amplitude; a cycle is 1.1 ns
    tau = 20 / 2.3  # only the code 31 case counts
    last = 1 - math.exp(-(1e9 * post.WAKE_STOP - 10 - 0.6) / tau)
    assert result["wake_ns"] == pytest.approx(-tau * math.log(1 - 10 ** (-1 / 20) * last), abs=1.2)
    assert result["vpeak_v"] == pytest.approx(3.2)
    assert result["wake_plate_low_v"] == pytest.approx(0.1)
    assert result["lv_drain_max_v"] == pytest.approx(1.5)


def test_wake_judges_open_switches_only(folder, capsys):
    time = grid(post.WAKE_STOP)
    write(folder / "wake0.dat", {"time": time, "v(rfout)": 0.8 * np.cos(OMEGA * time), "v(pa_d)": 2.0 + 0 * time})
    lines = []
    for cell in range(post.CELLS):
        # drain plates of a code 31 case are grounded by their closed switches and are not judged
        lines += [f"po_min_0_{cell} = 0.5", f"po_max_0_{cell} = 2.0", f"pd_min_0_{cell} = -0.1",
                  f"pd_max_0_{cell} = 0.1"]
    (folder / "run.log").write_text("wake_case 0 code 31 en_ns 10.00\nlv_drain_max_0 = 1.2\n" + "\n".join(lines) + "\n")
    post.wake(folder)
    result = figures(capsys)
    assert result["wake_plate_low_v"] == pytest.approx(0.5)
    assert result["wake_plate_high_v"] == pytest.approx(2.0)


def test_wake_without_cases_fails(folder):
    (folder / "run.log").write_text("nothing here\n")
    with pytest.raises(WaveformError):
        post.wake(folder)


# FALL

def fall_log(lows, recoveries, floors, drop=None):
    lines = []
    for number, (low, delay, floor) in enumerate(zip(lows, recoveries, floors)):
        tfall = 30 + 0.28 * number
        lines.append(f"fall_case {number} tfall_ns {tfall:.2f}")
        lines.append(f"fall_vpeak_{number} = {2.0 + 0.1 * number}")
        if f"lv_drain_max_{number}" != drop:
            lines.append(f"lv_drain_max_{number} = {1.35 + 0.05 * (number == 1)}")
        for cell in range(post.CELLS):
            lines.append(f"pd_min_{number}_{cell} = {low if cell == 7 else 0.9}")
            if delay is not None and f"pd_up_{number}_{cell}" != drop:
                crossing = (tfall + (delay if cell == 11 else 1.0)) * 1e-9
                lines.append(f"pd_up_{number}_{cell} = {crossing:.9e}")
            if f"pd_floor_{number}_{cell}" != drop:
                lines.append(f"pd_floor_{number}_{cell} = {floor if cell == 11 else 0.8}")
    return "\n".join(lines) + "\n"


def test_fall_takes_the_worst_phase(folder, capsys):
    (folder / "run.log").write_text(fall_log((0.4, -0.3, 0.1), (3.0, 8.5, 5.0), (0.5, 0.3, 0.45)))
    post.fall(folder)
    result = figures(capsys)
    assert result["fall_plate_low_v"] == pytest.approx(-0.3)
    assert result["fall_vpeak_v"] == pytest.approx(2.2)
    assert result["fall_plate_recovery_ns"] == pytest.approx(8.5, abs=1e-6)
    assert result["fall_plate_low_settled_v"] == pytest.approx(0.3)
    assert result["lv_drain_max_v"] == pytest.approx(1.4)


def test_fall_recovery_in_either_order(folder, capsys):
    (folder / "run.log").write_text(fall_log((0.1, -0.3, 0.4), (8.5, 3.0, 5.0), (0.3, 0.5, 0.45)))
    post.fall(folder)
    result = figures(capsys)
    assert result["fall_plate_recovery_ns"] == pytest.approx(8.5, abs=1e-6)
    assert result["fall_plate_low_settled_v"] == pytest.approx(0.3)


def test_fall_plate_that_never_crosses_counts_to_the_stop(folder, capsys):
    (folder / "run.log").write_text(fall_log((0.1,), (None,), (0.1,)))
    post.fall(folder)
    assert figures(capsys)["fall_plate_recovery_ns"] == pytest.approx(1e9 * post.FALL_STOP - 30, abs=1e-6)


def test_fall_missing_settled_measure_fails(folder):
    (folder / "run.log").write_text(fall_log((0.1,), (2.0,), (0.5,), drop="pd_floor_0_3"))
    with pytest.raises(WaveformError, match="pd_floor_0_3"):
        post.fall(folder)


def test_fall_missing_middle_node_measure_fails(folder):
    (folder / "run.log").write_text(fall_log((0.1,), (2.0,), (0.5,), drop="lv_drain_max_0"))
    with pytest.raises(WaveformError, match="lv_drain_max_0"):
        post.fall(folder)


def test_fall_missing_case_measure_fails(folder):
    (folder / "run.log").write_text("fall_case 0 tfall_ns 30.00\nfall_vpeak_0 = 2.0\nlv_drain_max_0 = 1.2\n")
    with pytest.raises(WaveformError, match="pd_min_0_0"):
        post.fall(folder)


# PD

def pd_files(folder, switch_gate=1e-6, array_gate=(5, "gd", 2e-3), running=True, missing=None):
    time = np.concatenate([grid(60e-9, 10e-12), np.arange(60e-9, 2.05e-6 + 1e-9, 2e-9)])
    ones = np.ones_like(time)
    enable = np.where((time > 2e-9) & (time < 40e-9), 1.2, 0.0)
    gate = np.where((enable > 0) & (np.sin(OMEGA * time) > 0) & running, 1.2, 0.0)
    high_rfin = (time > 1e-6) & (time < 1.5e-6)
    write(folder / "pd.dat", {"time": time, "vpa#branch": np.where(high_rfin, -1e-6, -3e-6),
                              "vd#branch": -0.5e-6 * ones, "vc#branch": -0.25e-6 * ones, "v(en)": enable,
                              "v(xcore.gate)": gate})
    lines = [f"gate_switch_max = {switch_gate:.6e} at= 1e-07"]
    for cell in range(post.CELLS):
        for kind in ("go", "gd"):
            value = array_gate[2] if (cell, kind) == array_gate[:2] else 1e-6
            if f"gate_{kind}_max_{cell}" != missing:
                lines.append(f"gate_{kind}_max_{cell} = {value:.6e} at= 1e-07")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_pd_known_answer(folder, capsys):
    pd_files(folder, switch_gate=1e-6, array_gate=(5, "gd", 0.3))
    post.pd(folder)
    result = figures(capsys)
    assert result["idd_pd_ua"] == pytest.approx(3.75, rel=1e-3)  # RFIN low window, 3 + 0.5 + 0.25
    assert result["ipa_pd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert result["gate_array_pd_v"] == pytest.approx(0.3)
    assert result["gate_switch_pd_v"] == pytest.approx(1e-6)
    assert result["gate_pd_max_v"] == pytest.approx(0.3)


def test_pd_takes_the_worst_gate_in_either_order(folder, capsys):
    pd_files(folder, switch_gate=0.2, array_gate=(30, "go", 0.05))
    post.pd(folder)
    assert figures(capsys)["gate_pd_max_v"] == pytest.approx(0.2)
    pd_files(folder, switch_gate=0.05, array_gate=(0, "go", 0.2))
    post.pd(folder)
    assert figures(capsys)["gate_pd_max_v"] == pytest.approx(0.2)


def test_pd_missing_gate_measure_fails(folder):
    pd_files(folder, missing="gate_go_max_17")
    with pytest.raises(WaveformError, match="gate_go_max_17"):
        post.pd(folder)


def test_pd_needs_a_running_amplifier(folder):
    pd_files(folder, running=False)
    with pytest.raises(WaveformError, match="did not run"):
        post.pd(folder)


# DETSTART

def detstart_files(folder, edge_settle=30e-9, ramp_settle=9.1e-6, final=0.058, order=("edge", "ramp")):
    """Reference voltage that steps to 1.2 times its final value at enable and decays to it."""
    log = []
    for number, kind in enumerate(order):
        if kind == "edge":
            time = grid(1.05e-6, 100e-12)
            supply = 1.2 * np.ones_like(time)
            enable = np.where(time > 50e-9, 1.2, 0.0)
            start, settle = 50e-9, edge_settle
        else:
            time = np.linspace(0.0, 12e-6, 24001)
            supply = 1.2 * np.clip(time / 10e-6, 0.0, 1.0)
            enable = supply
            start, settle = 9e-6, ramp_settle - 9e-6
        # 20 % over the final value, falling linearly to 10 % over at start + settle
        excess = np.clip(0.2 - 0.1 * (time - start) / settle, 0.0, 0.2)
        reference = np.where(time >= start, final * (1 + excess), 0.0)
        reference = np.where((time >= start) & (excess < 0.1), final, reference)
        write(folder / f"detstart{number}.dat", {"time": time, "v(vdrv)": supply, "v(det_en)": enable,
                                                 "v(xdet.sr)": reference, "v(det)": 0.4 * enable})
        log.append(f"detstart_case {number} {kind}")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_detstart_known_answer(folder, capsys):
    detstart_files(folder, edge_settle=30e-9, ramp_settle=9.1e-6)
    post.detstart(folder)
    result = figures(capsys)
    assert result["startup_edge_ns"] == pytest.approx(30.0, abs=0.2)
    assert result["startup_ramp_ns"] == pytest.approx(100.0, abs=1.0)
    assert result["startup_ns"] == pytest.approx(100.0, abs=1.0)
    assert result["reference_edge_mv"] == pytest.approx(58.0, rel=1e-3)


def test_detstart_takes_the_worst_case_in_either_order(folder, capsys):
    detstart_files(folder, edge_settle=150e-9, ramp_settle=9.02e-6, order=("ramp", "edge"))
    post.detstart(folder)
    result = figures(capsys)
    assert result["startup_ns"] == pytest.approx(150.0, abs=0.5)
    assert result["startup_ramp_ns"] == pytest.approx(20.0, abs=1.0)


def test_detstart_reference_that_never_starts_fails(folder):
    detstart_files(folder, final=1e-3)
    with pytest.raises(WaveformError, match="did not start"):
        post.detstart(folder)


def test_detstart_missing_case_fails(folder):
    detstart_files(folder)
    (folder / "run.log").write_text("detstart_case 0 edge\n")
    with pytest.raises(WaveformError, match="one edge and one ramp"):
        post.detstart(folder)


# SYSTEM

def system_files(folder, codes, ends, seen_codes=None):
    time = grid(ends[-1] + 1e-9, 10e-12)
    seen_codes = seen_codes or codes
    code = np.zeros_like(time)
    start = 0.0
    for value, end in zip(seen_codes, ends):
        code[(time >= start) & (time < end)] = value
        start = end
    amplitude = 0.3 + 0.02 * code
    write(folder / "system.dat", {"time": time, "v(rfout)": amplitude * np.cos(OMEGA * time), "v(code)": code})
    log = f"system_codes = {len(codes)}\n" + "".join(
        f"system_code_{index} = {value}\nsystem_end_{index} = {end * 1e9:g}\n"
        for index, (value, end) in enumerate(zip(codes, ends)))
    (folder / "run.log").write_text(log)


def test_system_counts_rising_steps(folder, capsys):
    system_files(folder, [0, 8, 16, 24, 31], [137.5e-9, 162.5e-9, 187.5e-9, 212.5e-9, 237.5e-9])
    post.system(folder)
    assert figures(capsys)["rising_steps"] == 4


def test_system_falling_step_counts(folder, capsys):
    system_files(folder, [0, 16, 8, 24, 31], [137.5e-9, 162.5e-9, 187.5e-9, 212.5e-9, 237.5e-9])
    post.system(folder)
    assert figures(capsys)["rising_steps"] == 3


def test_system_logic_latency_mismatch_fails(folder):
    system_files(folder, [0, 8, 16], [137.5e-9, 162.5e-9, 187.5e-9], seen_codes=[0, 0, 8])
    with pytest.raises(WaveformError, match="sees code"):
        post.system(folder)


def test_system_missing_schedule_fails(folder):
    system_files(folder, [0, 8], [137.5e-9, 162.5e-9])
    (folder / "run.log").write_text("system_codes = 2\nsystem_code_0 = 0\n")
    with pytest.raises(WaveformError, match="schedule"):
        post.system(folder)


# SYSTEM_FULL

FULL_ENDS = [387.5e-9 + 50e-9 * code for code in range(32)]


def system_full_files(folder, last_rise=FULL_ENDS[30], det_dip=None, ripple_code=5, last_glitch=None,
                      drop=None):
    """Test-mode run with code k from FULL_ENDS[k - 1], DET rising 4 mV per code with 0.2 mV of ripple
    at ripple_code and 0.1 mV elsewhere, and LAST at 1.2 V from last_rise."""
    time = grid(FULL_ENDS[-1] + 1e-9, 10e-12)
    code = np.searchsorted(np.array(FULL_ENDS), time, side="right").astype(float)
    code = np.minimum(code, 31)
    ripple = np.where(code == ripple_code, 0.1e-3, 0.05e-3)
    det = 0.3 + 4e-3 * code + ripple * np.sin(2 * math.pi * 1e9 * time)
    if det_dip is not None:
        det = np.where(code == det_dip, det - 6e-3, det)
    last = np.zeros_like(time) if last_rise is None else np.where(time >= last_rise, 1.2, 0.0)
    if last_glitch is not None:
        last = np.where((time >= last_glitch) & (time < last_glitch + 1e-9), 1.2, last)
    columns = {"time": time, "v(rfout)": (0.3 + 0.02 * code) * np.cos(OMEGA * time), "v(code)": code,
               "v(det)": det, "v(last)": last, "v(vdrv_b)": 1.2 * np.ones_like(time)}
    if drop:
        del columns[drop]
    write(folder / "system.dat", columns)
    log = "system_codes = 32\n" + "".join(f"system_code_{index} = {index}\nsystem_end_{index} = {end * 1e9:g}\n"
                                           for index, end in enumerate(FULL_ENDS))
    (folder / "run.log").write_text(log)


def test_system_full_known_answer(folder, capsys):
    system_full_files(folder)
    post.system_full(folder)
    result = figures(capsys)
    assert result["rising_steps"] == 31
    assert result["det_rising_steps"] == 31
    assert result["det_step_min_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["det_ripple_mv"] == pytest.approx(0.2, rel=0.01)
    assert result["det_bottom_v"] == pytest.approx(0.3, abs=1e-5)
    assert result["det_top_v"] == pytest.approx(0.3 + 31 * 4e-3, abs=1e-5)
    assert result["last_rises"] == 1
    assert result["last_lag_ns"] == pytest.approx(0.0, abs=0.02)
    assert result["last_at_code31"] == 1


def test_system_full_det_dip_has_a_sign(folder, capsys):
    system_full_files(folder, det_dip=17)
    post.system_full(folder)
    result = figures(capsys)
    assert result["det_rising_steps"] == 30  # code 17 falls below code 16
    assert result["det_step_min_mv"] == pytest.approx(-2.0, abs=0.01)


@pytest.mark.parametrize("ripple_code", [3, 28])
def test_system_full_ripple_takes_the_worst_code_in_either_order(folder, capsys, ripple_code):
    system_full_files(folder, ripple_code=ripple_code)
    post.system_full(folder)
    assert figures(capsys)["det_ripple_mv"] == pytest.approx(0.2, rel=0.01)


def test_system_full_last_within_the_edge_guard(folder, capsys):
    system_full_files(folder, last_rise=FULL_ENDS[30] + 0.15e-9)
    post.system_full(folder)
    result = figures(capsys)
    assert result["last_lag_ns"] == pytest.approx(0.15, abs=0.02)
    assert result["last_at_code31"] == 1


@pytest.mark.parametrize("last_rise", [FULL_ENDS[29], FULL_ENDS[30] - 0.3e-9, FULL_ENDS[30] + 0.3e-9,
                                       FULL_ENDS[30] + 25e-9])
def test_system_full_last_off_code_31_fails(folder, capsys, last_rise):
    system_full_files(folder, last_rise=last_rise)
    post.system_full(folder)
    assert figures(capsys)["last_at_code31"] == 0


def test_system_full_last_never_rising_fails(folder, capsys):
    system_full_files(folder, last_rise=None)
    post.system_full(folder)
    result = figures(capsys)
    assert result["last_rises"] == 0
    assert "last_lag_ns" not in result
    assert result["last_at_code31"] == 0


def test_system_full_last_glitch_fails(folder, capsys):
    system_full_files(folder, last_glitch=FULL_ENDS[10] - 10e-9)
    post.system_full(folder)
    result = figures(capsys)
    assert result["last_rises"] == 2
    assert result["last_at_code31"] == 0


def test_system_full_last_falling_before_the_end_fails(folder, capsys):
    system_full_files(folder)
    trace = (folder / "system.dat").read_text().splitlines()
    names = trace[0].split()
    column = names.index("v(last)")
    rows = []
    for line in trace[1:]:
        values = line.split()
        if float(values[0]) > FULL_ENDS[31] - 10e-9:
            values[column] = "0"
        rows.append(" ".join(values))
    (folder / "system.dat").write_text("\n".join([trace[0]] + rows) + "\n")
    post.system_full(folder)
    assert figures(capsys)["last_at_code31"] == 0


@pytest.mark.parametrize("column", ["v(det)", "v(last)", "v(vdrv_b)"])
def test_system_full_missing_trace_fails(folder, column):
    system_full_files(folder, drop=column)
    with pytest.raises(WaveformError):
        post.system_full(folder)


def test_system_full_garbled_schedule_fails(folder):
    system_full_files(folder)
    log = (folder / "run.log").read_text().replace("system_end_12 = 987.5", "system_end_12 = 9x7.5")
    (folder / "run.log").write_text(log)
    with pytest.raises(WaveformError):
        post.system_full(folder)


def test_system_full_lost_step_fails(folder):
    system_full_files(folder)
    log = (folder / "run.log").read_text().replace("system_code_31 = 31", "system_code_31 = 30")
    (folder / "run.log").write_text(log)
    with pytest.raises(WaveformError, match="sees code"):
        post.system_full(folder)


# LOG

def test_measures_rejects_conflicting_values(tmp_path):
    (tmp_path / "run.log").write_text("a = 1\na = 2\n")
    with pytest.raises(WaveformError):
        post.measures(tmp_path / "run.log")


def test_measures_missing_log_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.measures(tmp_path / "run.log")


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post.py", "top"]) == 1
    assert post.main(["post.py", "nobench"]) == 2
