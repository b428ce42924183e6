import sys

import numpy as np

import post_linearity_chained as chained
import post_mismatch
import waveform
from waveform import NoFigure

FILE = "linearity.txt"
VECTORS = 6                 # OUT, VREF, EN, RST, SEL, the photocurrent
FRAMES = 7
SAME_CURRENT = 0.01         # relative, red and infrared currents of one frame, and the end points
INTEGRATION = 10e-6         # s, each current
TOLERANCE = 0.05e-6         # s, on the integration
END_POINTS = (10e-9, 1e-6)  # A, least and greatest current of the inl row
FULL_SCALE = (0.7, 1.3)     # V, accepted reading of the largest current
SPAN = 1.0                  # V, INL is in % of this


def endpoint_inl_pct(currents, readings, channel):
    """Largest deviation from the line through the least and greatest current, in % of SPAN."""
    order = np.argsort(currents)
    currents, readings = np.asarray(currents)[order], np.asarray(readings)[order]
    if not FULL_SCALE[0] <= readings[-1] <= FULL_SCALE[1]:
        raise NoFigure(f"the {channel} reading of {1e9 * currents[-1]:.0f} nA is {readings[-1]:.4f} V, "
                       f"outside {FULL_SCALE[0]} V to {FULL_SCALE[1]} V")
    if np.any(np.diff(readings) <= 0):
        raise NoFigure(f"the {channel} readings do not rise with the current")
    line = readings[0] + (currents - currents[0]) * (readings[-1] - readings[0]) / (currents[-1] - currents[0])
    return float(100 * np.max(np.abs(readings - line)) / SPAN)


# FRAMES
def frame(time, out, vref, rst, sel, pulses, span):
    """Red and infrared readings of one enabled window, OUT less VREF when each hold samples."""
    first, last = span
    half = rst.max() / 2
    rises = post_mismatch.edges(time, rst, half, True)
    falls = post_mismatch.edges(time, rst, half, False)
    inside = [pulse for pulse in pulses if first < pulse[0] < last]
    if len(inside) != 2:
        raise NoFigure(f"the frame from {1e6 * first:.2f} us has {len(inside)} currents, expected 2")
    readings = {}
    for start, stop, amplitude in inside:
        channel, hold = post_mismatch.sample(time, sel, rises, (start, stop), span, readings)
        if abs(stop - start - INTEGRATION) > TOLERANCE:
            raise NoFigure(f"the {channel} current at {1e6 * start:.2f} us lasts {1e6 * (stop - start):.2f} us, "
                           f"not 10 us")
        if not any(first < fall < start for fall in falls) or any(start < rise < stop for rise in rises):
            raise NoFigure(f"the {channel} current at {1e6 * start:.2f} us does not flow with RST low")
        readings[channel] = (amplitude, post_mismatch.at(time, out, hold) - post_mismatch.at(time, vref, hold))
    if set(readings) != {"red", "ir"}:
        raise NoFigure(f"the frame from {1e6 * first:.2f} us does not read both channels")
    (red, _), (ir, _) = readings["red"], readings["ir"]
    if abs(ir - red) > SAME_CURRENT * max(red, ir):
        raise NoFigure(f"the frame from {1e6 * first:.2f} us has {1e9 * red:.1f} nA on red "
                       f"and {1e9 * ir:.1f} nA on infrared")
    return readings


def measure(time, out, vref, enable, rst, sel, current):
    spans = post_mismatch.windows(time, enable)
    if len(spans) != FRAMES:
        raise NoFigure(f"{len(spans)} enabled windows in the file, expected {FRAMES}")
    pulses = chained.find_pulses(time, current)
    frames = [frame(time, out, vref, rst, sel, pulses, span) for span in spans]

    figures, inl = {}, {}
    for channel in ("red", "ir"):
        currents = [readings[channel][0] for readings in frames]
        values = [readings[channel][1] for readings in frames]
        if len({chained.step_name(amplitude) for amplitude in currents}) != FRAMES:
            raise NoFigure(f"two {channel} currents of the same size")
        for value, end in zip((min(currents), max(currents)), END_POINTS):
            if abs(value - end) > SAME_CURRENT * end:
                raise NoFigure(f"the {channel} currents run from {1e9 * min(currents):.1f} nA to "
                               f"{1e9 * max(currents):.1f} nA, not 10 nA to 1 uA")
        inl[channel] = endpoint_inl_pct(currents, values, channel)
        for amplitude, value in sorted(zip(currents, values)):
            figures[chained.step_name(amplitude).replace("step", channel)] = value
    return {"inl_pct": max(inl.values()), "inl_red_pct": inl["red"], "inl_ir_pct": inl["ir"]} | figures


def main(argv=None):
    return waveform.main(argv, "INL of each channel from the linearity bench's product frames.", FILE, VECTORS,
                         measure, "inl_pct")

if __name__ == "__main__":
    sys.exit(main())
