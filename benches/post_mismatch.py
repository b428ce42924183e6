import sys

import numpy as np

import post_startup
import waveform
from waveform import NoFigure

FILE = "mismatch.txt"
LEVEL_FILE = "mismatch_level.txt"   # OUT at the operating point of the enabled reset state
VECTORS = 7                 # OUT, VREF, EN, RST, SEL, the park that reaches the OTA, the photocurrent
READ_DELAY = 2e-6           # s after the current stops: the instant the hold samples OUT
RESIDUAL_LEAD = 5e-9        # s before RST falls
DETECT = 0.25               # of the largest current
FULL_SCALE = (0.7, 1.3)     # V, accepted reading of a full-scale current
EDGE_MARGIN = 50e-9         # s, the park may rise before EN has passed half its swing


def edges(time, values, level, rising):
    above = values >= level
    found = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return [time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]) for k in found]


def windows(time, enable):
    """Spans from each rise of EN to its fall or to the end of the file."""
    level = enable.max() / 2
    if level <= 0:
        raise NoFigure("EN never rises")
    rises, falls = edges(time, enable, level, True), edges(time, enable, level, False)
    spans = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        spans.append((rise, after[0] if after else time[-1]))
    return spans


def pulses(time, current):
    # The sign of the source current depends on how the deck names it, so pulses are taken in the direction
    # of the largest magnitude.
    current = current if current.max() >= -current.min() else -current
    peak = current.max()
    if peak <= 0:
        raise NoFigure("the photocurrent column is zero throughout")
    level = DETECT * peak
    starts, stops = edges(time, current, level, True), edges(time, current, level, False)
    if len(starts) != len(stops) or any(stop <= start for start, stop in zip(starts, stops)):
        raise NoFigure("a current pulse runs past the start or end of the file")
    return list(zip(starts, stops))


def at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise NoFigure(f"{1e6 * instant:.3f} us is outside the file")
    return float(np.interp(instant, time, values))


def widths(time, park, first, last):
    level = park.max() / 2
    first -= EDGE_MARGIN
    rises = [t for t in edges(time, park, level, True) if first <= t < last]
    falls = [t for t in edges(time, park, level, False) if first <= t < last]
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise NoFigure(f"the park between {1e6 * first:.2f} us and {1e6 * last:.2f} us does not end")
    return [fall - rise for rise, fall in zip(rises, falls)]


def ratio_pct(value, reference, what):
    if abs(reference) < FULL_SCALE[0]:
        raise NoFigure(f"{what}: the reference reading is {reference:.4f} V, not a full-scale reading")
    return 100 * (value / reference - 1)


# FRAMES
def sample(time, sel, rises, pulse, span, readings):
    """Channel of a current by SEL, and the instant its hold samples OUT, inside the frame and before RST rises."""
    (start, stop), (first, last) = pulse, span
    channel = "ir" if at(time, sel, (start + stop) / 2) > sel.max() / 2 else "red"
    if channel in readings:
        raise NoFigure(f"two {channel} currents in the frame from {1e6 * first:.2f} us")
    hold = stop + READ_DELAY
    if hold > last:
        raise NoFigure(f"the {channel} reading at {1e6 * hold:.2f} us is after the frame ends")
    if any(stop < rise <= hold for rise in rises):
        raise NoFigure(f"the {channel} reading at {1e6 * hold:.2f} us comes after RST rises")
    return channel, hold


def frame(time, out, vref, rst, sel, park, currents, span):
    """Readings, residuals and parks of one enabled window."""
    first, last = span
    half = rst.max() / 2
    falls = [t for t in edges(time, rst, half, False) if first < t < last]
    if len(falls) != 2:
        raise NoFigure(f"the frame from {1e6 * first:.2f} us has {len(falls)} falls of RST, expected 2")
    rises = edges(time, rst, half, True)
    inside = [(start, stop) for start, stop in currents if first < start < last]
    readings = {}
    for start, stop in inside:
        channel, hold = sample(time, sel, rises, (start, stop), span, readings)
        fall = max([t for t in falls if t < start], default=None)
        if fall is None:
            raise NoFigure(f"the current at {1e6 * start:.2f} us starts before RST falls")
        readings[channel] = {"reading": at(time, out, hold) - at(time, vref, hold),
                             "step": at(time, out, hold) - at(time, out, fall)}
    parks = widths(time, park, first, last)
    if len(parks) != 2:
        raise NoFigure(f"the frame from {1e6 * first:.2f} us has {len(parks)} parks, expected 2")
    residuals = [at(time, out, fall - RESIDUAL_LEAD) for fall in falls]
    return readings, residuals, parks


def measure(time, out, vref, enable, rst, sel, park, current, level):
    spans = windows(time, enable)
    if len(spans) != 3:
        raise NoFigure(f"{len(spans)} enabled windows in the file, expected 3 (two frames and a start-up)")
    currents = pulses(time, current)
    full, dark = (frame(time, out, vref, rst, sel, park, currents, span) for span in spans[:2])
    if set(full[0]) != {"red", "ir"}:
        raise NoFigure("the first frame does not read both channels")
    if set(dark[0]) != {"ir"}:
        raise NoFigure("the second frame must read the infrared channel after a dark red one")

    # The last window is held in reset only until OUT is inside the band, because the settled level is the
    # operating point of that state and not the end of a long wait.
    start = spans[2][0]
    if abs(out[-1] - level) > post_startup.SETTLED_SPAN:
        raise NoFigure(f"OUT ends {1e3 * (out[-1] - level):.3f} mV from the reset state's operating point")
    startup = post_startup.band_exit(time, out, start, level) - start

    red, ir = full[0]["red"], full[0]["ir"]
    for name, value in (("red", red["reading"]), ("infrared", ir["reading"])):
        if not FULL_SCALE[0] <= value <= FULL_SCALE[1]:
            raise NoFigure(f"the {name} reading is {value:.4f} V, outside {FULL_SCALE[0]} V to {FULL_SCALE[1]} V")
    residuals = [1e3 * (value - level) for value in full[1] + dark[1]]
    worst = max(residuals, key=abs)
    return {
        "gain_mismatch_pct": ratio_pct(ir["reading"], red["reading"], "gain mismatch"),
        "gain_mismatch_step_pct": ratio_pct(ir["step"], red["step"], "gain mismatch of the steps"),
        "crosstalk_pct": ratio_pct(dark[0]["ir"]["reading"], ir["reading"], "crosstalk"),
        "red_v": red["reading"],
        "ir_v": ir["reading"],
        "residual_startup_mv": residuals[0],
        "residual_reset_mv": residuals[1],
        "residual_worst_mv": abs(worst),
        "startup_us": 1e6 * startup,
        "park_startup_us": 1e6 * full[2][0],
        "park_reset_us": 1e6 * full[2][1],
    }


def main(argv=None):
    return waveform.main(argv, "Red/IR gain mismatch, reset residuals and parks from the mismatch bench's waveform.",
                         FILE, VECTORS, measure, "gain_mismatch_pct", [LEVEL_FILE])

if __name__ == "__main__":
    sys.exit(main())
