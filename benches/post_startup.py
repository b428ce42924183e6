import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FILE = "startup.txt"
BAND = 1e-3                 # V, start-up band around the settled level
SETTLED_SPAN = 0.5e-3       # V, largest movement allowed over the last window
LAST_WINDOW = 5e-6          # s
LEVEL_DELAY = 30e-6         # s after the enable


class WaveformError(Exception):
    pass


class NoFigure(Exception):
    pass


# WAVEFORM FILE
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


def rising_crossing(time, values, level):
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        return None
    k = edges[0]
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


# START-UP
def measure(time, out, enable):
    final = enable[-1]
    if final <= 0:
        raise NoFigure(f"EN ends at {final:.3g} V, so the enable is not in the file")
    enabled = rising_crossing(time, enable, final / 2)
    if enabled is None:
        raise NoFigure("EN never rises through half its final value")

    if time[-1] - enabled < LEVEL_DELAY:
        raise NoFigure(f"the file ends {1e6 * (time[-1] - enabled):.3f} us after the enable, "
                       f"short of {1e6 * LEVEL_DELAY:.0f} us")

    last = time >= time[-1] - LAST_WINDOW
    span = out[last].max() - out[last].min()
    if span > SETTLED_SPAN:
        raise NoFigure(f"OUT has not settled: it moves {1e3 * span:.2f} mV over the last "
                       f"{1e6 * LAST_WINDOW:.0f} us")

    # last exit from the band
    level = out[-1]
    deviation = out - level
    outside = np.flatnonzero(np.abs(deviation) > BAND)
    if outside.size == 0 or time[outside[-1]] < enabled:
        raise NoFigure("OUT stays within 1 mV of its level from the enable on, "
                       "which a parked dead OTA would also do")
    k = outside[-1]
    edge = math.copysign(BAND, deviation[k])
    exit_time = time[k] + (edge - deviation[k]) / (deviation[k + 1] - deviation[k]) * (time[k + 1] - time[k])

    return {"startup_us": 1e6 * (exit_time - enabled), "reset_level_v": level}


def worst_startup(values):
    if not values:
        raise ValueError("no start-up values to compare")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"start-up at {corner} is {value!r}, not a number")
    corner = max(values, key=values.get)
    return corner, values[corner]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up time from the startup bench's waveform.")
    parser.add_argument("--file", type=Path, help=f"waveform file (default: $SIGNOFF_DIR/{FILE})")
    args = parser.parse_args(argv)

    name = Path(__file__).name
    path = args.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print(f"{name}: SIGNOFF_DIR is not set and no --file was given", file=sys.stderr)
            return 2
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE

    try:
        figures = measure(*read_waveform(path, 2))
    except WaveformError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except NoFigure as reason:
        print(f"no startup_us: {reason}")
        return 0

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
