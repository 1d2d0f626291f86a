from pathlib import Path

import pytest

from benches.logic import BENCHES, summary

CASES = Path(__file__).parent / "cases"
NAMES = BENCHES["tiadc_tb"]


def read(name):
    return (CASES / name).read_text()


def test_summary_of_a_passing_log():
    assert summary(read("logic_log_good.txt"), NAMES) == {
        "failures": 0, "checked": 1102, "cut_codes": 30, "test_pairs": 100}


def test_summary_keeps_a_failure_count():
    assert summary(read("logic_log_failing.txt"), NAMES)["failures"] == 698


def test_summary_of_the_reset_test_needs_its_own_line():
    with pytest.raises(ValueError, match="unknown_outputs"):
        summary(read("logic_log_good.txt"), BENCHES["tiadc_reset_tb"])


@pytest.mark.parametrize("name", ["logic_log_fatal.txt", "logic_log_twice.txt"])
def test_broken_logs_fail(name):
    with pytest.raises(ValueError):
        summary(read(name), NAMES)


def test_empty_log_fails():
    with pytest.raises(ValueError, match="failures"):
        summary("", NAMES)
