import math

import numpy as np

SYMBOL_RATE = 600e3
ROLL_OFF = 0.35
OVERSAMPLING = 16          # samples per symbol, so the code is updated at 9.6 MHz
SPAN = 8                    # filter half-length in symbols
SYMBOLS = 500               # symbols judged
SEED = 1
CHANNEL_HALF_WIDTH = 400e3  # main channel is +-400 kHz about the carrier
SEGMENT = 1024              # Welch segment for the spectrum


# INPUT CHECKS

def _table(amplitudes, phases):
    if amplitudes is None or phases is None:
        raise ValueError("the amplitude and phase tables are both needed")
    amplitude = np.asarray(amplitudes, dtype=float)
    phase = np.asarray(phases, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != phase.shape:
        raise ValueError(f"amplitude table {amplitude.shape} and phase table {phase.shape} differ")
    if amplitude.size < 2:
        raise ValueError("the table needs at least two codes")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(phase))):
        raise ValueError("the table holds a value that is not a finite number")
    if np.any(amplitude < 0) or amplitude.max() <= 0:
        raise ValueError("the amplitudes must be non-negative with at least one above zero")
    return amplitude, phase


# BASEBAND

def rrc_taps(oversampling=OVERSAMPLING, roll_off=ROLL_OFF, span=SPAN):
    """Root-raised-cosine impulse response with unit energy, time in symbols."""
    t = np.arange(-span * oversampling, span * oversampling + 1) / oversampling
    taps = np.empty_like(t)
    for index, time in enumerate(t):
        if abs(time) < 1e-12:
            taps[index] = 1.0 - roll_off + 4.0 * roll_off / math.pi
        elif abs(abs(time) - 1.0 / (4.0 * roll_off)) < 1e-12:
            taps[index] = roll_off / math.sqrt(2.0) * (
                (1.0 + 2.0 / math.pi) * math.sin(math.pi / (4.0 * roll_off))
                + (1.0 - 2.0 / math.pi) * math.cos(math.pi / (4.0 * roll_off)))
        else:
            taps[index] = ((math.sin(math.pi * time * (1.0 - roll_off))
                            + 4.0 * roll_off * time * math.cos(math.pi * time * (1.0 + roll_off)))
                           / (math.pi * time * (1.0 - (4.0 * roll_off * time) ** 2)))
    return taps / math.sqrt(np.sum(taps ** 2))


def dqpsk_symbols(count, seed=SEED):
    """pi/4-DQPSK symbols on the unit circle, Gray-coded phase steps."""
    steps = np.array([1, 3, -1, -3]) * math.pi / 4.0  # dibits 00, 01, 10, 11
    dibits = np.random.default_rng(seed).integers(0, 4, count)
    return np.exp(1j * np.cumsum(steps[dibits]))


def shape(symbols, taps, oversampling=OVERSAMPLING):
    impulses = np.zeros(len(symbols) * oversampling, dtype=complex)
    impulses[::oversampling] = symbols
    return np.convolve(impulses, taps)


# QUANTISER

def choose_codes(envelope, amplitude):
    """Index of the table amplitude nearest to each envelope sample.

    The envelope's peak is scaled onto the largest amplitude in the table, so an
    envelope below the smallest amplitude is clipped there.
    """
    scaled = envelope * (amplitude.max() / envelope.max())
    return np.argmin(np.abs(scaled[:, None] - amplitude[None, :]), axis=1)


# MEASUREMENTS

def evm_db(received, reference):
    """RMS error vector over RMS reference, after one least-squares complex gain."""
    received = np.asarray(received, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if received.shape != reference.shape or received.size == 0:
        raise ValueError("received and reference symbols must be equal, non-empty arrays")
    if not np.all(np.isfinite(received)):
        raise ValueError("a received symbol is not a finite number")
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    if abs(gain) == 0:
        raise ValueError("the received symbols carry none of the reference")
    error = received / gain - reference
    return 10.0 * math.log10(np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2)), gain


def spectrum(signal, sample_rate, segment=SEGMENT):
    """Welch power spectrum with a Hann window and half-overlapping segments."""
    signal = np.asarray(signal, dtype=complex)
    if signal.size < segment:
        raise ValueError(f"{signal.size} samples are fewer than one {segment}-sample segment")
    window = np.hanning(segment)
    starts = range(0, signal.size - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.fft(signal[start:start + segment] * window)) ** 2
                     for start in starts], axis=0)
    return np.fft.fftfreq(segment, 1.0 / sample_rate), power


def acpr_db(signal, sample_rate, half_width=CHANNEL_HALF_WIDTH):
    """Power in the worse adjacent channel over the main channel.

    The main channel spans +-half_width about the carrier, and each adjacent
    channel is the next 2 half_width band above or below it.
    """
    frequency, power = spectrum(signal, sample_rate)
    if 3.0 * half_width >= sample_rate / 2.0:
        raise ValueError("the sample rate does not reach the adjacent channels")
    main = np.sum(power[np.abs(frequency) <= half_width])
    upper = np.sum(power[(frequency > half_width) & (frequency <= 3.0 * half_width)])
    lower = np.sum(power[(frequency < -half_width) & (frequency >= -3.0 * half_width)])
    if main <= 0:
        raise ValueError("the main channel holds no power")
    return 10.0 * math.log10(max(upper, lower) / main), 10.0 * math.log10(lower / main), \
        10.0 * math.log10(upper / main)


# CHAIN

def evm_figures(amplitudes, phases, symbols=SYMBOLS, seed=SEED, oversampling=OVERSAMPLING):
    """EVM and ACPR of the table-quantised pi/4-DQPSK signal.

    amplitudes and phases (rad) are indexed by code. The returned dict holds
    evm_db, acpr_db, acpr_lower_db, acpr_upper_db, the received and reference
    symbols (received scaled by the fitted gain) and the codes chosen.
    """
    amplitude, phase = _table(amplitudes, phases)
    taps = rrc_taps(oversampling)
    reference = dqpsk_symbols(symbols + 2 * SPAN, seed)
    baseband = shape(reference, taps, oversampling)

    codes = choose_codes(np.abs(baseband), amplitude)
    transmitted = amplitude[codes] * np.exp(1j * (np.angle(baseband) + phase[codes]))

    filtered = np.convolve(transmitted, taps)
    delay = len(taps) - 1  # both filters together
    instants = delay + oversampling * np.arange(len(reference))
    judged = slice(SPAN, SPAN + symbols)
    received = filtered[instants][judged]
    evm, gain = evm_db(received, reference[judged])

    settled = transmitted[(len(taps) - 1):-(len(taps) - 1)]
    acpr, lower, upper = acpr_db(settled, SYMBOL_RATE * oversampling)
    return {
        "evm_db": evm,
        "acpr_db": acpr,
        "acpr_lower_db": lower,
        "acpr_upper_db": upper,
        "received": received / gain,
        "reference": reference[judged],
        "codes": codes,
        "oversampling": oversampling,
    }
