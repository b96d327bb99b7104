# ----------------------------------------------------------------------------
# wrdata.py    ngspice wrdata and print readers
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from column name to a float array. The scale column is
    always included under its header name (time or frequency), followed by
    the requested vectors. Any defect in the file raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # trailing blank lines are harmless, inner ones separate plots
    lines = path.read_text().rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header = lines[0].split()
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names {header}; "
                         "write real vectors with wr_singlescale set")
    if any(_is_number(name) for name in header):
        raise ValueError(f"{path}: first line holds numbers, "
                         "not the wr_vecnames header")
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing} in header {header}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or inf in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")

    # columns
    table = np.array(rows)
    columns = {header[0]: table[:, 0]}
    for name in names:
        columns[name] = table[:, header.index(name)]
    return columns


def read_printed(path):
    """Read 'name = value' lines written by ngspice print into a dict."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        name = name.strip()
        if not equals or not name:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: NaN or inf in {line.strip()!r}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    if not values:
        raise ValueError(f"{path}: empty file")
    return values
