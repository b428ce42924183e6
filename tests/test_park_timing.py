import re
import sys
from pathlib import Path

import pytest

from feltile.sizing.switches import PARK_TIME, START_PARK

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

DECKS = ["startup.sp", "linearity.sp", "linearity_chained.sp", "swing.sp", "mismatch.sp", "supply.sp"]
TOLERANCE = 20e-9           # s, edge times against the controller's lengths
SEL_LEAD = 0.1e-6           # s, SEL changes at least this long before the park ends
RELEASE = 1.1e-6            # s, the park ends at least this long before RST falls
POWER_DOWN = 1e-6           # s, least time with EN low between frames
SUFFIX = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def value(token, params):
    token = token.strip("{}")
    expression = re.sub(r"(\d+(?:\.\d*)?)([unpm])\b", lambda m: f"({m[1]}*{SUFFIX[m[2]]})", token)
    return float(eval(expression, {}, dict(params, vdd=1.0)))


def waveform(deck, name, params):
    """Breakpoints of a pwl source, or a constant."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [name]:
            text = " ".join([line] + continuation(lines, index))
            break
    else:
        raise AssertionError(f"no source {name}")
    found = re.search(r"pwl\((.*)\)", text)
    if found is None:
        level = value(text.split()[3], params)
        return [(0.0, level)]
    numbers = [value(token, params) for token in found[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def continuation(lines, index):
    rest = []
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        rest.append(line[1:])
    return rest


def edges(points, rising):
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < 0.5 <= v1) if rising else (v0 >= 0.5 > v1):
            times.append(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0))
    return times


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def park_faults(deck):
    """Ways in which a deck's PARK source departs from the controller's timing and the SEL rule."""
    params = {}
    for name, text in re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", deck, re.M))):
        params[name] = value(text, params)
    enable, reset = waveform(deck, "ven", params), waveform(deck, "vrst", params)
    park, select = waveform(deck, "vpark", params), waveform(deck, "vsel", params)
    rises, falls = edges(park, True), edges(park, False)
    starts = [t for t in edges(enable, True) if level(reset, t) > 0.5]
    resets = [t for t in edges(reset, True) if level(enable, t + 1e-9) > 0.5]
    faults = []
    for start in starts + resets:
        length = START_PARK if start in starts else PARK_TIME
        matched = [rise for rise in rises if abs(rise - start) < TOLERANCE]
        if not matched:
            faults.append(f"no park at {1e6 * start:.3f} us")
            continue
        fall = min(t for t in falls if t > matched[0])
        if abs(fall - matched[0] - length) > TOLERANCE:
            faults.append(f"the park at {1e6 * start:.3f} us lasts {1e6 * (fall - matched[0]):.3f} us")
    if len(rises) != len(starts) + len(resets):
        faults.append(f"{len(rises)} parks for {len(starts) + len(resets)} starts and resets")
    for release in edges(reset, False):
        if level(enable, release) < 0.5:
            continue
        ends = [fall for fall in falls if fall <= release + TOLERANCE]
        if ends and release - ends[-1] < RELEASE - 1e-12:
            faults.append(f"the park ends {1e6 * (release - ends[-1]):.3f} us before RST falls at "
                          f"{1e6 * release:.3f} us")
    for fall in edges(enable, False):
        later = [rise for rise in edges(enable, True) if rise > fall]
        if later and later[0] - fall < POWER_DOWN:
            faults.append(f"EN is low for {1e6 * (later[0] - fall):.3f} us from {1e6 * fall:.3f} us")
    for change in edges(select, True) + edges(select, False):
        if level(enable, change) < 0.5:
            continue
        inside = [(rise, min(t for t in falls if t > rise)) for rise in rises if rise <= change]
        if not inside or change > inside[-1][1] - SEL_LEAD + 1e-12:
            faults.append(f"SEL changes at {1e6 * change:.3f} us, outside a park or within 0.1 us of its end")
    return faults


@pytest.mark.parametrize("name", DECKS)
def test_bench_parks_as_the_controller_does(name):
    assert park_faults((ROOT / "benches" / name).read_text()) == []


def test_noise_bench_parks_as_the_controller_does():
    assert (noise.PARK_START, noise.PARK_RESET) == (START_PARK, PARK_TIME)


MISMATCH = (ROOT / "benches" / "mismatch.sp").read_text()


@pytest.mark.parametrize("change, fault", [
    (("trp=0.7u", "trp=0.67u"), "lasts 0.680 us"),
    (("tsu=0.8u", "tsu=0.83u"), "lasts 0.840 us"),
    (("tsel=0.6u", "tsel=0.61u"), "within 0.1 us of its end"),
    (("tsel=0.6u", "tsel=1.5u"), "outside a park"),
    (("trp=0.7u", "trp=0.91u"), "the park ends 1.080 us before RST falls"),
    (("tsu=0.8u", "tsu=0.91u"), "the park ends 1.080 us before RST falls"),
    (("tdown=5u", "tdown=0.88u"), "EN is low for 0.880 us"),
])
def test_a_park_or_sel_just_past_the_rule_is_found(change, fault):
    assert any(fault in line for line in park_faults(MISMATCH.replace(*change)))


def test_a_missing_park_is_found():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    deck = re.sub(r"^vpark .*$", "vpark park 0 0", deck, flags=re.M)
    assert any("no park" in line for line in park_faults(deck))


def test_a_deck_without_a_park_source_fails():
    deck = re.sub(r"^vpark .*\n", "", (ROOT / "benches" / "startup.sp").read_text(), flags=re.M)
    with pytest.raises(AssertionError, match="no source vpark"):
        park_faults(deck)
