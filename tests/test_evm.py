import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import evm  # noqa: E402

RATE = evm.SYMBOL_RATE * evm.OVERSAMPLING


def tones(*pairs, samples=8192):
    t = np.arange(samples) / RATE
    return sum(amplitude * np.exp(2j * math.pi * frequency * t) for frequency, amplitude in pairs)


# PULSE AND SYMBOLS

def test_rrc_has_unit_energy_and_no_intersymbol_interference():
    taps = evm.rrc_taps()
    assert np.sum(taps ** 2) == pytest.approx(1.0)
    pulse = np.convolve(taps, taps)
    centre = len(taps) - 1
    assert pulse[centre] == pytest.approx(1.0, rel=1e-3)
    for k in range(1, 6):
        assert abs(pulse[centre + k * evm.OVERSAMPLING]) < 2e-3
        assert abs(pulse[centre - k * evm.OVERSAMPLING]) < 2e-3


def test_dqpsk_steps_are_odd_multiples_of_a_quarter_turn():
    symbols = evm.dqpsk_symbols(200)
    steps = np.angle(symbols[1:] / symbols[:-1]) / (math.pi / 4)
    assert np.allclose(np.abs(symbols), 1.0)
    assert np.allclose(steps, np.round(steps), atol=1e-9)
    assert set(np.round(steps).astype(int)) == {-3, -1, 1, 3}


# CODE CHOICE

def test_codes_follow_the_nearest_scaled_amplitude():
    table = np.array([0.2, 0.6, 1.0])
    assert list(evm.choose_codes(np.array([0.0, 0.5, 1.0]), table)) == [0, 1, 2]
    assert list(evm.choose_codes(np.array([0.0, 1.0, 2.0]), table)) == [0, 1, 2]
    assert list(evm.choose_codes(np.array([0.0, 0.5, 1.0]), table[::-1])) == [2, 1, 0]


# EVM

def test_evm_of_a_known_error_survives_gain_and_rotation():
    reference = np.exp(1j * math.pi / 4 * np.arange(8))
    error = 0.1 * reference * np.array([1j, -1j] * 4)  # orthogonal to the reference
    assert evm.evm_db(reference + error, reference)[0] == pytest.approx(-20.0, abs=1e-9)
    turned = 2.0 * np.exp(0.3j) * (reference + error)
    assert evm.evm_db(turned, reference)[0] == pytest.approx(-20.0, abs=1e-9)
    assert evm.evm_db(reference + 2 * error, reference)[0] == pytest.approx(-13.98, abs=0.01)


def test_dense_table_gives_a_clean_signal():
    figures = evm.evm_figures(np.linspace(0.0, 1.0, 4096), np.zeros(4096))
    assert figures["evm_db"] < -45
    assert figures["acpr_db"] < -40
    assert len(figures["received"]) == evm.SYMBOLS


def test_scale_order_and_common_phase_do_not_matter():
    amplitude = np.geomspace(0.3, 1.0, 32)
    phase = np.linspace(0.0, 0.2, 32)
    base = evm.evm_figures(amplitude, phase)["evm_db"]
    assert evm.evm_figures(3.0 * amplitude, phase)["evm_db"] == pytest.approx(base, abs=1e-9)
    assert evm.evm_figures(amplitude, phase + 0.5)["evm_db"] == pytest.approx(base, abs=1e-9)
    assert evm.evm_figures(amplitude[::-1], phase[::-1])["evm_db"] == pytest.approx(base, abs=1e-9)


def test_phase_error_between_codes_and_narrow_range_raise_the_evm():
    amplitude = np.geomspace(0.3, 1.0, 32)
    flat = evm.evm_figures(amplitude, np.zeros(32))["evm_db"]
    alternating = evm.evm_figures(amplitude, 0.2 * (-1.0) ** np.arange(32))["evm_db"]
    narrow = evm.evm_figures(np.geomspace(0.8, 1.0, 32), np.zeros(32))["evm_db"]
    assert alternating > flat + 10
    assert narrow > flat + 10


# ACPR

@pytest.mark.parametrize("upper, lower", [(0.1, 0.05), (0.05, 0.1)])
def test_acpr_takes_the_worse_adjacent_channel(upper, lower):
    signal = tones((100e3, 1.0), (800e3, upper), (-800e3, lower))
    worst, lower_db, upper_db = evm.acpr_db(signal, RATE)
    assert worst == pytest.approx(-20.0, abs=0.2)
    assert upper_db == pytest.approx(20 * math.log10(upper), abs=0.2)
    assert lower_db == pytest.approx(20 * math.log10(lower), abs=0.2)


def test_tone_outside_both_adjacent_channels_is_not_counted():
    worst, _, _ = evm.acpr_db(tones((100e3, 1.0), (2.0e6, 0.5)), RATE)
    assert worst < -50


# BAD INPUT

@pytest.mark.parametrize("amplitudes, phases", [
    (None, np.zeros(32)),
    (np.ones(32), None),
    (np.ones(32), np.zeros(31)),
    (np.r_[np.ones(31), np.nan], np.zeros(32)),
    (np.ones(32), np.r_[np.zeros(31), np.inf]),
    (np.zeros(32), np.zeros(32)),
    (np.r_[np.ones(31), -0.1], np.zeros(32)),
    (np.ones(1), np.zeros(1)),
    (np.ones((4, 8)), np.zeros((4, 8))),
])
def test_garbled_table_fails(amplitudes, phases):
    with pytest.raises(ValueError):
        evm.evm_figures(amplitudes, phases)


def test_short_or_empty_inputs_fail():
    with pytest.raises(ValueError):
        evm.acpr_db(np.ones(100), RATE)
    with pytest.raises(ValueError):
        evm.evm_db(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        evm.evm_db(np.array([np.nan, 1.0]), np.array([1.0, 1.0]))
