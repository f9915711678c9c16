import math

import numpy as np
import pytest

from measure import MeasureError
from measure.linearity import (
    cubic_coefficient,
    iip3_from_cubic_dbm,
    input_compression_dbm,
    two_tone_iip3_dbm,
    wave_amplitude,
)

# y = x - c x^3 with its intercept at -10 dBm: A^2 = 4 / (3 c) = 2 * 50 * 0.1 mW
CUBIC = 4.0 / (3.0 * 2.0 * 50.0 * 1e-4)


def single_tone_gains(levels_dbm, cubic, small_signal_db=8.0):
    amplitudes = np.array([wave_amplitude(level) for level in levels_dbm])
    return small_signal_db + 20.0 * np.log10(1.0 - 0.75 * cubic * amplitudes**2)


def test_wave_amplitude():
    assert wave_amplitude(-40.0) == pytest.approx(math.sqrt(1e-5), rel=1e-12)
    assert wave_amplitude(10.0) == pytest.approx(1.0, rel=1e-12)


def test_cubic_fit_recovers_a_known_cubic():
    levels = np.arange(-40.0, -14.0, 3.0)
    assert cubic_coefficient(levels, single_tone_gains(levels, CUBIC)) == pytest.approx(CUBIC, rel=0.02)
    assert cubic_coefficient(levels, single_tone_gains(levels, 2 * CUBIC)) == pytest.approx(2 * CUBIC, rel=0.02)


def test_cubic_fit_keeps_the_sign_of_expansion():
    levels = np.arange(-40.0, -10.0, 3.0)
    assert cubic_coefficient(levels, single_tone_gains(levels, -CUBIC)) == pytest.approx(-CUBIC, rel=0.02)


def test_cubic_fit_leaves_out_deep_compression():
    levels = np.arange(-40.0, -14.0, 3.0)
    gains = single_tone_gains(levels, CUBIC)
    gains[-1] -= 10.0
    assert cubic_coefficient(levels, gains) == pytest.approx(CUBIC, rel=0.02)


def test_compression_point_of_a_known_cubic():
    levels = np.arange(-40.0, -14.0, 0.5)
    expected = 10.0 * math.log10((1.0 - 10.0 ** (-1.0 / 20.0)) / (0.75 * CUBIC) / 100.0 / 1e-3)
    assert input_compression_dbm(levels, single_tone_gains(levels, CUBIC)) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-19.6, abs=0.1)


def test_intercept_of_a_cubic():
    assert iip3_from_cubic_dbm(CUBIC) == pytest.approx(-10.0, abs=1e-9)
    assert iip3_from_cubic_dbm(2 * CUBIC) == pytest.approx(-13.0103, abs=1e-4)
    assert iip3_from_cubic_dbm(-CUBIC) == pytest.approx(-10.0, abs=1e-9)


def test_two_tone_intercept_takes_the_lower_side_in_both_orders():
    assert two_tone_iip3_dbm(-50.0, [-42.0, -42.0], [-122.0, -122.0]) == pytest.approx(-10.0)
    assert two_tone_iip3_dbm(-50.0, [-42.0, -42.0], [-120.0, -122.0]) == pytest.approx(-11.0)
    assert two_tone_iip3_dbm(-50.0, [-42.0, -42.0], [-122.0, -120.0]) == pytest.approx(-11.0)


@pytest.mark.parametrize("levels, gains, match", [
    ([-40.0, -30.0], [8.0, 7.9], "three levels"),
    ([-40.0, -30.0, -35.0], [8.0, 7.9, 7.0], "rise"),
    ([-40.0, -30.0, -20.0], [8.0, 7.9], "levels but"),
    ([-40.0, -30.0, -20.0], [8.0, float("nan"), 7.0], "non-finite"),
])
def test_garbled_sweeps_fail(levels, gains, match):
    with pytest.raises(MeasureError, match=match):
        cubic_coefficient(levels, gains)
    with pytest.raises(MeasureError, match=match):
        input_compression_dbm(levels, gains)


def test_a_sweep_short_of_compression_fails():
    with pytest.raises(MeasureError, match="before 1 dB"):
        input_compression_dbm([-40.0, -30.0, -20.0], [8.0, 7.95, 7.6])


def test_a_product_above_its_fundamental_fails():
    with pytest.raises(MeasureError, match="not below"):
        two_tone_iip3_dbm(-50.0, [-42.0, -42.0], [-40.0, -122.0])
    with pytest.raises(MeasureError, match="two fundamentals"):
        two_tone_iip3_dbm(-50.0, [-42.0], [-122.0])
    with pytest.raises(MeasureError, match="zero"):
        iip3_from_cubic_dbm(0.0)
