import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _bad_line(lines, width):
    """File line number and reason of the first data line that does not parse."""
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return number, f"{len(fields)} fields where the header names {width}"
        for field in fields:
            if not _is_number(field):
                return number, f"'{field}' is not a number"
    return None, "unreadable"


def read_table(path, names, scale, min_rows=2):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames), by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not text.strip():
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no header line of vector names")
    if header[0] != scale:
        raise MeasurementError(f"{path}: first column is '{header[0]}', not '{scale}'")
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column '{name}' (has {' '.join(header)})")
        if header.count(name) > 1:
            raise MeasurementError(f"{path}: column '{name}' appears twice")

    numbers = [k + 1 for k, line in enumerate(lines) if k and line.strip()]
    if len(numbers) < min_rows:
        raise MeasurementError(f"{path}: {len(numbers)} data rows, at least {min_rows} needed")

    # numpy parses fast, and a failure is then located line by line
    try:
        rows = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        number, reason = _bad_line(lines, len(header))
        raise MeasurementError(f"{path}: line {number}: {reason}") from None
    if rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape[1]} columns where the header names {len(header)}")
    bad = ~np.isfinite(rows)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}: line {numbers[row]}: {header[column]} is {rows[row, column]}")
    steps = np.diff(rows[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}: line {numbers[row]}: {scale} does not increase")

    return {name: rows[:, header.index(name)] for name in [scale, *names]}


def setting(name):
    """Value of a bench's environment variable, such as SIGNOFF_DIR."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def number(name):
    """Finite number from a bench's environment variable, such as SIGNOFF_VDD."""
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is '{text}'")
    return value


def temperature():
    """Bench temperature in Celsius from SIGNOFF_TEMP."""
    return number("SIGNOFF_TEMP")


def report(program, measure):
    """Print the figures that measure() returns as 'name = value' lines; 1 and a message on stderr if it fails."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except (MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.10g}")
    return 0
