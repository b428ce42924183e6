import math

import pytest

from feltile.sizing import noise
from feltile.sizing.kt_c import BOLTZMANN, KELVIN


def design(**changes):
    # the sized OTA at ss_hot, rounded
    values = dict(temp_c=85.0, gm1=57e-6, half=4e-6, kappa_pair=0.6, kappa_load=1.7, cc=14.8e-12, rz=8.7e3,
                  gm6=260e-6, second=12.6e-6, kappa_second=1.7, kappa_p2=0.6, gm_p2=194e-6, bias=3.8e-6,
                  kappa_bias=68.0, bias_pole=630e3, filter_pole=59e3, filter_r=0.97e6)
    values.update(changes)
    return noise.Design(**values)


FRONT = noise.Front(cint=8.73e-12)


# BY HAND
def test_pair_term_by_hand():
    # 2 x 2 q Id kappa / gm1^2 into pi/2 GBW, times g^2 in reset and 1 + g in integration
    found = noise.terms(design(), FRONT)["pair"]
    g = (10e-12 + 1.2e-12) / 8.73e-12
    density = 4 * 1.602176634e-19 * 4e-6 * 0.6 / 57e-6 ** 2
    gbw = 57e-6 / (2 * math.pi * 14.8e-12)
    assert found[0] == pytest.approx(g ** 2 * density * math.pi / 2 * gbw, rel=1e-9)
    assert found[1] == pytest.approx((1 + g) * density * math.pi / 2 * gbw, rel=1e-9)


def test_reset_switch_leaves_kt_over_cint():
    reset, integration = noise.terms(design(), FRONT)["reset_ktc"]
    assert reset == pytest.approx(BOLTZMANN * (85 + KELVIN) / 8.73e-12, rel=1e-6)
    assert integration == 0


def test_two_equal_poles_by_hand():
    # from zero, a double pole at p has a noise bandwidth of pi p / 4
    assert noise.filtered(1e5, 1e5, 0) == pytest.approx(math.pi * 1e5 / 4, rel=1e-4)
    assert noise.filtered(math.inf, 1e5, 0) == pytest.approx(math.pi * 1e5 / 2)


def test_filter_cuts_the_bias_term():
    without = noise.terms(design(filter_pole=math.inf, filter_r=0.0), FRONT)["bias"]
    with_filter = noise.terms(design(), FRONT)["bias"]
    assert sum(with_filter) < sum(without) / 10


def test_scaling_holds_the_gbw_and_lowers_the_first_stage():
    base = design()
    twice = base.scaled(2)
    assert twice.gbw == pytest.approx(base.gbw)
    assert sum(noise.terms(twice, FRONT)["pair"]) == pytest.approx(sum(noise.terms(base, FRONT)["pair"]) / 2)


# PICKS
@pytest.mark.parametrize("order", [1, -1])
def test_largest_term_in_either_order(order):
    found = dict(list({"pair": (1e-9, 1e-9), "load": (2e-9, 3e-9), "bias": (1e-10, 0.0)}.items())[::order])
    name, value = noise.largest(found)
    assert name == "load"
    assert value == pytest.approx(1e6 * math.sqrt(5e-9))


def test_total_just_past_a_limit():
    assert noise.total_uv({"one": ((120.1e-6) ** 2, 0.0)}) > 120
    assert noise.total_uv({"one": ((119.9e-6) ** 2, 0.0)}) < 120


# GARBLED INPUTS
@pytest.mark.parametrize("field, bad", [("gm1", 0.0), ("kappa_load", float("nan")), ("cc", -1e-12),
                                        ("rz", "8k"), ("bias_pole", None)])
def test_garbled_design_is_refused(field, bad):
    with pytest.raises(noise.NoiseError):
        design(**{field: bad})


def test_no_terms_is_refused():
    with pytest.raises(noise.NoiseError):
        noise.total_uv({})
    with pytest.raises(noise.NoiseError):
        noise.largest({})
