import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class NoFigure(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path, vectors):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # wrdata writes the vector names as a first line when wr_vecnames is set
            if number == 1 and not any(is_number(field) for field in fields):
                continue
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(row) != 2 * vectors:
            raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {2 * vectors}")
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite: {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: no waveform ({len(rows)} rows of data)")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 2
        raise WaveformError(f"{path}: time does not increase at data row {row}")
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(data[:, column], time, rtol=1e-9, atol=0):
            raise WaveformError(f"{path}: time column {column + 1} differs from column 1")
    return (time,) + tuple(data[:, column] for column in range(1, 2 * vectors, 2))


def read_point(path):
    """Last value of a one-row wrdata file, such as an operating point written beside the waveform."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None
    rows = [row for row in rows if is_number(row[0])]
    if len(rows) != 1 or not all(is_number(field) for field in rows[0]):
        raise WaveformError(f"{path}: expected one row of numbers, found {len(rows)}")
    value = float(rows[0][-1])
    if not math.isfinite(value):
        raise WaveformError(f"{path}: value is not finite")
    return value


# COMMAND LINE
def main(argv, description, file, vectors, measure, figure, points=()):
    """Read a bench's waveform, print its figures, or the reason there is none.

    Each file named in points is read beside the waveform, and its value goes to measure after the vectors.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--file", type=Path, help=f"waveform file (default: $SIGNOFF_DIR/{file})")
    args = parser.parse_args(argv)

    name = Path(sys.argv[0]).name
    path = args.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print(f"{name}: SIGNOFF_DIR is not set and no --file was given", file=sys.stderr)
            return 2
        path = Path(os.environ["SIGNOFF_DIR"]) / file

    try:
        values = [read_point(path.parent / point) for point in points]
        figures = measure(*read_waveform(path, vectors), *values)
    except WaveformError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except NoFigure as reason:
        print(f"no {figure}: {reason}")
        return 0

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
