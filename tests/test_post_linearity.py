import numpy as np
import pytest

from post_helpers import LEVEL, US, VDD, VREF, fails, load, run, spoil

END = 229.12 * US
STARTS = [2, 35.12, 68.24, 101.36, 134.48, 167.6, 200.72]      # us, rise of EN in each frame
CURRENTS = [10e-9, 30e-9, 100e-9, 200e-9, 400e-9, 700e-9, 1e-6]
NAMES = ["10na", "30na", "100na", "200na", "400na", "700na", "1ua"]
BOW = np.array([0, 0.2, 0.5, 0.8, 1.0, 0.6, 0])                  # of its peak, zero at both end points
linearity = load("post_linearity")


# WAVEFORM
def pwl(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def linearity_file(path, red, ir, red_currents=CURRENTS, ir_currents=CURRENTS, starts=STARTS, sign=1, red_start=2.05,
                   width=10):
    """The deck's product frames, with OUT less VREF at each hold given in V and None for a missing current."""
    enable, reset, select, current = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)], [(0.0, 0.0)]
    out = [(0.0, LEVEL)]
    for start, *frame in zip(starts, red, ir, red_currents, ir_currents):
        def at(offset):
            return (start + offset) * US

        enable += [(at(0), 0), (at(0.01), VDD), (at(28.12), VDD), (at(28.13), 0)]
        reset += [(at(2.00), VDD), (at(2.01), 0), (at(14.06), 0), (at(14.07), VDD), (at(16.06), VDD), (at(16.07), 0),
                  (at(28.12), 0), (at(28.13), VDD)]
        select += [(at(14.67), 0), (at(14.68), VDD), (at(30), VDD), (at(30.01), 0)]

        # OUT still moves after the current stops, so only the 2 us instant gives the reading
        for first, reading, amplitude in ((red_start, frame[0], frame[2]), (16.10, frame[1], frame[3])):
            stop = first + width
            if amplitude:
                current += [(at(first), 0), (at(first + 0.01), sign * amplitude), (at(stop), sign * amplitude),
                            (at(stop + 0.01), 0)]
            out += [(at(first + 0.005), LEVEL), (at(stop + 0.005), VREF + reading - 2e-3),
                    (at(stop + 2.005), VREF + reading), (at(stop + 2.01), VREF + reading + 0.1e-3),
                    (at(stop + 2.5), LEVEL)]

    points = [t for t, _ in enable + reset + select + current + out]
    time = np.unique(np.round(np.concatenate([np.arange(0, END, US), [END], points]), 12))
    time = time[time <= END]
    columns = []
    for vector in (pwl(time, out), np.full(time.size, VREF), pwl(time, enable), pwl(time, reset), pwl(time, select),
                   pwl(time, current)):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def line(gain=1e6, offset=0.0, currents=CURRENTS):
    return [offset + gain * amplitude for amplitude in currents]


def bowed(peak):
    return list(np.array(line()) + peak * BOW)


# READINGS
@pytest.mark.parametrize("sign", [1, -1])
def test_a_perfect_line_has_no_inl(tmp_path, capsys, sign):
    code, figures, _ = run(linearity, linearity_file(tmp_path / "l.txt", line(), line(), sign=sign), capsys)
    assert code == 0
    for name in ("inl_pct", "inl_red_pct", "inl_ir_pct"):
        assert figures[name] == pytest.approx(0, abs=1e-6)
    for channel in ("red", "ir"):
        for name, reading in zip(NAMES, line()):
            assert figures[f"{channel}_{name}_v"] == pytest.approx(reading, abs=1e-6)


@pytest.mark.parametrize("red, ir", [(1.5e-3, -0.8e-3), (0.8e-3, -1.5e-3), (-1.2e-3, 0.7e-3), (0.7e-3, 1.2e-3)])
def test_inl_is_the_worse_channel_in_either_order(tmp_path, capsys, red, ir):
    _, figures, _ = run(linearity, linearity_file(tmp_path / "l.txt", bowed(red), bowed(ir)), capsys)
    assert figures["inl_red_pct"] == pytest.approx(100 * abs(red), abs=1e-6)
    assert figures["inl_ir_pct"] == pytest.approx(100 * abs(ir), abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(100 * max(abs(red), abs(ir)), abs=1e-6)


@pytest.mark.parametrize("red, ir", [(1.01e-3, 0.5e-3), (0.5e-3, 1.01e-3)])
def test_a_bow_just_past_the_row(tmp_path, capsys, red, ir):
    _, figures, _ = run(linearity, linearity_file(tmp_path / "l.txt", bowed(red), bowed(ir)), capsys)
    assert figures["inl_pct"] == pytest.approx(0.101, abs=1e-6)
    assert figures["inl_pct"] > 0.1


@pytest.mark.parametrize("gain, offset", [(1.03e6, 0.0), (1e6, 2e-3), (0.97e6, -1.5e-3)])
def test_each_channel_has_its_own_end_points(tmp_path, capsys, gain, offset):
    path = linearity_file(tmp_path / "l.txt", line(), line(gain, offset))
    _, figures, _ = run(linearity, path, capsys)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ir_1ua_v"] == pytest.approx(offset + gain * 1e-6, abs=1e-6)
    assert figures["red_1ua_v"] == pytest.approx(1.0, abs=1e-6)


# MISSING OR WRONG FRAMES
def one_missing(index, value=None):
    return [value if k == index else amplitude for k, amplitude in enumerate(CURRENTS)]


@pytest.mark.parametrize("change, reason", [
    ({"starts": STARTS[:6]}, "6 enabled windows in the file, expected 7"),
    ({"ir_currents": one_missing(2)}, "has 1 currents, expected 2"),
    ({"red_currents": one_missing(4)}, "has 1 currents, expected 2"),
    ({"ir_currents": one_missing(3, 202.5e-9)}, "200.0 nA on red and 202.5 nA on infrared"),
    ({"red": line(gain=0.69e6)}, "red reading of 1000 nA is 0.6900 V, outside 0.7 V to 1.3 V"),
    ({"ir": line(gain=1.31e6)}, "ir reading of 1000 nA is 1.3100 V, outside 0.7 V to 1.3 V"),
    ({"red": [0.01, 0.03, 0.2, 0.1, 0.4, 0.7, 1.0]}, "red readings do not rise"),
    ({"ir": [0.5] * 6 + [1.0]}, "ir readings do not rise"),
    ({"red_start": 1.05}, "red current at 3.06 us does not flow with RST low"),
    ({"width": 7}, "lasts 7.00 us, not 10 us"),
    ({"width": 9.94}, "lasts 9.94 us, not 10 us"),
    ({"red_currents": CURRENTS[:6] + [0.98e-6], "ir_currents": CURRENTS[:6] + [0.98e-6],
      "red": line(currents=CURRENTS[:6] + [0.98e-6]), "ir": line(currents=CURRENTS[:6] + [0.98e-6])},
     "currents run from 10.0 nA to 980.0 nA, not 10 nA to 1 uA"),
    ({"red_currents": [10.2e-9] + CURRENTS[1:], "ir_currents": [10.2e-9] + CURRENTS[1:]},
     "currents run from 10.2 nA to 1000.0 nA"),
])
def test_a_wrong_frame_gives_no_figure(tmp_path, capsys, change, reason):
    arguments = {"red": line(), "ir": line()} | change
    code, figures, lines = run(linearity, linearity_file(tmp_path / "l.txt", **arguments), capsys)
    assert code == 0
    assert figures == {}
    assert lines[0].startswith("no inl_pct: ")
    assert reason in lines[0]


# BAD FILES
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan"])
def test_script_fails_on_a_bad_file(tmp_path, kind):
    assert fails("post_linearity", spoil(linearity_file(tmp_path / "linearity.txt", line(), line()), kind, 1))
