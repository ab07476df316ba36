import argparse
import re
import sys
from pathlib import Path

import numpy as np

from fulnar import records
from fulnar.sparam import MeasureError, at_frequency, db
from fulnar.wrdata import DataError, check_sweep, read, text_of

CURVE_FILE = "psrr_curve.txt"
CURVE_START = 1e6
CURVE_STOP = 10e9
CURVE_POINTS = 201
SPOT_FILE = "psrr_spot.txt"
SPOT = 2.44e9
OUTPUT = "v(rfout)"
SUPPLY = "v(vcc)"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLUMNS = ("freq_hz", "psrr_db")
MODULE = "fulnar.psrr"
# The supply and its source resistance in the deck as run
SOURCE = re.compile(r"^rsupply\s+supply\s+vcc\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


# READING

def read_rejection(path, start, stop, points):
    """Frequencies and ripple at rfout over ripple at the vcc pin in dB, negative where it is rejected."""
    try:
        vectors = read(path, ("frequency", OUTPUT, SUPPLY))
        frequency = np.real(vectors["frequency"])
        check_sweep(path, frequency, start, stop, points)
    except DataError as error:
        raise MeasureError(str(error)) from None
    output = np.abs(vectors[OUTPUT])
    supply = np.abs(vectors[SUPPLY])
    for name, ripple in ((SUPPLY, supply), (OUTPUT, output)):
        if not np.all(ripple > 0):
            raise MeasureError(f"{path}: no ripple at {name} at {frequency[np.argmin(ripple)]:g} Hz")
    return frequency, db(output / supply)


def read_curve(folder):
    return read_rejection(Path(folder) / CURVE_FILE, CURVE_START, CURVE_STOP, CURVE_POINTS)


def read_spot(folder):
    _, rejection = read_rejection(Path(folder) / SPOT_FILE, SPOT, SPOT, 1)
    return float(rejection[0])


def supply(folder):
    """The supply voltage and its source resistance in the deck as run, as written there."""
    path = Path(folder) / "run.sp"
    try:
        text = text_of(path)
    except DataError as error:
        raise MeasureError(str(error)) from None
    ohms = SOURCE.findall(text)
    volts = set(VDD.findall(text))
    if len(ohms) != 1:
        raise MeasureError(f"{path}: {len(ohms)} lines rsupply supply vcc, not one")
    if len(volts) != 1:
        raise MeasureError(f"{path}: vdd set to {len(volts)} values, not one")
    return volts.pop(), ohms[0]


# MEASURES

def figures(frequency, rejection_db, spot_db):
    worst = int(np.argmax(rejection_db))
    return {
        "psrr_1mhz_db": float(at_frequency(frequency, rejection_db, 1e6)),
        "psrr_100mhz_db": float(at_frequency(frequency, rejection_db, 100e6)),
        "psrr_2p44ghz_db": spot_db,
        "psrr_max_db": float(rejection_db[worst]),
        "psrr_max_ghz": float(frequency[worst]) / 1e9,
    }


def measure(folder):
    return figures(*read_curve(folder), read_spot(folder))


# RECORDS

def collect(runs, corner):
    folder, reason = records.run(runs, "psrr", corner)
    failures = [reason] if reason else []
    try:
        volts, ohms = supply(folder)
        bench = f"vcc from {volts} V through {ohms} ohm"
    except MeasureError as error:
        bench = "vcc and its source resistance not found"
        failures.append(f"psrr: {error}")
    record = records.Record(corner, f"{records.command('psrr', corner)}, {records.VIEW}, {bench}, "
                                    "50 ohm at rfin and rfout, iref 100 uA", failures)
    try:
        frequency, rejection_db = read_curve(folder)
        record.rows = [[f"{hertz:.0f}", f"{value:.3f}"] for hertz, value in zip(frequency, rejection_db)]
        values = figures(frequency, rejection_db, read_spot(folder))
        record.figures = [(name, f"{value:.6g}", "GHz" if name.endswith("_ghz") else "dB")
                          for name, value in values.items()]
    except MeasureError as error:
        record.failures.append(f"psrr: {error}")
    return record


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    commands = parser.add_subparsers(dest="command")
    records.add_record_command(commands, "psrr")
    arguments = parser.parse_args(argv)
    if arguments.command == "record":
        return records.write_all("psrr", MODULE, collect, CORNERS, COLUMNS, arguments.runs, arguments.out)
    return records.post("psrr", measure, MeasureError)


if __name__ == "__main__":
    sys.exit(main())
