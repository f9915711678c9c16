"""Readings of the leak detector's channels."""

import math

import numpy as np
import pytest

from measure import (MeasureError, channel_fit, first_crossing, larger_reading, phase_extremes, reading_db,
                     window_mean)


def test_window_mean_of_a_ramp_on_an_uneven_grid():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert window_mean(t, 2.0 * t, 1.0, 4.0) == pytest.approx(5.0)
    assert window_mean(t, 2.0 * t, 0.5, 9.0) == pytest.approx(9.5)


def test_window_mean_refuses_a_window_outside_or_too_short():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.51, 0.52)
    with pytest.raises(MeasureError):
        window_mean(t, t[:-1], 0.1, 0.5)
    with pytest.raises(MeasureError):
        window_mean(t, np.full(11, np.nan), 0.1, 0.5)


def test_first_crossing_takes_the_direction_and_the_time_after():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert first_crossing(t, v, 0.5, after=0.0) == pytest.approx(0.5)
    assert first_crossing(t, v, 0.5, after=1.0) == pytest.approx(2.5)
    assert first_crossing(t, v, 0.5, after=0.0, rising=False) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        first_crossing(t, v, 0.5, after=4.6)


@pytest.mark.parametrize("phase", [30.0, 120.0, 250.0])
def test_channel_fit_recovers_gain_and_phase(phase):
    gain, amplitude = 12.0, 2e-3
    change_0 = gain * amplitude * math.cos(math.radians(phase))
    change_90 = gain * amplitude * math.sin(math.radians(phase))
    fitted_gain, fitted_phase = channel_fit(change_0, change_90, amplitude)
    assert fitted_gain == pytest.approx(gain)
    assert fitted_phase == pytest.approx(phase)


def test_channel_fit_refuses_a_dead_channel_and_a_bad_amplitude():
    with pytest.raises(MeasureError):
        channel_fit(0.0, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        channel_fit(1e-3, 0.0, 0.0)
    with pytest.raises(MeasureError):
        channel_fit("1e-3", 0.0, 1e-3)


def test_phase_extremes_of_channels_in_quadrature():
    # Equal channels at 0 and 90 degrees lose 3 dB midway between them
    low, high = phase_extremes([1.0, 1.0], [0.0, 90.0])
    assert low % 90.0 == pytest.approx(45.0)
    assert high % 90.0 == pytest.approx(0.0)
    assert larger_reading([1.0, 1.0], [0.0, 90.0], low) == pytest.approx(math.sqrt(0.5))


@pytest.mark.parametrize("gains", [[1.0, 2.0], [2.0, 1.0]])
def test_phase_extremes_follow_the_stronger_channel_in_both_orders(gains):
    phases = [0.0, 90.0] if gains[0] > gains[1] else [90.0, 0.0]
    _, high = phase_extremes(gains, phases)
    assert high % 180.0 == pytest.approx(0.0)


def test_phase_extremes_refuse_unequal_lists_and_dead_channels():
    with pytest.raises(MeasureError):
        phase_extremes([1.0], [0.0, 90.0])
    with pytest.raises(MeasureError):
        phase_extremes([1.0, 0.0], [0.0, 90.0])


def test_reading_db_takes_the_magnitude():
    assert reading_db(-0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert reading_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        reading_db(0.0, 1.0)
    with pytest.raises(MeasureError):
        reading_db(1.0, -1.0)
