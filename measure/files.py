"""Strict readers for the tables and figures that the decks write."""

from pathlib import Path

import numpy as np


def read_columns(path, ncols):
    """Read a whitespace table of numbers (ngspice wrdata) with exactly ncols columns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {ncols}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def read_figures(path):
    """Read 'name = number' lines into a dict; any other non-blank line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip():
            raise ValueError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {value.strip()!r}") from None
    return figures
