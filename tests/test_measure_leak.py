import numpy as np
import pytest

from measure import MeasureError, differential_component_dbm

F_LO = 6.0e9
F_RF = 6.5e9
F_IF = 0.5e9
WINDOW = (2e-9, 12e-9)


def jittered_times(stop, seed=2):
    steps = np.random.default_rng(seed).uniform(2e-12, 4e-12, int(stop / 2e-12))
    times = np.cumsum(steps)
    return np.concatenate(([0.0], times[times < stop - 1e-12], [stop]))


def wave(t, amplitude, frequency, degrees):
    return amplitude * np.cos(2 * np.pi * frequency * t + np.radians(degrees))


def if_sides(t, lo_differential_peak):
    """IF tone, RF and sum products, and an LO tone that is part common and part differential."""
    differential = (wave(t, 0.25, F_IF, 10) + wave(t, 0.004, F_RF, 70) + wave(t, 0.02, F_RF + F_LO, 0)
                    + wave(t, lo_differential_peak, F_LO, 40))
    common = 1.3 + wave(t, 0.03, F_LO, -20) + wave(t, 0.01, 2 * F_LO, 0)
    return common + differential / 2, common - differential / 2


def test_lo_component_of_a_known_differential_sine():
    t = jittered_times(WINDOW[1])
    positive, negative = if_sides(t, 0.0098)

    # 9.8 mV peak into 100 ohm is 0.48 uW, -33.19 dBm
    assert differential_component_dbm(t, positive, negative, F_LO, *WINDOW, 100.0) == pytest.approx(-33.19, abs=0.02)
    assert differential_component_dbm(t, negative, positive, F_LO, *WINDOW, 100.0) == pytest.approx(-33.19, abs=0.02)
    assert differential_component_dbm(t, positive, negative, F_IF, *WINDOW, 100.0) == pytest.approx(-5.051, abs=0.02)


def test_common_lo_alone_reads_nothing():
    t = jittered_times(WINDOW[1])
    positive, negative = if_sides(t, 0.0)

    assert differential_component_dbm(t, positive, negative, F_LO, *WINDOW, 100.0) < -100.0


def test_missing_or_garbled_waveforms_fail():
    t = jittered_times(WINDOW[1])
    positive, negative = if_sides(t, 0.0098)

    with pytest.raises(MeasureError, match="one-dimensional"):
        differential_component_dbm(t, None, negative, F_LO, *WINDOW, 100.0)
    with pytest.raises(MeasureError, match="points"):
        differential_component_dbm(t, positive[:-5], negative, F_LO, *WINDOW, 100.0)
    with pytest.raises(MeasureError, match="numeric"):
        differential_component_dbm(t, positive.astype(str), negative, F_LO, *WINDOW, 100.0)
    garbled = negative.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        differential_component_dbm(t, positive, garbled, F_LO, *WINDOW, 100.0)


def test_window_outside_the_record_or_of_part_periods_fails():
    t = jittered_times(WINDOW[1])
    positive, negative = if_sides(t, 0.0098)

    with pytest.raises(MeasureError, match="outside"):
        differential_component_dbm(t, positive, negative, F_LO, 4e-9, 14e-9, 100.0)
    with pytest.raises(MeasureError, match="whole number"):
        differential_component_dbm(t, positive, negative, F_LO, 2e-9, 4.25e-9, 100.0)
    with pytest.raises(MeasureError, match="positive"):
        differential_component_dbm(t, positive, negative, F_LO, *WINDOW, 0.0)
