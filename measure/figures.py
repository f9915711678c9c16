"""Reduction of named results and the text lines benches print them as."""

import re

from .checks import MeasureError, finite_number, is_number, parse_number

_FIGURE_LINE = re.compile(r"\s*([^\s=]+)\s*=\s*(.*?)\s*")


def worst(named_values, largest=True):
    """(name, value) of the largest value, or the smallest with largest=False."""
    if not isinstance(named_values, dict) or not named_values:
        raise MeasureError(f"expected a non-empty dictionary of values, got {named_values!r}")
    checked = {name: finite_number(value, f"value of {name}") for name, value in named_values.items()}
    pick = max if largest else min
    name = pick(checked, key=checked.get)
    return name, checked[name]


def largest_deviation(values, reference, low, high):
    """Signed value less reference of largest magnitude, over the keys from low to high inclusive."""
    if not isinstance(values, dict) or not values:
        raise MeasureError(f"expected a non-empty dictionary of values, got {values!r}")
    reference = finite_number(reference, "reference")
    checked = {finite_number(key, f"key {key!r}"): finite_number(value, f"value at {key!r}")
               for key, value in values.items()}

    deviations = [value - reference for key, value in sorted(checked.items()) if low <= key <= high]
    if not deviations:
        raise MeasureError(f"no value from {low:g} to {high:g}")
    return max(deviations, key=abs)


def decode_code(levels, high):
    """Integer code of digital levels given msb first, threshold high / 2."""
    high = finite_number(high, "high")
    if high <= 0.0:
        raise MeasureError(f"high must be positive, got {high}")
    if len(levels) == 0:
        raise MeasureError("no levels to decode")

    code = 0
    for position, level in enumerate(levels):
        level = finite_number(level, f"level {position}")
        if 0.2 * high <= level <= 0.8 * high:
            raise MeasureError(f"level {position} at {level:.4g} V is undecided for high = {high:.4g} V")
        code = 2 * code + (1 if level > 0.5 * high else 0)
    return code


def print_figure(name, value, digits=4):
    """Print one figure as a line name = value."""
    if not isinstance(name, str) or not re.fullmatch(r"[^\s=]+", name):
        raise MeasureError(f"figure name {name!r} must be a word without spaces or '='")
    if not isinstance(digits, int) or digits < 1:
        raise MeasureError(f"digits must be a positive integer, got {digits!r}")
    value = finite_number(value, f"figure {name}")
    print(f"{name} = {value:.{digits}g}", flush=True)


def parse_figures(text, names):
    """Dictionary of the named figures found in lines name = value."""
    names = list(names)
    if len(set(names)) != len(names):
        raise MeasureError(f"duplicate name requested: {names}")

    found = {name: [] for name in names}
    for line in text.splitlines():
        match = _FIGURE_LINE.fullmatch(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))

    figures = {}
    for name, entries in found.items():
        if not entries:
            raise MeasureError(f"figure {name} is missing")
        if len(entries) > 1:
            raise MeasureError(f"figure {name} appears {len(entries)} times")
        if not is_number(entries[0]):
            raise MeasureError(f"figure {name} has garbled value {entries[0]!r}")
        figures[name] = parse_number(entries[0], f"figure {name}")
    return figures
