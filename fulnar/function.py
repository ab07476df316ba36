import math
import os
import sys
from pathlib import Path

import numpy as np

from fulnar.devices import collector_emitter
from fulnar.spectrum import SpectrumError, tone_amplitude
from fulnar.wrdata import DataError, read

# TIMES OF THE FUNCTION BENCH
# vcc is up at 100 ns, the reference ramps from 400 to 410 ns, the tone starts at 1510 ns.
# The off state is read 250 ns after vcc, since vb2's 25 pF and mid's slow rise take that long cold.
OFF_READS = (350e-9, 400e-9)
# The idle state is read 10 ns before the tone, since a read at 1510 ns interpolates into its first step.
# Ic1 must have settled by the first read, which leaves the bias more than 1 us after the reference.
IDLE_READS = (1450e-9, 1500e-9)
GAIN_WINDOW = (1560e-9, 1610e-9)
TONE = 2.44e9
# Reset is released at 200 ns; the overload output is watched from 300 ns to the end
WATCH_START = 300e-9

# Two reads of a settled state agree within this share, of the highest Vce for the Vce reads
SETTLED = 0.005

# Ic1 has settled within this share of its final value
BIAS_BAND = 0.01
# Its final value comes from three reads this far apart, the last at the idle read. A change between
# reads below TAIL_NOISE of Ic1 is numerical noise, and the last read is then the final value.
TAIL_SPACING = 100e-9
TAIL_NOISE = 1e-4

COLUMNS = ["time", "v(source)", "v(rfout)", "v(vcc)", "supply", "reference", "mid", "emit", "coll",
           "ibias", "refe", "emitter_current", "vcc_steer", "steer", "vdd_lv", "logic", "overload"]


class MeasureError(ValueError):
    pass


def interpolate(data, values, time):
    t = data["time"]
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:.4g} s is outside the run, which ends at {t[-1]:.4g} s")
    return float(np.interp(time, t, values))


def at(data, name, time):
    return interpolate(data, data[name], time)


def vce_at(data, time):
    return {device: interpolate(data, vce, time) for device, vce in collector_emitter(data).items()}


def settled(first, second, what):
    if abs(second - first) > SETTLED * abs(second):
        raise MeasureError(f"{what} still moves: {first:.6g} then {second:.6g}")
    return second


def settled_vce(first, second, what):
    """Highest Vce of the second read, once no device has moved by more than a share of it."""
    highest = max(second.values())
    for device in second:
        if abs(second[device] - first[device]) > SETTLED * abs(highest):
            raise MeasureError(f"{what}: Vce of {device} still moves: "
                               f"{first[device]:.6g} then {second[device]:.6g} V")
    return highest


def reference_step(data, end):
    """Time at which the reference last rises through half its value at end."""
    t = data["time"]
    reference = data["reference"]
    half = 0.5 * at(data, "reference", end)
    if half <= 0:
        raise MeasureError(f"reference current is {2 * half:.4g} A at {end:.4g} s")
    below = reference[t <= end] < half
    rises = np.flatnonzero(below[:-1] & ~below[1:])
    if rises.size == 0:
        raise MeasureError(f"the reference never rises through {half:.4g} A before {end:.4g} s")
    k = rises[-1]
    return float(t[k] + (half - reference[k]) * (t[k + 1] - t[k]) / (reference[k + 1] - reference[k]))


def final_current(data, end):
    """Ic1's final value, extrapolated from three reads up to end when it still moves.

    Aitken's extrapolation is exact for an exponential tail. Read at end alone, a tail of 0.6 percent
    at the idle read (a time constant of 217 ns) would put the 1 us settling at 0.89 us.
    """
    reads = [at(data, "emitter_current", end - k * TAIL_SPACING) for k in (2, 1, 0)]
    if reads[2] <= 0:
        raise MeasureError(f"Q1 emitter current is {reads[2]:.4g} A at {end:.4g} s, not positive")
    first, second = reads[1] - reads[0], reads[2] - reads[1]
    if abs(second) <= TAIL_NOISE * reads[2]:
        return reads[2]
    ratio = second / first if first else math.inf
    if not 0 < ratio < 1:
        raise MeasureError("Ic1 does not settle toward the idle read: "
                           + ", ".join(f"{value:.6g}" for value in reads) + f" A {TAIL_SPACING:.3g} s apart")
    return reads[2] + second * ratio / (1 - ratio)


def bias_settle(data, step, settled_by, end):
    """Time from step to Ic1's last exit from the band around its final value.

    Q1's emitter current stands for Ic1. It exceeds Ic1 by Ic1 / beta, which a relative band ignores.
    """
    final = final_current(data, end)
    t = data["time"]
    window = (t >= step) & (t <= end)
    times = t[window]
    error = data["emitter_current"][window] - final
    band = BIAS_BAND * final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= times.size:
        raise MeasureError(f"Ic1 is outside {BIAS_BAND:.0%} of its final value {final:.6g} A at {end:.4g} s")
    # Where the line between the last sample outside and the next one meets the band
    edge = math.copysign(band, error[k])
    leaves = times[k] + (error[k] - edge) * (times[k + 1] - times[k]) / (error[k] - error[k + 1])
    if leaves >= settled_by:
        raise MeasureError(f"Ic1 is not within {BIAS_BAND:.0%} of its final value until {leaves:.4g} s, "
                           f"after the idle read at {settled_by:.4g} s")
    return float(leaves - step)


def measure(data):
    figures = {}

    # IBIAS OFF
    off = [vce_at(data, time) for time in OFF_READS]
    figures["vce_off_max_v"] = settled_vce(off[0], off[1], "ibias off")

    # BIAS SETTLING AFTER THE REFERENCE
    step = reference_step(data, IDLE_READS[1])
    figures["bias_settle_us"] = bias_settle(data, step, IDLE_READS[0], IDLE_READS[1]) * 1e6

    # IDLE
    idle = [at(data, "supply", time) for time in IDLE_READS]
    current = settled(idle[0], idle[1], "idle supply current")
    time = IDLE_READS[1]
    if current <= 0:
        raise MeasureError(f"idle supply current is {current:.4g} A at {time:.4g} s, not positive")
    supply = at(data, "v(vcc)", time)
    if supply <= 0:
        raise MeasureError(f"supply voltage is {supply:.4g} V at {time:.4g} s, not positive")
    rails = [supply * current]
    for rail, drawn in (("vcc_steer", "steer"), ("vdd_lv", "logic")):
        reads = [at(data, drawn, read_time) for read_time in IDLE_READS]
        if abs(reads[1] - reads[0]) > SETTLED * current:
            raise MeasureError(f"idle current of {rail} still moves: {reads[0]:.6g} then {reads[1]:.6g} A")
        rails.append(at(data, rail, time) * reads[1])
        figures[f"{drawn}_idle_ua"] = reads[1] * 1e6
    on = vce_at(data, time)
    for device, vce in on.items():
        figures[f"vce_{device}_dc_v"] = vce
    figures["vce_dc_max_v"] = max(figures["vce_off_max_v"], max(on.values()))
    figures["idle_current_ma"] = current * 1e3
    # Every supply counts, so a steering or logic current that should not flow shows in the power
    figures["power_mw"] = sum(rails) * 1e3
    reference = at(data, "reference", time)
    if reference <= 0:
        raise MeasureError(f"reference current is {reference:.4g} A at {time:.4g} s")
    # Q1's emitter current through Le, which exceeds Ic1 by Ic1 / beta, about 0.2 percent
    emitter = at(data, "emitter_current", time)
    if emitter <= 0:
        raise MeasureError(f"Q1 emitter current is {emitter:.4g} A at {time:.4g} s, not positive")
    figures["ic1_over_iref"] = emitter / reference

    # GAIN
    try:
        source = abs(tone_amplitude(data["time"], data["v(source)"], TONE, *GAIN_WINDOW))
        output = abs(tone_amplitude(data["time"], data["v(rfout)"], TONE, *GAIN_WINDOW))
    except SpectrumError as error:
        raise MeasureError(str(error)) from None
    if source <= 0 or output <= 0:
        raise MeasureError(f"tone amplitudes {source:.4g} V at the source, {output:.4g} V at rfout")
    # Transducer gain: half the open-circuit source voltage is the available wave
    figures["gain_db"] = 20 * math.log10(2 * output / source)
    figures["overload_trips"] = trips(data, WATCH_START)
    return figures


def trips(data, start):
    """Times the overload output goes above half the logic supply from start on, counting one already high."""
    watched = data["time"] >= start
    if not watched.any():
        raise MeasureError(f"the run ends before {start:.4g} s")
    high = data["overload"][watched] > 0.5 * data["vdd_lv"][watched]
    return int(high[0]) + int(np.count_nonzero(high[1:] & ~high[:-1]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("function: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(read(Path(folder) / "function.dat", COLUMNS))
    except (DataError, MeasureError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
