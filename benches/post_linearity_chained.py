import sys

import numpy as np

import waveform
from waveform import NoFigure

FILE = "linearity_chained.txt"
PULSES = 7
DETECT = 0.0025             # of the largest current, a quarter of the 10 nA pulse
READ_DELAY = 2e-6           # s after the current stops
RESET_LEAD = 0.05e-6        # s before the current starts
FULL_SCALE = (0.7, 1.3)     # V, accepted step of the largest pulse
SPAN = 1.0                  # V, INL is in % of this


def crossings(time, values, level, first, last):
    times = []
    for k in range(first, last):
        low, high = sorted((values[k], values[k + 1]))
        if low < level <= high and values[k] != values[k + 1]:
            times.append(time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))
    return times


# PULSES
def find_pulses(time, current):
    # The sign of the source current depends on how the deck names it, so pulses are taken in the direction
    # of the largest magnitude.
    current = current if current.max() >= -current.min() else -current
    peak = current.max()
    if peak <= 0:
        raise NoFigure("the photocurrent column is zero throughout")

    on = current > DETECT * peak
    if on[0] or on[-1]:
        raise NoFigure("a current pulse runs past the start or end of the file")
    starts = np.flatnonzero(~on[:-1] & on[1:]) + 1
    stops = np.flatnonzero(on[:-1] & ~on[1:])

    pulses = []
    for first, last in zip(starts, stops):
        amplitude = float(np.median(current[first:last + 1]))
        edges = crossings(time, current, amplitude / 2, first - 1, last + 1)
        if not edges:
            raise NoFigure(f"the pulse near {1e6 * time[first]:.2f} us has no edges at half its median")
        pulses.append((edges[0], edges[-1], amplitude))
    return pulses


def step_name(amplitude):
    nano = round(amplitude * 1e9)
    return f"step_{nano // 1000}ua_v" if nano % 1000 == 0 else f"step_{nano}na_v"


# LINEARITY
def measure(time, out, current):
    pulses = find_pulses(time, current)
    if len(pulses) != PULSES:
        raise NoFigure(f"{len(pulses)} current pulses in the file, expected {PULSES}")

    steps = {}
    amplitudes = []
    for start, stop, amplitude in pulses:
        before, after = start - RESET_LEAD, stop + READ_DELAY
        if before < time[0] or after > time[-1]:
            raise NoFigure(f"the {1e9 * amplitude:.0f} nA step is not read inside the file")
        name = step_name(amplitude)
        if name in steps:
            raise NoFigure(f"two pulses of {1e9 * amplitude:.0f} nA")
        steps[name] = float(np.interp(after, time, out) - np.interp(before, time, out))
        amplitudes.append(amplitude)

    order = np.argsort(amplitudes)
    currents = np.array(amplitudes)[order]
    values = np.array(list(steps.values()))[order]
    if not FULL_SCALE[0] <= values[-1] <= FULL_SCALE[1]:
        raise NoFigure(f"the {1e9 * currents[-1]:.0f} nA step is {values[-1]:.4f} V, "
                       f"outside {FULL_SCALE[0]} V to {FULL_SCALE[1]} V")
    if np.any(np.diff(values) <= 0):
        raise NoFigure("the steps do not rise with the current")

    # deviation from the end-point line
    line = values[0] + (currents - currents[0]) * (values[-1] - values[0]) / (currents[-1] - currents[0])
    inl = 100 * np.max(np.abs(values - line)) / SPAN

    return steps | {"inl_pct": float(inl)}


def main(argv=None):
    return waveform.main(argv, "INL of the chained linearity bench's waveform.", FILE, 2, measure, "inl_pct")

if __name__ == "__main__":
    sys.exit(main())
