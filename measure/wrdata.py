"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np

from .checks import MeasureError, is_number, parse_number, read_text_lines


def _columns(header):
    """Map each vector name to its column indices, pairing complex vectors."""
    scale = header[0]
    columns = {scale: [0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"vector {name!r} appears more than once in the header")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [index, index + 1]
            index += 2
        else:
            columns[name] = [index]
            index += 1
    return columns


def read_wrdata(path, names):
    """Scale and named vectors of a wrdata file as numpy arrays, complex where written complex.

    The scale comes back under its own header name, such as time or frequency.
    """
    names = list(names)
    if len(set(names)) != len(names):
        raise MeasureError(f"duplicate name requested: {names}")

    lines = read_text_lines(path, "a text file")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # A complex vector is written as two adjacent columns under one name.
    # A real vector written twice in a row looks the same, so benches name each vector once per call.
    header = lines[0].split()
    if is_number(header[0]):
        raise MeasureError(f"{path} has no vector names, set wr_vecnames before wrdata")
    columns = _columns(header)
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {missing}, header is {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(f"{path} line {number}: {len(tokens)} entries, header has {len(header)}")
        rows.append([parse_number(token, f"{path} line {number}") for token in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    result = {header[0]: table[:, 0]}
    for name in names:
        index = columns[name]
        if len(index) == 2:
            result[name] = table[:, index[0]] + 1j * table[:, index[1]]
        else:
            result[name] = table[:, index[0]]
    return result
