import numpy as np
import pytest

from tester.procedure import measure, offset_codes, skew_error_ratio

CHANNEL_RATE = 50e6
PAIRS = 16384
# 16055 cycles in 32768 aggregate samples: about 48.996 MHz, aliased to 1 MHz in each channel
ALIASED = 16055 / 32768 * 2 * CHANNEL_RATE
LOW = 1013 / 32768 * 2 * CHANNEL_RATE


def quantiser(frequency, skew_s=0.0, offsets=(0.0, 0.0), gains=(1.0, 1.0), amplitude=120.0, phase=0.4,
              noise_lsb=0.0, pairs=PAIRS, seed=5):
    """Codes of two ideal 8-bit channels, B half a channel period after A plus its skew."""
    generator = np.random.default_rng(seed)
    times_a = np.arange(pairs) / CHANNEL_RATE
    times_b = times_a + 0.5 / CHANNEL_RATE + skew_s
    records = []
    for times, offset, gain in zip((times_a, times_b), offsets, gains):
        analog = 127.5 + offset + gain * amplitude * np.sin(2 * np.pi * frequency * times + phase)
        analog += noise_lsb * generator.standard_normal(pairs)
        records.append(np.clip(np.floor(analog + 0.5), 0, 255))
    return records


# Known answers

@pytest.mark.parametrize("frequency", [ALIASED, LOW])
@pytest.mark.parametrize("skew_ps", [-20.0, -2.0, 2.0, 20.0])
def test_skew_of_either_sign(frequency, skew_ps):
    code_a, code_b = quantiser(frequency, skew_s=skew_ps * 1e-12, noise_lsb=0.3)
    report = measure(code_a, code_b, frequency)
    # At 1 MHz a picosecond is a phase of 6 urad, far under the quantiser's noise
    limit = 0.3 if frequency == ALIASED else 12.0
    assert report.skew_s * 1e12 == pytest.approx(skew_ps, abs=limit)
    assert report.frequency_hz == pytest.approx(frequency, rel=1e-7)


def test_aliased_tone_reads_skew_tightly():
    # The 49 MHz tone gives 49 times the phase of the 1 MHz alias for the same skew
    code_a, code_b = quantiser(ALIASED, skew_s=7e-12, noise_lsb=0.3)
    assert measure(code_a, code_b, ALIASED).skew_s == pytest.approx(7e-12, abs=0.5e-12)


def test_no_skew_reads_none():
    code_a, code_b = quantiser(ALIASED, noise_lsb=0.3)
    assert abs(measure(code_a, code_b, ALIASED).skew_s) < 0.5e-12


def test_offset_and_gain_of_each_channel():
    code_a, code_b = quantiser(ALIASED, offsets=(5.0, -3.0), gains=(1.0, 0.97), noise_lsb=0.3)
    report = measure(code_a, code_b, ALIASED)
    assert report.a.offset_lsb == pytest.approx(5.0, abs=0.05)
    assert report.b.offset_lsb == pytest.approx(-3.0, abs=0.05)
    assert report.gain_ratio == pytest.approx(0.97, abs=1e-3)
    assert report.a.amplitude_lsb == pytest.approx(120.0, rel=2e-3)
    assert (report.offset_code_a, report.offset_code_b) == (5, -3)


def test_offset_codes_keep_the_rounded_difference():
    assert offset_codes(5.2, -3.1) == (5, -3)
    assert offset_codes(-3.1, 5.2) == (-3, 5)
    assert offset_codes(0.4, -0.4) == (0, -1) or offset_codes(0.4, -0.4) == (1, 0)
    # Near the end of the range the pair moves together
    code_a, code_b = offset_codes(15.4, 12.0)
    assert code_a - code_b == 3 and code_a <= 15


def test_offset_beyond_correction_fails():
    with pytest.raises(ValueError):
        offset_codes(20.0, -20.0)


def test_skew_error_ratio_in_both_regimes():
    assert skew_error_ratio(10.5e-12, 10e-12) == pytest.approx(0.5)
    assert skew_error_ratio(9.5e-12, 10e-12) == pytest.approx(0.5)
    assert skew_error_ratio(2.15e-12, 2e-12) == pytest.approx(0.5)
    assert skew_error_ratio(-2.15e-12, -2e-12) == pytest.approx(0.5)


# Garbled input

@pytest.mark.parametrize("garble", [
    lambda a, b: (a[:-1], b),
    lambda a, b: (a[:10], b[:10]),
    lambda a, b: (np.where(np.arange(a.size) == 7, np.nan, a), b),
    lambda a, b: (a, np.where(np.arange(b.size) == 7, 256, b)),
    lambda a, b: (a, b + 0.5),
    lambda a, b: (a, np.full(b.size, 128.0)),
    lambda a, b: (np.stack([a, a]), b),
])
def test_garbled_records_fail(garble):
    code_a, code_b = quantiser(ALIASED, skew_s=5e-12, pairs=1024)
    with pytest.raises(ValueError):
        measure(*garble(code_a, code_b), ALIASED)


def test_pairs_out_of_order_fail():
    # Each A code paired with the B sample taken one period earlier
    code_a, code_b = quantiser(ALIASED, skew_s=5e-12, noise_lsb=0.3)
    with pytest.raises(ValueError):
        measure(code_a[1:], code_b[:-1], ALIASED)


def test_channels_read_the_other_way_round_give_the_opposite_skew():
    # B sampled 10 ns + 5 ps after A, so A comes 10 ns - 5 ps after B
    code_a, code_b = quantiser(ALIASED, skew_s=5e-12, noise_lsb=0.3)
    report = measure(code_b[:-1], code_a[1:], ALIASED)
    assert report.skew_s == pytest.approx(-5e-12, abs=0.5e-12)
