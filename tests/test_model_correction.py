import pytest

from benches.model import corrected_run, sndr_db, weight_error_lsb
from model.run import ideal_parameters

LSB = 1.0 / 256


def noisy(offset_a_lsb=0.0, offset_b_lsb=0.0):
    parameters = ideal_parameters()
    for name, offset in (("a", offset_a_lsb), ("b", offset_b_lsb)):
        parameters["channels"][name].update(offset_v=offset * LSB, noise_v_rms=0.6e-3, ktc_v_rms=0.12e-3)
    return parameters


def test_six_lsb_offset_is_corrected(tmp_path):
    # The comparator of A decides for P only above 6 LSB, so A's codes sit 6 LSB low and the
    # alternating offset puts a spur at fs/2 - f of (3 LSB)^2 against the tone's 7300 LSB^2
    report, raw, corrected = corrected_run(noisy(offset_a_lsb=6.0), tmp_path, seed=3)
    assert report.a.offset_lsb == pytest.approx(-6.0, abs=0.2)
    assert report.offset_code_a - report.offset_code_b == -6
    assert sndr_db(raw) < 32
    assert sndr_db(corrected) > 46


def test_offset_of_either_sign_on_channel_b(tmp_path):
    report, _, corrected = corrected_run(noisy(offset_b_lsb=-4.0), tmp_path, seed=4)
    assert report.b.offset_lsb == pytest.approx(4.0, abs=0.2)
    assert report.offset_code_a - report.offset_code_b == -4
    assert sndr_db(corrected) > 46


def test_weight_error_of_a_short_bit():
    parameters = ideal_parameters()
    assert weight_error_lsb(parameters) == pytest.approx(0.0, abs=1e-9)
    weights = parameters["channels"]["b"]["weights_n_v"]
    weights[2] = 2 * LSB
    # The array's unit is 125/127 of an LSB, so the short bit reads 2.03 units of its 4
    assert weight_error_lsb(parameters) == pytest.approx(4 - 2 * 127 / 125, abs=1e-6)


def test_garbled_weights_fail():
    parameters = ideal_parameters()
    parameters["channels"]["a"]["weights_p_v"] = [LSB] * 6
    with pytest.raises(ValueError):
        weight_error_lsb(parameters)
    parameters["channels"]["a"]["weights_p_v"] = [LSB] * 6 + [-LSB]
    with pytest.raises(ValueError):
        weight_error_lsb(parameters)
