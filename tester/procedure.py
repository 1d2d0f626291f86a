"""Offset, gain and timing skew of both channels from their TEST-mode codes."""

from dataclasses import dataclass

import numpy as np

from measure.sinefit import fit_sine

MID_CODE = 127.5
CODES = 256
OFFSET_CODE_RANGE = (-16, 15)

# A phase step beyond this is not skew: pairing A with the B sample taken one period earlier
# reads about 400 ps at 49 MHz
SKEW_BOUND = 50e-12


@dataclass
class Channel:
    offset_lsb: float  # mean code less the middle of the range
    amplitude_lsb: float
    phase_rad: float  # of amplitude*cos(2*pi*f*t + phase), t on the channel's nominal instants


@dataclass
class Report:
    frequency_hz: float
    a: Channel
    b: Channel
    gain_ratio: float  # B's amplitude over A's
    skew_s: float  # B's sampling instant less its nominal one, relative to A; positive when B is late
    offset_code_a: int
    offset_code_b: int


def _codes(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: codes must form one record")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: non-finite code")
    if np.any((values < 0) | (values > CODES - 1)) or np.any(values != np.round(values)):
        raise ValueError(f"{name}: codes must be whole numbers from 0 to {CODES - 1}")
    return values


def common_frequency_fit(times_a, values_a, times_b, values_b, frequency, iterations=30):
    """Least-squares fit of one sine frequency to both records, each with its own amplitude, phase and offset."""
    times = np.concatenate([times_a, times_b])
    centre = times.mean()
    records = [(np.asarray(times_a) - centre, values_a), (np.asarray(times_b) - centre, values_b)]
    omega = 2 * np.pi * frequency

    def columns(shifted, omega):
        return np.cos(omega * shifted), np.sin(omega * shifted)

    # Linear start at the given frequency
    coefficients = []
    for shifted, values in records:
        cosine, sine = columns(shifted, omega)
        basis = np.column_stack([cosine, sine, np.ones_like(shifted)])
        coefficients.append(np.linalg.lstsq(basis, values, rcond=None)[0])

    # Gauss-Newton on six linear terms and the shared frequency
    for _ in range(iterations):
        blocks, targets = [], []
        for index, ((shifted, values), (a, b, _)) in enumerate(zip(records, coefficients)):
            cosine, sine = columns(shifted, omega)
            block = np.zeros((shifted.size, 7))
            block[:, 3 * index:3 * index + 3] = np.column_stack([cosine, sine, np.ones_like(shifted)])
            block[:, 6] = shifted * (-a * sine + b * cosine)
            blocks.append(block)
            targets.append(values)
        solution = np.linalg.lstsq(np.vstack(blocks), np.concatenate(targets), rcond=None)[0]
        coefficients = [solution[0:3], solution[3:6]]
        omega += solution[6]
        if abs(solution[6]) < 1e-12 * omega:
            break

    channels = []
    for a, b, offset in coefficients:
        amplitude = float(np.hypot(a, b))
        if amplitude == 0:
            raise ValueError("a record holds no tone")
        phase = float(np.angle(np.exp(1j * (np.arctan2(-b, a) - omega * centre))))
        channels.append((amplitude, phase, float(offset)))
    return omega / (2 * np.pi), channels


def offset_codes(offset_a_lsb, offset_b_lsb):
    """OFFSET_A and OFFSET_B: their difference is the channels' measured difference rounded to whole LSB."""
    low, high = OFFSET_CODE_RANGE
    difference = int(np.rint(offset_a_lsb - offset_b_lsb))
    code_a = int(np.rint((offset_a_lsb + offset_b_lsb + difference) / 2))
    code_a = min(max(code_a, low + max(difference, 0)), high + min(difference, 0))
    code_b = code_a - difference
    if not (low <= code_a <= high and low <= code_b <= high):
        raise ValueError(f"channel offsets {offset_a_lsb:.2f} and {offset_b_lsb:.2f} LSB lie beyond the correction range")
    return code_a, code_b


def measure(code_a, code_b, frequency_hz, channel_rate_hz=50e6):
    """Tester report from TEST-mode pairs: code_a[k] sampled at k/channel_rate, code_b[k] half a channel period later.

    We fit each channel alone and then refit both at one common frequency, so that two
    independently wandering frequency estimates do not spoil the phase difference, and with
    it the skew. frequency_hz is the generator's frequency, which may lie above the channel rate's Nyquist
    frequency, so each channel alone sees an alias. The fit works on the true instants and
    therefore returns the input's own phase.
    """
    code_a = _codes(code_a, "channel A")
    code_b = _codes(code_b, "channel B")
    if code_a.size != code_b.size:
        raise ValueError(f"channel A has {code_a.size} codes and channel B {code_b.size}; TEST mode gives pairs")
    if code_a.size < 64:
        raise ValueError(f"{code_a.size} pairs are too few for a sine fit")
    if not (np.isfinite(channel_rate_hz) and channel_rate_hz > 0):
        raise ValueError(f"channel rate must be positive: {channel_rate_hz}")
    for name, values in (("channel A", code_a), ("channel B", code_b)):
        if np.ptp(values) < 4:
            raise ValueError(f"{name}: the record holds no tone")

    period = 1 / channel_rate_hz
    times_a = np.arange(code_a.size) * period
    times_b = times_a + period / 2

    # Each channel alone, then both at one frequency
    start = np.mean([fit_sine(times, values, frequency_hz).frequency
                     for times, values in ((times_a, code_a), (times_b, code_b))])
    frequency, ((amplitude_a, phase_a, offset_a), (amplitude_b, phase_b, offset_b)) = \
        common_frequency_fit(times_a, code_a, times_b, code_b, start)

    # A late B sample sees the tone further on: phase_b = phase_a + 2*pi*f*skew
    phase_difference = np.angle(np.exp(1j * (phase_b - phase_a)))
    skew = phase_difference / (2 * np.pi * frequency)
    if abs(skew) > SKEW_BOUND:
        raise ValueError(f"skew of {skew * 1e12:.0f} ps: the pairs are out of order or the frequency is wrong")

    code_offset_a, code_offset_b = offset_codes(offset_a - MID_CODE, offset_b - MID_CODE)
    return Report(
        frequency_hz=float(frequency),
        a=Channel(offset_a - MID_CODE, amplitude_a, phase_a),
        b=Channel(offset_b - MID_CODE, amplitude_b, phase_b),
        gain_ratio=amplitude_b / amplitude_a,
        skew_s=float(skew),
        offset_code_a=code_offset_a,
        offset_code_b=code_offset_b,
    )


def skew_error_ratio(estimated_s, injected_s):
    """Error of a skew estimate over the larger of 10 % of the true skew and 0.3 ps."""
    return abs(estimated_s - injected_s) / max(0.1 * abs(injected_s), 0.3e-12)
