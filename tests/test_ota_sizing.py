import math
import tomllib
from pathlib import Path

import pytest

import test_noise_model

from feltile.sizing import noise, ota
from feltile.sizing.__main__ import main as sizing_main
from feltile.sizing.kt_c import BOLTZMANN, KELVIN

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
SCHEMATIC = ROOT / "schematics" / "ota.spice"


def point(gm, gds, **more):
    return {"gm": gm, "gds": gds, "id": more.get("id", 1e-6), "vds": more.get("vds", 0.5),
            "vdsat": more.get("vdsat", 0.1)}


def stages(first, second):
    """Operating points whose stage gains are first and second."""
    return {"XB": point(1e-5, 0.5e-5 / first), "XNB": point(1e-5, 0.5e-5 / first),
            "XN2": point(1e-4, 0.5e-4 / second), "XP2": point(1e-4, 0.5e-4 / second)}


# CHECKS
def test_gain_just_under_66_db_fails():
    first = 100.0
    for decibels, ok in ((65.9, False), (66.0, True), (66.1, True)):
        second = 10 ** (decibels / 20) / first
        value = ota.gain_db(stages(first, second))
        assert value == pytest.approx(decibels, abs=1e-9)
        assert ota.Check("gain_db", value, ota.GAIN_DB, "min", "dB").ok is ok


def test_gain_by_hand():
    # 40 dB from the first stage and 30 dB from the second
    assert ota.gain_db(stages(100.0, 10 ** 1.5)) == pytest.approx(70.0)


def test_nan_never_passes():
    assert not ota.Check("gain_db", float("nan"), 66, "min", "dB").ok
    assert not ota.Check("startup_us", float("nan"), 2, "max", "us").ok


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_picks_the_least_or_greatest_in_either_order(order):
    values = [("tt", 70.0), ("ss_hot", 65.9), ("ff_cold", 72.0)][::order]
    least = ota.worst_check("gain_db", values, 66, "min", "dB")
    assert (least.where, least.value, least.ok) == ("ss_hot", 65.9, False)
    greatest = ota.worst_check("startup_us", values, 71, "max", "us")
    assert (greatest.where, greatest.value, greatest.ok) == ("ff_cold", 72.0, False)


def test_worst_check_of_nothing_fails():
    with pytest.raises(ota.SizingError):
        ota.worst_check("gain_db", [], 66, "min", "dB")


def test_headroom_just_under_the_limit_fails():
    tail = {"XT": point(1e-5, 1e-7, vds=-0.149, vdsat=-0.1)}
    assert not ota.Check("tail", ota.headroom(tail), ota.HEADROOM, "min", "V").ok
    tail["XT"]["vds"] = -0.151
    assert ota.Check("tail", ota.headroom(tail), ota.HEADROOM, "min", "V").ok


def test_phase_margin_with_the_second_pole_at_the_crossing():
    # Rz of 1/gm6 puts the zero at infinity, and Rz of zero leaves no third pole: PM = 90 - atan(ugf/p2).
    gm1, gm6, cc, c1, load = 2e-5, 3e-4, 8e-12, 1e-12, 25e-12
    ugf = gm1 / (2 * math.pi * cc)
    p2 = gm6 * cc / (2 * math.pi * (c1 * load + cc * (c1 + load)))
    margin = ota.pole_zero_pm(gm1, gm6, cc, c1, load, 1.0, 1 / gm6)
    p3 = gm6 / (2 * math.pi * c1)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ugf / p2)) - math.degrees(math.atan(ugf / p3)))
    assert ota.pole_zero_pm(gm1, gm6 * 100, cc, c1, load, 1.0, 1 / (gm6 * 100)) > 85


def test_startup_by_hand():
    # 0.5 MHz in unity gain is tau = 0.318 us; 30 mV to 1 mV is ln 30 = 3.40 of them, after 0.3 us of bias.
    assert ota.startup_us(0.5e6) == pytest.approx(0.3 + 0.3183 * 3.4012, rel=1e-3)
    assert ota.startup_us(0.25e6) > ota.startup_us(0.5e6)


def test_excess_factor_and_noise_split_by_hand():
    gm = 20e-6
    white = 4 * BOLTZMANN * 300.15 * 3 / gm
    assert ota.excess_factor(white, gm, 27) == pytest.approx(3.0)
    coefficient = white * 400
    at_1k = math.sqrt(white + coefficient / 1e3)
    at_100k = math.sqrt(white + coefficient / 1e5)
    found_white, found_coefficient = ota.split_noise(at_1k, at_100k)
    assert found_white == pytest.approx(white)
    assert found_coefficient == pytest.approx(coefficient)
    with pytest.raises(ota.SizingError):
        ota.split_noise(float("nan"), at_100k)


@pytest.mark.parametrize("bad", [0, -1.0, float("nan"), None])
def test_size_refuses_garbled_inputs(bad):
    with pytest.raises(ota.SizingError):
        ota.size(bad, 13.0, 20.0)


def test_noisier_load_takes_more_cc():
    quiet = test_noise_model.design()
    noisy = test_noise_model.design(kappa_load=4.0)
    assert ota.least_cc_units(noisy, 16) > ota.least_cc_units(quiet, 16)


def test_least_cc_units_stops_just_past_the_budget():
    found = test_noise_model.design()
    units = ota.least_cc_units(found, 16)
    budget = ota.NOISE_UV / ota.NOISE_MARGIN / ota.SPREAD_MARGIN
    total = lambda count: noise.total_uv(noise.terms(found.scaled(count / 16), ota.noise_front()))
    assert total(units) <= budget < total(units - 1)


# SCHEMATIC AGAINST THE SIZES
def test_schematic_holds_the_sizes():
    sizes = tomllib.loads(SIZES.read_text())
    assert ota.differences(sizes, SCHEMATIC.read_text()) == []


def test_a_changed_finger_count_is_found():
    sizes = tomllib.loads(SIZES.read_text())
    text = SCHEMATIC.read_text().replace("mult=12 m=12", "mult=13 m=13", 1)
    assert text != SCHEMATIC.read_text()
    assert any("mult" in line for line in ota.differences(sizes, text))


def test_a_changed_kick_capacitor_is_found_and_not_counted_in_cc():
    sizes = tomllib.loads(SIZES.read_text())
    kick = sizes["devices"]["XCK"]
    line = f"XCK PB ENB sky130_fd_pr__cap_mim_m3_1 W={kick['w']:g} L={kick['l']:g}"
    assert line in SCHEMATIC.read_text()
    text = SCHEMATIC.read_text().replace(line, line.replace(f"W={kick['w']:g}", f"W={kick['w'] - 1:g}"))
    found = ota.differences(sizes, text)
    assert found == [f"XCK w: schematic {kick['w'] - 1}, sizes {kick['w']}"]


def test_a_device_without_w_is_refused():
    with pytest.raises(ota.SizingError, match="W or L"):
        ota.schematic_sizes("XA D G S B sky130_fd_pr__nfet_01v8 L=1\n")


def test_pmos_at_vdd_below_half_a_micron_is_found():
    short = "XP D G VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.45 mult=1 m=1\n"
    long = "XP D G VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 mult=1 m=1\n"
    inside = "XP D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 mult=1 m=1\n"
    assert ota.pmos_at_vdd_short(short) == ["XP"]
    assert ota.pmos_at_vdd_short(long) == []
    assert ota.pmos_at_vdd_short(inside) == []


def test_sizes_file_says_it_is_generated():
    assert SIZES.read_text().splitlines()[0].startswith("# Generated by python -m feltile.sizing")


def test_regenerated_sizes_equal_the_committed_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = tmp_path / "sizes.toml"
    assert sizing_main(["--out", str(tmp_path / "runs"), "--sizes", str(written), "--sizes-only"]) == 0
    assert written.read_text() == SIZES.read_text()


def test_benches_hold_the_sized_switches():
    sizes = tomllib.loads(SIZES.read_text())["switches"]
    deck = (ROOT / "benches" / "ota_pm.sp").read_text()
    params = dict(token.split("=") for line in deck.splitlines() if line.startswith(".param")
                  for token in line.split()[1:])
    assert float(params["wsel"]) == sizes["select"]["w"] and float(params["lsel"]) == sizes["select"]["l"]
    assert float(params["wrn"]) == sizes["reset"]["w_n"] and float(params["wrp"]) == sizes["reset"]["w_p"]
    assert float(params["lrst"]) == sizes["reset"]["l"]
    startup = (ROOT / "benches" / "ota_startup.sp").read_text()
    park = next(line for line in startup.splitlines() if line.startswith("xpk"))
    assert f"W={sizes['park_out']['w']:g} L={sizes['park_out']['l']:g}" in park


@pytest.mark.parametrize("name, limit, kind, inside, outside", [
    ("phase_margin_deg", ota.PM_DEG, "min", 45.0, 44.9),
    ("startup_us", ota.STARTUP_US, "max", 2.0, 2.01),
    ("sample_noise_uv", ota.NOISE_UV / ota.NOISE_MARGIN, "max", 120.0, 120.1),
    ("switch_drop_at_0.25_v", ota.SWITCH_DROP, "max", 0.005, 0.0051),
    ("reset_error_mv", 1.0, "max", 1.0, 1.01),
])
def test_each_check_fails_just_past_its_limit(name, limit, kind, inside, outside):
    assert ota.Check(name, inside, limit, kind, "").ok
    assert not ota.Check(name, outside, limit, kind, "").ok


def test_settling_by_hand():
    # 4.11 mV after the park, 1.3 us at 0.53 MHz: exp(-2 pi 0.53e6 1.3e-6) = 0.01325
    assert 1e3 * ota.settled(4.11e-3, 0.53e6, 1.3e-6) == pytest.approx(0.0545, rel=1e-2)
    with pytest.raises(ota.SizingError):
        ota.settled(1e-3, 0.0, 1e-6)


def test_replica_trim_is_centred_between_the_extremes_in_either_order():
    errors = {"a": (0.004, 27.0), "b": (-0.002, 27.0), "c": (0.001, 27.0)}
    both = ota.replica_trim(0.001, 27.0)
    assert ota.centred_trim(errors) == pytest.approx(both)
    assert ota.centred_trim(dict(reversed(list(errors.items())))) == pytest.approx(both)
    assert ota.centred_trim({"a": (0.004, 27.0)}) == pytest.approx(ota.replica_trim(0.004, 27.0))


@pytest.mark.parametrize("centre", [-0.002, 0.0015])
def test_replica_trim_puts_the_midpoint_at_its_centre(centre):
    errors = {"ss": (-0.006, 85.0), "ff": (0.008, 85.0), "tt": (0.001, 85.0)}
    trim = ota.centred_trim(errors, centre=centre)
    # a trim t moves each level by -slope UT ln t, so the midpoint after the trim lands on the centre
    moved = [error - 1.3 * BOLTZMANN * (85.0 + KELVIN) / 1.602176634e-19 * math.log(trim)
             for error, _ in errors.values()]
    assert (min(moved) + max(moved)) / 2 == pytest.approx(centre, abs=1e-9)
    assert (ota.centred_trim(errors, centre=centre) > ota.centred_trim(errors)) == (centre < 0)


def test_replica_trim_without_errors_fails():
    with pytest.raises(ota.SizingError, match="no replica level errors"):
        ota.centred_trim({})
    with pytest.raises(ota.SizingError, match="must be a number"):
        ota.centred_trim({"a": (float("nan"), 27.0)})
