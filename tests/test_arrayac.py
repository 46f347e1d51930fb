import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import arrayac  # noqa: E402

CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * 900e6


def _log(path, c_p, g_p=None, c_sh=(1.5e-12, 4.2e-12), g_sh=(4e-4, 8e-4), order=None):
    """Write a run.log with RFOUT admittance G + j w C_p per code and PA_D at codes 0 and 31."""
    g_p = g_p or [1e-3 * (32 - code) for code in range(32)]
    lines = [f"arrayac code {code} rfout {g_p[code]:.9g} {OMEGA * c_p[code]:.9g}" for code in range(32)]
    lines += [f"arrayac code {code} pa_d {g:.9g} {OMEGA * c:.9g}" for code, g, c in zip((0, 31), g_sh, c_sh)]
    if order == "reversed":
        lines.reverse()
    path.write_text("Note: a line ngspice prints\n" + "\n".join(lines) + "\n")
    return path


def _levels(narrow_step):
    """C_p falling by 0.9 pF per code from 28 pF, with one step of 0.6 of the rest at narrow_step."""
    steps = [0.9e-12] * 31
    steps[narrow_step] = 0.54e-12
    levels = [28e-12]
    for step in steps:
        levels.append(levels[-1] - step)
    return levels


@pytest.mark.parametrize("narrow_step", [0, 30])
def test_dnl_known_answer_in_both_orders(tmp_path, narrow_step):
    levels = _levels(narrow_step)
    mean = (levels[0] - levels[-1]) / 31
    for order in (None, "reversed"):
        rfout, pa_d = arrayac.read_admittances(_log(tmp_path / "run.log", levels, order=order))
        result = arrayac.figures(rfout, pa_d)
        assert result["cp_dnl_min_lsb"] == pytest.approx(0.54e-12 / mean - 1, abs=1e-6)
        assert result["cp_dnl_max_lsb"] == pytest.approx(0.9e-12 / mean - 1, abs=1e-6)
        assert result["cp_code0_pf"] == pytest.approx(28.0, rel=1e-6)
        assert result["cp_code31_pf"] == pytest.approx(levels[-1] * 1e12, rel=1e-6)
        assert result["csh_code0_pf"] == pytest.approx(1.5, rel=1e-6)
        assert result["csh_code31_pf"] == pytest.approx(4.2, rel=1e-6)


def test_rising_levels_give_the_same_dnl():
    levels = _levels(7)
    assert min(arrayac.dnl(levels[::-1])) == pytest.approx(min(arrayac.dnl(levels)), abs=1e-9)


def test_step_q_takes_the_lowest_cell(tmp_path):
    levels = _levels(3)
    conductance = [1e-3 * (32 - code) for code in range(32)]
    conductance[10] = conductance[11] + 0.1  # code step 10 to 11 loses 0.1 S
    rfout, pa_d = arrayac.read_admittances(_log(tmp_path / "run.log", levels, g_p=conductance))
    result = arrayac.figures(rfout, pa_d)
    assert result["q_output_min"] == pytest.approx(OMEGA * 0.9e-12 / 0.1, rel=1e-6)
    assert result["q_drain_span"] == pytest.approx(OMEGA * 2.7e-12 / 4e-4, rel=1e-6)


def test_missing_code_fails(tmp_path):
    path = _log(tmp_path / "run.log", _levels(0))
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "code 17 rfout" not in line))
    with pytest.raises(arrayac.AdmittanceError, match="17"):
        arrayac.read_admittances(path)


def test_extra_drain_code_fails(tmp_path):
    path = _log(tmp_path / "run.log", _levels(0))
    path.write_text(path.read_text() + "arrayac code 5 pa_d 0.001 0.02\n")
    with pytest.raises(arrayac.AdmittanceError, match="pa_d"):
        arrayac.read_admittances(path)


def test_repeated_code_fails(tmp_path):
    path = _log(tmp_path / "run.log", _levels(0))
    path.write_text(path.read_text() + "arrayac code 4 rfout 0.001 0.02\n")
    with pytest.raises(arrayac.AdmittanceError, match="twice"):
        arrayac.read_admittances(path)


def test_garbled_line_fails():
    with pytest.raises(arrayac.AdmittanceError, match="garbled"):
        arrayac.read_admittances(CASES / "arrayac_garbled.log")


def test_flat_levels_fail():
    with pytest.raises(arrayac.AdmittanceError, match="span"):
        arrayac.dnl([1e-12] * 32)


def test_missing_log_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "arrayac.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
