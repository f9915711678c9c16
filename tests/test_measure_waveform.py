from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, period_power, read_wrdata, resample, settle_time, steady_filtered_energy, tone,
                     tone_fit, tone_power_dbm)

CASES = Path(__file__).parent / "cases" / "measure"
F_RF = 500e6


def jittered_times(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(5e-12, 15e-12, int(stop / 5e-12))
    times = np.cumsum(steps)
    return np.concatenate(([0.0], times[times < stop - 1e-12], [stop]))


def test_resample_is_linear_and_checks_window():
    t = np.array([0.0, 1.0, 3.0])
    grid, values = resample(t, 2.0 * t + 1.0, 0.5, 2.5, 5)

    assert np.allclose(grid, [0.5, 1.0, 1.5, 2.0, 2.5])
    assert np.allclose(values, 2.0 * grid + 1.0)
    with pytest.raises(MeasureError, match="outside"):
        resample(t, t, 0.5, 3.5, 5)
    with pytest.raises(MeasureError, match="increasing"):
        resample([0.0, 2.0, 1.0], t, 0.0, 1.0, 5)


def test_tone_amplitude_and_phase_on_jittered_samples():
    t = jittered_times(10e-9)
    v = 0.1 * np.cos(2 * np.pi * F_RF * t + np.radians(30)) + 0.03 * np.cos(2 * np.pi * 3 * F_RF * t) + 0.2

    phasor = tone(t, v, F_RF, 2e-9, 10e-9)

    assert tone_power_dbm(phasor, 50.0) == pytest.approx(-10.0, abs=0.01)
    assert np.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.05)


def test_tone_on_ngspice_transient():
    data = read_wrdata(CASES / "sine_tran.txt", ["v(in)", "v(out)"])

    source = tone(data["time"], data["v(in)"], F_RF, 1e-9, 5e-9)
    load = tone(data["time"], data["v(out)"], F_RF, 1e-9, 5e-9)

    # Source sin() is cos() delayed by 90 degrees, and the 25 ohm 0.5 pF pole lags the load by 2.249 degrees
    assert tone_power_dbm(source, 50.0) == pytest.approx(-10.0, abs=0.01)
    assert np.degrees(np.angle(source)) == pytest.approx(-90.0, abs=0.05)
    assert abs(load) == pytest.approx(0.5 / np.hypot(1.0, 2 * np.pi * F_RF * 12.5e-12) * 0.1, rel=2e-4)
    assert np.degrees(np.angle(load / source)) == pytest.approx(-2.249, abs=0.02)


def test_tone_rejects_partial_period_and_sparse_grid():
    t = jittered_times(10e-9)
    v = np.sin(2 * np.pi * F_RF * t)

    with pytest.raises(MeasureError, match="whole number"):
        tone(t, v, F_RF, 1e-9, 4.5e-9)
    with pytest.raises(MeasureError, match="points"):
        tone(t, v, F_RF, 2e-9, 10e-9, points=200)


def test_period_power_follows_amplitude_steps():
    t = jittered_times(12e-9)
    amplitude = np.where(t < 6e-9, 0.1, 0.2)
    v = amplitude * np.sin(2 * np.pi * F_RF * t)

    end_times, powers = period_power(t, v, 2e-9, 0.0, 12e-9, 50.0)

    assert np.allclose(end_times, [2e-9, 4e-9, 6e-9, 8e-9, 10e-9, 12e-9])
    assert np.allclose(powers, [1e-4, 1e-4, 1e-4, 4e-4, 4e-4, 4e-4], rtol=2e-3)
    with pytest.raises(MeasureError, match="less than one period"):
        period_power(t, v, 2e-9, 1e-9, 2.5e-9, 50.0)


def test_settle_time_of_exponential_step():
    times = np.linspace(0.0, 30e-6, 3001)
    tau = 1e-6
    values = np.where(times > 5e-6, 10.0 * (1.0 - np.exp(-(times - 5e-6) / tau)), 0.0)

    settled = settle_time(times, values, 5e-6, 0.1, 10, 3e-6)

    assert settled == pytest.approx(tau * np.log(100.0), abs=0.011e-6)


def test_settle_time_counts_a_late_excursion():
    times = np.arange(20) * 1.0
    values = np.full(20, -3.0)
    values[[2, 11]] = [-6.0, -3.5]

    assert settle_time(times, values, 0.5, 0.2, 4, 4.0) == pytest.approx(11.5)
    assert settle_time(times, values, 0.5, 1.0, 4, 4.0) == pytest.approx(2.5)


def tail_readings(stop, sign=1.0):
    """2 ns readings after a step at 2 ns, 0.5 dB off their settled value and decaying by 13 ns"""
    ends = np.arange(4e-9, stop + 1e-12, 2e-9)
    return ends, -32.0 + sign * 0.5 * np.exp(-(ends - 2e-9) / 13e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_a_long_record(sign):
    ends, values = tail_readings(152e-9, sign)

    settled = settle_time(ends, values, 2e-9, 0.02, 10, 40e-9)

    assert settled == pytest.approx(13e-9 * np.log(0.5 / 0.02), abs=2e-9)


def test_settle_time_fails_on_a_record_that_ends_too_soon():
    ends, values = tail_readings(56e-9)

    with pytest.raises(MeasureError, match="before the record ends"):
        settle_time(ends, values, 2e-9, 0.02, 10, 40e-9)
    with pytest.raises(MeasureError, match="margin"):
        settle_time(ends, values, 2e-9, 0.02, 10, 0.0)


def test_settle_time_fails_without_settling_or_points():
    times = np.arange(10) * 1.0

    with pytest.raises(MeasureError, match="do not settle"):
        settle_time(times, times.copy(), 0.5, 0.1, 3, 1.0)
    with pytest.raises(MeasureError, match="points after the step"):
        settle_time(times, np.zeros(10), 7.5, 0.1, 3, 1.0)


def mixer_output(t, if_amplitude=0.1, if_degrees=30.0):
    """IF at 0.5 GHz beside stronger LO and sum products of a 2.6 GHz LO, none whole in 2 ns"""
    return (if_amplitude * np.cos(2 * np.pi * F_RF * t + np.radians(if_degrees))
            + 0.5 * np.cos(2 * np.pi * 2.6e9 * t + 0.2) + 0.3 * np.cos(2 * np.pi * 5.7e9 * t - 1.0)
            + 0.05 * np.cos(2 * np.pi * 1.0e9 * t) + 0.2)


def test_tone_fit_separates_the_if_from_products_that_leak_into_a_short_window():
    t = jittered_times(6e-9)
    others = [1.0e9, 2.6e9, 5.7e9]

    phasor = tone_fit(t, mixer_output(t), F_RF, 2e-9, 4e-9, others)
    inverted = tone_fit(t, mixer_output(t, if_amplitude=-0.1), F_RF, 2e-9, 4e-9, others)
    doubled = tone_fit(t, mixer_output(t, if_amplitude=0.2), F_RF, 2e-9, 4e-9, others)
    plain = tone(t, mixer_output(t), F_RF, 2e-9, 4e-9)

    assert abs(phasor) == pytest.approx(0.1, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.05)
    assert np.degrees(np.angle(inverted)) == pytest.approx(-150.0, abs=0.05)
    assert abs(doubled) == pytest.approx(0.2, rel=1e-3)
    # The same window read by a plain DFT takes the 2.6 GHz tone into the IF
    assert abs(abs(plain) - 0.1) > 1e-3


def test_tone_fit_refuses_crowded_frequencies_and_bad_input():
    t = jittered_times(6e-9)
    v = mixer_output(t)

    with pytest.raises(MeasureError, match="closer"):
        tone_fit(t, v, F_RF, 2e-9, 4e-9, [F_RF + 10e6])
    with pytest.raises(MeasureError, match="positive"):
        tone_fit(t, v, F_RF, 2e-9, 4e-9, [-2.6e9])
    with pytest.raises(MeasureError, match="outside"):
        tone_fit(t, v, F_RF, 5e-9, 7e-9, [2.6e9])
    with pytest.raises(MeasureError, match="non-finite"):
        tone_fit(t, np.where(t > 3e-9, np.nan, v), F_RF, 2e-9, 4e-9, [2.6e9])
    with pytest.raises(MeasureError, match="points"):
        tone_fit(t, v, F_RF, 2e-9, 4e-9, [2.6e9], points=10)


def flat(frequency):
    return 1.0


def test_steady_filtered_energy_of_a_tone_over_whole_and_partial_periods():
    t = jittered_times(6e-9)
    omega = 2 * np.pi * F_RF
    phase = np.radians(40)
    v = 0.1 * np.cos(omega * t + phase)

    whole = steady_filtered_energy(t, v, 2e-9, 2e-9, flat, 20e-9, 30e-9, 100.0)
    partial = steady_filtered_energy(t, v, 2e-9, 2e-9, flat, 19.96e-9, 30.06e-9, 100.0)
    doubled = steady_filtered_energy(t, 2 * v, 2e-9, 2e-9, flat, 20e-9, 30e-9, 100.0)

    assert whole == pytest.approx(0.1**2 / 2 / 100 * 10e-9, rel=2e-4)
    assert doubled == pytest.approx(4 * whole, rel=1e-6)
    t1, t2 = 19.96e-9, 30.06e-9
    ripple = 0.1**2 / (4 * 100 * omega) * (np.sin(2 * (omega * t2 + phase)) - np.sin(2 * (omega * t1 + phase)))
    assert partial == pytest.approx(0.1**2 / 2 / 100 * (t2 - t1) + ripple, rel=2e-4)


def test_steady_filtered_energy_weights_each_harmonic_by_the_response():
    t = jittered_times(6e-9)
    v = 0.1 * np.cos(2 * np.pi * F_RF * t) + 0.1 * np.cos(2 * np.pi * 2 * F_RF * t) + 0.3

    def low_pass(frequency):
        return 1.0 if frequency < 0.75e9 else 0.5j

    energy = steady_filtered_energy(t, v, 2e-9, 2e-9, low_pass, 20e-9, 30e-9, 100.0)

    # The constant never passes, and the second harmonic passes at half its amplitude
    assert energy == pytest.approx((0.1**2 + 0.05**2) / 2 / 100 * 10e-9, rel=2e-4)


def test_steady_filtered_energy_refuses_bad_input():
    t = jittered_times(6e-9)
    v = np.cos(2 * np.pi * F_RF * t)

    with pytest.raises(MeasureError, match="empty"):
        steady_filtered_energy(t, v, 2e-9, 2e-9, flat, 30e-9, 20e-9, 100.0)
    with pytest.raises(MeasureError, match="not finite"):
        steady_filtered_energy(t, v, 2e-9, 2e-9, lambda frequency: float("nan"), 20e-9, 30e-9, 100.0)
    with pytest.raises(MeasureError, match="outside"):
        steady_filtered_energy(t, v, 2e-9, 5e-9, flat, 20e-9, 30e-9, 100.0)
    with pytest.raises(MeasureError, match="positive"):
        steady_filtered_energy(t, v, 2e-9, 2e-9, flat, 20e-9, 30e-9, 0.0)
