"""Sampled-value SFDR of the sfdr deck's channel-A record."""

import os
import sys
from pathlib import Path

from measure.files import read_columns
from measure.spectrum import sfdr_dbc

SAMPLES = 64


def held_record(path):
    """Channel A's held differential values, in sampling order."""
    table = read_columns(path, 2)
    if len(table) != SAMPLES:
        raise ValueError(f"{path}: {len(table)} samples, expected {SAMPLES}")
    return table[:, 1]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    print(f"sfdr_dbc = {sfdr_dbc(held_record(folder / 'sfdr_held.txt')):.2f}")


if __name__ == "__main__":
    main()
