"""Reader for the ASCII files that ngspice writes with wrdata.

The benches set ``wr_singlescale`` and ``wr_vecnames``, so a file has one
header line of vector names and one row of numbers per point.  The scale
(time or frequency) is the first column.  A complex vector takes two columns
under the same name, real part first.
"""
import math

import numpy as np

from . import FigureError


class FormatError(FigureError):
    """A file that is missing, empty, truncated, ragged or garbled."""


def read(path, minimum_rows=2):
    """Return the vectors of a wrdata file as a dict of numpy arrays.

    A name that appears in two adjacent columns becomes one complex array.
    The scale must be strictly increasing, except that rows of equal time
    are merged into the last of them.
    """
    try:
        with open(path, "r", encoding="ascii") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise FormatError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise FormatError(f"{path}: not an ASCII file") from None

    if not text.strip():
        raise FormatError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise FormatError(f"{path}: last line is not terminated, so the file is truncated")

    lines = text.splitlines()
    header = lines[0].split()
    names, kinds = _vectors(path, header)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise FormatError(f"{path}:{number}: blank line inside the data")
        if len(fields) != len(header):
            raise FormatError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FormatError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise FormatError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < minimum_rows:
        raise FormatError(f"{path}: {len(rows)} data rows, at least {minimum_rows} needed")

    table = np.array(rows)
    step = np.diff(table[:, 0])
    if header[0] == "time":
        if np.any(step < 0):
            raise FormatError(f"{path}: time goes backwards")
        # steps at a breakpoint can be shorter than the 9 printed digits resolve,
        # so equal times are merged into the last of them
        table = table[np.append(step > 0, True)]
    elif np.any(step <= 0):
        raise FormatError(f"{path}: {header[0]} is not strictly increasing")

    data = {}
    column = 0
    for name, kind in zip(names, kinds):
        if kind == "complex":
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def _vectors(path, header):
    if len(header) < 2:
        raise FormatError(f"{path}: header {header} names no vector beside the scale")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise FormatError(f"{path}: first line is data, not vector names (set wr_vecnames)")

    names, kinds = [], []
    index = 0
    while index < len(header):
        name = header[index]
        if name in names:
            raise FormatError(f"{path}: vector {name} appears twice apart")
        if index + 1 < len(header) and header[index + 1] == name:
            names.append(name)
            kinds.append("complex")
            index += 2
        else:
            names.append(name)
            kinds.append("real")
            index += 1
    if kinds[0] != "real":
        raise FormatError(f"{path}: the scale {names[0]} takes two columns (set wr_singlescale)")
    if header.count(names[0]) != 1:
        raise FormatError(f"{path}: the scale {names[0]} is repeated (set wr_singlescale)")
    return names, kinds


def read_vectors(path, names, complex_values=False, minimum_rows=2):
    """Read a file and return the vectors ``names`` in that order.

    Every vector must be complex if ``complex_values`` is set, else real.
    """
    data = read(path, minimum_rows)
    missing = [name for name in names if name not in data]
    if missing:
        raise FormatError(f"{path}: vectors {missing} missing, file has {list(data)}")
    if next(iter(data)) != names[0]:
        raise FormatError(f"{path}: scale is {next(iter(data))}, expected {names[0]}")
    for name in names[1:]:
        if np.iscomplexobj(data[name]) != complex_values:
            kind = "complex" if complex_values else "real"
            raise FormatError(f"{path}: vector {name} is not {kind}")
    return [data[name] for name in names]
