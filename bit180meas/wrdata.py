# ngspice wrdata reader

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_wrdata(path, scale, real=(), phasors=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    The first column is the scale. A complex vector takes two adjacent
    columns of the same name (real, then imaginary) and is asked for in
    phasors. Returns a dict of arrays keyed by the lower-case names asked
    for, scale included.
    """
    path = Path(path)
    lines = _read_lines(path)
    names = [name.lower() for name in lines[0].split()]
    scale = scale.lower()

    # check the header
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line of vector names (set wr_vecnames)")
    if names[0] != scale:
        raise MeasurementError(f"{path}: first column is '{names[0]}', expected the scale '{scale}'")
    groups = _group_columns(path, names)

    # parse the body
    data = _parse_body(path, lines[1:], len(names))
    _check_finite(path, data)
    if len(data) < 2:
        raise MeasurementError(f"{path}: {len(data)} data line(s), at least 2 are needed")
    _check_rising(path, data[:, 0])

    # pick the vectors asked for
    table = {scale: data[:, 0]}
    for name in real:
        columns = _columns(path, groups, name, 1)
        table[name.lower()] = data[:, columns[0]]
    for name in phasors:
        columns = _columns(path, groups, name, 2)
        table[name.lower()] = data[:, columns[0]] + 1j * data[:, columns[1]]
    return table


def _read_lines(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error

    # Trailing blank lines are harmless. A blank line inside the data would
    # mean two plots in one file, which is rejected.
    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            raise MeasurementError(f"{path}:{number}: blank line inside the data")
    return lines


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _group_columns(path, names):
    groups = {}
    index = 1
    while index < len(names):
        end = index
        while end < len(names) and names[end] == names[index]:
            end += 1
        name = names[index]
        if name in groups or end - index > 2:
            raise MeasurementError(f"{path}: column '{name}' appears more than once")
        groups[name] = list(range(index, end))
        index = end
    return groups


def _parse_body(path, lines, width):
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        rows.append(fields)
    try:
        return np.array(rows, dtype=float).reshape(len(rows), width)
    except ValueError:
        pass

    # find the field that failed
    for number, fields in enumerate(rows, start=2):
        for field in fields:
            if not _is_number(field):
                raise MeasurementError(f"{path}:{number}: '{field}' is not a number")
    raise MeasurementError(f"{path}: data cannot be parsed")


def _check_finite(path, data):
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise MeasurementError(f"{path}:{row + 2}: value is not finite")


def _check_rising(path, scale):
    steps = np.diff(scale)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}:{row + 2}: scale does not rise")


def _columns(path, groups, name, width):
    columns = groups.get(name.lower())
    if columns is None:
        known = ", ".join(groups) or "none"
        raise MeasurementError(f"{path}: no column '{name}' (columns: {known})")
    if len(columns) != width:
        kind = "complex" if width == 2 else "real"
        raise MeasurementError(f"{path}: column '{name}' is not {kind}")
    return columns
