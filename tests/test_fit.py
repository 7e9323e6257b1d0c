import math

import numpy as np
import pytest

from kulta import echo, fit

STEP = fit.STEP


def pulse(peak=1.0, start=0.5e-9, stop=9e-9):
    time = np.arange(0, stop, STEP)
    return time, np.array([peak * echo.shape(at - start) for at in time])


def test_lowpass_step_reaches_one_minus_one_over_e_at_tau():
    time = np.arange(0, 10e-9, STEP)
    step = np.where(time > 1e-9, 1.0, 0.0)
    response = fit.lowpass(step, 1e-9)
    assert np.interp(1 - math.exp(-1), response, time) == pytest.approx(2e-9, abs=2e-12)


def test_highpass_of_a_step_decays_with_tau():
    time = np.arange(0, 10e-9, STEP)
    step = np.where(time > 1e-9, 1.0, 0.0)
    response = fit.highpass(step, 2e-9)
    assert response.max() == pytest.approx(1.0, abs=1e-3)
    assert np.interp(3e-9, time, response) == pytest.approx(math.exp(-1), abs=2e-3)


def test_two_pole_critically_damped_step_crosses_half_at_known_time():
    time = np.arange(0, 10e-9, STEP)
    response = fit.two_pole(np.where(time > 1e-9, 1.0, 0.0), 200e6, 0.5)
    # 1 - (1 + w t) exp(-w t) = 0.5 at w t = 1.6783
    assert np.interp(0.5, response, time) == pytest.approx(1e-9 + 1.6783 / (2 * math.pi * 200e6), abs=3e-12)


def test_shift_delays_by_the_given_time():
    time, value = pulse()
    moved = fit.shift(value, 40e-12)
    assert np.argmax(moved) - np.argmax(value) == 40


def test_input_resistance_recovers_a_known_value():
    time, current = pulse(2e-6)
    capacitance = 2.1e-12
    # v = r (i - C dv/dt), solved as a low-pass of tau = r C
    voltage = 35.0 * fit.lowpass(current, 35.0 * capacitance)
    assert fit.input_resistance(current, voltage, capacitance) == pytest.approx(35.0, rel=0.01)


def test_input_resistance_rejects_an_inverted_input():
    time, current = pulse(2e-6)
    with pytest.raises(ValueError):
        fit.input_resistance(current, -35.0 * current, 0.0)


def test_front_end_recovers_poles_gain_and_delay():
    print("fitting a synthetic front end")
    runs = []
    for gain, cubic, delay, peak in ((23e3, 0.0, 0.0, 10e-6), (1.3e3, 2e4, 12e-12, 600e-6)):
        time, current = pulse(peak)
        output = fit.shift(gain * fit.two_pole(current + cubic * current ** 3, 190e6, 0.62), delay)
        runs.append((current, output))
    frequency, quality, per_run = fit.front_end(runs)
    assert frequency == pytest.approx(190e6, rel=0.03)
    assert quality == pytest.approx(0.62, rel=0.05)
    assert per_run[0][0] == pytest.approx(23e3, rel=0.01)
    assert per_run[1][0] == pytest.approx(1.3e3, rel=0.01)
    assert per_run[1][1] == pytest.approx(2e4, rel=0.1)
    assert per_run[1][2] - per_run[0][2] == pytest.approx(12e-12, abs=1e-12)


def test_high_pass_recovers_attenuation_and_corner():
    runs = []
    for peak in (0.05, 0.4):
        time, tia = pulse(peak)
        runs.append((tia, 0.8 * fit.highpass(tia, 4e-9)))
    gain, tau = fit.high_pass(runs)
    assert gain == pytest.approx(0.8, rel=0.01)
    assert tau == pytest.approx(4e-9, rel=0.02)


def test_post_amplifier_recovers_gain_limit_and_pole():
    print("fitting a synthetic post-amplifier")
    runs = []
    idle = 4e-3
    offset = 0.3 / 10 * math.atanh(idle / 0.3)
    for peak in (0.004, 0.06):
        time, tia = pulse(peak)
        post_input = fit.highpass(tia, 4e-9)
        runs.append((post_input, fit.post_output(post_input, 10, 0.3, 120e-12, offset)))
    gain, swing, tau, fitted_offset = fit.post_amplifier(runs, idle)
    assert gain == pytest.approx(10, rel=0.03)
    assert swing == pytest.approx(0.3, rel=0.03)
    assert tau == pytest.approx(120e-12, rel=0.1)
    assert fitted_offset == pytest.approx(offset, rel=0.05)


def test_comparator_fit_matches_crossings_and_predicts_another_slope():
    print("fitting a synthetic comparator")
    runs = []
    for slope in (1e8, 4e8, 1.5e9):
        time = np.arange(0, 4e-9, STEP)
        post = np.clip(slope * (time - 2e-9), -0.3, 0.3)
        crossing = fit.comparator_crossing(time, post, 12, 90e-12, 1e-3, 0.5e-9)
        runs.append((time, post, crossing))
    gain, tau, offset, errors = fit.comparator(runs, 0.5e-9)
    assert max(abs(error) for error in errors) < 0.5e-12
    # a slope between the fitted ones
    time = np.arange(0, 4e-9, STEP)
    post = np.clip(8e8 * (time - 2e-9), -0.3, 0.3)
    expected = fit.comparator_crossing(time, post, 12, 90e-12, 1e-3, 0.5e-9)
    assert fit.comparator_crossing(time, post, gain, tau, offset, 0.5e-9) == pytest.approx(expected, abs=1e-12)


def test_comparator_delay_grows_at_low_slope():
    time = np.arange(0, 6e-9, STEP)
    slow = fit.comparator_crossing(time, 1e8 * (time - 2e-9), 10, 60e-12, 0.0, 0.5e-9)
    fast = fit.comparator_crossing(time, 2e9 * (time - 2e-9), 10, 60e-12, 0.0, 0.5e-9)
    assert slow - 2e-9 > fast - 2e-9 > 0


def test_baseline_needs_samples_before_the_echo():
    time = np.arange(1e-9, 2e-9, STEP)
    with pytest.raises(ValueError):
        fit.baseline(time, np.zeros_like(time), 0.5e-9)


def test_garbled_waveform_is_rejected():
    time = np.arange(0, 1e-9, 1e-11)
    value = np.zeros_like(time)
    value[10] = np.nan
    with pytest.raises(ValueError):
        fit.resample(time, value)
    with pytest.raises(ValueError):
        fit.resample(time[::-1], np.zeros_like(time))


def test_scale_fit_refuses_a_zero_model():
    with pytest.raises(ValueError):
        fit.scale_fit(np.zeros(10), np.ones(10))


def test_extend_continues_a_ramp():
    time = np.arange(0, 1e-9, STEP)
    longer, value = fit.extend(time, 2e6 * time, 100e-12)
    assert longer[-1] == pytest.approx(time[-1] + 100e-12)
    assert value[-1] == pytest.approx(2e6 * longer[-1], rel=1e-6)
