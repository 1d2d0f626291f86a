"""Sampling instants and pedestals of both channels from the skew deck's held ramp values."""

import os
import sys
from pathlib import Path

from measure.files import read_columns
from measure.ramp import sampling_instant_ps

# Rows of skew_held.txt, in the order of the deck's sampling edges
A_RISE, B_RISE, A_FALL, B_FALL = range(4)


def held_table(path):
    """Crossing time (s), held values (V) and source slope (V/s) of the four samples."""
    table = read_columns(path, 4)
    if len(table) != 4:
        raise ValueError(f"{path}: {len(table)} rows, expected 4")
    crossing, held, slope = table[:, 0], table[:, 1], table[:, 3]
    if len(set(crossing)) != 1 or len(set(slope)) != 1:
        raise ValueError(f"{path}: the ramps differ in crossing or slope")
    return crossing[0], held, slope[0]


def instants(path):
    """Each channel's sampling instant in ps after the falling CLK at the bench's source."""
    crossing, held, slope = held_table(path)

    # The ramps cross at `crossing` after each CLK edge, so that is added back
    offset_ps = crossing * 1e12
    slope_v_per_ps = slope * 1e-12
    instant_a = offset_ps + sampling_instant_ps(held[A_RISE], held[A_FALL], slope_v_per_ps)
    instant_b = offset_ps + sampling_instant_ps(held[B_RISE], held[B_FALL], slope_v_per_ps)
    return instant_a, instant_b


def pedestals(path):
    """Each channel's differential pedestal in mV, half the sum of its rising and falling held values."""
    _, held, _ = held_table(path)
    return (held[A_RISE] + held[A_FALL]) / 2 * 1e3, (held[B_RISE] + held[B_FALL]) / 2 * 1e3


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    instant_a, instant_b = instants(folder / "skew_held.txt")
    pedestal_a, pedestal_b = pedestals(folder / "skew_held.txt")
    print(f"instant_a_ps = {instant_a:.4f}")
    print(f"instant_b_ps = {instant_b:.4f}")
    print(f"skew_ps = {instant_b - instant_a:.4f}")
    print(f"pedestal_a_mv = {pedestal_a:.4f}")
    print(f"pedestal_b_mv = {pedestal_b:.4f}")


if __name__ == "__main__":
    main()
