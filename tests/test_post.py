import math
import os
import subprocess
import sys

import numpy as np
import pytest

from post_helpers import BENCHES, US, load, run

SCRIPTS = {"post_startup": "startup.txt", "post_linearity_chained": "linearity_chained.txt", "post_swing": "swing.txt"}
waveform = load("waveform")
startup = load("post_startup")
linearity = load("post_linearity_chained")
swing = load("post_swing")


def write(path, time, *vectors, header=None):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    with open(path, "w") as stream:
        if header:
            stream.write(header + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.12e")
    return path


# START-UP
ENABLE = 20.005 * US


def startup_file(path, out_after, end=50.1 * US, header=None):
    time = np.arange(0, end + 1e-12, 10e-9)
    enable = np.interp(time, [0, 20 * US, 20.01 * US, end], [0, 0, 1.8, 1.8])
    since = np.clip(time - ENABLE, 0, None)
    out = np.where(time < ENABLE, 0.300, out_after(since))
    return write(path, time, out, enable, header=header)


def settle(last_exit, amplitude=20e-3, level=0.3052):
    tau = last_exit / math.log(amplitude / 1e-3)
    return lambda since: level + amplitude * np.exp(-since / tau)


@pytest.mark.parametrize("last_exit", [1.99, 2.01])
def test_startup_reads_the_last_exit_from_the_band(tmp_path, capsys, last_exit):
    path = startup_file(tmp_path / "startup.txt", settle(last_exit * US), header=" time v(out) time v(en)")
    code, figures, _ = run(startup, path, capsys)
    assert code == 0
    assert figures["startup_us"] == pytest.approx(last_exit, abs=1e-3)
    assert figures["reset_level_v"] == pytest.approx(0.3052, abs=1e-6)


@pytest.mark.parametrize("out_after, end, reason", [
    (lambda since: 0.300 + 1.6e3 * since, 50.1 * US, "not settled"),   # dead OTA, 1.6 mV/us from 20 nA
    (settle(1.5 * US), ENABLE + 29 * US, "after the enable"),
])
def test_startup_gives_no_figure_until_settled(tmp_path, capsys, out_after, end, reason):
    code, figures, lines = run(startup, startup_file(tmp_path / "startup.txt", out_after, end), capsys)
    assert code == 0
    assert figures == {}
    assert reason in lines[0]


@pytest.mark.parametrize("level", [0.3052, 0.3054, 0.3050])
def test_band_exit_against_a_given_level(level):
    # 20 mV decaying to 0.3052 V leaves the 1 mV band at 2 us; a level 0.2 mV higher moves the band's edge
    # to 1.2 mV of the decay, a level 0.2 mV lower to 0.8 mV
    time = np.arange(0, 6 * US, 1e-9)
    tau = 2.0 / math.log(20)
    last_exit = tau * math.log(20 / (1 + 1e3 * (level - 0.3052)))
    assert startup.band_exit(time, settle(2.0 * US)(time), 0.0, level) / US == pytest.approx(last_exit, abs=1e-3)


def test_band_exit_needs_out_to_end_inside_the_band():
    time = np.arange(0, 6 * US, 1e-9)
    with pytest.raises(startup.NoFigure, match="outside the 1 mV band"):
        startup.band_exit(time, settle(2.0 * US)(time), 0.0, 0.3040)


def test_worst_startup_in_either_order():
    assert startup.worst_startup({"tt": 1.2, "ss_hot": 1.9}) == ("ss_hot", 1.9)
    assert startup.worst_startup({"ss_hot": 1.9, "tt": 1.2}) == ("ss_hot", 1.9)
    with pytest.raises(ValueError, match="no start-up"):
        startup.worst_startup({})
    with pytest.raises(ValueError, match="ff_cold"):
        startup.worst_startup({"tt": 1.2, "ff_cold": float("nan")})


# CHAINED LINEARITY
CURRENTS = [10e-9, 30e-9, 100e-9, 200e-9, 400e-9, 700e-9, 1e-6]


def linearity_file(path, steps, currents=CURRENTS, sign=1):
    # 10 us pulse, 2 us sample, then a 2 us reset to a level that moves a little from step to step
    time = np.round(np.arange(0, (4 + 14 * len(currents)) * US, 10e-9), 15)
    out = np.full(time.size, 0.3)
    current = np.zeros(time.size)
    for k, (amplitude, step) in enumerate(zip(currents, steps)):
        start = (2 + 14 * k) * US
        stop = start + 10 * US
        level = 0.3 + 0.001 * k
        after = 0.3 + 0.001 * (k + 1)
        current += sign * np.interp(time, [start - 10e-9, start + 10e-9, stop - 10e-9, stop + 10e-9],
                                    [0, amplitude, amplitude, 0], left=0, right=0)
        inside = (time >= start - 1.5 * US) & (time < start + 12.5 * US)
        out[inside] = np.interp(time[inside], [start - 1.5 * US, start, stop, stop + 2 * US, stop + 2.5 * US],
                                [level, level, level + step, level + step, after])
        out[time >= start + 12.5 * US] = after
    return write(path, time, out, current)


def ideal(currents=CURRENTS, gain=1e6):
    return [gain * amplitude for amplitude in currents]


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_of_a_perfect_line_is_zero(tmp_path, capsys, sign):
    code, figures, _ = run(linearity, linearity_file(tmp_path / "l.txt", ideal(), sign=sign), capsys)
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_10na_v"] == pytest.approx(0.01, abs=1e-6)
    assert figures["step_1ua_v"] == pytest.approx(1.0, abs=1e-6)


def test_linearity_reads_a_bow_just_past_the_row(tmp_path, capsys):
    bow = [0, 0.3e-3, 0.6e-3, 0.9e-3, 1.01e-3, 0.7e-3, 0]
    steps = [step + deviation for step, deviation in zip(ideal(), bow)]
    _, figures, _ = run(linearity, linearity_file(tmp_path / "l.txt", steps), capsys)
    assert figures["inl_pct"] == pytest.approx(0.101, abs=1e-6)
    assert figures["step_400na_v"] == pytest.approx(0.40101, abs=1e-6)


@pytest.mark.parametrize("steps, currents, reason", [
    ([0.0] * 7, CURRENTS, "outside 0.7 V to 1.3 V"),         # zero-gain integrator
    ([1.0] * 7, CURRENTS, "do not rise"),
    (ideal(gain=0.69e6), CURRENTS, "is 0.6900 V"),
    (ideal(gain=1.31e6), CURRENTS, "is 1.3100 V"),
    (ideal(CURRENTS[:5] + [1e-6]), CURRENTS[:5] + [1e-6], "6 current pulses"),
])
def test_linearity_gives_no_figure_for_a_broken_integrator(tmp_path, capsys, steps, currents, reason):
    code, figures, lines = run(linearity, linearity_file(tmp_path / "l.txt", steps, currents), capsys)
    assert code == 0
    assert figures == {}
    assert reason in lines[0]


# SWING
SLOPE = 0.25e6      # V/s, 2.5 uA into 10 pF
FALL = 1 * US


def swing_file(path, out_after, end=10 * US):
    # uneven steps, as ngspice takes them
    time = np.cumsum(np.tile([3e-9, 17e-9], int(end / 20e-9)))
    time = np.concatenate(([0], time))
    reset = np.interp(time, [0, FALL - 5e-9, FALL + 5e-9, end], [1.8, 1.8, 0, 0])
    since = np.clip(time - FALL, 0, None)
    return write(path, time, out_after(since), reset)


def clipped(rise):
    return lambda since: np.minimum(0.3 + rise(since), 1.3)


# A hard clip reads early by about WINDOW/2 of slope (12 mV), so the tolerance is 15 mV below.
@pytest.mark.parametrize("out_after", [
    clipped(lambda since: SLOPE * since),
    clipped(lambda since: SLOPE * (since - 0.16 * US * (1 - np.exp(-since / (0.16 * US))))),
])
def test_swing_of_a_clipped_ramp_is_the_full_span(tmp_path, capsys, out_after):
    code, figures, _ = run(swing, swing_file(tmp_path / "s.txt", out_after), capsys)
    assert code == 0
    assert 0.985 <= figures["swing_v"] <= 1.0


def test_swing_of_a_soft_knee_is_where_the_slope_falls_one_percent(tmp_path, capsys):
    knee, tau = 3.5 * US, 0.2 * US

    def out_after(since):
        return 0.3 + SLOPE * (since - tau * np.logaddexp(0, (since - knee) / tau)
                              + tau * np.logaddexp(0, -knee / tau))

    bend = knee - tau * math.log(99)
    _, figures, _ = run(swing, swing_file(tmp_path / "s.txt", out_after), capsys)
    assert figures["swing_v"] == pytest.approx(out_after(bend) - 0.3, abs=2e-3)
    assert figures["swing_v"] < out_after(10 * US) - 0.3 - 0.1


def test_swing_gives_no_figure_without_a_bend(tmp_path, capsys):
    code, figures, lines = run(swing, swing_file(tmp_path / "s.txt", lambda since: 0.3 + SLOPE * since), capsys)
    assert code == 0
    assert figures == {}
    assert "never bends" in lines[0]


# BAD FILES
def bad_file(tmp_path, kind):
    path = tmp_path / "wave.txt"
    good = "1e-9 0.3 1e-9 0\n2e-9 0.3 2e-9 0\n3e-9 0.3 3e-9 0\n"
    text = {
        "empty": "",
        "garbled": good + "4e-9 0.3 4e-9 0\n5e-9 0.3 oops 0\n",
        "nan": good + "4e-9 nan 4e-9 0\n",
        "columns": good + "4e-9 0.3 4e-9\n",
        "time": good + "2.5e-9 0.3 2.5e-9 0\n",
        "first": "1e-9 0.3 oops 0\n" + good,
    }
    if kind != "missing":
        path.write_text(text[kind])
    return path


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan"])
def test_script_fails_on_a_bad_file(tmp_path, script, kind):
    done = subprocess.run([sys.executable, str(BENCHES / f"{script}.py"), "--file", str(bad_file(tmp_path, kind))],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("module", [startup, linearity, swing])
@pytest.mark.parametrize("kind, message", [("columns", "3 columns"), ("time", "does not increase"),
                                           ("first", "not a row of numbers")])
def test_reader_rejects_bad_rows(tmp_path, module, kind, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_waveform(bad_file(tmp_path, kind), 2)


def test_script_reads_its_file_from_the_run_folder(tmp_path):
    startup_file(tmp_path / "startup.txt", settle(1.5 * US))
    done = subprocess.run([sys.executable, str(BENCHES / "post_startup.py")], capture_output=True, text=True,
                          timeout=30, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    name, value = done.stdout.splitlines()[0].split(" = ")
    assert done.returncode == 0
    assert name == "startup_us"
    assert float(value) == pytest.approx(1.5, abs=1e-3)
