import numpy as np
import pytest

from benches.sfdr_post import held_record
from benches.skew_post import instants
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


def test_skew_refuses_garbled_held_values(tmp_path):
    write_held(tmp_path / "three.txt", [0.0, 0.0, 0.0])
    write_held(tmp_path / "slopes.txt", [0.0] * 4, slopes=(SLOPE, SLOPE, 2 * SLOPE, SLOPE))
    (tmp_path / "text.txt").write_text("1 2 3 x\n" * 4)
    for name in ("three.txt", "slopes.txt", "text.txt", "missing.txt"):
        with pytest.raises(ValueError):
            instants(tmp_path / name)


def test_sfdr_of_a_held_record(tmp_path):
    n = np.arange(64)
    values = 0.5 * np.sin(2 * np.pi * n / 64) + 0.5e-3 * np.sin(2 * np.pi * 3 * n / 64)
    path = tmp_path / "sfdr_held.txt"
    path.write_text("".join(f"{k * 20e-9:.6e} {value:.9e}\n" for k, value in enumerate(values)))
    assert sfdr_dbc(held_record(path)) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_refuses_a_short_record(tmp_path):
    path = tmp_path / "sfdr_held.txt"
    path.write_text("".join(f"{k * 20e-9:.6e} 0.1\n" for k in range(63)))
    with pytest.raises(ValueError):
        held_record(path)
