# ngspice wrdata reader

from pathlib import Path

import numpy as np


def _fail(path, line, message):
    raise ValueError(f"{path}, line {line}: {message}")


def _columns(path, names):
    """Map each vector name to its column, or to a (real, imaginary) pair of columns."""
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            _fail(path, 1, f"vector {name!r} appears again in column {index + 1}. A name may repeat only as the "
                           "adjacent real and imaginary columns of one complex vector (set wr_singlescale)")
        if index + 1 < len(names) and names[index + 1] == name:
            if index == 0:
                _fail(path, 1, f"the scale {name!r} is written as a complex pair")
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = index
            index += 1
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read as text ({error})") from None
    lines = text.splitlines()

    # drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        _fail(path, 1, "the file is empty")

    # check header
    names = lines[0].split()
    if not names:
        _fail(path, 1, "the header line is blank")
    if all(_is_number(name) for name in names):
        _fail(path, 1, "the header holds numbers, not vector names (set wr_vecnames)")
    columns = _columns(path, names)
    if len(lines) == 1:
        _fail(path, 2, "the header is followed by no rows")

    # split rows and check field counts
    fields = []
    for number, line in enumerate(lines[1:], start=2):
        row = line.split()
        if len(row) != len(names):
            what = "a blank line" if not row else f"{len(row)} fields"
            _fail(path, number, f"{what} where the header names {len(names)}")
        fields.append(row)

    # convert, then locate the first bad field if any
    try:
        table = np.array(fields, dtype=float)
    except ValueError:
        for number, row in enumerate(fields, start=2):
            for position, field in enumerate(row, start=1):
                if not _is_number(field):
                    _fail(path, number, f"field {position} ({field!r}) is not a number")
        raise
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        _fail(path, row + 2, f"field {column + 1} is {fields[row][column]!r}, not a finite number")

    # assemble vectors
    vectors = {}
    for name, column in columns.items():
        if isinstance(column, tuple):
            vectors[name] = table[:, column[0]] + 1j * table[:, column[1]]
        else:
            vectors[name] = table[:, column].copy()
    return vectors
