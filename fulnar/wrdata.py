import math
import re
from pathlib import Path

import numpy as np

# A decimal number as ngspice writes it. float() alone would also take "1_0" or "infinity".
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class DataError(ValueError):
    pass


def power_sweep(pin_dbm, values, what):
    """Input powers and their values as arrays in rising order of power, or ValueError.

    A sweep needs two or more points of finite numbers, and no input power twice.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    found = np.asarray(values, dtype=float)
    if pin.ndim != 1 or pin.shape != found.shape or pin.size < 2:
        raise ValueError(f"a {what} needs two or more input powers, each with its value, not {pin.size}")
    if not (np.isfinite(pin).all() and np.isfinite(found).all()):
        raise ValueError(f"a {what} holds NaN or infinity")
    order = np.argsort(pin, kind="stable")
    pin, found = pin[order], found[order]
    if not (np.diff(pin) > 0).all():
        raise ValueError(f"an input power stands twice in the {what}")
    return pin, found


def number(text):
    """Value of one decimal field, or ValueError."""
    value = float(text)
    if math.isfinite(value) and not NUMBER.fullmatch(text):
        raise ValueError(f"not a decimal number: {text!r}")
    return value


def text_of(path):
    """Text of a data file, or DataError when the file cannot be read as text."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise DataError(f"{path} cannot be read: {error.strerror}") from None
    nul = raw.find(b"\0")
    if nul >= 0:
        raise DataError(f"{path} holds a NUL byte at offset {nul}")
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DataError(f"{path} holds bytes that are not UTF-8 at offset {error.start}") from None


def read(path, names):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two neighbouring columns under one name, real then imaginary.
    """
    path = Path(path)
    lines = [line for line in text_of(path).splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0].split()

    # ROWS
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path} line {line_number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [number(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {line_number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {line_number} holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise DataError(f"{path} has no data rows")
    table = np.array(rows)

    # VECTORS BY NAME
    vectors = {}
    for name in names:
        where = [index for index, word in enumerate(header) if word == name]
        if len(where) == 1:
            vectors[name] = table[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            vectors[name] = table[:, where[0]] + 1j * table[:, where[1]]
        elif not where:
            raise DataError(f"{path} has no column {name}")
        else:
            raise DataError(f"{path} holds {name} in {len(where)} columns")
    return vectors


def check_sweep(path, frequency, start, stop, points):
    """DataError unless the frequencies rise from start to stop in the given number of points."""
    if len(frequency) != points:
        raise DataError(f"{path}: {len(frequency)} points where the sweep has {points}")
    if not np.all(np.diff(frequency) > 0):
        raise DataError(f"{path}: frequencies do not rise")
    if not (np.isclose(frequency[0], start, rtol=1e-6) and np.isclose(frequency[-1], stop, rtol=1e-6)):
        raise DataError(f"{path}: sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, not {start:g} to {stop:g} Hz")
