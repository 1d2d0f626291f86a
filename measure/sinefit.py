"""Four-parameter sine fit (IEEE 1057) and the SINAD that follows from it."""

from dataclasses import dataclass

import numpy as np


@dataclass
class SineFit:
    amplitude: float
    phase: float  # radians, of amplitude*cos(2*pi*frequency*t + phase)
    offset: float
    frequency: float
    residual_rms: float

    @property
    def sinad_db(self):
        return 20 * np.log10(self.amplitude / np.sqrt(2) / self.residual_rms)


def _check(times, values, frequency):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be one-dimensional and of equal length")
    if times.size < 8:
        raise ValueError("a four-parameter fit needs at least 8 samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite time or value")
    if np.any(np.diff(np.sort(times)) == 0):
        raise ValueError("two samples share one time")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive: {frequency}")
    return times, values


def fit_sine(times, values, frequency, iterations=30):
    """Fit amplitude, phase, offset and frequency, starting from the given frequency.

    Times need not be uniform, so an interleaved record is fitted on the instants
    at which each sample was taken.
    """
    times, values = _check(times, values, frequency)

    # Centre time to keep the frequency column well conditioned
    centre = times.mean()
    shifted = times - centre
    omega = 2 * np.pi * frequency

    def linear_fit(omega):
        basis = np.column_stack([np.cos(omega * shifted), np.sin(omega * shifted), np.ones_like(shifted)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients

    a, b, c = linear_fit(omega)
    for _ in range(iterations):
        basis = np.column_stack([
            np.cos(omega * shifted),
            np.sin(omega * shifted),
            np.ones_like(shifted),
            shifted * (-a * np.sin(omega * shifted) + b * np.cos(omega * shifted)),
        ])
        (a, b, c, step), *_ = np.linalg.lstsq(basis, values, rcond=None)
        omega += step
        if abs(step) < 1e-12 * omega:
            break

    # a*cos(w t') + b*sin(w t') = A*cos(w t' + p) with p = atan2(-b, a)
    amplitude = float(np.hypot(a, b))
    phase_at_centre = np.arctan2(-b, a)
    phase = float(np.angle(np.exp(1j * (phase_at_centre - omega * centre))))
    model = a * np.cos(omega * shifted) + b * np.sin(omega * shifted) + c
    residual = float(np.sqrt(np.mean((values - model) ** 2)))
    if amplitude == 0:
        raise ValueError("the record holds no tone")
    return SineFit(amplitude, phase, float(c), float(omega / (2 * np.pi)), max(residual, 1e-300))
