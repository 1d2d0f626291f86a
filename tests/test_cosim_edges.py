from pathlib import Path

import numpy as np
import pytest

from benches.cosim_edges import LATENCY, bridge_delays, check, falling_edge, plan, rising_edge

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
NAMES = ["clkc_a", "clkc_b"] + [f"dout{bit}" for bit in range(8)] + ["dch", "dvalid", "done_a", "done_b"] \
    + [f"cuts{bit}" for bit in range(8)] + ["clk"]


def outputs(conversions, skip_start=None, wrong_channel=None, code_of=None, stuck_clkc=None):
    """Output waveforms as a logic that takes every edge would leave them, with one fault at most."""
    end = rising_edge(conversions[-1].sample + 4 + LATENCY)
    steps = {name: [(0.0, 0)] for name in NAMES}
    cuts = 0
    for index, conversion in enumerate(conversions):
        start = falling_edge(conversion.sample)
        clkc = "clkc_a" if conversion.channel == 0 else "clkc_b"
        if index == stuck_clkc:
            steps[clkc] += [(start + 1.3e-9, 1)]
        elif index != skip_start:
            steps[clkc] += [(start + 1.3e-9, 1), (start + 13e-9, 0)]
        leaves = rising_edge(conversion.sample + 2 + LATENCY) + 0.8e-9
        code = conversion.code if conversion.offsets[2] < 0 else conversion.cut_code
        if code_of is not None and index == code_of[0]:
            code = code_of[1]
        if code != conversion.code:
            cuts += 1
        channel = conversion.channel if index != wrong_channel else 1 - conversion.channel
        steps["dch"].append((leaves, channel))
        steps["dvalid"].append((leaves, 1))
        for bit in range(8):
            steps[f"dout{bit}"].append((leaves, code >> bit & 1))
            steps[f"cuts{bit}"].append((leaves, cuts >> bit & 1))

    time = np.arange(0.0, end, 10e-12)
    columns = [time]
    for name in NAMES:
        values = np.zeros_like(time)
        for at, level in steps[name]:
            values[time >= at] = level * VDD
        columns.append(values)
    return np.column_stack(columns)


@pytest.fixture(scope="module")
def conversions():
    return plan(297e-12)[:20]


def test_start_delay_of_a_table():
    text = (ROOT / "tests" / "cases" / "logic_delays_hand.spice").read_text()
    assert bridge_delays(text) == (1e-12, 1e-12)
    assert bridge_delays(text.replace("fall_delay=1e-12)", "fall_delay=297e-12)")) == (1e-12, 297e-12)


@pytest.mark.parametrize("text", ["", ".model start_bridge adc_bridge(rise_delay=1e-12)\n",
                                  ".model start_bridge d_buffer(rise_delay=1e-12 fall_delay=2e-12)\n"])
def test_start_delay_refuses_a_garbled_table(text):
    with pytest.raises(ValueError):
        bridge_delays(text)


def test_the_plan_puts_each_moved_decision_on_its_edge(conversions):
    first = conversions[0]
    start = falling_edge(first.sample)
    assert first.times[2] - start == pytest.approx(5e-9 + first.offsets[0])
    assert first.times[7] - start == pytest.approx(15e-9 + first.offsets[2])
    assert first.times[7] > first.times[6] + 0.4e-9
    fall = [conversion for conversion in conversions if not conversion.fall_at_pin][0]
    assert fall.times[5] - falling_edge(fall.sample) == pytest.approx(10e-9 + 297e-12 + fall.offsets[1])
    assert [conversion.channel for conversion in conversions[:4]] == [0, 1, 0, 1]


def test_a_logic_that_takes_every_edge_passes(conversions):
    rows = check(conversions, outputs(conversions), NAMES, VDD)
    assert all(started and read for _, started, read, _, _ in rows)
    late = sum(conversion.offsets[2] >= 0 for conversion in conversions)
    assert rows[-1][4] == late > 0


def test_a_conversion_that_never_starts_is_a_missed_edge(conversions):
    rows = check(conversions, outputs(conversions, skip_start=5), NAMES, VDD)
    assert [index for index, row in enumerate(rows) if not row[1]] == [5]
    assert all(row[2] for row in rows)


def test_a_comparator_clock_left_high_at_the_reading_edge_is_a_missed_edge(conversions):
    rows = check(conversions, outputs(conversions, stuck_clkc=18), NAMES, VDD)
    assert [index for index, row in enumerate(rows) if not row[2]] == [18]


def test_a_word_under_the_wrong_channel_is_a_missed_edge(conversions):
    rows = check(conversions, outputs(conversions, wrong_channel=7), NAMES, VDD)
    assert [index for index, row in enumerate(rows) if not row[2]] == [7]


def test_an_early_decision_read_as_cut_is_a_missed_edge(conversions):
    index = next(index for index, conversion in enumerate(conversions) if conversion.offsets[2] < -20e-12)
    conversion = conversions[index]
    rows = check(conversions, outputs(conversions, code_of=(index, conversion.cut_code)), NAMES, VDD)
    assert not rows[index][2]


def test_an_output_between_levels_fails(conversions):
    table = outputs(conversions)
    table[:, 1 + NAMES.index("dch")] = VDD / 2
    with pytest.raises(ValueError, match="between levels"):
        check(conversions, table, NAMES, VDD)

