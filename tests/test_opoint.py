import math
import struct

import numpy as np
import pytest

from feltile.sizing import opoint
from feltile.sizing.opoint import OpointError, read_raw, worst

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DIVIDER = """resistor divider
v1 a 0 {level}
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
op
write out.raw v(b)
.endc
.end
"""


@pytest.fixture
def raw(tmp_path):
    data = opoint.run(DIVIDER.format(level=1), tmp_path / "divider")
    assert data["v(b)"][0] == pytest.approx(0.5)
    return tmp_path / "divider" / opoint.RAW


# RAW FILES

def test_missing_raw_fails(tmp_path):
    with pytest.raises(OpointError, match="no raw file"):
        read_raw(tmp_path / "none.raw", ["v(b)"])


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(OpointError, match="empty raw file"):
        read_raw(path, ["v(b)"])


def test_truncated_raw_fails(raw, tmp_path):
    path = tmp_path / "half.raw"
    data = raw.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(OpointError, match="truncated"):
        read_raw(path, ["v(b)"])


def test_data_cut_short_fails(raw, tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw.read_bytes()[:-4])
    with pytest.raises(OpointError, match="truncated"):
        read_raw(path, ["v(b)"])


def test_nan_fails(raw, tmp_path):
    # ngspice writes the scale v(a) first, so v(b) is the last double of the single point.
    path = tmp_path / "nan.raw"
    path.write_bytes(raw.read_bytes()[:-8] + struct.pack("<d", math.nan))
    assert read_raw(path, ["v(a)"])["v(a)"][0] == pytest.approx(1)
    with pytest.raises(OpointError, match="v\\(b\\) is not finite"):
        read_raw(path, ["v(b)"])


def test_missing_node_fails(raw):
    with pytest.raises(OpointError, match="no vector v\\(c\\)"):
        read_raw(raw, ["v(c)"])


def test_ngspice_error_names_the_deck_and_item(tmp_path):
    deck = DIVIDER.format(level=1).replace("write out.raw v(b)", "let x = v(nonode)\nwrite out.raw x")
    with pytest.raises(OpointError, match="deck.sp.*nonode"):
        opoint.run(deck, tmp_path / "bad")


def test_missing_device_fails(tmp_path):
    netlist = ".subckt ota a\nxtail a a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\nxota a ota\n"
    with pytest.raises(OpointError, match="no device xota.xpair"):
        opoint.device_op(netlist, ["xota.xpair"], "tt", tmp_path)


def test_runs_keep_the_jobs_order(tmp_path):
    jobs = [(f"level{level}", DIVIDER.format(level=level)) for level in (3, 1, 2)]
    results = opoint.run_many(jobs, tmp_path, workers=1, names=["v(b)"])
    assert [data["v(b)"][0] for data in results] == pytest.approx([1.5, 0.5, 1.0])
    with pytest.raises(ValueError):
        opoint.run_many(jobs, tmp_path, workers=3)


# KIT

def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OpointError, match="no sky130A under PDK_ROOT"):
        opoint.header("tt")


def test_missing_model_file_fails():
    with pytest.raises(OpointError, match="the kit has no .*parameters_fet_zz.spice"):
        opoint.header(opoint.Corner("odd", "zz", 1.8, 27, "nom", "nom"))


def test_header_names_the_corner_files():
    text = opoint.header("ss_hot")
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low__lin.spice" in text
    assert ".temp 85" in text and ".param vdd=1.62" in text
    assert "res_typical__cap_typical.spice" in opoint.header("tt")


# WORST

@pytest.mark.parametrize("values", [{"tt": {"r": 2.0}, "ss_hot": {"r": 5.0}},
                                    {"ss_hot": {"r": 5.0}, "tt": {"r": 2.0}}])
def test_worst_picks_least_and_greatest_in_either_order(values):
    assert worst(values, "r", "min")[0] == "tt"
    assert worst(values, "r", "max")[0] == "ss_hot"


def test_worst_of_a_nan_fails():
    with pytest.raises(OpointError):
        worst({"tt": {"r": 1.0}, "ss_hot": {"r": math.nan}}, "r", "max")


# GM/ID

def test_weak_inversion_gm_id_against_the_subthreshold_slope(tmp_path):
    table = opoint.gm_id_table("nfet_01v8", "tt", 1.0, 5.0, 0.6, 91, tmp_path)
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    low, high = opoint.at_density(table, 1e-11), opoint.at_density(table, 1e-10)
    slope = (high["vgs"] - low["vgs"]) / math.log(10) / thermal
    assert 1.2 < slope < 1.5
    middle = opoint.at_density(table, math.sqrt(1e-11 * 1e-10))
    assert middle["gm_id"] == pytest.approx(1 / (slope * thermal), rel=0.15)


def test_density_outside_the_sweep_fails():
    table = {name: np.array([1e-9, 1e-7, 1e-5]) for name in ("id", "gm", "gds", "vdsat", "vgs", "density")}
    with pytest.raises(OpointError, match="outside the sweep"):
        opoint.at_density(table, 1e-4)
