import re

import pytest

from benches.adc import EDGE, RISE_AT, Timing, deck


@pytest.mark.parametrize("duty, fall_ns, read_to_sample_ns", [(0.5, 9.0, 31.0), (0.55, 9.5, 30.5), (0.45, 8.5, 31.5)])
def test_codes_are_read_three_periods_after_the_rising_edge_that_started_their_tracking(duty, fall_ns, read_to_sample_ns):
    timing = Timing(100e6, duty)
    assert timing.fall_at == pytest.approx(fall_ns * 1e-9)
    assert timing.read_to_sample == pytest.approx(read_to_sample_ns * 1e-9)

    # the first code read comes from a falling edge after reset, and 0.6 periods after a rising edge
    sampled = timing.first_read - timing.read_to_sample
    edges = (sampled - timing.fall_at) / timing.period
    assert edges == pytest.approx(round(edges)) and sampled > timing.reset_release
    assert (timing.first_read - RISE_AT) / timing.period % 1 == pytest.approx(0.6)


def test_the_first_code_read_is_the_models_first_after_its_settling_codes():
    timing = Timing(100e6)
    assert timing.first_read - timing.read_to_sample == pytest.approx(79e-9)


def test_the_deck_clock_has_the_duty_cycle(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = deck(1.08, 1.0, 0.0, Timing(100e6, 0.55))
    found = re.search(r"^VCLK clk_src 0 pulse\((.*)\)$", text, re.M)
    fields = [float(field) for field in found.group(1).split()]
    assert fields[5] == pytest.approx(0.55 * 10e-9 - EDGE)
    assert fields[6] == pytest.approx(10e-9)
