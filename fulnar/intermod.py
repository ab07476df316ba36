import sys

import numpy as np

from fulnar import post
from fulnar.twotone import AGREEMENT_DB, WINDOWS, window_iip3
from fulnar.wrdata import power_sweep

FILE_NAME = "intermod.dat"
COLUMNS = ("time", "source", "rfout")

# Small-signal laws of the output tones against input power, in dB per dB
FUNDAMENTAL_SLOPE = 1.0
PRODUCT_SLOPE = 3.0
SLOPE_TOLERANCE = 0.1


class IntermodError(ValueError):
    pass


# ONE DRIVE

def measure(waves, windows=WINDOWS):
    """Powers per tone of the window of lower IIP3, once the windows agree.

    The input and the fundamental are each the mean of the two tones in dB, and the product is
    the larger of the two at 2.38 and 2.50 GHz, as in the two-tone bench.
    """
    per_window = [window_iip3(waves, start, stop) for start, stop in windows]
    iip3 = [w["iip3_dbm"] for w in per_window]
    if max(iip3) - min(iip3) > AGREEMENT_DB:
        raise IntermodError(
            f"IIP3 differs between windows by more than {AGREEMENT_DB} dB: "
            + ", ".join(f"{value:.3f}" for value in iip3) + " dBm")
    worst = min(per_window, key=lambda w: w["iip3_dbm"])
    return {
        "pin_dbm": sum(worst["pin_dbm"]) / 2,
        "fundamental_dbm": sum(worst["fundamental_dbm"]) / 2,
        "im3_dbm": max(worst["product_dbm"]),
        "im3_lower_dbm": worst["product_dbm"][0],
        "im3_upper_dbm": worst["product_dbm"][1],
        "iip3_dbm": worst["iip3_dbm"],
    }


# SWEEP

def line(pin_dbm, power_dbm):
    """Slope and intercept of the least-squares line through the points."""
    try:
        x, y = power_sweep(pin_dbm, power_dbm, "fit")
    except ValueError as error:
        raise IntermodError(str(error)) from None
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def extrapolate(pin_dbm, fundamental_dbm, im3_dbm, low_dbm, high_dbm):
    """Slopes of the fundamental and IM3 over low_dbm to high_dbm, and the input power where their lines meet."""
    x = np.asarray(pin_dbm, dtype=float)
    inside = (x >= low_dbm - 1e-6) & (x <= high_dbm + 1e-6)
    if inside.sum() < 3:
        raise IntermodError(f"{inside.sum()} points lie from {low_dbm:g} to {high_dbm:g} dBm, and a fit needs three")
    fundamental = line(x[inside], np.asarray(fundamental_dbm, dtype=float)[inside])
    product = line(x[inside], np.asarray(im3_dbm, dtype=float)[inside])
    # Lines of equal slope, to rounding, meet nowhere
    if product[0] - fundamental[0] <= 1e-9:
        raise IntermodError(
            f"IM3 rises by {product[0]:.3f} dB per dB and the fundamental by {fundamental[0]:.3f}, so the lines never meet")
    return {
        "fundamental_slope": fundamental[0],
        "im3_slope": product[0],
        "iip3_fit_dbm": (fundamental[1] - product[1]) / (product[0] - fundamental[0]),
    }


def law_misses(figures, tolerance=SLOPE_TOLERANCE):
    """Slopes off their small-signal law, as sentences."""
    misses = []
    for name, law in (("fundamental", FUNDAMENTAL_SLOPE), ("im3", PRODUCT_SLOPE)):
        slope = figures[f"{name}_slope"]
        if abs(slope - law) > tolerance:
            misses.append(f"the {name} slope is {slope:.3f}, not {law:g} within {tolerance:g}")
    return misses


# MAIN

def main():
    return post.main("intermod", FILE_NAME, COLUMNS, measure, (IntermodError,))


if __name__ == "__main__":
    sys.exit(main())
