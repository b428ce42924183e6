import subprocess
import sys

import numpy as np
import pytest

from post_helpers import BENCHES, LEVEL, US, VDD, VREF

import post_mismatch as mismatch


def steps(time, spans):
    """VDD inside each span (us), 0 outside, with 10 ns edges."""
    values = np.zeros_like(time)
    for first, last in spans:
        values = np.maximum(values, np.interp(time, [(first - 0.01) * US, first * US, last * US, (last + 0.01) * US],
                                              [0, VDD, VDD, 0], left=0, right=0))
    return values


S1, S2, S3, END = 2.0, 35.12, 68.24, 73.24   # us, the deck's two frames, its start-up and its end


def frames(red=1.0, ir=1.0, dark_ir=None, residuals=(0.0, 0.0, 0.0, 0.0), windows=3, ir_pulse=True,
           park_ends=True, reset_at=14.07, end=END, settles_to=LEVEL):
    """The bench's sequence: readings in V above VREF, residuals in mV when RST falls."""
    dark_ir = ir if dark_ir is None else dark_ir
    r1, r2, r3, r4 = (LEVEL + value * 1e-3 for value in residuals)
    time = np.arange(0, end * US, 10e-9)
    enable = [(S1, S1 + 28.12), (S2, S2 + 28.12), (S3, end + 1)][:windows]
    reset = [(0, S1 + 2.0), (S1 + reset_at, S1 + 16.06), (S1 + 28.12, S2 + 2.0), (S2 + 14.06, S2 + 16.06),
             (S2 + 28.12, end + 1)]
    select = [(S1 + 14.67, S1 + 28.5), (S2 + 14.67, S2 + 28.5)]
    parks = [(S1 + 0.01, S1 + 0.81), (S1 + 14.07, S1 + 14.77), (S2 + 0.01, S2 + 0.81), (S2 + 14.07, S2 + 14.77),
             (S3 + 0.01, S3 + 0.81)]
    park = [(first, last if park_ends else end + 50) for first, last in parks]
    pulses = [(S1 + 2.05, S1 + 12.05), (S1 + 16.10, S1 + 26.10), (S2 + 16.10, S2 + 26.10)]
    if not ir_pulse:
        pulses = pulses[:1]
    current = -1e-6 * steps(time, pulses) / VDD
    points = [(0, LEVEL), (S1 + 1.0, r1), (S1 + 2.05, r1), (S1 + 12.05, VREF + red), (S1 + 14.07, VREF + red),
              (S1 + 14.6, LEVEL), (S1 + 15.5, r2), (S1 + 16.10, r2), (S1 + 26.10, VREF + ir),
              (S1 + 28.12, VREF + ir), (S1 + 28.6, LEVEL), (S2 + 0.9, r3), (S2 + 14.06, r3), (S2 + 14.9, LEVEL),
              (S2 + 15.5, r4), (S2 + 16.10, r4), (S2 + 26.10, VREF + dark_ir), (S2 + 28.12, VREF + dark_ir),
              (S2 + 28.5, LEVEL), (S3 + 0.4, LEVEL + 5e-3), (S3 + 1.0, LEVEL), (end, settles_to)]
    out = np.interp(time, [t * US for t, _ in points], [v for _, v in points])
    return (time, out, np.full_like(time, VREF), steps(time, enable), steps(time, reset), steps(time, select),
            steps(time, park), current)


def measure(level=LEVEL, **change):
    return mismatch.measure(*frames(**change), level)


def write(path, vectors, level=LEVEL):
    """The waveform, and beside it the operating point as the deck's wrdata writes it."""
    time = vectors[0]
    columns = []
    for vector in vectors[1:]:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    (path.parent / mismatch.LEVEL_FILE).write_text(f" {VDD:.10e}  {level:.10e} \n")
    return path


# READINGS
@pytest.mark.parametrize("ir, expected", [(1.0021, 0.21), (1.0019, 0.19), (0.9979, -0.21)])
def test_gain_mismatch_just_past_and_inside_the_row(ir, expected):
    figures = measure(red=1.0, ir=ir)
    assert figures["gain_mismatch_pct"] == pytest.approx(expected, abs=1e-6)


def test_gain_mismatch_reads_against_vref_and_the_step_from_the_fall_of_rst():
    # a 1 mV reset residual on the infrared channel only: in the reading against VREF it is part of the value,
    # in the step from the fall of RST it is not
    figures = measure(red=1.0, ir=1.0, residuals=(0.0, 1.0, 0.0, 1.0))
    assert figures["gain_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    step_red, step_ir = 1.0 - (LEVEL - VREF), 1.0 - (LEVEL + 1e-3 - VREF)
    assert figures["gain_mismatch_step_pct"] == pytest.approx(100 * (step_ir / step_red - 1), abs=1e-6)


def test_crosstalk_compares_the_infrared_readings_of_the_two_frames():
    figures = measure(ir=1.0, dark_ir=1.0006)
    assert figures["crosstalk_pct"] == pytest.approx(0.06, abs=1e-6)


# RESIDUALS, START-UP AND PARKS
@pytest.mark.parametrize("residuals, worst", [((0.3, 0.0, 0.0, -0.8), 0.8), ((-0.8, 0.0, 0.0, 0.3), 0.8),
                                              ((0.0, 1.01, -0.99, 0.0), 1.01), ((0.0, -0.99, 1.01, 0.0), 1.01)])
def test_worst_residual_is_the_largest_magnitude_in_either_order(residuals, worst):
    figures = measure(residuals=residuals)
    assert figures["residual_worst_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["residual_startup_mv"] == pytest.approx(residuals[0], abs=1e-6)
    assert figures["residual_reset_mv"] == pytest.approx(residuals[1], abs=1e-6)


def test_startup_and_parks_by_hand():
    figures = measure()
    # OUT falls from 5 mV at 0.4 us to the level at 1.0 us after the enable, and leaves the 1 mV band at 0.88 us
    assert figures["startup_us"] == pytest.approx(0.88, abs=0.01)
    # the parks are drawn 0.80 us and 0.70 us between the tops of 10 ns edges, 10 ns longer at half height
    assert figures["park_startup_us"] == pytest.approx(0.81, abs=1e-3)
    assert figures["park_reset_us"] == pytest.approx(0.71, abs=1e-3)


def test_residuals_read_against_the_operating_point():
    figures = measure(level=LEVEL - 0.2e-3, residuals=(0.1, 0.0, 0.0, 0.0), settles_to=LEVEL - 0.2e-3)
    assert figures["residual_startup_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["residual_reset_mv"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("settles_to, passes", [(LEVEL + 0.49e-3, True), (LEVEL + 0.51e-3, False)])
def test_the_start_up_must_end_near_the_operating_point(settles_to, passes):
    if passes:
        assert "startup_us" in measure(settles_to=settles_to)
    else:
        with pytest.raises(mismatch.NoFigure, match="from the reset state's operating point"):
            measure(settles_to=settles_to)


# MISSING OR GARBLED INPUTS
@pytest.mark.parametrize("change, reason", [
    ({"windows": 2}, "2 enabled windows"),
    ({"ir_pulse": False}, "does not read both channels"),
    ({"park_ends": False}, "does not end"),
    ({"red": 0.2}, "red reading is 0.2000 V, outside"),
    ({"ir": 1.4}, "infrared reading is 1.4000 V, outside"),
    ({"reset_at": 14.0}, "comes after RST rises"),
])
def test_a_missing_frame_or_reading_gives_no_figure(change, reason):
    with pytest.raises(mismatch.NoFigure, match=reason):
        measure(**change)


@pytest.mark.parametrize("content", [None, "", " 1.8 nan\n", " 1.8 0.3\n 1.8 0.3\n", " 1.8 oops\n"])
def test_script_fails_without_a_good_operating_point(tmp_path, content):
    path = write(tmp_path / "mismatch.txt", frames())
    level = tmp_path / mismatch.LEVEL_FILE
    if content is None:
        level.unlink()
    else:
        level.write_text(content)
    done = subprocess.run([sys.executable, str(BENCHES / "post_mismatch.py"), "--file", str(path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("kind", ["missing", "garbled", "short_row", "nan"])
def test_script_fails_on_a_bad_file(tmp_path, kind):
    path = tmp_path / "mismatch.txt"
    if kind != "missing":
        write(path, frames())
        lines = path.read_text().splitlines()
        bad = {"garbled": "1e-9 0.3 oops", "short_row": "1e-9 0.3 1e-9 0.3", "nan": " ".join(["nan"] * 14)}[kind]
        lines[100] = bad
        path.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(BENCHES / "post_mismatch.py"), "--file", str(path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_prints_every_figure(tmp_path):
    path = write(tmp_path / "mismatch.txt", frames(ir=1.0021))
    done = subprocess.run([sys.executable, str(BENCHES / "post_mismatch.py"), "--file", str(path)],
                          capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert done.returncode == 0
    assert set(figures) == {"gain_mismatch_pct", "gain_mismatch_step_pct", "crosstalk_pct", "red_v", "ir_v",
                            "residual_startup_mv", "residual_reset_mv", "residual_worst_mv", "startup_us",
                            "park_startup_us", "park_reset_us"}
    assert float(figures["gain_mismatch_pct"]) == pytest.approx(0.21, abs=1e-4)
