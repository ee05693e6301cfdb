# =============================================================================
# evm.py : 256-QAM OFDM test signal and EVM measurement
# =============================================================================

import numpy as np

from model.measure import MeasurementError

FFT_SIZE     = 64
USED_BINS    = np.r_[-26:0, 1:27]
OVERSAMPLING = 4


# -----------------------------------------------------------------------------
# Test signal
# -----------------------------------------------------------------------------

def qam256(rng, count):
    """Unit-power 256-QAM symbols, every level equally likely."""
    levels = np.arange(-15, 16, 2, dtype=float)
    symbols = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return symbols / np.sqrt(170.0)


def used_mask(size):
    mask = np.zeros(size, dtype=bool)
    mask[USED_BINS % size] = True
    return mask


def ofdm_qam256(seed, symbols=64):
    """Oversampled OFDM baseband with 256-QAM on 52 bins, unit mean power."""
    rng = np.random.default_rng(seed)
    size = FFT_SIZE * OVERSAMPLING
    spectrum = np.zeros((symbols, size), dtype=complex)
    spectrum[:, USED_BINS % size] = qam256(rng, symbols * USED_BINS.size).reshape(symbols, -1)
    signal = np.fft.ifft(spectrum, axis=1).ravel()
    return signal / np.sqrt(np.mean(np.abs(signal) ** 2))


def clip_and_filter(signal, papr_target_db, iterations=16):
    """Repeated clipping and in-band filtering down to a target PAPR.

    Each symbol is filtered on its own bins, so no energy leaves the band.
    The filter regrows the peaks a little, so the result is measured, not
    assumed.
    """
    size = FFT_SIZE * OVERSAMPLING
    if signal.size % size:
        raise MeasurementError(f"signal length {signal.size} is not whole OFDM symbols")
    mask = used_mask(size)
    shaped = np.asarray(signal, dtype=complex).copy()
    for _ in range(int(iterations)):
        rms = np.sqrt(np.mean(np.abs(shaped) ** 2))
        limit = rms * 10 ** (papr_target_db / 20)
        magnitude = np.abs(shaped)
        over = magnitude > limit
        shaped[over] *= limit / magnitude[over]
        spectrum = np.fft.fft(shaped.reshape(-1, size), axis=1)
        spectrum[:, ~mask] = 0
        shaped = np.fft.ifft(spectrum, axis=1).ravel()
    return shaped / np.sqrt(np.mean(np.abs(shaped) ** 2))


def demodulate(signal):
    """Used bins of every OFDM symbol, as a receiver sees them."""
    size = FFT_SIZE * OVERSAMPLING
    signal = np.asarray(signal, dtype=complex)
    if signal.size == 0 or signal.size % size:
        raise MeasurementError(f"signal length {signal.size} is not whole OFDM symbols")
    return np.fft.fft(signal.reshape(-1, size), axis=1)[:, used_mask(size)].ravel()


def papr_db(signal):
    power = np.abs(np.asarray(signal, dtype=complex)) ** 2
    if power.size == 0 or not np.all(np.isfinite(power)) or np.mean(power) == 0:
        raise MeasurementError("PAPR of an empty, silent or non-finite signal")
    return float(10 * np.log10(np.max(power) / np.mean(power)))


# -----------------------------------------------------------------------------
# Error vector magnitude
# -----------------------------------------------------------------------------

def complex_gain(reference, measured):
    """Least-squares g in measured = g * reference."""
    reference, measured = paired(reference, measured)
    return complex(np.vdot(reference, measured) / np.vdot(reference, reference))


def paired(reference, measured):
    reference = np.asarray(reference, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    if reference.shape != measured.shape or reference.ndim != 1 or reference.size == 0:
        raise MeasurementError("reference and measured signals differ in shape or are empty")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))):
        raise MeasurementError("a signal holds a non-finite sample")
    if not np.any(reference):
        raise MeasurementError("the reference signal is silent")
    return reference, measured


def evm_pct(reference, measured):
    """rms error after one complex gain, over the rms of the scaled reference."""
    reference, measured = paired(reference, measured)
    gain = complex_gain(reference, measured)
    if gain == 0:
        raise MeasurementError("the measured signal carries none of the reference")
    ideal = gain * reference
    error = measured - ideal
    return float(100 * np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(ideal) ** 2)))
