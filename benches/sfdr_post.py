"""Sampled-value SFDR of the sfdr deck's records of both channels."""

import os
import sys
from pathlib import Path

from measure.files import read_columns
from measure.spectrum import sfdr_dbc

SAMPLES = 64
CHANNELS = ("a", "b")


def held_record(path):
    """One channel's held differential values, in sampling order."""
    table = read_columns(path, 2)
    if len(table) != SAMPLES:
        raise ValueError(f"{path}: {len(table)} samples, expected {SAMPLES}")
    return table[:, 1]


def channel_sfdr(folder):
    """SFDR in dBc of channels A and B, in that order."""
    return [sfdr_dbc(held_record(Path(folder) / f"sfdr_held_{channel}.txt")) for channel in CHANNELS]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    figures = channel_sfdr(folder)
    for value in figures:
        print(f"sfdr_dbc = {value:.2f}")
    for channel, value in zip(CHANNELS, figures):
        print(f"sfdr_{channel}_dbc = {value:.2f}")


if __name__ == "__main__":
    main()
