import math
import sys

import numpy as np

from fulnar import post
from fulnar.spectrum import tone_amplitude

FILE = "detector.dat"
COLUMNS = ("time", "source", "flag", "vdd_lv", "vce_q2")
TONE = 2.44e9
# The tone's level is read over windows of four periods
WINDOW_PERIODS = 4
SOURCE_OHM = 50.0
Q2_LIMIT_V = 1.5
# The ramp must start and end below the -30 dBm wanted tone
QUIET_DBM = -32.0


class MeasureError(Exception):
    pass


def available_dbm(amplitude):
    """Available power of a 50 ohm source whose open-circuit peak voltage is amplitude."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def levels(waves):
    """Window centres and the tone's available power in each window, from the source waveform."""
    t = waves["time"]
    length = WINDOW_PERIODS / TONE
    starts = np.arange(t[0], t[-1] - length, length)
    if starts.size < 3:
        raise MeasureError(f"the run of {(t[-1] - t[0]) * 1e9:.4g} ns holds fewer than three windows of the tone")
    dbm = np.array([available_dbm(abs(tone_amplitude(t, waves["source"], TONE, start, start + length)))
                    for start in starts])
    return starts + length / 2, dbm


def level_at(centres, dbm, moment):
    return float(np.interp(moment, centres, dbm))


def crossings(t, high):
    """Times of the rising and of the falling edges of a logic waveform."""
    rises = t[1:][~high[:-1] & high[1:]]
    falls = t[1:][high[:-1] & ~high[1:]]
    return rises, falls


def measure(waves):
    t = waves["time"]
    centres, dbm = levels(waves)
    peak = int(np.argmax(dbm))
    if peak in (0, dbm.size - 1):
        raise MeasureError("the tone does not rise and fall again within the run")
    if dbm[0] > QUIET_DBM or dbm[-1] > QUIET_DBM:
        raise MeasureError(f"the tone starts at {dbm[0]:.4g} dBm and ends at {dbm[-1]:.4g} dBm, "
                           f"not below {QUIET_DBM:g} dBm")
    turn = float(centres[peak])

    # FLAG EDGES
    high = waves["flag"] > 0.5 * waves["vdd_lv"]
    if high[0]:
        raise MeasureError("the flag is high before the tone")
    if high[-1]:
        raise MeasureError("the flag is still high at the end of the run")
    rises, falls = crossings(t, high)
    if rises.size == 0:
        raise MeasureError(f"the flag never sets, the tone reaching {dbm[peak]:.4g} dBm")
    if rises[0] > turn:
        raise MeasureError("the flag sets only while the tone falls")
    if falls[-1] < turn:
        raise MeasureError("the flag clears before the tone peaks")
    figures = {"set_dbm": level_at(centres, dbm, rises[0]),
               "clear_dbm": level_at(centres, dbm, falls[-1])}
    figures["hysteresis_db"] = figures["set_dbm"] - figures["clear_dbm"]
    figures["flag_sets"] = int(rises.size)

    # Q2 AT 1.5 V
    over = np.flatnonzero(waves["vce_q2"] >= Q2_LIMIT_V)
    if over.size == 0 or t[over[0]] > turn:
        raise MeasureError(f"Q2 stays below {Q2_LIMIT_V} V while the tone rises to {dbm[peak]:.4g} dBm")
    figures["q2_limit_dbm"] = level_at(centres, dbm, t[over[0]])
    figures["set_margin_db"] = figures["q2_limit_dbm"] - figures["set_dbm"]
    return figures


def main():
    return post.main("detector", FILE, COLUMNS, measure, (MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
