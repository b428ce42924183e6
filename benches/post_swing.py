import sys

import numpy as np

import waveform
from waveform import NoFigure

FILE = "swing.txt"
RESET_LEAD = 0.05e-6        # s before RST falls
GRID = 2e-9                 # s, uniform resampling step
WINDOW = 0.1e-6             # s, smoothing of dV/dt
BEND = 0.99                 # of the mid-span slope

# The smoothed slope is the chord of OUT over WINDOW centred on each point. It is exact on a straight ramp and
# on a smooth knee, but it reads a hard clip early by about WINDOW/2, which is 12 mV low at 0.25 V/us.


def interpolate_edge(time, values, k, level):
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


def smoothed_slope(time, out, start):
    grid = np.arange(start, time[-1], GRID)
    resampled = np.interp(grid, time, out)
    points = int(round(WINDOW / GRID))
    if grid.size <= points:
        raise NoFigure("the file ends within one smoothing window of RST falling")

    # moving average of dV/dt over the window, written as the chord
    slope = (resampled[points:] - resampled[:-points]) / (points * GRID)
    centre = grid[:-points] + points * GRID / 2
    return centre, slope


# SWING
def measure(time, out, reset):
    middle = (reset.max() + reset.min()) / 2
    high = reset > middle
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size != 1:
        raise NoFigure(f"RST falls {falls.size} times in the file, expected once")
    fall = interpolate_edge(time, reset, falls[0], middle)
    if fall - RESET_LEAD < time[0]:
        raise NoFigure("the file starts less than 0.05 us before RST falls")
    level = float(np.interp(fall - RESET_LEAD, time, out))

    # mid-span crossing
    after = time >= fall
    top = out[after].max()
    if top <= level:
        raise NoFigure("OUT never rises above the reset level after RST falls")
    half = (level + top) / 2
    rising = np.flatnonzero((out[:-1] < half) & (out[1:] >= half) & (time[1:] > fall))
    if rising.size == 0:
        raise NoFigure("OUT is already past mid-span when RST falls")
    mid_time = interpolate_edge(time, out, rising[0], half)

    centre, slope = smoothed_slope(time, out, fall)
    if not centre[0] <= mid_time <= centre[-1]:
        raise NoFigure("OUT crosses mid-span within half a smoothing window of an end of the data")
    mid_slope = float(np.interp(mid_time, centre, slope))
    if mid_slope <= 0:
        raise NoFigure("dV/dt at mid-span is not positive")

    # first bend after mid-span
    bent = np.flatnonzero((centre > mid_time) & (slope < BEND * mid_slope))
    if bent.size == 0:
        raise NoFigure("OUT never bends: dV/dt stays within 1% of its mid-span value to the end of the file")
    bend_time = centre[bent[0]]

    return {"swing_v": float(np.interp(bend_time, time, out)) - level}


def main(argv=None):
    return waveform.main(argv, "Linear output swing from the swing bench's waveform.", FILE, 2, measure, "swing_v")

if __name__ == "__main__":
    sys.exit(main())
