import sys

import numpy as np

from fulnar import probes
from fulnar.probes import tone_gain_db, vce_figures
from fulnar.spectrum import SpectrumError

FILE = "modechange.dat"
WANTED = 2.44e9
TOGGLES = (200e-9, 500e-9)
END = 800e-9
WINDOW = 50e-9
STEP = 10e-9
# The final gain is the mean of the windows that start from 150 ns to 50 ns before the next toggle
FINAL_SPAN = 100e-9
FINAL_SPREAD_DB = 0.5
WITHIN_DB = 1.0


class MeasureError(Exception):
    pass


def gain_db(waves, start):
    try:
        return tone_gain_db(waves, WANTED, (start, start + WINDOW))
    except SpectrumError as error:
        raise MeasureError(str(error)) from None


def settling(waves, toggle, until):
    """Time from the toggle to the end of the first window after which every window is within 1 dB of
    the final gain, and the final gain. Windows start every 10 ns from the toggle."""
    starts = np.arange(round((until - toggle - WINDOW) / STEP) + 1) * STEP + toggle
    gains = np.array([gain_db(waves, start) for start in starts])
    final_span = starts >= until - FINAL_SPAN - WINDOW - 1e-15
    final = float(np.mean(gains[final_span]))
    spread = float(np.ptp(gains[final_span]))
    if spread > FINAL_SPREAD_DB:
        raise MeasureError(f"gain still moves by {spread:.2f} dB in the last {(FINAL_SPAN + WINDOW) * 1e9:.0f} ns "
                           f"before {until * 1e9:.0f} ns")
    outside = np.flatnonzero(np.abs(gains - final) > WITHIN_DB)
    first_good = outside[-1] + 1 if outside.size else 0
    return float(starts[first_good] + WINDOW - toggle), final


def measure(waves):
    t = waves["time"]
    if t[-1] < END - 1e-12:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.4g} ns, before {END * 1e9:.0f} ns")
    ends = TOGGLES[1:] + (END,)
    low_settle, low_gain = settling(waves, TOGGLES[0], ends[0])
    high_settle, high_gain = settling(waves, TOGGLES[1], ends[1])
    figures = {
        "settle_us": max(low_settle, high_settle) * 1e6,
        "settle_low_us": low_settle * 1e6,
        "settle_high_us": high_settle * 1e6,
        "gain_low_db": low_gain,
        "gain_high_db": high_gain,
    }
    figures.update(vce_figures(waves, t >= 0))
    return figures


def main():
    return probes.main("modechange", FILE, ("time", "source", "rfout"), measure, (MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
