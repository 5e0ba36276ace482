"""Tests of the image theory and the DFT (larvix.spectrum)."""
import math

import numpy as np
import pytest

from larvix import blockbench, spectrum

CLOCK = 25e-9
STOP = 400e-9
WINDOW = (100e-9, 300e-9)


def staircase(delays, codes=None, ramp=1e-12):
    """Sum of zero-order-hold copies of one tone period of codes, each copy a delay late."""
    codes = codes or blockbench.tone_codes()

    def value(t):
        return sum(codes[math.floor((t - delay) / CLOCK + 1e-9) % len(codes)] for delay in delays)

    steps = sorted(delay + k * CLOCK for delay in delays for k in range(int(STOP / CLOCK) + 1))
    points = [(0.0, value(0.0))]
    for at in steps:
        if 0 < at < STOP - ramp:
            points += [(at, value(at - 1e-15)), (at + ramp, value(at + ramp))]
    points.append((STOP, value(STOP - 1e-15)))
    time, wave = map(np.array, zip(*points))
    dense = np.union1d(time, np.linspace(0, STOP, 2001))
    return dense, np.interp(dense, time, wave)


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
    # a clock high 55 % has a low phase of 11.25 ns; then 0.3 ns of skew on top
    tau = spectrum.tau_of_duty(0.55)
    assert tau == pytest.approx(11.25e-9)
    assert spectrum.interp_gain_db(tau) == pytest.approx(9.56, abs=0.01)
    assert spectrum.interp_gain_db(tau - 0.3e-9) == pytest.approx(8.78, abs=0.01)
    assert spectrum.interp_gain_db(tau) < 10.0 < spectrum.interp_gain_db(12.5e-9)


def test_tau_is_the_low_phase():
    assert spectrum.tau_of_duty(0.51) == pytest.approx(12.25e-9)
    assert spectrum.tau_of_duty(0.49) == pytest.approx(12.75e-9)
    # the short low phase is the worse end of a range
    assert spectrum.interp_gain_db(spectrum.tau_of_duty(0.51)) < spectrum.interp_gain_db(spectrum.tau_of_duty(0.49))
    assert spectrum.interp_gain_db(12.25e-9 - 0.3e-9) == pytest.approx(11.75, abs=0.01)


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


# --- DFT of one period --------------------------------------------------------------

def test_zero_order_hold_staircase_gives_the_sinc_theory():
    time, wave = staircase([0.0, 0.0])
    assert spectrum.image_dbc(time, wave, *WINDOW) == pytest.approx(spectrum.zoh_image_dbc(), abs=0.05)


@pytest.mark.parametrize("tau", [12.25e-9, 12.5e-9, 11.3e-9, 12.3456e-9])
def test_interpolated_staircase_gives_the_theory_at_its_tau(tau):
    zoh = spectrum.image_dbc(*staircase([0.0, 0.0]), *WINDOW)
    interp = spectrum.image_dbc(*staircase([0.0, tau]), *WINDOW)
    assert zoh - interp == pytest.approx(spectrum.interp_gain_db(tau), abs=0.05)


def test_the_window_may_start_anywhere_in_the_period():
    time, wave = staircase([0.0, 12.25e-9])
    found = [spectrum.image_dbc(time, wave, start, start + 200e-9) for start in (40e-9, 77.5e-9, 101.3e-9)]
    assert max(found) - min(found) < 0.01


def test_swapped_modes_give_a_negative_gain():
    zoh = spectrum.image_dbc(*staircase([0.0, 0.0]), *WINDOW)
    interp = spectrum.image_dbc(*staircase([0.0, 12.25e-9]), *WINDOW)
    assert interp - zoh < -10.0


def test_a_pure_tone_and_its_image_are_read_at_their_bins():
    time = np.linspace(0, STOP, 8001)
    wave = 3.0 + 2.0 * np.sin(2 * math.pi * 5e6 * time) + 0.02 * np.cos(2 * math.pi * 35e6 * time)
    found = spectrum.harmonics(time, wave, *WINDOW, 5e6, [1, 7])
    assert abs(found[1]) == pytest.approx(2.0, rel=1e-4)
    assert abs(found[7]) == pytest.approx(0.02, rel=1e-3)
    assert spectrum.image_dbc(time, wave, *WINDOW) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("stop", [290e-9, 300.01e-9, 350e-9])
def test_a_window_of_no_whole_number_of_periods_fails(stop):
    time, wave = staircase([0.0, 0.0])
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.image_dbc(time, wave, 100e-9, stop)


def test_two_whole_periods_pass():
    time, wave = staircase([0.0, 0.0])
    assert spectrum.image_dbc(time, wave, 0.0, 400e-9) == pytest.approx(spectrum.zoh_image_dbc(), abs=0.05)


def test_a_short_or_sparse_trace_fails():
    time, wave = staircase([0.0, 0.0])
    with pytest.raises(spectrum.SpectrumError, match="short of the window"):
        spectrum.image_dbc(time, wave, 250e-9, 450e-9)
    with pytest.raises(spectrum.SpectrumError, match="short of the window"):
        spectrum.image_dbc(time[time > 150e-9], wave[time > 150e-9], *WINDOW)
    sparse = np.linspace(0, STOP, 81)
    with pytest.raises(spectrum.SpectrumError, match="points"):
        spectrum.image_dbc(sparse, np.interp(sparse, time, wave), *WINDOW)
    with pytest.raises(spectrum.SpectrumError, match="short of the window"):
        spectrum.image_dbc([], [], *WINDOW)


def test_a_garbled_trace_fails():
    time, wave = staircase([0.0, 0.0])
    bad = wave.copy()
    bad[500] = float("nan")
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.image_dbc(time, bad, *WINDOW)
    backwards = time.copy()
    backwards[[500, 501]] = backwards[[501, 500]]
    with pytest.raises(spectrum.SpectrumError, match="backwards"):
        spectrum.image_dbc(backwards, wave, *WINDOW)
    with pytest.raises(spectrum.SpectrumError, match="one length"):
        spectrum.image_dbc(time, wave[:-1], *WINDOW)


def test_a_flat_trace_or_an_image_off_the_harmonics_fails():
    time = np.linspace(0, STOP, 4001)
    with pytest.raises(spectrum.SpectrumError, match="exactly zero"):
        spectrum.image_dbc(time, np.ones_like(time), *WINDOW)
    with pytest.raises(spectrum.SpectrumError, match="no harmonic"):
        spectrum.image_dbc(time, np.sin(2 * math.pi * 5e6 * time), *WINDOW, f_image=36e6)


def test_main_prints_the_low_phase_and_its_gain(capsys):
    spectrum.main(["--duty", "0.51", "--tau-ns", "12.5"])
    out = capsys.readouterr().out
    assert "CLK high 51 %: tau 12.25 ns (the low phase), image gain 12.91 dB" in out
    assert "tau 12.5 ns: image gain 14.03 dB" in out
    assert "-16.9 dBc" in out


@pytest.mark.parametrize("rounding", [-1e-18, 0.0, 1e-18])
def test_a_window_a_rounding_error_off_one_period_passes(rounding):
    time, wave = staircase([0.0, 0.0])
    start = 77.65e-9
    stop = start + 200e-9 + rounding
    assert spectrum.image_dbc(time, wave, start, stop) == pytest.approx(spectrum.zoh_image_dbc(), abs=0.05)


def test_half_a_period_fails():
    time, wave = staircase([0.0, 0.0])
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.image_dbc(time, wave, 100e-9, 200e-9)


def test_hold_level_at_the_images_and_its_null():
    assert spectrum.hold_dbc(35e6) == pytest.approx(spectrum.zoh_image_dbc(), abs=1e-12)
    assert spectrum.hold_dbc(5e6) == pytest.approx(0.0, abs=1e-12)
    # 45 MHz: |sin(9 pi / 8)| / (9 pi / 8) against sin(pi / 8) / (pi / 8), 1/9 or -19.1 dBc
    assert spectrum.hold_dbc(45e6) == pytest.approx(20 * math.log10(1 / 9), abs=1e-9)
    assert spectrum.hold_dbc(45e6) < spectrum.hold_dbc(35e6)
    with pytest.raises(ValueError, match="null"):
        spectrum.hold_dbc(40e6)


def test_a_tone_at_half_the_clock_fails():
    with pytest.raises(ValueError, match="below half the clock"):
        spectrum.hold_dbc(35e6, f_tone=20e6, f_clk=40e6)
    assert spectrum.hold_dbc(35e6, f_tone=19.9e6, f_clk=40e6) < 0
