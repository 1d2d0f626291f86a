import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def symmetry(netlist):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / "symmetry.py"), str(netlist)],
        capture_output=True, text=True,
    )


def rows(output):
    table = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[1].replace(".", "").isdigit():
            table[cells[0]] = [float(cell) for cell in cells[1:]]
    return table


def test_known_totals():
    result = symmetry(CASES / "symmetry_split.spice")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["OFF"] == pytest.approx([10.5, 10.7, 0.2])
    assert table["GATE, N side"] == pytest.approx([4.0, 4.1, 0.1])
    # the coupling between the two halves counts in both, the continued line too
    assert table["CLKS branch"] == pytest.approx([32.1, 32.0, -0.1])
    assert "within the 0.5 fF bound" in result.stdout


def test_unequal_pair_fails():
    result = symmetry(CASES / "symmetry_unequal.spice")
    assert result.returncode == 1
    assert rows(result.stdout)["OFF"] == pytest.approx([10.5, 11.3, 0.8])
    assert "over the 0.5 fF bound" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("symmetry_garbled.spice", "can't read the line"),
    ("symmetry_one_clks.spice", "no capacitance on clks_a, clks_b"),
    ("symmetry_missing.spice", "No such file"),
])
def test_bad_input_fails(case, message):
    result = symmetry(CASES / case)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""
