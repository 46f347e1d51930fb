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


def test_breakdown_sums_terminals_and_signs():
    start, cycles = losses.post.TOP_WINDOW
    time = np.linspace(0.0, start + (cycles + 1) * PERIOD, 40001)
    angle = 2.0 * math.pi * 900e6 * time
    zero = np.zeros_like(time)
    trace = {name: zero for terms in losses.BRANCHES.values() for pair in terms for name in pair}
    trace.update({"time": time, "v(vpa_b)": zero + 0.8, "vpa#branch": zero - 0.02, "v(rfout)": np.cos(angle),
                  "v(pa_d)": 1.0 + np.cos(angle), "v.xcore.xsw.vphd#branch": 0.01 * (1.0 + np.cos(angle)),
                  "v(vcas)": zero + 1.5, "v.xcore.xsw.vphg#branch": -0.002 + zero})
    figures = losses.breakdown(trace, 0.5)
    assert figures["drain_mw"] == pytest.approx(16.0, rel=1e-6)
    assert figures["bond_mw"] == pytest.approx(0.2, rel=1e-6)
    assert figures["load_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["fundamental_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["hv_mw"] == pytest.approx(15.0 - 3.0, rel=1e-3)


# INPUTS

def test_missing_run_folder_fails(tmp_path, capsys):
    assert losses.main([str(tmp_path)]) == 1
    assert "losses:" in capsys.readouterr().err


def test_deck_without_control_block_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\nXdrv A B C D hulvar_driver\n"
                                     "Xcsh P 0 cap_cmim w=4u l=4u\n.end\n")
    (tmp_path / "cells.spice").write_text("\n".join(f"{name} A B C D E" for name, _ in losses.CELL_PROBES))
    with pytest.raises(WaveformError):
        losses.deck(tmp_path)
