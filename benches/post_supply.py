import sys

import numpy as np

import post_mismatch
import waveform
from waveform import NoFigure

FILE = "supply.txt"
VECTORS = 4                 # EN, the VDD and VREF source currents, the photocurrent
FRAME = 1e-3                # s, from one rise of EN to the next
SHORT = 10e-6               # s enabled in the frames of the supply_avg row
WINDOW = 28.12e-6           # s enabled in the two-channel frames
TOLERANCE = 0.05e-6         # s, on the frame and its enabled window
ON_WINDOW = 5e-6            # s, the end of the enabled window that ion_ua averages
PARK_WINDOW = 0.7e-6        # s, the shorter of the controller's parks, the span of ipeak_ua
PEAK_GRID = 10e-9           # s, step of the running mean
DARK = 1e-9                 # A, most photocurrent anywhere in the dark frame


def mean(time, values, first, last):
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (last - first))


def peak_mean(time, values, first, last, width):
    """Largest mean over a span of the given width inside first to last."""
    points = np.arange(first, last - width + PEAK_GRID / 2, PEAK_GRID)
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    samples = np.interp(grid, time, values)
    charge = np.concatenate(([0.0], np.cumsum((samples[1:] + samples[:-1]) * np.diff(grid) / 2)))
    return float(np.max(np.interp(points + width, grid, charge) - np.interp(points, grid, charge)) / width)


def frames(time, enable):
    """Rise of EN, fall of EN and end of each frame, one frame from each rise of EN."""
    windows = post_mismatch.windows(time, enable)
    found = []
    for index, (rise, fall) in enumerate(windows):
        end = windows[index + 1][0] if index + 1 < len(windows) else time[-1]
        if fall >= end:
            raise NoFigure(f"the frame from {1e6 * rise:.2f} us is never powered down")
        if index + 1 < len(windows) and abs(end - rise - FRAME) > TOLERANCE:
            raise NoFigure(f"the frame from {1e6 * rise:.2f} us lasts {1e6 * (end - rise):.2f} us, not 1 ms")
        if index + 1 == len(windows) and end - rise < FRAME - TOLERANCE:
            raise NoFigure(f"the file ends {1e6 * (end - rise):.2f} us into the last frame")
        found.append((rise, fall, min(end, rise + FRAME)))
    return found


def measure(time, enable, vdd, vref, current):
    spans = frames(time, enable)
    if len(spans) != 5:
        raise NoFigure(f"{len(spans)} frames in the file, expected 5 (two 1% frames, two two-channel frames, "
                       f"a dark frame)")
    lengths = [fall - rise for rise, fall, _ in spans]
    for index in (0, 1):
        if abs(lengths[index] - SHORT) > TOLERANCE:
            raise NoFigure(f"frame {index + 1} is enabled for {1e6 * lengths[index]:.2f} us, not 10 us")
    for index in (2, 3, 4):
        if abs(lengths[index] - WINDOW) > TOLERANCE:
            raise NoFigure(f"frame {index + 1} is enabled for {1e6 * lengths[index]:.2f} us, not the "
                           f"{1e6 * WINDOW:.2f} us of the two-channel window")

    # the photocurrent's pulses in each frame: one, two, and none in the dark frame
    pulses = post_mismatch.pulses(time, current) if np.any(current) else []
    counts = [int(sum(rise <= start < end for start, _ in pulses)) for rise, _, end in spans]
    if sum(counts) != len(pulses):
        raise NoFigure(f"{len(pulses) - sum(counts)} photocurrent pulses outside the frames")
    if counts != [1, 1, 2, 2, 0]:
        raise NoFigure(f"photocurrent pulses in the frames are {counts}, expected [1, 1, 2, 2, 0]")
    dark = spans[4]
    inside = (time >= dark[0]) & (time <= dark[2])
    if np.max(np.abs(current[inside])) > DARK:
        raise NoFigure(f"{1e9 * np.max(np.abs(current[inside])):.2f} nA of photocurrent in the dark frame")

    # supply currents are positive into the block
    supply, reference = -vdd, -vref
    rise, fall, end = spans[1]
    lit, unlit = (1e6 * mean(time, supply, span[0], span[2]) for span in spans[3:])
    return {
        "iavg_ua": 1e6 * mean(time, supply, rise, end),
        "iavg_frame_ua": max(lit, unlit),
        "iavg_lit_ua": lit,
        "iavg_dark_ua": unlit,
        "ion_ua": 1e6 * mean(time, supply, fall - ON_WINDOW, fall),
        "ipeak_ua": 1e6 * max(peak_mean(time, supply, first, last, PARK_WINDOW) for first, last, _ in spans[1:]),
        "ioff_na": 1e9 * mean(time, supply, (fall + end) / 2, end),
        "iref_frame_na": 1e9 * mean(time, reference, *spans[3][::2]),
        "iref_dark_na": 1e9 * mean(time, reference, dark[0], dark[2]),
        "iref_off_na": 1e9 * mean(time, reference, dark[1], dark[2]),
    }


def main(argv=None):
    return waveform.main(argv, "Average VDD and VREF currents from the supply bench's waveform.", FILE, VECTORS,
                         measure, "iavg_ua")

if __name__ == "__main__":
    sys.exit(main())
