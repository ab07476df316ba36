import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read(path, names):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two neighbouring columns under one name, real then imaginary.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0].split()

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} holds NaN or infinity")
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
