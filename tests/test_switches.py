import math

import numpy as np
import pytest

from feltile.sizing import switches
from feltile.sizing.switches import select_bound, select_margins

GBW = 1e6
LEVELS = np.array([0.25, 0.30, 0.35])


def test_select_bound_by_hand():
    # 1 / (2 pi 3.7 * 0.49 * 1 MHz * 5 pF) = 17.56 kOhm
    assert select_bound(GBW, 0.49, 5e-12) == pytest.approx(17557, rel=1e-3)


@pytest.mark.parametrize("scale, passed", [(1.001, False), (0.999, True)])
def test_select_just_past_the_bound_fails(scale, passed):
    bound = select_bound(GBW, 0.49, 5e-12)
    resistance = {"tt": np.array([1e3, scale * bound, 2e3])}
    result = select_margins(resistance, LEVELS, {"tt": GBW}, 0.49, 5e-12)
    assert result["passed"] is passed
    assert result["voltage"] == 0.30


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_sweep_picks_the_worst_corner_in_either_order(order):
    values = {"tt": np.array([1e3, 2e3, 3e3]), "ss_cold": np.array([9e3, 1e3, 1e3])}
    resistance = {name: values[name] for name in order}
    result = select_margins(resistance, LEVELS, {"tt": GBW, "ss_cold": GBW}, 0.49, 5e-12)
    assert (result["corner"], result["voltage"], result["resistance"]) == ("ss_cold", 0.25, 9e3)


def test_sweep_without_a_corner_gbw_fails():
    with pytest.raises(ValueError, match="no GBW for ss_cold"):
        select_margins({"ss_cold": np.array([1e3])}, LEVELS[:1], {"tt": GBW}, 0.49, 5e-12)


@pytest.mark.parametrize("gbw", [0, -1e6, math.nan])
def test_select_bound_of_a_bad_gbw_fails(gbw):
    with pytest.raises(ValueError):
        select_bound(gbw, 0.49, 5e-12)


def test_oxide_capacitance_from_the_kit():
    # 3.9 * 8.854e-12 F/m / 4.148 nm
    assert switches.oxide_capacitance("nfet_01v8") == pytest.approx(8.325e-3, rel=1e-3)


def test_resistance_and_injection_of_one_nfet(tmp_path):
    resistance = switches.switch_resistance("n", 2.0, 0.15, "tt", (0.30,), tmp_path / "r", workers=1)["tt"][0]
    assert 250 < resistance < 1000
    injection = switches.charge_injection(2.0, 0.15, "tt", 1e-12, folder=tmp_path / "q")
    # 2 um x 0.15 um x 8.3 fF/um2 x (1.5 V - Vt) / 2 on 1 pF, with Vt of 0.4 V to 0.9 V at 0.3 V source
    assert 0.6e-3 < -injection["step"] < 1.4e-3
    assert injection["step"] == pytest.approx(-0.3e-12 * injection["cox"] * (1.5 - injection["vth"]) / 2 / 1e-12)
