import numpy as np
import pytest

from kulta import register

DVDD = 1.2
STEP = 1e-9
ECHO = 41.2e-6


def step(time, at, low=0.0, high=DVDD):
    return np.where(time >= at, high, low)


def window(time, start, stop):
    return np.where((time >= start) & (time < stop), DVDD, 0.0)


def run(offset=0.5e-3, settle_end=41.081e-6, move_at=None, pulse=(ECHO + 5.5e-9, ECHO + 9.5e-9)):
    """A clean register run: reset window, code 00 settle window, shot window."""
    time = np.arange(0, 42.5e-6, STEP)
    shot = 41.151e-6
    busy = window(time, 0, 20.521e-6) + window(time, 20.601e-6, settle_end) + window(time, shot, 1)
    gain1 = window(time, 1e-9, 20.601e-6)
    gain0 = step(time, shot + 1.28e-6)
    if move_at is not None:
        gain0 = np.maximum(gain0, window(time, move_at, move_at + 20e-9))
    walk2 = step(time, 1e-9)
    tia = np.full_like(time, 2e-3)
    tia[time >= 20.601e-6] = 2e-3 + offset
    tia[time > settle_end + 50e-9] = 7e-3
    output = np.where((time > pulse[0]) & (time < pulse[1]), 0.4, -0.4)
    zero = np.zeros_like(time)
    return {
        "time": time, "v(busy)": busy, "v(gain1)": gain1, "v(gain0)": gain0, "v(walk2)": walk2,
        "v(walk1)": zero, "v(walk0)": zero, "v(xk.tp)": tia / 2, "v(xk.tn)": -tia / 2,
        "v(outp)": output / 2, "v(outn)": -output / 2,
    }


def test_clean_run_gives_one_pulse_and_the_offset_at_busy_fall():
    print("measuring a clean run with a 0.5 mV offset when busy falls")
    figures = register.analyse(run(), DVDD)
    assert figures["pulses_ok"] == 1
    assert figures["delay_ns"] == pytest.approx(5.5, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["settle_window_us"] == pytest.approx(20.48, abs=0.01)
    assert figures["code_moves"] == 0
    assert figures["held_us"] == pytest.approx(1.28, abs=0.01)
    assert figures["busy_falls"] == 2
    assert figures["busy_drops"] == 0


def test_offset_keeps_its_size_for_either_sign():
    print("measuring offsets of -0.5 and +1.0 mV")
    assert register.analyse(run(offset=-0.5e-3), DVDD)["offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert register.analyse(run(offset=1.0e-3), DVDD)["offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_short_settle_window_is_seen():
    print("measuring a settle window cut to half its length")
    figures = register.analyse(run(settle_end=30.841e-6), DVDD)
    assert figures["settle_window_us"] == pytest.approx(10.24, abs=0.01)


def test_code_move_inside_the_shot_window_is_counted():
    print("moving GAIN0 for 20 ns inside the shot window")
    figures = register.analyse(run(move_at=41.6e-6), DVDD)
    assert figures["code_moves"] == 2
    assert figures["held_us"] == pytest.approx(0.449, abs=0.01)


def test_late_or_missing_pulse_fails_the_pulse_test():
    print("moving the pulse 20 ns after the echo, then removing it")
    assert register.analyse(run(pulse=(ECHO + 20e-9, ECHO + 25e-9)), DVDD)["pulses_ok"] == 0
    assert register.analyse(run(pulse=(0, 0)), DVDD)["pulses_ok"] == 0


def test_code_pin_high_at_the_operating_point_fails():
    print("starting a run with GAIN1 high at the operating point")
    vectors = run()
    vectors["v(gain1)"] = vectors["v(gain1)"].copy()
    vectors["v(gain1)"][0] = DVDD
    with pytest.raises(SystemExit, match="gain1"):
        register.analyse(vectors, DVDD)


def test_missing_vector_or_busy_that_never_falls_fails():
    print("reading a run without busy, and one whose busy never falls")
    vectors = run()
    del vectors["v(busy)"]
    with pytest.raises(KeyError):
        register.analyse(vectors, DVDD)
    vectors = run()
    vectors["v(busy)"] = np.full_like(vectors["time"], DVDD)
    with pytest.raises(SystemExit, match="never falls"):
        register.analyse(vectors, DVDD)
