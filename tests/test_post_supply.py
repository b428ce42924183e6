import numpy as np
import pytest

from post_helpers import US, VDD, fails, load, run, spoil

FRAME = 1000 * US
END = 5020 * US
EDGE = 0.01 * US            # EN and photocurrent edges, as in the deck
STEP = 0.1e-12              # s, width of a supply current step
ON = 200e-6                 # A, VDD current while enabled
OFF = 10e-9                 # A, VDD current in the power-down
TWO = [(2.05, 12.05), (16.10, 26.10)]
FRAMES = [(20, 10, [(2.05, 9.95)]), (1020, 10, [(2.05, 9.95)]), (2020, 28.12, TWO), (3020, 28.12, TWO),
          (4020, 28.12, [])]
supply = load("post_supply")


# WAVEFORM
def rise(index, frames=FRAMES):
    return (frames[index][0] + 0.005) * US


def fall(index, frames=FRAMES):
    return rise(index, frames) + frames[index][1] * US


def block(on=(ON,) * 5, off=(OFF,) * 5, frames=FRAMES):
    """Current into the block: each frame's own value between the half-swing points of EN, then its power-down."""
    changes = [(0.0, OFF)]
    for index, (enabled, down) in enumerate(zip(on, off[:len(frames)])):
        changes += [(rise(index, frames), enabled), (fall(index, frames), down)]
    return changes


def levels(time, changes):
    changes = sorted(changes)
    points, values = [0.0], [changes[0][1]]
    for instant, value in changes[1:]:
        points += [instant - STEP / 2, instant + STEP / 2]
        values += [values[-1], value]
    return np.interp(time, points, values)


def pwl(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def supply_file(path, vdd=None, vref=None, frames=FRAMES, end=END):
    """The deck's five frames, with VDD and VREF currents written the ngspice way, negative when delivered."""
    vdd = block(frames=frames) if vdd is None else vdd
    vref = block(on=(0.5e-6,) * 5, off=(-20e-9,) * 5, frames=frames) if vref is None else vref
    enable, current = [(0.0, 0.0)], [(0.0, 0.0)]
    grids = [np.arange(0, end, 20 * US), [end]]
    for start, width, pulses in frames:
        start, width = start * US, width * US
        enable += [(start, 0), (start + EDGE, VDD), (start + width, VDD), (start + width + EDGE, 0)]
        grids.append(np.arange(start, start + width + 2 * US, 0.5 * US))
        for first, last, *amplitude in pulses:
            first, last, level = start + first * US, start + last * US, amplitude[0] if amplitude else 1e-6
            current += [(first, 0), (first + EDGE, level), (last, level), (last + EDGE, 0)]
    grids.append([t for t, _ in enable + current])
    grids.append([t + offset for t, _ in vdd[1:] + vref[1:] for offset in (-STEP / 2, STEP / 2)])
    time = np.unique(np.round(np.concatenate(grids), 15))
    time = time[time <= end]

    columns = []
    for vector in (pwl(time, enable), -levels(time, vdd), -levels(time, vref), pwl(time, current)):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def mean_of(changes, first, last):
    """Mean of a piecewise-constant current over a span, from the levels and their durations."""
    total, changes = 0.0, sorted(changes)
    for (instant, value), (after, _) in zip(changes, changes[1:] + [(np.inf, 0.0)]):
        total += value * max(0.0, min(after, last) - max(instant, first))
    return total / (last - first)


# AVERAGE CURRENTS
def on_for(average, enabled):
    """On-current that gives a frame the average, in uA, with OFF through the rest of it."""
    return (1e-6 * average * FRAME - OFF * (FRAME - enabled)) / enabled


@pytest.mark.parametrize("average, average_frame", [(2.01, 1.99), (1.99, 2.01)])
def test_average_just_past_and_inside_the_row(tmp_path, capsys, average, average_frame):
    on, on_frame = on_for(average, 10 * US), on_for(average_frame, 28.12 * US)
    path = supply_file(tmp_path / "supply.txt", vdd=block(on=(ON, on, ON, on_frame, on_for(1.5, 28.12 * US))))
    code, figures, _ = run(supply, path, capsys)
    assert code == 0
    assert figures["iavg_ua"] == pytest.approx(average, abs=1e-4)
    assert figures["iavg_frame_ua"] == pytest.approx(average_frame, abs=1e-4)
    assert (figures["iavg_ua"] > 2.0) == (average > 2.0)
    assert (figures["iavg_frame_ua"] > 2.0) == (average_frame > 2.0)


@pytest.mark.parametrize("lit, dark", [(1.2, 1.1), (1.1, 1.2)])
def test_frame_figure_is_the_larger_of_the_lit_and_dark_frames(tmp_path, capsys, lit, dark):
    on = (ON, ON, ON, on_for(lit, 28.12 * US), on_for(dark, 28.12 * US))
    _, figures, _ = run(supply, supply_file(tmp_path / "supply.txt", vdd=block(on=on)), capsys)
    assert figures["iavg_lit_ua"] == pytest.approx(lit, abs=1e-4)
    assert figures["iavg_dark_ua"] == pytest.approx(dark, abs=1e-4)
    assert figures["iavg_frame_ua"] == pytest.approx(max(lit, dark), abs=1e-4)


@pytest.mark.parametrize("frame, other", [(1, 4), (4, 1)])
def test_peak_is_the_largest_park_length_mean_of_any_frame(tmp_path, capsys, frame, other):
    # 300 uA for 0.72 us in one frame and 250 uA for 0.69 us in another; a 0.7 us mean of the second is
    # 0.69 x 250 + 0.01 x 50 = 247.1 uA
    vdd = block(on=(50e-6,) * 5)
    vdd += [(rise(frame) + 3 * US, 300e-6), (rise(frame) + 3.72 * US, 50e-6)]
    vdd += [(rise(other) + 3 * US, 250e-6), (rise(other) + 3.69 * US, 50e-6)]
    _, figures, _ = run(supply, supply_file(tmp_path / "supply.txt", vdd=vdd), capsys)
    assert figures["ipeak_ua"] == pytest.approx(300, abs=1e-3)


def test_each_figure_reads_its_own_window(tmp_path, capsys):
    # park, start-up and on levels in frame 2, a settling level ahead of the off-current, and a VREF current
    # in the dark power-down that differs from the other frames and changes 100 us after EN falls
    middle = (fall(1) + rise(2)) / 2
    vdd = block(on=(ON, 150e-6, 50e-6, 50e-6, 50e-6), off=(OFF, 40e-9, OFF, OFF, OFF))
    vdd += [(rise(1) + 0.8 * US, 120e-6), (fall(1) - 5 * US, 180e-6), (middle, 6e-9)]
    vref = block(on=(0.5e-6,) * 5, off=(-20e-9,) * 4 + (12e-9,)) + [(fall(4) + 100 * US, 2e-9)]
    code, figures, _ = run(supply, supply_file(tmp_path / "supply.txt", vdd, vref), capsys)
    assert code == 0
    assert figures["ion_ua"] == pytest.approx(180, abs=1e-4)
    assert figures["ipeak_ua"] == pytest.approx(180, abs=1e-4)
    assert figures["ioff_na"] == pytest.approx(6, abs=1e-4)
    assert figures["iref_off_na"] == pytest.approx((12 * 100 + 2 * (END - fall(4) - 100 * US) / US)
                                                   / ((END - fall(4)) / US), abs=1e-4)
    assert figures["iavg_ua"] == pytest.approx(1e6 * mean_of(vdd, rise(1), rise(2)), abs=1e-4)
    assert figures["iavg_dark_ua"] == pytest.approx(1e6 * mean_of(vdd, rise(4), END), abs=1e-4)
    assert figures["iref_frame_na"] == pytest.approx(1e9 * mean_of(vref, rise(3), rise(4)), abs=1e-4)
    assert figures["iref_dark_na"] == pytest.approx(1e9 * mean_of(vref, rise(4), END), abs=1e-4)


def test_a_dark_frame_under_a_nanoamp_gives_figures(tmp_path, capsys):
    path = supply_file(tmp_path / "supply.txt", frames=changed(4, pulses=[(16.10, 26.10, 0.99e-9)]))
    _, figures, _ = run(supply, path, capsys)
    assert "iref_off_na" in figures


def test_a_delivering_source_reads_positive(tmp_path, capsys):
    path = supply_file(tmp_path / "supply.txt")
    assert np.all(np.loadtxt(path)[:, 3] < 0)
    _, figures, _ = run(supply, path, capsys)
    assert figures["iavg_ua"] > 0
    assert figures["iavg_ua"] == pytest.approx(1e6 * (ON * 10 * US + OFF * (FRAME - 10 * US)) / FRAME, abs=1e-4)


# FRAMES AND PULSES
def changed(index, start=None, width=None, pulses=None):
    frames = list(FRAMES)
    old = frames[index]
    frames[index] = (old[0] if start is None else start, old[1] if width is None else width,
                     old[2] if pulses is None else pulses)
    return frames


@pytest.mark.parametrize("frames, end, reason", [
    (FRAMES[:4], END, "4 frames in the file"),
    (FRAMES[:2] + FRAMES[3:], END, "lasts 2000.00 us, not 1 ms"),
    (changed(2, start=2021), END, "lasts 1001.00 us, not 1 ms"),
    (FRAMES, 5000 * US, "the file ends"),
    (changed(0, width=12), END, "frame 1 is enabled for 12.00 us, not 10 us"),
    (changed(4, pulses=[(2.05, 12.05)]), END, "photocurrent pulses in the frames"),
    (changed(3, pulses=TWO[:1]), END, "photocurrent pulses in the frames"),
    (changed(2, width=22), END, "frame 3 is enabled for 22.00 us, not the 28.12 us"),
    (changed(4, width=300), END, "frame 5 is enabled for 300.00 us"),
    (changed(0, pulses=[(-15, -10), (2.05, 9.95)]), END, "1 photocurrent pulses outside the frames"),
    (changed(4, pulses=[(16.10, 26.10, 1.01e-9)]), END, "1.01 nA of photocurrent in the dark frame"),
])
def test_a_wrong_sequence_gives_no_figure(tmp_path, capsys, frames, end, reason):
    path = supply_file(tmp_path / "supply.txt", frames=frames, end=end)
    code, figures, lines = run(supply, path, capsys)
    assert code == 0
    assert figures == {}
    assert lines[0].startswith("no iavg_ua: ")
    assert reason in lines[0]


@pytest.mark.parametrize("frames, counts", [(changed(4, pulses=[(2.05, 12.05)]), "[1, 1, 2, 2, 1]"),
                                            (changed(3, pulses=TWO[:1]), "[1, 1, 2, 1, 0]")])
def test_the_pulse_reason_lists_the_counts(tmp_path, capsys, frames, counts):
    _, _, lines = run(supply, supply_file(tmp_path / "supply.txt", frames=frames), capsys)
    assert f"are {counts}, expected [1, 1, 2, 2, 0]" in lines[0]


# BAD FILES
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan"])
def test_script_fails_on_a_bad_file(tmp_path, kind):
    assert fails("post_supply", spoil(supply_file(tmp_path / "supply.txt"), kind, 3))
