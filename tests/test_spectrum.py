"""Tests of the image theory (larvix.spectrum)."""
import math

import pytest

from larvix import spectrum


def test_plan_figures():
    # interpolation gain at three tau
    assert spectrum.interp_gain_db(12.5e-9) == pytest.approx(14.0, abs=0.05)
    assert spectrum.interp_gain_db(12.0e-9) == pytest.approx(11.9, abs=0.05)
    assert spectrum.interp_gain_db(11.3e-9) == pytest.approx(9.7, abs=0.05)
    # ZOH image, and interpolation at T/2
    assert spectrum.zoh_image_dbc() == pytest.approx(-16.9, abs=0.05)
    ratio = 20 * math.log10(math.sin(math.pi / 16) / math.cos(math.pi / 16))
    assert -spectrum.interp_gain_db(12.5e-9) == pytest.approx(ratio, abs=0.01)


def test_duty_cycle_case_of_the_second_review():
    # 45/55 clock, then 0.3 ns of skew on top
    tau = spectrum.tau_of_duty(0.45)
    assert tau == pytest.approx(11.25e-9)
    assert spectrum.tau_of_duty(0.55) == pytest.approx(tau)
    assert spectrum.interp_gain_db(tau) == pytest.approx(9.56, abs=0.01)
    assert spectrum.interp_gain_db(tau - 0.3e-9) == pytest.approx(8.78, abs=0.01)
    assert spectrum.interp_gain_db(tau) < 10.0 < spectrum.interp_gain_db(12.5e-9)


@pytest.mark.parametrize("bad", [0, -1e-9, float("nan"), float("inf"), "12n"])
def test_bad_tau_fails(bad):
    with pytest.raises(ValueError):
        spectrum.interp_gain_db(bad)


def test_bad_duty_and_tone_fail():
    for duty in (0, 1, 1.5, -0.1):
        with pytest.raises(ValueError):
            spectrum.tau_of_duty(duty)
    with pytest.raises(ValueError):
        spectrum.zoh_image_dbc(f_tone=25e6, f_clk=40e6)
    with pytest.raises(ValueError, match="nulled"):
        spectrum.interp_gain_db(1 / (2 * 35e6))
