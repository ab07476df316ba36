import sys

import numpy as np

from fulnar import post
from fulnar.spectrum import tone_amplitude
from fulnar.twotone import WINDOWS, available_dbm, power_dbm
from fulnar.wrdata import power_sweep

TONE = 2.44e9
FILE_NAME = "compression.dat"
COLUMNS = ("time", "source", "rfout")

# The two windows of a settled run agree on the gain within this much
AGREEMENT_DB = 0.05

# The record's small-signal gain is the gain at this drive
SMALL_SIGNAL_DBM = -40.0


class CompressionError(ValueError):
    pass


# ONE DRIVE

def window_gain(waves, t_start, t_stop):
    t = waves["time"]
    pin = available_dbm(abs(tone_amplitude(t, waves["source"], TONE, t_start, t_stop)))
    pout = power_dbm(abs(tone_amplitude(t, waves["rfout"], TONE, t_start, t_stop)))
    return {"pin_dbm": pin, "pout_dbm": pout, "gain_db": pout - pin}


def measure(waves, windows=WINDOWS):
    """Input power, output power and gain of the window of less gain, once the windows agree."""
    per_window = [window_gain(waves, start, stop) for start, stop in windows]
    gains = [w["gain_db"] for w in per_window]
    if max(gains) - min(gains) > AGREEMENT_DB:
        raise CompressionError(
            f"gain differs between windows by more than {AGREEMENT_DB} dB: "
            + ", ".join(f"{gain:.3f}" for gain in gains) + " dB")
    figures = dict(min(per_window, key=lambda w: w["gain_db"]))
    for number, gain in enumerate(gains, start=1):
        figures[f"gain_window{number}_db"] = gain
    return figures


# SWEEP

def table(pin_dbm, gain_db):
    """Input powers and gains in rising order of input power, each power once."""
    try:
        pin, gain = power_sweep(pin_dbm, gain_db, "sweep")
    except ValueError as error:
        raise CompressionError(str(error)) from None
    return pin, gain


def small_signal_gain(pin_dbm, gain_db, reference=SMALL_SIGNAL_DBM):
    pin, gain = table(pin_dbm, gain_db)
    if abs(pin[0] - reference) > 1e-6:
        raise CompressionError(f"the sweep starts at {pin[0]:.3f} dBm, not at {reference:.3f} dBm")
    return float(gain[0])


def compression_point(pin_dbm, gain_db, drop_db, reference=SMALL_SIGNAL_DBM):
    """Input power at which the gain first falls drop_db below the small-signal gain, interpolated between steps."""
    pin, gain = table(pin_dbm, gain_db)
    target = small_signal_gain(pin, gain, reference) - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise CompressionError(
            f"the gain never falls {drop_db:g} dB below its small-signal {gain[0]:.3f} dB "
            f"up to {pin[-1]:.3f} dBm, where it is {gain[-1]:.3f} dB")
    k = below[0]
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(pin[k - 1] + share * (pin[k] - pin[k - 1]))


# MAIN

def main():
    return post.main("compression", FILE_NAME, COLUMNS, measure, (CompressionError,))


if __name__ == "__main__":
    sys.exit(main())
