import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6

spec = importlib.util.spec_from_file_location("noise_bench", BENCHES / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)


def figures_of(argv, capsys):
    code = noise.main(argv)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures


# DEVICE CHOICE
@pytest.mark.parametrize("powers, chosen", [
    ({"m.a": 6, "m.b": 3, "m.c": 0.6, "m.d": 0.4}, ["m.a", "m.b"]),
    ({"m.d": 0.4, "m.c": 0.6, "m.b": 3, "m.a": 6}, ["m.a", "m.b"]),
    ({"m.a": 6, "m.b": 2.99, "m.c": 0.61, "m.d": 0.4}, ["m.a", "m.b", "m.c"]),
    ({"m.d": 0.4, "m.c": 0.61, "m.b": 2.99, "m.a": 6}, ["m.a", "m.b", "m.c"]),
    ({"m.a": 0.5, "m.b": 9.5}, ["m.b"]),
    ({"m.a": 9.5, "m.b": 0.5}, ["m.a"]),
])
def test_the_largest_devices_carry_nine_tenths(powers, chosen):
    assert noise.choose(powers) == chosen


@pytest.mark.parametrize("powers", [{}, {"m.a": 0.0}, {"m.a": 1.0, "m.b": float("nan")}, {"m.a": -1.0}])
def test_no_choice_from_powers_that_are_not_noise(powers):
    with pytest.raises(noise.BenchError):
        noise.choose(powers)


def test_the_device_totals_are_read_without_their_generators():
    vectors = {"onoise_total": np.array([1.0]), "onoise_total.m.xfe.xa.m1": np.array([0.8]),
               "onoise_total.m.xfe.xa.m1.id": np.array([0.7]), "onoise_total.m.xfe.xa.m1.1overf": np.array([0.4]),
               "onoise_total_rpd": np.array([0.6]), "onoise_total_rpd_thermal": np.array([0.6])}
    devices = noise.contributions(vectors, "onoise_total", "onoise_total")
    assert {device: float(value[0]) for device, value in devices.items()} == {"m.xfe.xa.m1": 0.8, "rpd": 0.6}


def test_an_unknown_generator_suffix_breaks_the_sum():
    vectors = {"onoise_total": np.array([1.0]), "onoise_total.m.xfe.xa.m1": np.array([1.0]),
               "onoise_total.m.xfe.xa.m1.id": np.array([0.6]), "onoise_total.m.xfe.xa.m1.sid": np.array([0.8])}
    with pytest.raises(noise.BenchError, match="do not add up"):
        noise.contributions(vectors, "onoise_total", "onoise_total")


# PLACES IN THE NETLIST
@pytest.fixture
def netlist():
    return noise.parse_cells((CASES / "noise_cells.spice").read_text()), noise.parse_cells(noise.states_bench(1.0))[""][1]


@pytest.mark.parametrize("device, instance, ends", [
    ("m.xfe.xota.xna.msky130_fd_pr__nfet_01v8_lvt", "xfe.xota.xna", ("xfe.xota.da", "0")),
    ("m.xfe.xota.xa.msky130_fd_pr__pfet_01v8_lvt", "xfe.xota.xa", ("xfe.xota.da", "xfe.xota.tail")),
    ("m.xfe.xota.xb0.msky130_fd_pr__nfet_01v8_lvt", "xfe.xota.xb0", ("ib", "0")),
    ("m.xfe.xmrsn.msky130_fd_pr__nfet_01v8", "xfe.xmrsn", ("out", "in")),
    ("r.xfe.xr1.x0.rend1", "xfe.xr1", ("out", "vref")),
    ("rpd", "rpd", ("in", "0")),
])
def test_a_device_is_placed_through_the_port_maps(netlist, device, instance, ends):
    found, kind, nodes = noise.locate(device, *netlist)
    assert found == instance
    assert noise.ends(found, kind, nodes) == ends


@pytest.mark.parametrize("device", ["m.xfe.xota.xnb.msky130_fd_pr__nfet_01v8_lvt", "m.xfe.xmissing.m1",
                                    "m.xfe.xota", "r.rpd.r1"])
def test_a_device_missing_from_the_netlist_fails(netlist, device):
    with pytest.raises(noise.BenchError):
        noise.locate(device, *netlist)


def test_the_noise_devices_of_a_kit_cell_add_up_under_its_instance(netlist):
    parts = {"r.xfe.xr1.x0.rend1": 1.0, "r.xfe.xr1.x0.rend2": 2.0, "m.xfe.xmrsn.msky130_fd_pr__nfet_01v8": 4.0}
    result = {state: {"devices": dict(parts), "spectra": {name: np.full(3, value) for name, value in parts.items()}}
              for state in noise.STATES}
    instances = noise.by_instance(result, *netlist)
    assert instances["xfe.xr1"] == ("r", ["out", "vref", "0"])
    assert result["int"]["devices"] == {"xfe.xr1": 3.0, "xfe.xmrsn": 4.0}
    assert list(result["reset"]["spectra"]["xfe.xr1"]) == [3.0, 3.0, 3.0]


def test_no_source_on_a_device_without_a_channel(netlist):
    with pytest.raises(noise.BenchError, match="kind d"):
        noise.ends(*noise.locate("d.xfe.xota.xna.d1", *netlist))


def test_devices_on_the_same_nodes_share_one_transfer():
    places = [("xfe.xota.s2", "out"), ("out", "xfe.xota.s2"), ("vdd", "out"), ("xfe.xota.s2", "out")]
    assert noise.node_pairs(places) == [("out", "xfe.xota.s2"), ("out", "vdd")]


def test_each_transfer_sweep_stops_at_the_top_and_is_freed():
    deck = noise.transfer_deck("header.spice", "cells.spice", 1.0, [("out", "vdd"), ("in", "vref")])
    lines = [line.strip() for line in deck.splitlines()]
    sweeps = [line for line in lines if line.startswith("ac ")]
    assert len(sweeps) == 2 * len(noise.STATES)
    assert all(line == f"ac dec {noise.PER_DECADE} {noise.FIRST:g} {noise.TOP:g}" for line in sweeps)
    for index, line in enumerate(lines):
        if line.startswith("write noise_transfer_"):
            assert lines[index + 1] == "destroy all"


# SOURCE SIZES
def test_a_fit_gives_back_the_density():
    frequency = np.logspace(3, 7, 81)
    density = 2e-24 + 3e-21 * frequency ** -1.1
    white, flicker, alpha = noise.fit(frequency, density)
    assert (white, flicker, alpha) == pytest.approx((2e-24, 3e-21, 1.1), rel=0.02)
    model = noise.source_density(frequency, white, flicker, alpha)
    low = frequency < 1e6
    assert model[low] == pytest.approx(density[low], rel=0.02)


@pytest.mark.parametrize("ratios, worst", [([0.95, 1.08], 1.08), ([1.08, 0.95], 1.08),
                                           ([0.9, 1.05], 0.9), ([1.05, 0.9], 0.9)])
def test_the_worst_ratio_is_the_furthest_from_one_either_way(ratios, worst):
    assert noise.furthest(ratios, "ratio") == worst


@pytest.mark.parametrize("ratios", [[], [1.0, 0.0], [1.0, float("nan")], [-1.0]])
def test_no_worst_ratio_from_nothing_or_garbage(ratios):
    with pytest.raises(noise.BenchError):
        noise.furthest(ratios, "ratio")


# GENERATOR
SHORT = 2 ** 15
SEGMENT = 1024


def test_the_samples_repeat_for_a_seed_and_change_with_it():
    first = noise.noise_samples(1e-24, 1e-20, 1.2, 5, SHORT)
    again = noise.noise_samples(1e-24, 1e-20, 1.2, 5, SHORT)
    other = noise.noise_samples(1e-24, 1e-20, 1.2, 6, SHORT)
    for part in range(2):
        assert np.array_equal(first[part], again[part])
        assert not np.allclose(first[part], other[part], rtol=1e-3, atol=0)


@pytest.mark.parametrize("seed", [1, 2])
def test_white_samples_have_their_density(seed):
    white, flicker = noise.noise_samples(4e-24, 0, 0, seed, SHORT)
    assert not np.any(flicker)
    ratio = noise.density_ratio(white, noise.WHITE_BAND, 4e-24, 0, 0, SEGMENT)
    assert noise.check_ratio(ratio, "white") == pytest.approx(1, abs=noise.CALIBRATION_TOLERANCE)


@pytest.mark.parametrize("alpha", [0.6, 1.2, 1.9])
def test_flicker_samples_have_their_density(alpha):
    white, flicker = noise.noise_samples(0, 3e-20, alpha, 1, SHORT)
    assert not np.any(white)
    ratio = noise.density_ratio(flicker, (5e5, 5e6), 0, 3e-20, alpha, SEGMENT)
    assert noise.check_ratio(ratio, "flicker") == pytest.approx(1, abs=noise.CALIBRATION_TOLERANCE)


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False),
                                           (float("nan"), False)])
def test_a_density_just_past_the_tolerance_fails(ratio, passes):
    if passes:
        assert noise.check_ratio(ratio, "white") == ratio
    else:
        with pytest.raises(noise.BenchError, match="target density"):
            noise.check_ratio(ratio, "white")


def test_each_source_is_checked_with_its_own_seed():
    sources = [{"device": "xa", "white": 2e-24, "flicker": 3e-20, "alpha": 1.2},
               {"device": "xr", "white": 5e-26, "flicker": 0.0, "alpha": 0.0}]
    calibration = noise.calibrate(sources, 7, 2 ** 16)
    assert [source["seed"] for source in sources] == [7, 8]
    assert "flicker_calibration" not in sources[1]
    assert calibration["white"] in (sources[0]["white_calibration"], sources[1]["white_calibration"])
    assert calibration["flicker"] == sources[0]["flicker_calibration"]
    white, flicker = noise.noise_samples(5e-26, 0.0, 0.0, 8, 2 ** 16)
    assert np.array_equal(sources[1]["samples"], white + flicker)


def test_a_record_too_short_to_check_fails():
    with pytest.raises(noise.BenchError, match="too few"):
        noise.calibrate([{"device": "xa", "white": 2e-24, "flicker": 3e-20, "alpha": 1.2}], 1, 1000)


@pytest.mark.parametrize("text, seed", [(None, 1), ("", 1), (" ", 1), ("7", 7)])
def test_the_seed_comes_from_signoff(text, seed):
    assert noise.seed_of(text) == seed


@pytest.mark.parametrize("text", ["x7", "1.5", "-3"])
def test_a_garbled_seed_fails(text):
    with pytest.raises(noise.BenchError, match="SIGNOFF_SEED"):
        noise.seed_of(text)


def test_the_sample_file_holds_the_grid_and_the_samples(tmp_path):
    samples = noise.noise_samples(1e-24, 1e-20, 1.0, 3, 64)[1]
    noise.write_samples(tmp_path / "samples.txt", samples)
    table = np.loadtxt(tmp_path / "samples.txt")
    assert table[:, 0] == pytest.approx(np.arange(64) * noise.STEP, rel=1e-9)
    assert table[:, 1] == pytest.approx(samples, rel=1e-8)


def test_a_gated_source_is_a_voltage_driving_a_current():
    sources = [{"drain": "xfe.xota.da", "source": "0", "gate": "both"}, {"drain": "out", "source": "in", "gate": "reset"}]
    deck = noise.transient_deck("header.spice", "cells.spice", sources, ["first.txt", "second.txt"])
    assert "an0 %id([xfe.xota.da 0]) noise0" in deck
    assert "an1 %vd([n1 0]) noise1" in deck
    assert "bn1 out in i = v(n1)*v(rst)/{vdd}" in deck
    assert 'file="second.txt"' in deck


def test_the_transient_reads_the_start_of_a_longer_checked_record():
    assert noise.CYCLES < noise.RECORD_CYCLES
    assert noise.SAMPLES < noise.RECORD
    assert noise.SAMPLES * noise.STEP > noise.STOP


# CYCLES
def write_cycles(path, ends, reset_level=0.3):
    """An ASCII raw file of OUT and RST with the given OUT at the end of each integration."""
    time, out, rst = [0.0], [reset_level], [1.8]
    edge, start = 10e-9, noise.START_UP - 10e-9
    for value in ends:
        time += [start, start + edge, start + edge + noise.INTEGRATION, start + 2 * edge + noise.INTEGRATION]
        out += [reset_level, reset_level, value, reset_level]
        rst += [1.8, 0.0, 0.0, 1.8]
        start += noise.RESET + noise.INTEGRATION
    lines = ["Title: synthetic cycles", "Date: none", "Plotname: Transient Analysis (linearized)", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage",
             "\t2\tv(rst)\tvoltage", "Values:"]
    for index, row in enumerate(zip(time, out, rst)):
        lines += [f" {index}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def ends_with_rms(rms, count=noise.WARM_UP + noise.CYCLES, seed=3):
    spread = np.random.default_rng(seed).standard_normal(count - noise.WARM_UP)
    spread = (spread - spread.mean()) / np.sqrt(np.mean((spread - spread.mean()) ** 2))
    return np.concatenate([[0.5001], 0.5 + rms * spread])


@pytest.mark.parametrize("rms_uv, over", [(151, True), (149, False)])
def test_the_spread_of_the_integration_ends_just_past_the_limit(tmp_path, capsys, rms_uv, over):
    path = write_cycles(tmp_path / "cycles.raw", ends_with_rms(rms_uv * US))
    code, figures = figures_of(["--waveform", str(path)], capsys)
    assert code == 0
    assert figures["noise_cycles"] == noise.CYCLES
    assert figures["noise_uv"] == pytest.approx(rms_uv, rel=1e-6)
    assert (figures["noise_uv"] > 150) == over
    assert figures["noise_se_uv"] == pytest.approx(rms_uv / np.sqrt(2 * noise.CYCLES), rel=1e-5)


@pytest.mark.parametrize("ends", [ends_with_rms(150 * US)[:-1], np.full(noise.WARM_UP + noise.CYCLES, 0.5)])
def test_too_few_or_identical_cycles_give_no_figure(tmp_path, capsys, ends):
    code, figures = figures_of(["--waveform", str(write_cycles(tmp_path / "cycles.raw", ends))], capsys)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("path", [CASES / "noise_missing.raw", CASES / "noise_truncated.raw", CASES / "noise_garbled.raw"])
def test_a_missing_or_garbled_raw_file_gives_no_figure(capsys, path):
    code, figures = figures_of(["--waveform", str(path)], capsys)
    assert code != 0
    assert not figures
    with pytest.raises(noise.BenchError):
        noise.read_raw(path)


def test_the_bench_needs_signoff_to_run_it(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["noise.py"])
    code, figures = figures_of([], capsys)
    assert code != 0
    assert not figures


# SOLVER
def test_every_noise_analysis_runs_on_the_default_solver():
    decks = {"noise.py": noise.lti_deck("header.spice", "cells.spice"),
             "ota_noise.sp": (BENCHES / "ota_noise.sp").read_text()}
    for name, deck in decks.items():
        lines = [line.strip() for line in deck.splitlines()]
        first = next(index for index, line in enumerate(lines) if line.startswith("noise "))
        assert "option sparse" in lines[:first], name
