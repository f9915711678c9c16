"""Reader for ngspice rawfiles written with filetype=ascii."""

import numpy as np

from .checks import MeasureError, parse_number, read_text_lines


def _header_count(lines, key, path):
    for line in lines:
        if line.startswith(key):
            value = line[len(key):].strip()
            if value.isdigit() and int(value) > 0:
                return int(value)
            raise MeasureError(f"{path}: {key} {value!r} is not a positive count")
    raise MeasureError(f"{path} has no {key!r} line")


def read_ascii_raw(path):
    """Plot name, vector names in file order and a points-by-vectors array of one real plot.

    Names may repeat, as noise contributions of one device can, so they come back as a list.
    """
    lines = read_text_lines(path, "an ASCII rawfile")

    plot = next((line[len("Plotname:"):].strip() for line in lines if line.startswith("Plotname:")), None)
    if plot is None:
        raise MeasureError(f"{path} has no Plotname line, so it is not a rawfile")
    if not any(line.startswith("Flags:") and "real" in line.split() for line in lines):
        raise MeasureError(f"{path} is not a real-valued plot")
    count = _header_count(lines, "No. Variables:", path)
    points = _header_count(lines, "No. Points:", path)
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError as error:
        raise MeasureError(f"{path} lacks its Variables or Values section") from error

    names = []
    for number, line in enumerate(lines[start + 1:start + 1 + count], start=start + 2):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasureError(f"{path} line {number}: {line!r} is not variable {len(names)}")
        names.append(fields[1])
    if start + 1 + count != values_at:
        raise MeasureError(f"{path}: {values_at - start - 1} variable lines, the header says {count}")

    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} value entries, {points} points of {count} vectors need "
                           f"{points * (count + 1)}")
    table = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {row[0]!r}")
        table[point] = [parse_number(token, f"{path} point {point}") for token in row[1:]]
    return plot, names, table
