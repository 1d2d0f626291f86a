"""Spurious-free dynamic range of a coherently sampled record."""

import numpy as np


def _magnitudes(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("need a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds non-finite samples")
    if np.ptp(samples) == 0:
        raise ValueError("record is constant")

    # DC bin dropped; bins up to Nyquist
    return np.abs(np.fft.rfft(samples - samples.mean()))[1:]


def tone_bin(samples):
    """Index (from 1) of the largest non-DC bin."""
    return int(np.argmax(_magnitudes(samples))) + 1


def sfdr_dbc(samples):
    """Tone over the largest other non-DC bin, in dB.

    The record must hold a whole number of input cycles: no window is applied,
    so a non-coherent tone leaks and reads as a low SFDR.
    """
    magnitudes = _magnitudes(samples)
    tone = int(np.argmax(magnitudes))
    spurs = np.delete(magnitudes, tone)
    largest_spur = max(spurs.max(), 1e-15 * magnitudes[tone])
    return 20 * np.log10(magnitudes[tone] / largest_spur)
