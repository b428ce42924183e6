import math
import sys

import numpy as np

import waveform
from waveform import NoFigure

FILE = "startup.txt"
BAND = 1e-3                 # V, start-up band around the settled level
SETTLED_SPAN = 0.5e-3       # V, largest movement allowed over the last window
LAST_WINDOW = 5e-6          # s
LEVEL_DELAY = 30e-6         # s after the enable


def rising_crossing(time, values, level):
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        return None
    k = edges[0]
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


# START-UP
def enable_time(time, enable):
    final = enable[-1]
    if final <= 0:
        raise NoFigure(f"EN ends at {final:.3g} V, so the enable is not in the file")
    enabled = rising_crossing(time, enable, final / 2)
    if enabled is None:
        raise NoFigure("EN never rises through half its final value")
    return enabled


def band_exit(time, out, enabled, level):
    """Last instant at which OUT leaves the band around the level, which it must end inside."""
    deviation = out - level
    if abs(deviation[-1]) > BAND:
        raise NoFigure(f"OUT ends {1e3 * deviation[-1]:.3f} mV from its level, outside the "
                       f"{1e3 * BAND:.0f} mV band")
    outside = np.flatnonzero(np.abs(deviation) > BAND)
    if outside.size == 0 or time[outside[-1]] < enabled:
        raise NoFigure("OUT stays within 1 mV of its level from the enable on, "
                       "which a parked dead OTA would also do")
    k = outside[-1]
    edge = math.copysign(BAND, deviation[k])
    return time[k] + (edge - deviation[k]) / (deviation[k + 1] - deviation[k]) * (time[k + 1] - time[k])


def measure(time, out, enable):
    enabled = enable_time(time, enable)
    if time[-1] - enabled < LEVEL_DELAY:
        raise NoFigure(f"the file ends {1e6 * (time[-1] - enabled):.3f} us after the enable, "
                       f"short of {1e6 * LEVEL_DELAY:.0f} us")

    last = time >= time[-1] - LAST_WINDOW
    span = out[last].max() - out[last].min()
    if span > SETTLED_SPAN:
        raise NoFigure(f"OUT has not settled: it moves {1e3 * span:.2f} mV over the last "
                       f"{1e6 * LAST_WINDOW:.0f} us")

    level = out[-1]
    return {"startup_us": 1e6 * (band_exit(time, out, enabled, level) - enabled), "reset_level_v": level}


def worst_startup(values):
    if not values:
        raise ValueError("no start-up values to compare")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"start-up at {corner} is {value!r}, not a number")
    corner = max(values, key=values.get)
    return corner, values[corner]


def main(argv=None):
    return waveform.main(argv, "Start-up time from the startup bench's waveform.", FILE, 2, measure, "startup_us")

if __name__ == "__main__":
    sys.exit(main())
