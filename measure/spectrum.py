"""SNDR and SFDR of a coherently sampled record, no window."""

import numpy as np


def _record(codes):
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError("a record needs at least 16 samples in one dimension")
    if not np.isfinite(samples).all():
        raise ValueError("the record holds a value that is not a finite number")
    if np.ptp(samples) == 0:
        raise ValueError("the record is constant, there is no signal")
    return samples


def power_spectrum(codes):
    """One-sided power per bin of a record, DC removed."""
    samples = _record(codes)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[1:] *= 2
    if samples.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sndr_sfdr(codes, signal_bin=None):
    """SNDR and SFDR in dB of a coherent record.

    The signal sits in one bin (the largest one unless signal_bin is given).
    SNDR compares it with every other bin but DC; SFDR with the largest other
    bin.
    """
    spectrum = power_spectrum(codes)
    if signal_bin is None:
        signal_bin = int(np.argmax(spectrum[1:])) + 1
    if not 0 < signal_bin < spectrum.size:
        raise ValueError(f"signal bin {signal_bin} lies outside 1..{spectrum.size - 1}")
    signal = spectrum[signal_bin]
    others = np.delete(spectrum[1:], signal_bin - 1)
    noise = others.sum()
    spur = others.max()
    if noise == 0:
        return float("inf"), float("inf")
    return float(10 * np.log10(signal / noise)), float(10 * np.log10(signal / spur))


def coherent_bin(samples, frequency, sample_rate):
    """Bin of a tone in a record, which must hold a whole number of cycles."""
    cycles = frequency * samples / sample_rate
    if abs(cycles - round(cycles)) > 1e-9:
        raise ValueError(f"{cycles} cycles in the record is not a whole number")
    return int(round(cycles))
