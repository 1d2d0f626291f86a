from pathlib import Path

import numpy as np
import pytest

from measure.files import read_columns, read_figures
from measure.ramp import sampling_instant_ps
from measure.sinefit import fit_sine
from measure.spectrum import sfdr_dbc, tone_bin

CASES = Path(__file__).parent / "cases"

# 31 cycles in 64 samples at 100 MS/s: the adc bench's coherent 49 MHz tone
RATE = 100e6
FREQUENCY = 31 / 64 * RATE
TIMES = np.arange(64) / RATE


def tone(amplitude=1.0, phase=0.7, offset=0.0, times=TIMES, frequency=FREQUENCY):
    return amplitude * np.cos(2 * np.pi * frequency * times + phase) + offset


# Sine fit

def test_fit_recovers_every_parameter():
    fit = fit_sine(TIMES, tone(amplitude=117.0, phase=0.7, offset=128.3), FREQUENCY * 1.002)
    assert fit.amplitude == pytest.approx(117.0, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(128.3, abs=1e-9)
    assert fit.frequency == pytest.approx(FREQUENCY, rel=1e-12)


def test_fit_phase_sign():
    assert fit_sine(TIMES, tone(phase=-0.7), FREQUENCY).phase == pytest.approx(-0.7, abs=1e-9)


def test_sinad_of_a_known_harmonic():
    # The second harmonic folds to bin 2, far from the tone, so SINAD is 20*log10(A/d)
    values = tone(amplitude=1.0) + 0.01 * np.cos(2 * np.pi * 2 * FREQUENCY * TIMES + 0.3)
    assert fit_sine(TIMES, values, FREQUENCY).sinad_db == pytest.approx(40.0, abs=0.05)


def test_interleaved_record_fitted_on_its_own_instants():
    # Odd samples taken 20 ps late: fitted on the true instants the record is clean,
    # on the nominal ones the skew spur gives 20*log10(2/(w*dt)) = 50.3 dB
    skewed = TIMES + np.where(np.arange(64) % 2, 20e-12, 0.0)
    values = tone(amplitude=0.47, times=skewed)
    assert fit_sine(skewed, values, FREQUENCY).sinad_db > 100
    nominal = fit_sine(TIMES, values, FREQUENCY).sinad_db
    assert nominal == pytest.approx(20 * np.log10(2 / (2 * np.pi * FREQUENCY * 20e-12)), abs=0.2)


@pytest.mark.parametrize("times, values, frequency", [
    (TIMES, np.full(64, np.nan), FREQUENCY),
    (TIMES[:5], tone()[:5], FREQUENCY),
    (TIMES, tone()[:63], FREQUENCY),
    (TIMES, tone(), 0.0),
    (np.zeros(64), tone(), FREQUENCY),
    (TIMES, np.zeros(64), FREQUENCY),
])
def test_fit_refuses_garbled_input(times, values, frequency):
    with pytest.raises(ValueError):
        fit_sine(times, values, frequency)


# Spectrum

def spurred(first, second):
    n = np.arange(64)
    return (np.sin(2 * np.pi * 7 * n / 64) + first * np.sin(2 * np.pi * 3 * n / 64)
            + second * np.sin(2 * np.pi * 21 * n / 64) + 0.2)


def test_sfdr_of_a_known_spur():
    assert sfdr_dbc(spurred(0.0, 1e-3)) == pytest.approx(60.0, abs=1e-6)
    assert tone_bin(spurred(0.0, 1e-3)) == 7


@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_sfdr_takes_the_largest_spur_in_either_place(first, second):
    assert sfdr_dbc(spurred(first, second)) == pytest.approx(20 * np.log10(1 / 2e-3), abs=1e-6)


def test_sfdr_scales_with_amplitude_not_at_all():
    assert sfdr_dbc(2 * spurred(0.0, 1e-3)) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("samples", [
    np.full(64, 0.5), np.arange(4.0), np.array([1.0, np.inf] * 32), np.ones((8, 8)),
])
def test_sfdr_refuses_garbled_input(samples):
    with pytest.raises(ValueError):
        sfdr_dbc(samples)


# Ramp skew

def test_instant_of_a_late_channel_with_a_pedestal():
    level, slope, late, pedestal = 0.0, 1e-3, 2.5, 0.8e-3
    held_rise = level + slope * late + pedestal
    held_fall = level - slope * late + pedestal
    assert sampling_instant_ps(held_rise, held_fall, slope) == pytest.approx(2.5, abs=1e-9)
    assert sampling_instant_ps(held_fall, held_rise, slope) == pytest.approx(-2.5, abs=1e-9)


def test_pedestal_alone_reads_no_time():
    assert sampling_instant_ps(0.5e-3, 0.5e-3, 1e-3) == 0


@pytest.mark.parametrize("args", [
    (np.nan, 0.0, 1e-3), (0.0, 0.0, 0.0), (0.0, 0.0, -1e-3), ("0.1", 0.0, 1e-3),
])
def test_ramp_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        sampling_instant_ps(*args)


# Files

def test_read_columns():
    table = read_columns(CASES / "wrdata_good.txt", 2)
    assert table.shape == (3, 2)
    assert table[1, 1] == pytest.approx(0.51)


@pytest.mark.parametrize("name, ncols", [
    ("wrdata_garbled.txt", 2), ("wrdata_short_row.txt", 2), ("wrdata_good.txt", 3), ("missing.txt", 2),
])
def test_read_columns_refuses_garbled_files(name, ncols):
    with pytest.raises(ValueError):
        read_columns(CASES / name, ncols)


def test_read_figures():
    assert read_figures(CASES / "figures_good.txt") == {"decision_ns": 0.84, "reset_ns": 0.21}
    with pytest.raises(ValueError):
        read_figures(CASES / "figures_garbled.txt")
