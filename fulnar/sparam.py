import os
import sys
from pathlib import Path

import numpy as np

from fulnar.wrdata import DataError, check_sweep, read

BAND_START = 2.40e9
BAND_STOP = 2.48e9
BAND_POINTS = 17
CENTRE = 2.44e9
WIDE_START = 0.1e9
WIDE_STOP = 10e9
WIDE_POINTS = 201
PORTS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


class MeasureError(Exception):
    pass


# READING

def two_port(path, start, stop, points):
    """Frequencies and S-parameters of a sweep that must run from start to stop in the given points."""
    try:
        vectors = read(path, ("frequency",) + PORTS)
        frequency = np.real(vectors["frequency"])
        check_sweep(path, frequency, start, stop, points)
    except DataError as error:
        raise MeasureError(str(error)) from None
    return frequency, [np.asarray(vectors[name], dtype=complex) for name in PORTS]


# MEASURES

def db(values):
    return 20 * np.log10(np.abs(values))


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if not np.isclose(frequency[index], target, rtol=1e-6):
        raise MeasureError(f"no point at {target:g} Hz")
    return values[index]


def worst_in_band(frequency, values_db, start, stop):
    """Highest value from start to stop, both edges included."""
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if not inside.any():
        raise MeasureError(f"no point from {start:g} to {stop:g} Hz")
    if not (np.isclose(frequency[inside][0], start, rtol=1e-6) and np.isclose(frequency[inside][-1], stop, rtol=1e-6)):
        raise MeasureError(f"the points do not reach both edges of {start:g} to {stop:g} Hz")
    return float(np.max(values_db[inside]))


def determinant(s11, s21, s12, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s21, s12, s22):
    delta = determinant(s11, s21, s12, s22)
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def edwards_sinsky_mu(s11, s21, s12, s22):
    """Distance from the centre of the load Smith chart to the output stability circle."""
    delta = determinant(s11, s21, s12, s22)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is not finite at every point")
    return float(np.min(values))


def largest(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is not finite at every point")
    return float(np.max(values))


def measure(folder):
    folder = Path(folder)
    frequency, (s11, s21, s12, s22) = two_port(folder / "band.txt", BAND_START, BAND_STOP, BAND_POINTS)
    figures = {
        "s11_db": worst_in_band(frequency, db(s11), BAND_START, BAND_STOP),
        "s21_db": float(db(at_frequency(frequency, s21, CENTRE))),
        "s12_db": float(db(at_frequency(frequency, s12, CENTRE))),
        "s22_db": worst_in_band(frequency, db(s22), BAND_START, BAND_STOP),
    }
    _, wide = two_port(folder / "wide.txt", WIDE_START, WIDE_STOP, WIDE_POINTS)
    figures["k_min"] = least(rollett_k(*wide), "K")
    figures["mu_min"] = least(edwards_sinsky_mu(*wide), "mu")
    # K above 1 proves unconditional stability only together with |Delta| below 1
    figures["delta_max"] = largest(np.abs(determinant(*wide)), "|Delta|")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
