"""Readings of the LO-leakage detector's channels."""

import math

import numpy as np

from .checks import MeasureError, finite_array, finite_number, increasing, positive_number


def window_mean(t, v, start, stop):
    """Time-weighted mean of a waveform from start to stop, interpolated at both ends."""
    t = finite_array(t, "time")
    v = finite_array(v, "values")
    if t.shape != v.shape:
        raise MeasureError(f"{t.size} times against {v.size} values")
    increasing(t, "time")
    start = finite_number(start, "window start")
    stop = finite_number(stop, "window stop")
    if not start < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside {t[0]:.4g} to {t[-1]:.4g} s")
    if np.count_nonzero((t >= start) & (t <= stop)) < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than two time points")
    times = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def first_crossing(t, v, level, after, rising=True):
    """First time after `after` at which v crosses level upward (or downward), by interpolation."""
    t = finite_array(t, "time")
    v = finite_array(v, "values")
    if t.shape != v.shape:
        raise MeasureError(f"{t.size} times against {v.size} values")
    above = v > level
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        if above[k + 1] != rising:
            continue
        time = float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
        if time > after:
            return time
    direction = "upward" if rising else "downward"
    raise MeasureError(f"no {direction} crossing of {level:.4g} after {after:.4g} s")


def channel_fit(change_0, change_90, amplitude):
    """Gain and phase of a synchronous channel from its output changes for one tone at 0 and 90 degrees.

    A channel reads gain * amplitude * cos(theta - phase) for a tone at phase theta, so the two
    changes are its in-phase and quadrature parts.
    """
    change_0 = finite_number(change_0, "change at 0 degrees")
    change_90 = finite_number(change_90, "change at 90 degrees")
    amplitude = positive_number(amplitude, "amplitude")
    gain = math.hypot(change_0, change_90) / amplitude
    if gain == 0.0:
        raise MeasureError("the channel did not move with the tone")
    return gain, math.degrees(math.atan2(change_90, change_0)) % 360.0


def larger_reading(gains, phases, theta):
    """The larger magnitude of the channels' readings per volt of a tone at phase theta."""
    return max(abs(gain * math.cos(math.radians(theta - phase))) for gain, phase in zip(gains, phases))


def phase_extremes(gains, phases, step_degrees=1.0):
    """Tone phases of the smallest and of the largest larger-channel reading, over a whole turn."""
    if len(gains) == 0 or len(gains) != len(phases):
        raise MeasureError(f"{len(gains)} gains against {len(phases)} phases")
    for gain in gains:
        positive_number(gain, "channel gain")
    step_degrees = positive_number(step_degrees, "phase step")
    thetas = np.arange(0.0, 360.0, step_degrees)
    readings = [larger_reading(gains, phases, theta) for theta in thetas]
    return float(thetas[int(np.argmin(readings))]), float(thetas[int(np.argmax(readings))])


def reading_db(reading, trip):
    """A channel's reading against its trip, in dB."""
    reading = finite_number(reading, "reading")
    trip = positive_number(trip, "trip")
    if reading == 0.0:
        raise MeasureError("a reading of exactly zero has no level in dB")
    return 20.0 * math.log10(abs(reading) / trip)
