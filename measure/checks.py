"""Error type and input checks shared by the measurement functions."""

import math
import re

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the given input."""


_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NON_FINITE = {"nan", "+nan", "-nan", "inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}


def is_number(token):
    return _NUMBER.fullmatch(token) is not None or token.lower() in _NON_FINITE


def parse_number(token, where):
    if _NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
        raise MeasureError(f"{where}: entry {token!r} overflows")
    if token.lower() in _NON_FINITE:
        raise MeasureError(f"{where}: non-finite entry {token!r}")
    raise MeasureError(f"{where}: non-numeric entry {token!r}")


def finite_array(values, name, allow_complex=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not an array of numbers") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.dtype.kind not in ("iufc" if allow_complex else "iuf"):
        raise MeasureError(f"{name} must be {'numeric' if allow_complex else 'real'}, got {array.dtype}")
    if array.dtype.kind != "c":
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def finite_number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def positive_number(value, name):
    value = finite_number(value, name)
    if value <= 0.0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def increasing(array, name):
    if array.size < 2:
        raise MeasureError(f"{name} needs at least 2 points, got {array.size}")
    if not np.all(np.diff(array) > 0.0):
        raise MeasureError(f"{name} is not strictly increasing")


def read_text_lines(path, kind):
    """Lines of an ASCII file, or a MeasureError that names the file and what it should be."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path} is not {kind}") from error
