import numpy as np
import pytest

from benches.sfdr_post import channel_sfdr, held_record
from benches.skew_post import instants, pedestals
from measure.spectrum import sfdr_dbc

CROSSING = 188e-12
SLOPE = 1e9  # V/s, 1 mV/ps


def write_held(path, held, slopes=(SLOPE,) * 4):
    # wrdata layout: scale, held value, scale, slope
    rows = [f"{CROSSING:.6e} {value:.9e} {CROSSING:.6e} {slope:.6e}" for value, slope in zip(held, slopes)]
    path.write_text("\n".join(rows) + "\n")


def ramp_pair(late_ps, pedestal):
    late = late_ps * 1e-12
    return 0.0 + SLOPE * late + pedestal, 0.0 - SLOPE * late + pedestal


@pytest.mark.parametrize("late_a, late_b", [(1.0, 3.5), (3.5, 1.0)])
def test_skew_of_known_instants(tmp_path, late_a, late_b):
    a_rise, a_fall = ramp_pair(late_a, 0.4e-3)
    b_rise, b_fall = ramp_pair(late_b, -0.7e-3)
    write_held(tmp_path / "skew_held.txt", [a_rise, b_rise, a_fall, b_fall])
    instant_a, instant_b = instants(tmp_path / "skew_held.txt")
    assert instant_a == pytest.approx(188 + late_a, abs=1e-6)
    assert instant_b == pytest.approx(188 + late_b, abs=1e-6)
    assert instant_b - instant_a == pytest.approx(late_b - late_a, abs=1e-6)


@pytest.mark.parametrize("pedestal_a, pedestal_b", [(0.4e-3, -0.7e-3), (-0.7e-3, 0.4e-3)])
def test_pedestals_of_known_held_values(tmp_path, pedestal_a, pedestal_b):
    a_rise, a_fall = ramp_pair(1.0, pedestal_a)
    b_rise, b_fall = ramp_pair(3.5, pedestal_b)
    write_held(tmp_path / "skew_held.txt", [a_rise, b_rise, a_fall, b_fall])
    found_a, found_b = pedestals(tmp_path / "skew_held.txt")
    assert found_a == pytest.approx(pedestal_a * 1e3, abs=1e-6)
    assert found_b == pytest.approx(pedestal_b * 1e3, abs=1e-6)


def test_skew_refuses_garbled_held_values(tmp_path):
    write_held(tmp_path / "three.txt", [0.0, 0.0, 0.0])
    write_held(tmp_path / "slopes.txt", [0.0] * 4, slopes=(SLOPE, SLOPE, 2 * SLOPE, SLOPE))
    (tmp_path / "text.txt").write_text("1 2 3 x\n" * 4)
    for name in ("three.txt", "slopes.txt", "text.txt", "missing.txt"):
        with pytest.raises(ValueError):
            instants(tmp_path / name)
        with pytest.raises(ValueError):
            pedestals(tmp_path / name)


def write_record(path, spur, start=0.0):
    n = np.arange(64)
    values = 0.5 * np.sin(2 * np.pi * n / 64) + spur * 0.5 * np.sin(2 * np.pi * 3 * n / 64)
    path.write_text("".join(f"{start + k * 20e-9:.6e} {value:.9e}\n" for k, value in enumerate(values)))


def test_sfdr_of_a_held_record(tmp_path):
    write_record(tmp_path / "sfdr_held_a.txt", 1e-3)
    assert sfdr_dbc(held_record(tmp_path / "sfdr_held_a.txt")) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("spur_a, spur_b", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_sfdr_of_both_channels_in_both_orders(tmp_path, spur_a, spur_b):
    write_record(tmp_path / "sfdr_held_a.txt", spur_a)
    write_record(tmp_path / "sfdr_held_b.txt", spur_b, start=10e-9)
    sfdr_a, sfdr_b = channel_sfdr(tmp_path)
    assert sfdr_a == pytest.approx(-20 * np.log10(spur_a), abs=1e-6)
    assert sfdr_b == pytest.approx(-20 * np.log10(spur_b), abs=1e-6)


def test_sfdr_refuses_a_short_or_missing_record(tmp_path):
    path = tmp_path / "sfdr_held_a.txt"
    path.write_text("".join(f"{k * 20e-9:.6e} 0.1\n" for k in range(63)))
    with pytest.raises(ValueError):
        held_record(path)
    write_record(path, 1e-3)
    with pytest.raises(ValueError):
        channel_sfdr(tmp_path)
