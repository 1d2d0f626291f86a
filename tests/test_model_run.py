import math
from pathlib import Path

import numpy as np
import pytest

import model.run as runner
from model.run import ideal_parameters, logic_delays, parameter_text, parse_output, run_model

CASES = Path(__file__).parent / "cases"
LSB = 1.0 / 256
FREQUENCY = 49e6
AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)
INSTANT = 0.19e-9


@pytest.fixture(scope="module", autouse=True)
def built_model():
    # The model is built by make; a missing build fails here rather than skipping
    for command in runner.SIMULATORS.values():
        assert Path(command[-1]).is_file(), f"{command[-1]} is missing: run make -C model"


def parameters(**changes):
    result = ideal_parameters()
    for channel in result["channels"].values():
        channel["instant_s"] = INSTANT
    for key, value in changes.items():
        name, field = key.split("__")
        result["channels"][name][field] = value
    return result


def sine(times, amplitude=AMPLITUDE, frequency=FREQUENCY, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * times + phase)


def run(tmp_path, parameter_set=None, samples=64, **settings):
    settings.setdefault("frequency_hz", FREQUENCY)
    settings.setdefault("amplitude_v", AMPLITUDE)
    return run_model(parameter_set or parameters(), tmp_path, samples_per_channel=samples, **settings)


# Normal mode

def test_ideal_codes_are_the_ideal_quantiser(tmp_path):
    record = run(tmp_path, phase_rad=0.4)
    exact = sine(record.edge_s + INSTANT, phase=0.4)
    assert record.code.size == 128
    assert np.all(np.abs(record.code - (exact / LSB + 127.5)) <= 0.5 + 1e-3)
    assert np.array_equal(record.code, record.raw_code)
    assert record.cuts == 0


def test_codes_interleave_from_the_first_edge_after_start_up(tmp_path):
    record = run(tmp_path, samples=10)
    assert list(record.channel) == [0, 1] * 10
    # Reset released at 29 ns: A samples first at 39 ns, and two codes a channel are dropped
    assert record.edge_s[0] == pytest.approx(79e-9, abs=1e-15)
    assert np.allclose(np.diff(record.edge_s), 10e-9, atol=1e-15)


def test_held_value_at_the_real_instant(tmp_path):
    # 0.02 LSB at full scale and 49 MHz, whatever the simulator's time step
    record = run(tmp_path, amplitude_v=0.5, phase_rad=1.1, samples=256)
    exact = sine(record.edge_s + INSTANT, amplitude=0.5, phase=1.1)
    assert np.max(np.abs(record.held_v - exact)) < 0.02 * LSB


def test_skew_moves_channel_b_only_and_later(tmp_path):
    record = run(tmp_path, amplitude_v=0.5, skew_s=5e-12, samples=64)
    b = record.channel == 1
    late = sine(record.edge_s + INSTANT + 5e-12, amplitude=0.5)
    on_time = sine(record.edge_s + INSTANT, amplitude=0.5)
    assert np.max(np.abs(record.held_v[b] - late[b])) < 0.02 * LSB
    assert np.max(np.abs(record.held_v[~b] - on_time[~b])) < 0.02 * LSB
    assert np.max(np.abs(record.held_v[b] - on_time[b])) > 0.5e-3


def test_gain_pedestal_and_delay_table(tmp_path):
    parameter_set = parameters(a__gain=0.99, a__pedestal_v=-2e-3, a__delay_s=[30e-12, 30e-12])
    record = run(tmp_path, parameter_set)
    a = record.channel == 0
    expected = 0.99 * sine(record.edge_s + INSTANT + 30e-12) - 2e-3
    assert np.max(np.abs(record.held_v[a] - expected[a])) < 0.02 * LSB
    assert np.max(np.abs(record.held_v[~a] - sine(record.edge_s + INSTANT)[~a])) < 0.02 * LSB


def test_weights_set_the_steps(tmp_path):
    # Doubling the N-side MSB makes every code of a held value above the middle fall by 64
    weights = [LSB * 2 ** bit for bit in range(7)]
    record = run(tmp_path, parameters(a__weights_n_v=weights[:6] + [2 * weights[6]]))
    a = record.channel == 0
    exact = sine(record.edge_s + INSTANT)
    upper = a & (exact > 0.3)
    assert upper.sum() > 5
    assert np.all(np.abs(record.code[upper] - (exact[upper] / LSB + 127.5 - 64)) <= 0.5 + 1e-3)


def test_offset_of_six_lsb_and_its_correction(tmp_path):
    baseline = run(tmp_path / "baseline")
    shifted = run(tmp_path / "shifted", parameters(a__offset_v=6 * LSB))
    corrected = run(tmp_path / "corrected", parameters(a__offset_v=6 * LSB), offset_a=-6)
    a = baseline.channel == 0
    assert np.mean(shifted.code[a]) - np.mean(baseline.code[a]) == pytest.approx(-6, abs=0.05)
    assert np.array_equal(shifted.code[~a], baseline.code[~a])
    assert np.array_equal(corrected.code, baseline.code)
    assert np.array_equal(corrected.raw_code, shifted.raw_code)


def test_offset_b_corrects_channel_b_only(tmp_path):
    baseline = run(tmp_path / "baseline")
    moved = run(tmp_path / "moved", offset_b=4)
    b = baseline.channel == 1
    assert np.array_equal(moved.code[b], baseline.code[b] - 4)
    assert np.array_equal(moved.code[~b], baseline.code[~b])


def test_noise_is_seeded(tmp_path):
    noisy = parameters(a__noise_v_rms=2 * LSB, b__noise_v_rms=2 * LSB, a__ktc_v_rms=LSB, b__ktc_v_rms=LSB)
    first = run(tmp_path / "first", noisy, noise_seed=3)
    again = run(tmp_path / "again", noisy, noise_seed=3)
    other = run(tmp_path / "other", noisy, noise_seed=4)
    quiet = run(tmp_path / "quiet", noisy)
    assert np.array_equal(first.code, again.code)
    assert not np.array_equal(first.code, other.code)
    exact = sine(quiet.edge_s + INSTANT)
    assert np.all(np.abs(quiet.code - (exact / LSB + 127.5)) <= 0.5 + 1e-3)
    error = first.code - (exact / LSB + 127.5)
    # about 2.3 LSB rms of noise with the quantisation
    assert 1.2 < np.std(error) < 4.0


def test_slow_comparator_cuts_conversions(tmp_path):
    record = run(tmp_path, parameters(a__decision_s=2.5e-9, a__decision_raised_s=2.5e-9, a__decision_tau_s=0.0))
    assert record.cuts > 60
    # The same few decisions fit in every conversion, so every A code ends in the same fill,
    # a one and then zeros (1000 where four decisions fit)
    codes = record.raw_code[record.channel == 0]
    fill = int(codes[0] & -codes[0])
    assert 4 <= fill <= 64
    assert np.all(codes % (2 * fill) == fill)


def test_conversion_starts_on_the_sampling_edge(tmp_path):
    # The clear ends on the falling CLK, so a select that falls 1 ns later takes nothing
    # from the conversion window and changes no code
    steady = parameters(a__decision_s=0.5e-9, a__decision_tau_s=0.0, b__decision_s=0.5e-9, b__decision_tau_s=0.0)
    early = run(tmp_path / "early", steady)
    steady["select_delay_s"] = 1.3e-9
    late = run(tmp_path / "late", steady)
    assert early.cuts == 0 and late.cuts == 0
    assert np.array_equal(early.code, late.code)


# TEST mode

def test_test_mode_pairs_a_with_the_later_b_sample(tmp_path):
    normal = run(tmp_path / "normal", samples=40)
    paired = run(tmp_path / "test", samples=16, test=True, offset_a=5, offset_b=-5)
    codes = {round(edge * 1e12): code for edge, code in zip(normal.edge_s, normal.raw_code)}
    assert np.allclose(np.diff(paired.edge_a_s), 20e-9, atol=1e-15)
    for edge, code_a, code_b in zip(paired.edge_a_s, paired.code_a, paired.code_b):
        assert code_a == codes[round(edge * 1e12)]
        assert code_b == codes[round((edge + 10e-9) * 1e12)]
    held = sine(paired.edge_a_s + 10e-9 + INSTANT)
    assert np.max(np.abs(paired.held_b_v - held)) < 0.02 * LSB


# Inputs that must fail

def test_missing_key_fails(tmp_path):
    broken = parameters()
    del broken["channels"]["b"]["reset_s"]
    with pytest.raises(ValueError, match="reset_s"):
        run(tmp_path, broken)


def test_garbled_values_fail():
    for key, value in (("gain", "0.998"), ("offset_v", math.nan), ("weights_p_v", [LSB] * 6),
                       ("delay_input_v", [0.85, 0.35]), ("decision_s", -1e-9)):
        with pytest.raises(ValueError):
            parameter_text(parameters(**{f"a__{key}": value}))


def test_numpy_values_are_taken():
    weights = np.array([LSB * 2 ** bit for bit in range(7)])
    assert parameter_text(parameters(a__weights_p_v=weights, a__gain=np.float32(1.0))) == \
        parameter_text(parameters())


def test_unknown_channel_fails():
    broken = parameters()
    broken["channels"]["c"] = broken["channels"]["a"]
    with pytest.raises(ValueError, match="channels"):
        parameter_text(broken)


def test_reset_release_off_an_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="falling"):
        run(tmp_path, reset_release_s=31e-9)


def test_missing_build_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(runner.SIMULATORS, "verilator", [tmp_path / "absent"])
    with pytest.raises(FileNotFoundError):
        run(tmp_path)


def test_icarus_and_verilator_agree(tmp_path):
    noisy = parameters(a__noise_v_rms=LSB, b__ktc_v_rms=LSB, b__delay_s=[-2e-12, 3e-12])
    settings = dict(noise_seed=11, skew_s=2.7e-12, offset_a=3, samples=48)
    fast = run(tmp_path / "verilator", noisy, simulator="verilator", **settings)
    slow = run(tmp_path / "icarus", noisy, simulator="icarus", **settings)
    assert np.array_equal(fast.code, slow.code)
    assert np.array_equal(fast.held_v, slow.held_v)
    assert np.array_equal(fast.edge_s, slow.edge_s)


def test_output_files():
    rows, cuts = parse_output((CASES / "model_output_good.txt").read_text(), test=False)
    assert rows[1] == (89e-9, 1, 215, 215, 0.34346517) and cuts == 0
    for name in ("model_output_short.txt", "model_output_garbled.txt"):
        with pytest.raises(ValueError):
            parse_output((CASES / name).read_text(), test=False)
    with pytest.raises(ValueError):
        parse_output((CASES / "model_output_good.txt").read_text(), test=True)


def test_logic_delays_from_a_table():
    delays = logic_delays("slow", CASES / "logic_delays_hand.spice")
    # Each delay element leaves out the 35 ps of d_cosim and the bridge
    assert delays["clkc_rise"] == pytest.approx(656e-12)
    assert delays["clkc_fall"] == pytest.approx(276e-12)
    assert delays["word"] == pytest.approx(538e-12)


def test_logic_delays_of_both_corners_are_read():
    slow, fast = logic_delays("slow"), logic_delays("fast")
    for name in ("clkc_rise", "clkc_fall", "word"):
        assert 0 < fast[name] < slow[name] < 3e-9


def test_table_without_a_path_fails():
    with pytest.raises(ValueError):
        logic_delays("slow", CASES / "logic_delays_no_clkc.spice")


def test_raised_common_mode_speeds_the_later_decisions(tmp_path):
    # 1.5 ns a decision cuts every conversion of channel A; at 0.5 ns once the first step has
    # lifted the common mode, none is cut
    slow = run(tmp_path / "slow", parameters(a__decision_s=1.5e-9, a__decision_raised_s=1.5e-9, a__decision_tau_s=0.0))
    fast = run(tmp_path / "fast", parameters(a__decision_s=1.5e-9, a__decision_raised_s=0.5e-9, a__decision_tau_s=0.0))
    assert slow.cuts > 60
    assert fast.cuts == 0
