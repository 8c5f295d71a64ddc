import math
from pathlib import Path

import numpy as np


def _numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def _fields(names):
    """Group header names into (name, width): a name written twice in a row is complex."""
    fields = []
    index = 0
    while index < len(names):
        width = 2 if index + 1 < len(names) and names[index + 1] == names[index] else 1
        fields.append((names[index], width))
        index += width
    return fields


def _layout(count, vectors, width):
    """Header-free layout of `vectors` vectors in `count` columns."""
    for single in (True, False):
        if count == (1 + width * vectors if single else (1 + width) * vectors):
            return single
    kind = "complex" if width == 2 else "real"
    raise ValueError(f"{count} columns do not fit {vectors} {kind} vector(s) in either wrdata layout")


def read_wrdata(path, names=None, complex_data=False):
    """Vectors of a file written by ngspice's wrdata, as a dict of numpy arrays.

    Both layouts are read: a scale column before every vector, or one scale
    column (set wr_singlescale). Names come from the header line (set
    wr_vecnames). Without one, names must list the scale and then each
    vector, in the order given to wrdata, and complex_data tells whether the
    vectors are complex. A complex vector spans two columns and is returned
    complex.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")

    # HEADER AND ROWS
    header = None
    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = _numbers(tokens)
        if values is None:
            if header is None and not rows:
                header = tokens
                continue
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise ValueError(f"{path}:{number}: {len(values)} columns where earlier rows have {width}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no data rows")
    data = np.array(rows)

    # COLUMN LAYOUT
    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header names {len(header)} columns, rows have {width}")
        fields = _fields(header)
        written = [fields[0][0]] + [name for name, _ in fields[1:] if name != fields[0][0]]
        if names is not None and list(names) != written:
            raise ValueError(f"{path}: header names {written} do not match {list(names)}")
    else:
        if names is None or len(names) < 2:
            raise ValueError(f"{path} has no header line, so the scale and vector names must be given")
        span = 2 if complex_data else 1
        single = _layout(width, len(names) - 1, span)
        fields = [(names[0], 1)]
        for name in names[1:]:
            fields += ([] if single else [(names[0], 1)]) + [(name, span)]
        if not single:
            fields = fields[1:]

    # VECTORS
    scale = fields[0][0]
    result = {scale: data[:, 0]}
    column = 1
    for name, span in fields[1:]:
        values = data[:, column] if span == 1 else data[:, column] + 1j * data[:, column + 1]
        column += span
        if name == scale:
            if not np.array_equal(values, result[scale]):
                raise ValueError(f"{path}: scale column {column - 1} differs from the first")
            continue
        if name in result:
            raise ValueError(f"{path}: vector {name} appears twice")
        result[name] = values
    return result
