"""Reader for ngspice wrdata output."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A measurement could not be decided from the data it was given."""


def _columns(header, path):
    # ngspice writes a complex vector as two adjacent columns (real, imaginary)
    # under the same name, so a name that repeats in place marks a complex vector.
    scale = header[0]
    layout = {}
    repeated = set()
    index = 1
    while index < len(header):
        name = header[index]
        if name == scale:
            raise MeasurementError(
                f"{path}: scale '{scale}' repeats, the file was written without wr_singlescale")
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in layout:
            repeated.add(name)
        layout[name] = (index, width)
        index += width
    return scale, layout, repeated


def _lookup(name, layout, repeated, path):
    # Vector names are case-insensitive in SPICE, so fall back to a unique
    # case-insensitive match when the exact spelling is absent.
    if name in layout:
        key = name
    else:
        matches = [key for key in layout if key.lower() == name.lower()]
        if len(matches) != 1:
            raise MeasurementError(f"{path}: no vector '{name}' in header {sorted(layout)}")
        key = matches[0]
    if key in repeated:
        raise MeasurementError(f"{path}: vector '{name}' appears more than once")
    return layout[key]


def read_wrdata(path, names):
    """Read vectors written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names, complex for
    complex vectors, plus the scale under its own name.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header line, the file was written without wr_vecnames")
    scale, layout, repeated = _columns(header, path)
    wanted = {name: _lookup(name, layout, repeated, path) for name in names}

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} values, the header names {len(header)} columns")
        try:
            values = [float(token) for token in tokens]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    result = {scale: table[:, 0]}
    for name, (column, width) in wanted.items():
        if width == 2:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column].copy()
    return result
