import math

import numpy as np
import pytest

from kulta import record


def train(rises, falls, stop=200e-9, step=10e-12):
    time = np.arange(0, stop, step)
    value = np.full_like(time, -0.35)
    for rise, fall in zip(rises, falls):
        value[(time > rise) & (time < fall)] = 0.35
    return time, value


def test_score_takes_each_echo_delay():
    time, value = train([28.5e-9, 68.6e-9], [32e-9, 72e-9])
    delays, missed, false_alarms = record.score(time, value, start=20e-9, period=40e-9, echoes=2)
    assert delays == pytest.approx([8.5e-9, 8.6e-9], abs=1e-11)
    assert (missed, false_alarms) == (0, 0)


def test_score_counts_a_missed_echo_and_a_crossing_between_echoes():
    time, value = train([28.5e-9, 45e-9], [32e-9, 47e-9])
    delays, missed, false_alarms = record.score(time, value, start=20e-9, period=40e-9, echoes=2)
    assert len(delays) == 1 and missed == 1 and false_alarms == 1


def test_score_counts_a_second_crossing_inside_a_window_as_false():
    time, value = train([28.5e-9, 31e-9], [29.5e-9, 33e-9])
    delays, missed, false_alarms = record.score(time, value, start=20e-9, period=40e-9, echoes=1)
    assert delays == [] and missed == 0 and false_alarms == 1


def test_noise_sigma_follows_density():
    deck = record.record_deck(10e-12, 3)
    sigma = 10e-12 * math.sqrt(1 / (2 * record.NOISE_STEP))
    assert f"trrandom(2 100p 0 {sigma:.6g} 0)" in deck
    assert ".options seed=3" in deck


def test_noise_density_needs_the_ac_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.noise_density(tmp_path)
