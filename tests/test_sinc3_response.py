import numpy as np
import pytest

import sinc3_response


@pytest.mark.parametrize("ratio", sinc3_response.RATIOS)
def test_magnitude_is_the_cube_of_the_boxcar(ratio):
    taps = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio)) / ratio ** 3
    frequencies = np.array([0.0, 1e3, 7812.5, 12345.0, 3 * sinc3_response.CLOCK_HZ / ratio])
    phase = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(len(taps))) / sinc3_response.CLOCK_HZ)
    assert np.abs(phase @ taps) == pytest.approx(sinc3_response.magnitude(frequencies, ratio), abs=1e-12)


def test_band_edge_droop_is_three_times_the_boxcar_edge():
    assert float(sinc3_response.decibels(7812.5, 128)) == pytest.approx(60 * np.log10(2 / np.pi), abs=0.01)


def test_alias_attenuation_of_each_mode():
    assert sinc3_response.alias_attenuation(128) == pytest.approx(-float(sinc3_response.decibels(7812.5, 128)), abs=0.01)
    assert sinc3_response.alias_attenuation(64) == pytest.approx(-float(sinc3_response.decibels(23437.5, 64)), abs=0.01)
    assert sinc3_response.alias_attenuation(256) == 0.0


def test_group_delay_counts_the_pipeline():
    assert sinc3_response.group_delay_clocks(128) == 3 + 381 / 2


def test_band_edge_droop_and_its_nulls():
    assert float(sinc3_response.band_edge(64)) == pytest.approx(-2.7356, abs=1e-3)
    assert sinc3_response.band_edge(128) == f"{float(sinc3_response.decibels(7812.5, 128)):.4f}"
    assert sinc3_response.band_edge(256) == "null"
    assert sinc3_response.band_edge(512) == "null"
