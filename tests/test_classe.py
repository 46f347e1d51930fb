import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import classe  # noqa: E402

CASES = ROOT / "tests" / "cases"
OMEGA = 2.0 * math.pi * 900e6


# BRUTE-FORCE REFERENCES
#
# Fixed-step RK4 over one period from a batch of start states. The period map is
# affine, so the zero state and the unit states give the periodic solution.

def _periodic_rk4(derivative, size, intervals, steps):
    batch = np.hstack([np.zeros((size, 1)), np.eye(size)])
    trace = [batch.copy()]
    for length, closed, at_start in intervals:
        if at_start is not None:
            batch = at_start(batch)
        h = length / steps
        for _ in range(steps):
            k1 = derivative(batch, closed)
            k2 = derivative(batch + 0.5 * h * k1, closed)
            k3 = derivative(batch + 0.5 * h * k2, closed)
            k4 = derivative(batch + h * k3, closed)
            batch = batch + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
            trace.append(batch.copy())
    offset = batch[:, 0]
    linear = batch[:, 1:] - offset[:, None]
    start = np.linalg.solve(np.eye(size) - linear, offset)
    trace = np.array(trace)
    return trace[:, :, 0] + (trace[:, :, 1:] - trace[:, :, :1]) @ start


def _simulate_design(q, k, quality=2000.0, steps=3000):
    # Units R = 1, w = 1, Vdd = 1. The load branch is R with a resonator of Q 2000
    # and the excess reactance, so its current is sinusoidal to about 0.1%.
    k_l, k_c, k_x, _ = classe.design_set(q, k)
    inductance = quality + max(k_x, 0.0)
    elastance = quality + max(-k_x, 0.0)

    def derivative(state, closed):
        feed, drain, load, plate = state
        rate = np.empty_like(state)
        rate[0] = (1.0 - drain) / k_l
        rate[1] = 0.0 if closed else (feed - load) / k_c
        rate[2] = (drain - load - plate) / inductance
        rate[3] = load * elastance
        return rate

    def close(state):
        state = state.copy()
        state[1] = 0.0
        return state

    trace = _periodic_rk4(derivative, 4, [(math.pi, False, None), (math.pi, True, close)], steps)
    turn_on = trace[steps]
    slope = (turn_on[0] - turn_on[2]) / k_c
    power = np.mean(trace[:-1, 2] ** 2)
    return turn_on[1], slope, power, trace[: steps + 1, 1].max()


def _simulate_network(c_sh, c_p, c_s=7e-12, l_feed=2e-9, vdd=0.80, r_switch=2.0, steps=3000):
    r_feed = OMEGA * l_feed / 60.0
    determinant = (c_sh + c_s) * (c_p + c_s) - c_s * c_s

    def derivative(state, closed):
        feed, drain, out = state
        into_drain = feed - (drain / r_switch if closed else 0.0)
        into_out = -out / 50.0
        rate = np.empty_like(state)
        rate[0] = (vdd - drain - r_feed * feed) / l_feed
        rate[1] = ((c_p + c_s) * into_drain + c_s * into_out) / determinant
        rate[2] = (c_s * into_drain + (c_sh + c_s) * into_out) / determinant
        return rate

    half = math.pi / OMEGA
    trace = _periodic_rk4(derivative, 3, [(half, False, None), (half, True, None)], steps)
    angle = np.arange(2 * steps) * (math.pi / steps)
    out = trace[:-1, 2]
    phasor = 2.0 * np.mean(out * np.exp(-1j * angle))
    return trace[steps, 1] / vdd, abs(phasor) ** 2 / 100.0


# HAND-WORKED POINTS

def test_parallel_circuit_point():
    state = classe.steady_state(1.412, 0.0)
    k_l, k_c, k_x, k_p = state.design
    assert k_l == pytest.approx(0.732, abs=0.002)
    assert k_c == pytest.approx(0.685, abs=0.002)
    assert k_x == pytest.approx(0.0, abs=0.002)
    assert k_p == pytest.approx(1.365, abs=0.003)
    assert state.peak == pytest.approx(3.647, abs=0.005)


def test_rf_choke_limit():
    state = classe.steady_state(0.01, 0.0)
    k_l, k_c, k_x, k_p = state.design
    assert k_c == pytest.approx(0.1836, abs=0.0003)
    assert k_x == pytest.approx(1.152, abs=0.001)
    assert k_p == pytest.approx(0.5768, abs=0.0003)
    assert k_l * k_c * 0.01 ** 2 == pytest.approx(1.0, rel=1e-9)
    assert state.peak == pytest.approx(3.562, abs=0.005)


def test_duty_moves_the_set():
    assert classe.design_set(1.412, 0.0, duty=0.4).k_p != pytest.approx(classe.design_set(1.412, 0.0).k_p, rel=0.01)


# SIGN OF K

def test_parallel_point_by_time_stepping():
    voltage, slope, power, peak = _simulate_design(1.412, 0.0)
    assert abs(voltage) < 2e-3
    assert abs(slope) < 0.01
    assert power == pytest.approx(classe.design_set(1.412, 0.0).k_p, rel=0.005)


@pytest.mark.parametrize("k", [-0.6, 0.6])
def test_slope_sign_by_time_stepping(k):
    voltage, slope, power, peak = _simulate_design(1.5, k)
    state = classe.steady_state(1.5, k)
    assert abs(voltage) < 2e-3
    assert slope == pytest.approx(k, abs=0.01)
    assert power == pytest.approx(state.design.k_p, rel=0.005)
    assert peak == pytest.approx(state.peak, rel=0.005)


def test_slope_moves_power_and_reactance():
    falling = classe.design_set(1.5, -0.6)
    flat = classe.design_set(1.5, 0.0)
    rising = classe.design_set(1.5, 0.6)
    assert falling.k_p < flat.k_p < rising.k_p
    assert falling.k_x < flat.k_x < rising.k_x
    assert rising.k_p - falling.k_p > 0.2


# INPUT CHECKS

@pytest.mark.parametrize("q", ["1.4", None, float("nan"), float("inf"), -1.0, 0.0, True, 1j])
def test_bad_q_raises(q):
    with pytest.raises(ValueError):
        classe.design_set(q, 0.0)


@pytest.mark.parametrize("k", ["0", None, float("nan"), [0.0]])
def test_bad_k_raises(k):
    with pytest.raises(ValueError):
        classe.design_set(1.4, k)


@pytest.mark.parametrize("duty", [0.0, 1.0, 1.2, -0.1, float("nan"), "0.5"])
def test_bad_duty_raises(duty):
    with pytest.raises(ValueError):
        classe.design_set(1.4, 0.0, duty=duty)


# NETWORK AND SCHEDULE

def test_load_branch_by_hand():
    assert classe.load_branch(1e-12, 7e-12) == pytest.approx((46.30, -38.35), abs=0.01)
    assert classe.load_branch(16e-12, 7e-12) == pytest.approx((2.329, -35.80), abs=0.01)


@pytest.fixture(scope="module")
def ends():
    return classe.schedule([16e-12, 1e-12], 7e-12)


def test_schedule_solves_the_design_set(ends):
    for point in ends:
        k_l, k_c, k_x, k_p = classe.design_set(point.q, point.k)
        assert k_l == pytest.approx(OMEGA * 2e-9 / point.r, rel=1e-6)
        assert k_x == pytest.approx(point.x / point.r, rel=1e-6)
        assert point.c_sh == pytest.approx(k_c / (OMEGA * point.r), rel=1e-6)
        assert point.power == pytest.approx(k_p * 0.64 / point.r, rel=1e-9)
        assert point.c_sh > point.other_c_sh


def test_schedule_network_ends(ends):
    bottom, top = ends
    assert top.network_c_sh == pytest.approx(7.65e-12, abs=0.1e-12)
    assert bottom.network_c_sh == pytest.approx(4.65e-12, abs=0.25e-12)
    assert top.network_c_sh > top.network_other_c_sh
    assert top.network_power_dbm - bottom.network_power_dbm > 7.0


def test_network_by_time_stepping():
    point = classe.schedule([1e-12], 7e-12, r_switch=2.0)[0]
    voltage, power = _simulate_network(point.network_c_sh, 1e-12)
    assert abs(voltage) < 2e-3
    assert 10.0 * math.log10(power / 1e-3) == pytest.approx(point.network_power_dbm, abs=0.02)

    # tt estimate with a 2 ohm switch
    assert point.network_c_sh == pytest.approx(7.65e-12, abs=0.1e-12)
    assert point.network_power_dbm == pytest.approx(9.3, abs=0.15)
    assert point.network_efficiency == pytest.approx(0.54, abs=0.02)
    assert point.network_peak * 0.80 == pytest.approx(2.45, abs=0.05)

    # a root, with opposite signs either side
    above, _ = _simulate_network(1.05 * point.network_c_sh, 1e-12)
    below, _ = _simulate_network(0.95 * point.network_c_sh, 1e-12)
    assert above * below < 0.0


def test_schedule_without_solution_raises():
    with pytest.raises(ValueError, match="code 0"):
        classe.schedule([1e-12], 7e-12, l_feed=20e-9)


@pytest.mark.parametrize("c_p_list", [[], "1e-12", [1e-12, -1e-12], [1e-12, float("nan")], [1e-12, "2e-12"]])
def test_schedule_bad_list_raises(c_p_list):
    with pytest.raises(ValueError):
        classe.schedule(c_p_list, 7e-12)


# DRAIN MIM STEPS

def test_drain_mim_steps():
    assert classe.drain_mim_steps([4.5e-12, 4.6e-12, 4.8e-12]) == pytest.approx([0.1e-12, 0.2e-12])


@pytest.mark.parametrize("values", [[4.6e-12, 4.5e-12], [4.5e-12, 4.5e-12, 4.7e-12], [4.5e-12, 4.7e-12, 4.6e-12],
                                    [4.5e-12], [], ["4.5e-12", 4.7e-12], [float("nan"), 4.7e-12]])
def test_drain_mim_steps_raise(values):
    with pytest.raises(ValueError):
        classe.drain_mim_steps(values)


# COMMAND LINE

def test_command_line_table(capsys):
    assert classe.main(["--cs", "7e-12", "--cp-file", str(CASES / "cp_two_codes.txt")]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line[:4].strip().isdigit()]
    assert [row[0] for row in rows] == ["0", "1"]
    assert float(rows[0][1]) == pytest.approx(16.0)
    assert float(rows[1][1]) == pytest.approx(1.0)


@pytest.mark.parametrize("arguments", [
    ["--cs", "7e-12", "--cp-file", str(CASES / "cp_garbled.txt")],
    ["--cs", "7e-12", "--cp-file", str(CASES / "cp_missing.txt")],
    ["--cs", "7e-12", "--cp", "1e-12,one"],
    ["--cs=-7e-12", "--cp", "1e-12"],
])
def test_command_line_bad_input(arguments, capsys):
    assert classe.main(arguments) == 1
    assert "classe:" in capsys.readouterr().err


def _table(text):
    return [line.split() for line in text.splitlines() if line[:4].strip().isdigit()]


def test_command_line_mim_scale(capsys):
    base = ["--cs", "7e-12", "--cp-file", str(CASES / "cp_two_codes.txt")]
    assert classe.main(base) == 0
    nominal = _table(capsys.readouterr().out)
    assert classe.main(base + ["--mim-scale", "1.1"]) == 0
    scaled = _table(capsys.readouterr().out)
    assert float(scaled[0][1]) == pytest.approx(1.1 * float(nominal[0][1]), rel=1e-3)
    assert float(scaled[1][1]) == pytest.approx(1.1 * float(nominal[1][1]), rel=1e-3)
    expected = classe.schedule([1.1 * 16e-12, 1.1 * 1e-12], 1.1 * 7e-12)
    assert float(scaled[0][10]) == pytest.approx(expected[0].network_c_sh * 1e12, abs=2e-3)


def test_command_line_shunt_margin(capsys):
    expected = classe.schedule([16e-12, 1e-12], 7e-12)[0].network_c_sh
    for shunt, sign in ((expected - 0.5e-12, "+"), (expected + 0.5e-12, "-")):
        assert classe.main(["--cs", "7e-12", "--cp-file", str(CASES / "cp_two_codes.txt"),
                            "--shunt-min", repr(shunt)]) == 0
        line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("# bottom code")][0]
        margin = float(line.split("margin ")[1].split()[0])
        assert line.split("margin ")[1].startswith(sign)
        assert margin == pytest.approx((expected - shunt) * 1e12, abs=2e-3)


@pytest.mark.parametrize("extra", [["--mim-scale", "0"], ["--mim-scale=-1"], ["--shunt-min=-1e-12"]])
def test_command_line_bad_scale(extra, capsys):
    assert classe.main(["--cs", "7e-12", "--cp", "16e-12,1e-12"] + extra) == 1
    assert "classe:" in capsys.readouterr().err


# C_S SCAN AND TOP-CODE TRADE

def test_bottom_zvs_scan_follows_the_schedule_in_either_order():
    expected = classe.schedule([16e-12, 1e-12], 7e-12)[0].network_c_sh
    rising = classe.bottom_zvs_scan([7e-12, 9e-12], 16e-12)
    falling = classe.bottom_zvs_scan([9e-12, 7e-12], 16e-12)
    assert rising[0] == (7e-12, pytest.approx(expected, rel=1e-9))
    assert rising[1][1] < rising[0][1] - 0.5e-12  # a larger C_s loads the drain more
    assert falling == [rising[1], rising[0]]


def test_bottom_zvs_scan_without_a_root_gives_nan():
    (_, c_sh), = classe.bottom_zvs_scan([40e-12], 16e-12)
    assert math.isnan(c_sh)
    with pytest.raises(ValueError):
        classe.bottom_zvs_scan([-7e-12], 16e-12)


@pytest.fixture(scope="module")
def trade():
    # top code of the hulvar network at the slow corner's supply and switch
    network = classe.Network(c_s=15.6e-12, r_switch=3.5, vdd=0.76)
    return network, classe.top_trade(network, 0.993e-12, [0.0, 0.3, 0.6])


def test_top_trade_points(trade):
    network, (points, best) = trade
    zvs, mid, high = points
    assert zvs.c_sh == pytest.approx(network.zvs_c_sh(0.993e-12)[0])
    assert zvs.c_sh == pytest.approx(7.30e-12, abs=0.05e-12)
    assert zvs.efficiency == pytest.approx(0.466, abs=0.01)
    assert mid.turn_on == pytest.approx(0.3, abs=1e-6) and high.turn_on == pytest.approx(0.6, abs=1e-6)
    assert zvs.c_sh < mid.c_sh < high.c_sh
    assert best.efficiency == pytest.approx(0.530, abs=0.01)
    assert best.turn_on == pytest.approx(0.485, abs=0.03)
    assert all(best.efficiency >= point.efficiency for point in points)


def test_top_trade_by_time_stepping(trade):
    _, (_, best) = trade
    turn_on, power = _simulate_network(best.c_sh, 0.993e-12, c_s=15.6e-12, vdd=0.76, r_switch=3.5)
    assert turn_on * 0.76 == pytest.approx(best.turn_on, abs=0.01)
    assert 10.0 * math.log10(power / 1e-3) == pytest.approx(best.power_dbm, abs=0.02)


@pytest.mark.parametrize("target", [-0.1, 5.0])
def test_top_trade_out_of_range_raises(target):
    with pytest.raises(ValueError):
        classe.top_trade(classe.Network(c_s=15.6e-12, r_switch=3.5, vdd=0.76), 0.993e-12, [target])


def test_top_trade_without_zvs_raises():
    with pytest.raises(ValueError, match="no ZVS"):
        classe.top_trade(classe.Network(c_s=7e-12, l_feed=20e-9), 1e-12, [0.0])


def test_command_line_scan(capsys):
    assert classe.main(["--scan-cs", "7e-12,40e-12", "--cp", "16e-12,1e-12", "--shunt-min", "4e-12"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("C_s")]
    expected = classe.schedule([16e-12, 1e-12], 7e-12)[0].network_c_sh
    assert float(lines[0].split("ZVS C_sh")[1].split()[0]) == pytest.approx(expected * 1e12, abs=2e-3)
    assert float(lines[0].split("margin ")[1].split()[0]) == pytest.approx(expected * 1e12 - 4.0, abs=2e-3)
    assert lines[1].split() == ["C_s", "40.00", "pF", "ZVS", "C_sh", "none"]


def test_command_line_trade(capsys):
    assert classe.main(["--cs", "15.6e-12", "--cp", "27.7e-12,0.993e-12", "--vdd", "0.76", "--r-switch", "3.5",
                        "--trade"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line and line[0] in " -0123456789"]
    assert [float(row[0]) for row in rows[:-1]] == pytest.approx(list(classe.TRADE_TURN_ON), abs=1e-3)
    assert rows[-1][-2:] == ["most", "efficient"]


@pytest.mark.parametrize("arguments", [
    ["--scan-cs", "7e-12,seven", "--cp", "16e-12"],
    ["--scan-cs", ",", "--cp", "16e-12"],
    ["--trade", "--cp", "16e-12,1e-12"],
    ["--cp", "16e-12,1e-12"],
])
def test_command_line_scan_and_trade_bad_input(arguments, capsys):
    assert classe.main(arguments) == 1
    assert "classe:" in capsys.readouterr().err
