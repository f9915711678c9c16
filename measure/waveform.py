"""Time-domain measurements on non-uniformly spaced transient results."""

import math

import numpy as np

from .checks import MeasureError, finite_array, finite_number, increasing, positive_number

# Window edges may exceed the data by this fraction of its span, which absorbs the
# rounding of times printed with nine significant digits.
_EDGE_SLACK = 1e-9


def resample(t, v, t_start, t_stop, points):
    """Linear interpolation of v(t) onto points uniform times from t_start to t_stop inclusive."""
    t = finite_array(t, "t")
    v = finite_array(v, "v", allow_complex=True)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points, v has {v.size}")
    increasing(t, "t")
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")
    if not isinstance(points, (int, np.integer)) or points < 2:
        raise MeasureError(f"points must be an integer of at least 2, got {points!r}")
    if t_stop <= t_start:
        raise MeasureError(f"window [{t_start}, {t_stop}] is empty")

    slack = _EDGE_SLACK * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window [{t_start}, {t_stop}] is outside the data [{t[0]}, {t[-1]}]")

    grid = np.linspace(t_start, t_stop, points)
    return grid, np.interp(np.clip(grid, t[0], t[-1]), t, v)


def _whole_periods(t_start, t_stop, period):
    span = t_stop - t_start
    count = round(span / period)
    if count < 1 or abs(span - count * period) > 1e-6 * span:
        raise MeasureError(
            f"window [{t_start}, {t_stop}] holds {span / period:.6f} periods, not a whole number"
        )
    return count


def tone(t, v, frequency, t_start, t_stop, points=None):
    """Complex peak phasor of the component at frequency, phase referred to t = 0.

    v(t) = |X| cos(2 pi f t + angle(X)). The window must hold a whole number of periods.
    points defaults to 64 per period and at least 4096. Give more when a higher
    frequency such as an LO harmonic must not alias onto the tone.
    """
    frequency = positive_number(frequency, "frequency")
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window [{t_start}, {t_stop}] is empty")
    periods = _whole_periods(t_start, t_stop, 1.0 / frequency)
    if points is None:
        points = max(4096, 64 * periods)
    if not isinstance(points, (int, np.integer)) or points < 64 * periods:
        raise MeasureError(f"points must be an integer of at least {64 * periods}, got {points!r}")

    # Linear interpolation lowers a tone by about (pi f h)^2 / 3 for a time step h,
    # 0.003 dB at 100 steps per period, so benches cap the transient step.
    grid, values = resample(t, v, t_start, t_stop, points + 1)
    grid, values = grid[:-1], values[:-1]
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def tone_fit(t, v, frequency, t_start, t_stop, others, points=4096):
    """Complex peak phasor of the component at frequency, fitted by least squares together
    with a constant and a sine at each of the other frequencies.

    The window need not hold whole periods of anything. A component that is not in the fit
    leaks into the result by about 1 / (pi (f - frequency) (t_stop - t_start)) of its amplitude.
    """
    frequency = positive_number(frequency, "frequency")
    others = finite_array(others, "others")
    if np.any(others <= 0.0):
        raise MeasureError("the other frequencies must be positive")
    frequencies = np.concatenate(([frequency], others))
    span = finite_number(t_stop, "t_stop") - finite_number(t_start, "t_start")
    if span <= 0.0:
        raise MeasureError(f"window [{t_start}, {t_stop}] is empty")
    spacing = np.diff(np.sort(frequencies))
    if spacing.size and np.min(spacing) < 0.1 / span:
        raise MeasureError("two frequencies of the fit lie closer than a tenth of the window's resolution")
    if not isinstance(points, (int, np.integer)) or points < 8 * frequencies.size:
        raise MeasureError(f"points must be an integer of at least {8 * frequencies.size}, got {points!r}")

    grid, values = resample(t, v, t_start, t_stop, points)
    columns = [np.ones_like(grid)]
    for each in frequencies:
        columns += [np.cos(2 * np.pi * each * grid), np.sin(2 * np.pi * each * grid)]
    matrix = np.array(columns).T
    if np.linalg.cond(matrix) > 1e6:
        raise MeasureError("the fit is singular for these frequencies and this window")
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return complex(coefficients[1], -coefficients[2])


def steady_filtered_energy(t, v, period, t_start, response, t_from, t_to, resistance, harmonics=32):
    """Energy that a linear filter's steady-state output delivers into resistance from t_from to t_to.

    The filter is driven by the periodic continuation of v over one period from t_start, and
    response(f) is its complex gain. Times are absolute, so the output keeps v's phase.
    """
    period = positive_number(period, "period")
    resistance = positive_number(resistance, "resistance")
    t_start = finite_number(t_start, "t_start")
    t_from = finite_number(t_from, "t_from")
    t_to = finite_number(t_to, "t_to")
    if t_to <= t_from:
        raise MeasureError(f"interval [{t_from}, {t_to}] is empty")
    if not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise MeasureError(f"harmonics must be a positive integer, got {harmonics!r}")

    fundamental = 1.0 / period
    phasors = [tone(t, v, k * fundamental, t_start, t_start + period, points=max(4096, 64 * harmonics))
               for k in range(1, harmonics + 1)]
    gains = np.array([complex(response(k * fundamental)) for k in range(1, harmonics + 1)])
    if not np.all(np.isfinite(gains)):
        raise MeasureError("the filter's response is not finite at every harmonic")

    # Sixteen points a period of the highest harmonic keep the trapezoid's error under 1e-4
    count = int(math.ceil((t_to - t_from) * fundamental * harmonics * 16)) + 1
    grid = np.linspace(t_from, t_to, max(count, 2))
    output = np.zeros_like(grid)
    for k, phasor, gain in zip(range(1, harmonics + 1), phasors, gains):
        output += np.real(phasor * gain * np.exp(2j * np.pi * k * fundamental * grid))
    return float(np.trapezoid(output**2, grid)) / resistance


def period_power(t, v, period, t_start, t_stop, resistance, points_per_period=256):
    """Mean of v^2 / R over each whole period from t_start, as (end_times, powers_w)."""
    period = positive_number(period, "period")
    resistance = positive_number(resistance, "resistance")
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")
    if not isinstance(points_per_period, (int, np.integer)) or points_per_period < 16:
        raise MeasureError(f"points_per_period must be an integer of at least 16, got {points_per_period!r}")
    if np.iscomplexobj(np.asarray(v)):
        raise MeasureError("v must be a real waveform")

    count = math.floor((t_stop - t_start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"window [{t_start}, {t_stop}] holds less than one period of {period}")

    end = t_start + count * period
    _, values = resample(t, v, t_start, end, count * points_per_period + 1)
    powers = np.mean(values[:-1].reshape(count, points_per_period) ** 2, axis=1) / resistance
    end_times = t_start + period * np.arange(1, count + 1)
    return end_times, powers


def settle_time(times, values_db, t_step, tolerance_db, final_count, margin):
    """Time from t_step to the first sample after which every value stays within
    tolerance_db of the final value, the mean of the last final_count values.

    A final value read soon after the settling still moves with the record's length, so a
    settled sample less than margin before the record's last one fails.
    """
    times = finite_array(times, "times")
    values_db = finite_array(values_db, "values_db")
    if times.size != values_db.size:
        raise MeasureError(f"times has {times.size} points, values_db has {values_db.size}")
    increasing(times, "times")
    t_step = finite_number(t_step, "t_step")
    tolerance_db = positive_number(tolerance_db, "tolerance_db")
    if not isinstance(final_count, (int, np.integer)) or final_count < 1:
        raise MeasureError(f"final_count must be a positive integer, got {final_count!r}")
    margin = positive_number(margin, "margin")

    after = times > t_step
    times, values_db = times[after], values_db[after]
    if times.size <= final_count:
        raise MeasureError(f"{times.size} points after the step, more than {final_count} are needed")

    final = np.mean(values_db[-final_count:])
    outside = np.nonzero(np.abs(values_db - final) > tolerance_db)[0]
    first_settled = 0 if outside.size == 0 else outside[-1] + 1
    if first_settled > times.size - final_count:
        raise MeasureError(f"values do not settle within {tolerance_db} dB of {final:.4g} dB inside the record")
    if times[first_settled] > times[-1] - margin:
        raise MeasureError(f"values settle {times[-1] - times[first_settled]:.4g} s before the record ends, "
                           f"less than the margin of {margin:.4g} s")
    return times[first_settled] - t_step
