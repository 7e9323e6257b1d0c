import numpy as np
import pytest

from kulta import measure


def ramp_pulse(rise_at, fall_at, swing=0.8, step=1e-12, stop=60e-9):
    time = np.arange(0, stop, step)
    value = np.where((time > rise_at) & (time < fall_at), swing / 2, -swing / 2)
    return time, value


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 1.0, 3.0, -3.0])
    found = measure.crossings(time, value)
    assert found == [(0.5, 1), (2.5, -1)]


def test_crossings_keep_sign_of_edge():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, np.array([1.0, -1.0, 1.0])) == [(0.5, -1), (1.5, 1)]


def test_pulse_check_passes_a_good_pulse_and_reports_its_delay():
    time, value = ramp_pulse(16e-9, 22e-9)
    ok, reason, delay = measure.pulse_check(time, value, start=10e-9)
    assert ok, reason
    assert delay == pytest.approx(6e-9, abs=2e-12)


def test_pulse_check_rejects_a_late_edge_and_a_narrow_pulse():
    time, value = ramp_pulse(26e-9, 32e-9)
    assert not measure.pulse_check(time, value, start=10e-9)[0]
    time, value = ramp_pulse(16e-9, 16.7e-9)
    assert not measure.pulse_check(time, value, start=10e-9)[0]


def test_pulse_check_rejects_inverted_output():
    time, value = ramp_pulse(16e-9, 22e-9)
    ok, reason, _ = measure.pulse_check(time, -value, start=10e-9)
    assert not ok


def test_pulse_check_rejects_small_swing_and_double_pulse():
    time, value = ramp_pulse(16e-9, 22e-9, swing=0.3)
    assert not measure.pulse_check(time, value, start=10e-9)[0]
    time = np.arange(0, 60e-9, 1e-12)
    value = np.where(((time > 16e-9) & (time < 18e-9)) | ((time > 20e-9) & (time < 23e-9)), 0.4, -0.4)
    ok, reason, _ = measure.pulse_check(time, value, start=10e-9)
    assert not ok and "2 rising" in reason


def test_pulse_shape_gives_delay_width_and_swing():
    time, value = ramp_pulse(16e-9, 22e-9, swing=0.6)
    shape = measure.pulse_shape(time, value, start=10e-9)
    assert shape["delay"] == pytest.approx(6e-9, abs=2e-12)
    assert shape["width"] == pytest.approx(6e-9, abs=4e-12)
    assert shape["swing"] == pytest.approx(0.6, rel=1e-3)


def test_pulse_shape_leaves_out_what_the_record_lacks():
    time, value = ramp_pulse(16e-9, 22e-9)
    inverted = measure.pulse_shape(time, -value, start=10e-9)
    assert inverted["delay"] == pytest.approx(12e-9, abs=2e-12)
    assert inverted["width"] is None
    flat = measure.pulse_shape(time, np.full(time.shape, -0.2), start=10e-9)
    assert flat["delay"] is None and flat["width"] is None and flat["swing"] == 0


def test_half_spread_in_both_orders():
    assert measure.half_spread([3.0, -5.0, 1.0]) == 4.0
    assert measure.half_spread([1.0, -5.0, 3.0]) == 4.0


def test_tian_recovers_a_known_loop_gain():
    # ideal break: stiff driver, open load; T = 50 / (1 + j f / 1 MHz)
    frequency = np.logspace(3, 9, 200)
    loop = 50 / (1 + 1j * frequency / 1e6)
    vx1 = 1 / (1 + loop)
    ix1 = np.zeros_like(loop)
    vx2 = np.zeros_like(loop)
    ix2 = np.ones_like(loop)
    found = measure.tian_loop_gain((vx1, ix1), (vx2, ix2))
    assert np.allclose(found, loop)
    margin, unity = measure.phase_margin(frequency, found)
    assert margin == pytest.approx(90 + np.degrees(np.arctan(1 / 50)), abs=0.5)
    assert unity == pytest.approx(50e6, rel=0.02)


def test_tian_runs_swapped_give_another_gain():
    frequency = np.logspace(3, 9, 50)
    loop = 50 / (1 + 1j * frequency / 1e6)
    vx1, ix1 = 1 / (1 + loop), np.zeros_like(loop)
    vx2, ix2 = np.zeros_like(loop), np.ones_like(loop)
    swapped = measure.tian_loop_gain((vx2, ix2), (vx1, ix1))
    assert not np.allclose(swapped, loop)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 2000)
    loop = 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    margin, unity = measure.phase_margin(frequency, loop)
    # unity near 100 MHz with the second pole there: about 52 degrees
    assert margin == pytest.approx(51.8, abs=1.0)
    assert 70e6 < unity < 90e6


def test_phase_margin_refuses_a_loop_below_unity():
    frequency = np.logspace(3, 9, 10)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_phase_margin_of_a_band_pass_loop_takes_the_worse_crossing():
    # gain rises through unity near 10 kHz and falls through it near 100 MHz
    frequency = np.logspace(2, 10, 4000)
    s = 1j * frequency
    loop = 100 * (s / 1e5) / (1 + s / 1e5) / ((1 + s / 1e6) * (1 + s / 3e7))
    margin, unity = measure.phase_margin(frequency, loop)
    # falling crossing at 50.8 MHz: 180 + 90 - 89.89 - 88.87 - 59.44 degrees
    assert unity == pytest.approx(50.8e6, rel=0.02)
    assert margin == pytest.approx(31.8, abs=0.5)


def test_rms_mean_of_a_flat_and_a_stepped_density():
    assert measure.rms_mean([3e-12] * 10) == pytest.approx(3e-12)
    assert measure.rms_mean([3e-12, 4e-12]) == pytest.approx(np.sqrt(12.5) * 1e-12)
    assert measure.rms_mean([4e-12, 3e-12]) == pytest.approx(np.sqrt(12.5) * 1e-12)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 50e-6, 50001)
    value = 100e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 1e-6))
    # 1 % band is reached 4.6 time constants after the start
    assert measure.settle_time(time, value, start=10e-6) == pytest.approx(4.6e-6, rel=0.02)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([1.0])),
    (np.array([0.0, 1.0]), np.array([1.0, np.nan])),
    (np.array([1.0, 0.0]), np.array([1.0, 2.0])),
    (np.array([0.0]), np.array([1.0])),
])
def test_garbled_waveforms_fail_clearly(bad):
    with pytest.raises(ValueError):
        measure.crossings(*bad)


def test_empty_inputs_fail():
    with pytest.raises(ValueError):
        measure.half_spread([])
    with pytest.raises(ValueError):
        measure.rms_mean([])


def test_echo_shape_has_the_specified_rise_and_width():
    from kulta import echo

    time = np.arange(0, 12e-9, 1e-12)
    value = np.array([echo.shape(at) for at in time])
    ten = measure.crossings(time, value, 0.1)[0][0]
    ninety = measure.crossings(time, value, 0.9)[0][0]
    half = measure.crossings(time, value, 0.5)
    assert ninety - ten == pytest.approx(3.0e-9, abs=5e-12)
    assert half[1][0] - half[0][0] == pytest.approx(5.0e-9, abs=5e-12)
    assert max(value) == pytest.approx(1.0, abs=1e-6)


def test_integrated_rms_of_a_flat_density():
    frequency = np.linspace(1e6, 101e6, 1001)
    # 10 nV/rtHz over 100 MHz gives 100 uV rms
    assert measure.integrated_rms(frequency, np.full(frequency.shape, 10e-9)) == pytest.approx(100e-6, rel=1e-6)


def test_integrated_rms_refuses_falling_frequency():
    with pytest.raises(ValueError):
        measure.integrated_rms([2.0, 1.0], [1.0, 1.0])
