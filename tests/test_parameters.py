import math
from pathlib import Path

import numpy as np
import pytest

from model import parameters as p

CASES = Path(__file__).parent / "cases"
VDD = 1.2


# Session log

def test_records_of_a_good_log():
    records = p.parse_records((CASES / "parameters_log_good.txt").read_text())
    assert records["select"][("0", "phi_a")] == [1.2]
    assert records["held"][("a", "rise")] == [0.542575, 0.572297]
    assert records["sweep"][("a", "rise", "p", "4")] == [0.565583]
    assert records["dac"][("a", "p", "1")] == [0.785594, 0.573621]
    row = records["bisect"][("a", 3)]
    assert len(row) == 13 and row[1] == 0.00386719 and row[-1] == 3.6313e-10


@pytest.mark.parametrize("name", ["garbled", "unfinished", "short", "twice"])
def test_records_refuse_a_bad_log(name):
    with pytest.raises(ValueError):
        p.parse_records((CASES / f"parameters_log_{name}.txt").read_text())


def test_missing_record_is_an_error():
    records = p.parse_records((CASES / "parameters_log_good.txt").read_text())
    with pytest.raises(ValueError):
        p.need(records, "held", ("b", "rise"))


def test_session_problems():
    good = (CASES / "parameters_log_good.txt").read_text()
    assert p.session_problem(good, 0) is None
    assert p.session_problem(good, 1) == "exit 1"
    assert p.session_problem(good + "Error: no such vector top_a_p\n", 0)
    assert p.session_problem(good + "Error: measure  top_a_p  find : out of interval\n", 0)
    assert p.session_problem(good + "doAnalyses: TRAN:  Timestep too small\n", 0)


def test_selects_must_follow_the_plan():
    records = {"select": {}}
    for index, (channel, _) in enumerate(p.SAMPLES):
        for select in ("phi_a", "phi_b"):
            records["select"][(str(index), select)] = [VDD if select == f"phi_{channel}" else 0.0]
    p.check_selects(records, VDD)
    records["select"][("2", "phi_a")], records["select"][("2", "phi_b")] = [0.0], [VDD]
    with pytest.raises(ValueError):
        p.check_selects(records, VDD)


# Sampling instant, pedestal and gain

def held_values(late, pedestal, gain, slope=p.RAMP_SLOPE, level=p.GAIN_LEVEL):
    dt = late - p.LEAD
    return gain * slope * dt + pedestal, -gain * slope * dt + pedestal, gain * level + pedestal


@pytest.mark.parametrize("late", [180e-12, 360e-12])
def test_sampling_recovers_instant_pedestal_and_gain(late):
    instant, pedestal, gain = p.sampling(*held_values(late, 0.8e-3, 0.981))
    assert instant == pytest.approx(late, abs=1e-16)
    assert pedestal == pytest.approx(0.8e-3, abs=1e-12)
    assert gain == pytest.approx(0.981, abs=1e-9)


def test_swapped_ramps_move_the_instant_to_the_other_side_of_the_crossing():
    rise, fall, level = held_values(300e-12, 0.0, 1.0)
    instant, _, _ = p.sampling(fall, rise, level)
    assert instant == pytest.approx(200e-12, abs=1e-16)


def test_sampling_refuses_bad_input():
    with pytest.raises(ValueError):
        p.sampling(0.01, -0.01, float("nan"))
    with pytest.raises(ValueError):
        p.sampling(0.01, -0.01, 0.1)  # gain of 0.25


# DAC weights

def states(weights, side, baseline=-0.03, drift=0.0):
    sign = 1 if side == "p" else -1
    values = [baseline] + [baseline + sign * weights[bit] for bit in range(p.BITS - 1, -1, -1)]
    return values + [baseline + drift]


@pytest.mark.parametrize("side", ["p", "n"])
def test_weights_of_both_sides(side):
    weights = [p.LSB * 2 ** bit * (0.96 + 0.001 * bit) for bit in range(p.BITS)]
    assert p.dac_weights(states(weights, side), side) == pytest.approx(weights, abs=1e-12)


def test_a_bit_of_half_its_weight_is_reported():
    weights = [p.LSB * 2 ** bit for bit in range(p.BITS)]
    weights[2] /= 2
    assert p.dac_weights(states(weights, "n"), "n")[2] == pytest.approx(2 * p.LSB, abs=1e-12)


def test_weights_refuse_the_wrong_side_a_drift_and_a_short_record():
    weights = [p.LSB * 2 ** bit for bit in range(p.BITS)]
    with pytest.raises(ValueError):
        p.dac_weights(states(weights, "p"), "n")
    with pytest.raises(ValueError):
        p.dac_weights(states(weights, "p", drift=0.2 * p.LSB), "p")
    with pytest.raises(ValueError):
        p.dac_weights(states(weights, "p")[:-1], "p")


# Tracking delay

def test_lag_of_both_sweep_directions():
    levels = [0.4, 0.6, 0.8]
    lags = [60e-12, 62e-12, 65e-12]
    up = [level - lag * p.SWEEP_SLOPE for level, lag in zip(levels, lags)]
    down = [level + lag * p.SWEEP_SLOPE for level, lag in zip(levels, lags)]
    assert p.tracking_lag(levels, up, p.SWEEP_SLOPE) == pytest.approx(lags, abs=1e-18)
    assert p.tracking_lag(levels, down, -p.SWEEP_SLOPE) == pytest.approx(lags, abs=1e-18)


def test_delay_table_takes_each_half_from_its_own_direction():
    levels = [0.4, 0.5, 0.6, 0.7, 0.8]
    rising = [[70e-12, 71e-12, 72e-12, 74e-12, 77e-12]]
    falling = [[58e-12, 59e-12, 60e-12, 61e-12, 63e-12], [60e-12, 61e-12, 62e-12, 63e-12, 65e-12]]
    table = p.delay_table(rising, falling, levels=levels, reference=0.6)
    assert table == pytest.approx([-2e-12, -1e-12, 0.0, 2e-12, 5e-12], abs=1e-18)
    swapped = p.delay_table(falling, rising, levels=levels, reference=0.6)
    assert swapped == pytest.approx([-2e-12, -1e-12, 0.0, 1e-12, 3e-12], abs=1e-18)


def test_delay_table_refuses_missing_curves():
    with pytest.raises(ValueError):
        p.delay_table([], [[0.0] * 11])
    with pytest.raises(ValueError):
        p.delay_table([[0.0] * 10], [[0.0] * 11])


# Comparator

def bisection(threshold, steps=p.BISECTION_STEPS, span=p.BISECTION_RANGE):
    lower, upper, out = -span, span, []
    for _ in range(steps):
        middle = (lower + upper) / 2
        # The top plates sit 0.1 mV under the bias, on both sides
        winner = "p" if middle > threshold else "n"
        out.append((middle, middle, winner))
        if winner == "p":
            upper = middle
        else:
            lower = middle
    return out


@pytest.mark.parametrize("threshold", [-5.3e-3, 2.1e-3])
def test_offset_from_a_bisection(threshold):
    offset = p.bisection_offset(bisection(threshold))
    assert offset == pytest.approx(threshold, abs=2 * p.BISECTION_RANGE / 2 ** p.BISECTION_STEPS)


def test_undecided_step_is_the_threshold():
    steps = bisection(1e-3)[:4] + [(1.1e-3, 1.05e-3, None)]
    assert p.bisection_offset(steps) == pytest.approx(1.05e-3)


def test_offset_outside_the_range_or_out_of_order_fails():
    with pytest.raises(ValueError):
        p.bisection_offset(bisection(40e-3))
    with pytest.raises(ValueError):
        p.bisection_offset([(1e-3, 1e-3, "n"), (-1e-3, -1e-3, "p")])
    with pytest.raises(ValueError):
        p.bisection_offset([(1e-3, 1e-3, "x")])


def test_decision_fit_of_a_log_curve():
    overdrives = [-0.1e-3, 0.5e-3, -1.5e-3, 3e-3, -9e-3, 30e-3]
    times = [0.74e-9 - 0.09e-9 * math.log(abs(od) / 1e-3) for od in overdrives]
    # Points outside the fit's range are ignored
    times[-1] = 0.1e-9
    decision, tau = p.decision_fit(overdrives, times)
    assert decision == pytest.approx(0.74e-9, rel=1e-9)
    assert tau == pytest.approx(0.09e-9, rel=1e-9)


def test_decision_fit_refuses_too_few_points_or_a_rising_time():
    with pytest.raises(ValueError):
        p.decision_fit([1e-3, 1.5e-3, 2e-3], [0.5e-9, 0.49e-9, 0.48e-9])
    with pytest.raises(ValueError):
        p.decision_fit([0.5e-3, 2e-3, 8e-3], [0.4e-9, 0.5e-9, 0.6e-9])


def comparator_row(step, differential, decision, reset, cm=0.55):
    """One printed bisection row of a comparator that decides `decision` s after CLKC rises."""
    clkc_rise, clkc_fall = 0.26e-9, 1.86e-9
    p_wins = differential > 0
    rise = clkc_rise + decision
    fall = clkc_fall + reset
    return [step, differential, cm + differential / 2, cm - differential / 2,
            VDD if p_wins else 0.0, 0.0 if p_wins else VDD, clkc_rise, clkc_fall,
            rise if p_wins else -1, -1 if p_wins else rise,
            fall if p_wins else -1, -1 if p_wins else fall, clkc_rise + 0.1e-9]


@pytest.mark.parametrize("resets", [(0.10e-9, 0.16e-9), (0.16e-9, 0.10e-9)])
def test_comparator_figures_take_the_longest_reset(resets):
    differentials = [16e-3, -8e-3, 4e-3, -2e-3, 1e-3, -0.5e-3]
    rows = []
    for step, differential in enumerate(differentials):
        decision = 0.6e-9 - 0.1e-9 * math.log(abs(differential) / 1e-3)
        reset = resets[0] if step == 1 else resets[1] if step == 4 else 0.12e-9
        rows.append(comparator_row(step, differential, decision, reset))
    offset, decision, tau, reset, window = p.comparator_figures(rows, VDD)
    assert offset == pytest.approx(0.25e-3)
    assert reset == pytest.approx(0.16e-9)
    assert window == pytest.approx(0.1e-9)
    assert tau > 0 and decision > 0


def test_comparator_figures_refuse_the_wrong_output():
    rows = [comparator_row(step, differential, 0.6e-9, 0.1e-9)
            for step, differential in enumerate([4e-3, -2e-3, 1e-3, -0.5e-3])]
    rows[2][9] = rows[2][8]  # the losing output rose as well
    with pytest.raises(ValueError):
        p.comparator_figures(rows, VDD)


# Noise

def test_white_noise_through_an_integrating_window():
    frequency = np.linspace(0, 2e12, 2_000_001)
    density = np.full_like(frequency, 3.5e-9)
    window = 100e-12
    assert p.integrated_noise(frequency, density, window) == pytest.approx(
        3.5e-9 / math.sqrt(2 * window), rel=1e-3)


def test_ktc_of_a_resistor_on_a_capacitor():
    kelvin, resistance, capacitance = 300.0, 1e7, 0.6e-12
    frequency = np.logspace(0, 8, 161)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * p.BOLTZMANN * kelvin * resistance / (1 + (frequency / corner) ** 2))
    expected = math.sqrt(p.BOLTZMANN * kelvin / capacitance)
    assert p.integrated_noise(frequency, density) == pytest.approx(expected, rel=0.01)


def test_spectrum_files():
    frequency, density = p.read_spectrum(CASES / "noise_spectrum_good.txt")
    assert list(frequency) == [1e4, 1e5, 1e6] and list(density) == [3.5e-9] * 3
    for name in ("negative", "garbled", "missing"):
        with pytest.raises(ValueError):
            p.read_spectrum(CASES / f"noise_spectrum_{name}.txt")
    with pytest.raises(ValueError):
        p.integrate([1e4, 1e4], [1e-9, 1e-9])


# Deck

def test_deck_holds_each_sample_and_bit():
    text = p.deck(1.08, 1.0, 0.0, "header.spice", "cells.spice")
    assert text.count("tran 50p") == 1 and "noise v(sensea_p,sensea_n)" in text
    for channel in p.CHANNELS:
        for side in p.SIDES:
            for bit in range(p.BITS):
                assert f"VD{channel.upper()}_{side.upper()}{bit} " in text
    for channel, kind in p.SAMPLES:
        assert f"@ held {channel} {kind}" in text


def test_deck_clocks_each_comparator_from_the_logic_gate(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = p.deck(1.08, 1.0, 0.0, "header.spice", "cells.spice")
    assert ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in text
    assert "XGATEA clkc_a 0 0 cka_in vdd 0 sg13g2_nor3_2" in text
    assert "XGATEB clkc_b 0 0 ckb_in vdd 0 sg13g2_nor3_2" in text
    assert "XCLKCWIRES clkc_a clkc_b 0 clkc_wires" in text
    assert "XMDP" not in text


def test_deck_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KeyError):
        p.deck(1.08, 1.0, 0.0, "header.spice", "cells.spice")


# Decision at the raised common mode

def raised_row(top_p=0.7625, top_n=0.7585, final_p=1.08, final_n=0.0, clkc_rise=0.4e-9, p_rise=1.2e-9, n_rise=-1):
    return [top_p, top_n, final_p, final_n, clkc_rise, p_rise, n_rise]


def test_raised_decision_refers_to_one_millivolt():
    # 4 mV past a 0 offset, 0.8 ns, 60 ps an e-fold: 0.8 + 0.06 ln 4 at 1 mV; the plates sit 0.2 V up
    decision, raise_v = p.raised_decision(raised_row(), 0.0, 60e-12, 0.5605, 1.08)
    assert decision == pytest.approx(0.8e-9 + 60e-12 * math.log(4), rel=1e-6)
    assert raise_v == pytest.approx(0.2, abs=1e-6)
    # An offset of 2 mV leaves 2 mV of overdrive
    decision, _ = p.raised_decision(raised_row(), 2e-3, 60e-12, 0.5605, 1.08)
    assert decision == pytest.approx(0.8e-9 + 60e-12 * math.log(2), rel=1e-6)


@pytest.mark.parametrize("row", [raised_row(final_p=0.0), raised_row(final_n=1.08), raised_row(top_p=0.7545),
                                 raised_row(p_rise=-1), raised_row(top_p=0.6025, top_n=0.5985)])
def test_raised_decision_without_a_clean_decision_or_level_fails(row):
    with pytest.raises(ValueError):
        p.raised_decision(row, 0.0, 60e-12, 0.5605, 1.08)
