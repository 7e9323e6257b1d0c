import math

import numpy as np
import pytest

from kulta import model


def test_band_follows_the_walk_bench():
    assert model.band(2) == "00"
    assert model.band(37.4) == "00"
    assert model.band(37.5) == "01"
    assert model.band(149.9) == "01"
    assert model.band(150) == "10"
    assert model.band(600) == "10"


def test_amplitudes_are_log_spaced_from_2_to_600():
    peaks = model.amplitudes()
    assert len(peaks) == 200
    assert peaks[0] == pytest.approx(2) and peaks[-1] == pytest.approx(600)
    ratios = np.diff(np.log(peaks))
    assert np.allclose(ratios, math.log(300) / 199)


def test_walk_curve_is_centred_on_the_midpoint_of_the_spread():
    curve = model.walk_curve([5e-9, 5.02e-9, 5.01e-9])
    assert curve == pytest.approx([-10e-12, 10e-12, 0.0], abs=1e-15)


def test_walk_error_ignores_a_constant_delay():
    transistor = [8.10e-9, 8.09e-9, 8.12e-9]
    shifted = [value + 1.3e-9 for value in transistor]
    assert model.walk_error(shifted, transistor) == pytest.approx(0.0, abs=1e-15)


def test_walk_error_takes_the_largest_difference_in_both_orders():
    transistor = [0.0, 10e-12, 20e-12]
    first = [0.0, 16e-12, 20e-12]
    second = [0.0, 4e-12, 20e-12]
    assert model.walk_error(first, transistor) == pytest.approx(6e-12)
    assert model.walk_error(transistor, first) == pytest.approx(6e-12)
    assert model.walk_error(second, transistor) == pytest.approx(6e-12)


def test_walk_error_sees_a_swapped_curve():
    transistor = [0.0, 10e-12, 30e-12]
    assert model.walk_error(transistor[::-1], transistor) == pytest.approx(30e-12)


def test_walk_error_rejects_garbled_curves():
    with pytest.raises(ValueError):
        model.walk_error([1e-9, 2e-9], [1e-9])
    with pytest.raises(ValueError):
        model.walk_error([1e-9, math.nan], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        model.walk_error([], [])


def test_parameter_file_holds_one_card_a_code():
    names = model.PARAMETERS
    text = model.parameter_file({name: 1.0 for name in names}, "tt")
    assert text.count(".model kulta_g") == 3
    assert "code=2" in text


def test_parameter_file_needs_every_parameter():
    with pytest.raises(KeyError):
        model.parameter_file({"r_in": 1.0}, "tt")


def test_model_deck_gives_every_amplitude_its_own_instance_and_card():
    deck = model.model_deck([2.0, 40.0, 600.0])
    assert "n0 inp0 inn0 outp0 outn0 kulta_g1" in deck
    assert "n1 inp1 inn1 outp1 outn1 kulta_g4" in deck
    assert "n2 inp2 inn2 outp2 outn2 kulta_g16" in deck
    assert "becho2 inn2 inp2 i = (600u)" in deck
