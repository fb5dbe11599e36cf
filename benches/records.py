# Records that the bench decks write

import math
import os
import sys
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


def read_table(path: Path, columns: list[str], least: int = 1) -> np.ndarray:
    """Rows of a wrdata file whose first line names the columns."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or lines[0].split() != columns:
        raise BenchError(f"{path}: line 1 must name the columns {' '.join(columns)}")

    # Refuse a file cut part-way through its last line, because a cut inside the last value still parses
    if not text.endswith("\n"):
        raise BenchError(f"{path}: the last line ends without a newline, so the record was cut part-way")

    # Parse every data line
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns):
            raise BenchError(f"{path}: line {number} is not {len(columns)} numbers: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no data below the column names")
    if len(rows) < least:
        raise BenchError(f"{path}: {len(rows)} points, fewer than the {least} needed")
    return np.array(rows)


def run_folder(argv: list[str]) -> Path:
    """The folder named on the command line, or else the run folder that sign-off gives."""
    if len(argv) > 1:
        raise BenchError("give at most one folder")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set and no folder was given, so the deck's records cannot be found")
    return Path(folder)


def report(bench: str, measure, argv: list[str] | None, digits: int) -> int:
    """Print the figures that measure(folder) returns, or the reason there are none."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = measure(run_folder(argv))
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
