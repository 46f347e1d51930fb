import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import steps  # noqa: E402


def test_committed_decks_are_current():
    assert steps.main([str(BENCH), "--check"]) == 0


def test_check_fails_on_a_stale_or_missing_deck(tmp_path, capsys):
    assert steps.main([str(tmp_path), "--check"]) == 1
    assert "sweep.sp" in capsys.readouterr().err
    assert steps.main([str(tmp_path)]) == 0
    assert steps.main([str(tmp_path), "--check"]) == 0
    deck = tmp_path / "sweepdown_low.sp"
    deck.write_text(deck.read_text().replace("tran 10p", "tran 20p"))
    assert steps.main([str(tmp_path), "--check"]) == 1


@pytest.fixture
def timing(monkeypatch):
    monkeypatch.setattr(steps, "FIRST", 100e-9)
    monkeypatch.setattr(steps, "DWELL", 20e-9)
    monkeypatch.setattr(steps, "LOW_ENTRY", 40e-9)
    monkeypatch.setattr(steps, "HOLD", 150e-9)


def test_read_windows_follow_the_timing(timing):
    high = steps.high_ends()
    assert high[0] == (100e-9, 31)
    assert high[1] == (120e-9, 30)
    assert high[-1] == (400e-9, 16)
    low = steps.low_ends()
    assert low[0] == (140e-9, 16)
    assert low[16] == (460e-9, 0)
    assert low[-2:] == ((610e-9, 0), (630e-9, 1))
    assert steps.sweep_stop() == pytest.approx(720e-9)


def test_line_edges_in_the_decks(timing):
    sweep = steps.sweep_deck()
    assert "Vth0 th0_s 0 pwl(0 0 100n 0 100.1n {vdd})" in sweep
    assert "Vth30 th30_s 0 pwl(0 0 700n 0 700.1n {vdd})" in sweep
    assert "tran 10p 720n 0 20p" in sweep
    assert "meas tran po_floor_1 min v(xcore.xarr.x1_po) from=130n to=720n" in sweep
    assert "meas tran pd_max_2 max v(xcore.xarr.x2_pd) from=12n to=140n" in sweep
    high = steps.high_deck()
    assert "Vth30 th30_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)" in high
    assert "Vth16 th16_s 0 pwl(0 {vdd} 380n {vdd} 380.1n 0)" in high
    assert "Vth15 th15_s 0 {vdd}\n" in high
    assert "tran 10p 400n 0 20p" in high
    low = steps.low_deck()
    assert "Vth0 th0_s 0 pwl(0 {vdd} 440n {vdd} 440.1n 0 610n 0 610.1n {vdd})" in low
    assert "Vth15 th15_s 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)" in low
    assert "Vth16 th16_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)" in low
    assert "tran 10p 630n 0 20p" in low


def test_every_line_steps_exactly_once_in_the_sweep():
    sweep = steps.sweep_deck()
    for line in range(steps.CELLS):
        source = next(text for text in sweep.splitlines() if text.startswith(f"Vth{line} "))
        assert source.count("{vdd}") == 1
