from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    differential_tone_power_dbm,
    noise_figure_db,
    read_wrdata,
    s11_max_db,
    tone_power_dbm,
)

CASES = Path(__file__).parent / "cases" / "measure"
THERMAL_50_OHM = np.sqrt(4 * 1.380649e-23 * 290.0 * 50.0)


def test_tone_power_dbm():
    assert tone_power_dbm(0.1, 50.0) == pytest.approx(-10.0, abs=1e-9)
    assert tone_power_dbm(0.1j, 50.0) == pytest.approx(-10.0, abs=1e-9)
    assert tone_power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasureError, match="zero"):
        tone_power_dbm(0.0, 50.0)
    with pytest.raises(MeasureError, match="positive"):
        tone_power_dbm(0.1, -50.0)


def test_differential_power_needs_opposite_phases():
    assert differential_tone_power_dbm(0.05, -0.05, 100.0) == pytest.approx(-13.0103, abs=1e-4)
    assert differential_tone_power_dbm(0.05j, -0.05j, 100.0) == pytest.approx(-13.0103, abs=1e-4)
    with pytest.raises(MeasureError, match="zero"):
        differential_tone_power_dbm(0.05, 0.05, 100.0)


def test_s11_worst_point_at_either_band_edge():
    frequency = np.linspace(1e9, 10e9, 10)
    falling = 0.5 * np.exp(-1j * frequency / 1e9) * np.linspace(1.0, 0.1, 10)
    falling[0] = 0.9

    assert s11_max_db(frequency, falling, 2e9, 9e9) == pytest.approx(20 * np.log10(0.45), abs=1e-9)
    assert s11_max_db(frequency, falling[::-1], 2e9, 9e9) == pytest.approx(20 * np.log10(0.45), abs=1e-9)
    assert s11_max_db(frequency, falling, 1e9, 9e9) == pytest.approx(20 * np.log10(0.9), abs=1e-9)


def test_s11_interior_peak_and_narrow_band():
    frequency = np.linspace(1e9, 10e9, 10)
    s11 = np.full(10, 0.1 + 0.0j)
    s11[4] = -0.3j

    assert s11_max_db(frequency, s11, 3e9, 8e9) == pytest.approx(-10.4576, abs=1e-4)
    with pytest.raises(MeasureError, match="at least 2"):
        s11_max_db(frequency, s11, 4.5e9, 5.5e9)


def test_noise_figure_from_thermal_floor():
    assert noise_figure_db(THERMAL_50_OHM, 50.0) == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db(np.sqrt(2) * THERMAL_50_OHM, 50.0) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(MeasureError, match="missing"):
        noise_figure_db(0.5 * THERMAL_50_OHM, 50.0)


def test_noise_figure_of_ngspice_matched_divider():
    data = read_wrdata(CASES / "noise_divider.txt", ["inoise_spectrum"])

    for density in data["inoise_spectrum"]:
        assert noise_figure_db(density, 50.0) == pytest.approx(3.0103, abs=1e-3)
