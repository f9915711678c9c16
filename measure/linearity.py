"""Compression and intercept figures from power sweeps and two-tone results."""

import math

import numpy as np

from .checks import MeasureError, finite_array, finite_number

PORT_OHMS = 50.0

# Points compressed by more than this are left out of the cubic fit, as higher orders
# take over there.
FIT_LIMIT_DB = 1.0


def wave_amplitude(dbm):
    """Peak of the 50 ohm wave that carries this available power."""
    dbm = finite_number(dbm, "dbm")
    return math.sqrt(2.0 * PORT_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


def _sweep(levels_dbm, gains_db):
    levels = finite_array(levels_dbm, "levels_dbm")
    gains = finite_array(gains_db, "gains_db")
    if levels.size != gains.size:
        raise MeasureError(f"{levels.size} levels but {gains.size} gains")
    if levels.size < 3:
        raise MeasureError(f"a compression sweep needs three levels or more, got {levels.size}")
    if np.any(np.diff(levels) <= 0.0):
        raise MeasureError("sweep levels must rise")
    return levels, gains


def input_compression_dbm(levels_dbm, gains_db, compression_db=1.0):
    """Input level at which the gain has fallen by compression_db from the first level's,
    interpolated linearly between the sweep points."""
    levels, gains = _sweep(levels_dbm, gains_db)
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= compression_db)[0]
    if beyond.size == 0:
        raise MeasureError(f"the sweep ends at {levels[-1]:g} dBm before {compression_db:g} dB of compression "
                           f"(largest drop {drop.max():.3f} dB)")
    k = beyond[0]
    if k == 0:
        raise MeasureError("the first level is already compressed")
    return float(levels[k - 1] + (compression_db - drop[k - 1]) * (levels[k] - levels[k - 1]) / (drop[k] - drop[k - 1]))


def cubic_coefficient(levels_dbm, gains_db):
    """Coefficient c (1/V^2) of y = x - c x^3 on the 50 ohm wave x, fitted to a single-tone sweep.

    A tone of peak A comes out at A (1 - 3/4 c A^2), so the voltage ratio against the
    first level's is fitted as a straight line in A^2 through 1 at A = 0. Points beyond
    FIT_LIMIT_DB of compression are left out. A positive coefficient means compression.
    """
    levels, gains = _sweep(levels_dbm, gains_db)
    amplitudes_squared = np.array([wave_amplitude(level) ** 2 for level in levels])
    ratio = 10.0 ** ((gains - gains[0]) / 20.0)
    used = np.abs(gains - gains[0]) <= FIT_LIMIT_DB
    used[0] = False
    if np.count_nonzero(used) < 2:
        raise MeasureError("fewer than two sweep points lie within the fit's compression limit")
    x = amplitudes_squared[used] - amplitudes_squared[0]
    y = ratio[used] - 1.0
    slope = float(np.sum(x * y) / np.sum(x * x))
    return -slope / 0.75


def iip3_from_cubic_dbm(cubic):
    """Input intercept of y = x - c x^3 on the 50 ohm wave, in dBm."""
    cubic = finite_number(cubic, "cubic")
    if cubic == 0.0:
        raise MeasureError("a zero cubic coefficient has no intercept")
    amplitude_squared = 4.0 / (3.0 * abs(cubic))
    return 10.0 * math.log10(amplitude_squared / (2.0 * PORT_OHMS) / 1e-3)


def two_tone_iip3_dbm(tone_dbm, fundamentals_dbm, products_dbm):
    """Input intercept from a two-tone run: the lower of the two sides.

    fundamentals_dbm and products_dbm are (lower, upper) in frequency, each product beside
    its own fundamental, so each side gives tone + (fundamental - product) / 2.
    """
    tone_dbm = finite_number(tone_dbm, "tone_dbm")
    fundamentals = finite_array(fundamentals_dbm, "fundamentals_dbm")
    products = finite_array(products_dbm, "products_dbm")
    if fundamentals.size != 2 or products.size != 2:
        raise MeasureError("two fundamentals and two products are needed")
    if np.any(products >= fundamentals):
        raise MeasureError("a third-order product is not below its fundamental")
    sides = tone_dbm + (fundamentals - products) / 2.0
    return float(np.min(sides))
