import math

import numpy as np
import pytest

from tests import waveforms

from fulnar.spectrum import SpectrumError, slopes, tone_amplitude

START = 200e-9
STOP = 250e-9


def stepped_time(start=199e-9, stop=251e-9, seed=1):
    return waveforms.stepped_time(start, stop, seed)


def tone(t, amplitude, frequency, phase):
    return amplitude * np.cos(2 * np.pi * frequency * t + phase)


# KNOWN ANSWERS

@pytest.mark.parametrize("frequency", [2.38e9, 2.40e9, 2.48e9, 2.50e9])
def test_band_ends(frequency):
    t = stepped_time()
    v = 0.9 + tone(t, 0.03, frequency, 0.7) + tone(t, 0.2, 2.44e9, -1.1) + tone(t, 0.05, 4.88e9, 0.2)
    a = tone_amplitude(t, v, frequency, START, STOP)
    assert abs(a) == pytest.approx(0.03, rel=1e-5)
    assert np.angle(a) == pytest.approx(0.7, abs=1e-5)


@pytest.mark.parametrize("t", [[0.0, 1.0, 3.0, 4.0, 7.0], [0.0, 3.0, 4.0, 6.0, 6.5]])
def test_slopes_of_a_parabola(t):
    # The parabola through each point and its neighbours is the curve itself, at both ends too
    t = np.array(t)
    assert slopes(t, 0.5 * t**2 - 3 * t + 1) == pytest.approx(t - 3, abs=1e-12)


def test_mean_of_a_parabola_from_the_first_point():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    assert tone_amplitude(t, t**2, 0, 0.0, 7.0) == pytest.approx(49 / 3, rel=1e-12)


def test_sine_phase():
    t = stepped_time()
    v = 0.01 * np.sin(2 * np.pi * 2.42e9 * t)
    a = tone_amplitude(t, v, 2.42e9, START, STOP)
    assert abs(a) == pytest.approx(0.01, rel=1e-5)
    assert np.angle(a) == pytest.approx(-math.pi / 2, abs=1e-5)


def test_mean():
    t = stepped_time()
    v = 1.25 + tone(t, 0.4, 2.42e9, 0.3) + tone(t, 0.4, 2.46e9, 1.0)
    assert tone_amplitude(t, v, 0, START, STOP) == pytest.approx(1.25, abs=1e-7)


def test_phase_is_referred_to_time_zero():
    # Windows that start off the tone's period grid must give the same phase
    t = stepped_time(stop=301e-9)
    v = tone(t, 0.1, 2.46e9, 2.0)
    for start in (200e-9, 200.13e-9, 250.13e-9):
        a = tone_amplitude(t, v, 2.46e9, start, start + 50e-9)
        assert abs(a) == pytest.approx(0.1, rel=1e-5)
        assert np.angle(a) == pytest.approx(2.0, abs=1e-5)


def test_irregular_steps():
    rng = np.random.default_rng(3)
    t = 199e-9 + np.concatenate(([0], np.cumsum(rng.uniform(0.5e-12, 4e-12, 35000))))
    v = tone(t, 0.03, 2.50e9, 0.7) + tone(t, 1.0, 2.42e9, 0.0)
    a = tone_amplitude(t, v, 2.50e9, START, STOP)
    assert abs(a) == pytest.approx(0.03, rel=1e-6)
    assert np.angle(a) == pytest.approx(0.7, abs=1e-6)


def test_no_leakage_between_tones():
    # A strong fundamental must not read at the third-order product 60 dB below it
    t = stepped_time()
    v = tone(t, 1.0, 2.42e9, 0.4) + tone(t, 1.0, 2.46e9, -0.9)
    assert abs(tone_amplitude(t, v, 2.38e9, START, STOP)) < 1e-6
    assert abs(tone_amplitude(t, v, 2.50e9, START, STOP)) < 1e-6


def test_window_ends_between_points():
    t = stepped_time()
    assert not np.isin([START, STOP], t).any()
    v = tone(t, 0.5, 2.42e9, 0.0) + 0.1 * (t - START) / (STOP - START)
    assert abs(tone_amplitude(t, v, 2.42e9, START, STOP)) == pytest.approx(0.5, rel=1e-4)


# REJECTED INPUTS

@pytest.mark.parametrize("stop", [249.9e-9, 250.001e-9])
def test_window_not_whole_periods(stop):
    t = stepped_time()
    v = tone(t, 0.1, 2.42e9, 0.0)
    with pytest.raises(SpectrumError, match="periods"):
        tone_amplitude(t, v, 2.42e9, START, stop)


def test_window_outside_data():
    t = stepped_time(stop=240e-9)
    v = tone(t, 0.1, 2.42e9, 0.0)
    with pytest.raises(SpectrumError, match="outside"):
        tone_amplitude(t, v, 2.42e9, START, STOP)


def test_too_few_points():
    with pytest.raises(SpectrumError, match="points"):
        tone_amplitude([START, STOP], [0.0, 1.0], 2.42e9, START, STOP)


def test_steps_too_coarse():
    t = np.linspace(199e-9, 251e-9, 1000)
    v = tone(t, 0.1, 2.42e9, 0.0)
    with pytest.raises(SpectrumError, match="step"):
        tone_amplitude(t, v, 2.42e9, START, STOP)


def test_time_not_increasing():
    t = stepped_time()
    v = tone(t, 0.1, 2.42e9, 0.0)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(SpectrumError, match="increasing"):
        tone_amplitude(t, v, 2.42e9, START, STOP)


def test_repeated_time():
    t = stepped_time()
    v = tone(t, 0.1, 2.42e9, 0.0)
    t[101] = t[100]
    with pytest.raises(SpectrumError, match="increasing"):
        tone_amplitude(t, v, 2.42e9, START, STOP)


@pytest.mark.parametrize("column", ["time", "value"])
def test_nan(column):
    t = stepped_time()
    v = tone(t, 0.1, 2.42e9, 0.0)
    if column == "time":
        t[5000] = np.nan
    else:
        v[5000] = np.nan
    with pytest.raises(SpectrumError, match="NaN"):
        tone_amplitude(t, v, 2.42e9, START, STOP)
