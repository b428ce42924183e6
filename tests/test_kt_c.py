import pytest

from feltile.sizing.kt_c import ktc_uv


def test_ten_picofarad_at_27_c_by_hand():
    # sqrt(1.380649e-23 * 300.15 / 10e-12) = 20.36 uV
    assert ktc_uv(10e-12, 27) == pytest.approx(20.36, abs=0.01)


def test_scales_as_one_over_root_c():
    assert ktc_uv(2.5e-12, 27) == pytest.approx(2 * ktc_uv(10e-12, 27))


@pytest.mark.parametrize("capacitance", [0, -1e-12, float("nan")])
def test_bad_capacitance_fails(capacitance):
    with pytest.raises(ValueError):
        ktc_uv(capacitance, 27)


def test_below_absolute_zero_fails():
    with pytest.raises(ValueError):
        ktc_uv(10e-12, -274)
