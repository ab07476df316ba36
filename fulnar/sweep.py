import argparse
import sys
from pathlib import Path

import numpy as np

from fulnar import noise, records, sparam
from fulnar.sparam import MeasureError, db
from fulnar.wrdata import DataError, check_sweep

START = 1e9
STOP = 4e9
POINTS = 301
CENTRE = sparam.CENTRE
SPARAM_FILE = "sweep.txt"
NOISE_FILE = "sweep_noise.raw"
S21_DROP_DB = 3.0
S11_LEVEL_DB = -10.0
CORNERS = ("tt", "slow_hot", "fast_cold")
AGREEMENT_DB = 0.01
COLUMNS = ("freq_ghz", "s11_db", "s21_db", "s12_db", "s22_db", "k", "nf_db")
MODULE = "fulnar.sweep"
# The sign-off benches sparam and noise again, under names that carry none of the specification's rows.
# Their rows hold at given corners, and a row missed at a record's corner must not fail the record.
SPOT_SPARAM = "spot_sparam"
SPOT_NOISE = "spot_noise"


# READING

def read_sparameters(folder):
    """Frequencies and S11, S21, S12, S22 of the sweep bench."""
    return sparam.two_port(Path(folder) / SPARAM_FILE, START, STOP, POINTS)


def read_noise(folder):
    """Frequencies and NF in dB of the noise sweep, the source's noise at 290 K."""
    path = Path(folder) / NOISE_FILE
    try:
        vectors = noise.read_sweep(path, POINTS)
        frequency = np.array(noise.spot(vectors, "frequency"))
        check_sweep(path, frequency, START, STOP, POINTS)
        nf_db = np.array([noise.noise_figure_db(value) for value in noise.spot(vectors, "inoise_spectrum")])
    except (noise.MeasureError, DataError) as error:
        raise MeasureError(str(error)) from None
    return frequency, nf_db


# MEASURES

def crossing(frequency, values, index, level):
    """Frequency where the values pass level between point index and the next, linear between the two."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(frequency[index] + share * (frequency[index + 1] - frequency[index]))


def band(frequency, values, level, around):
    """Edges of the run of points about a frequency where the values lie above level."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value of the band is not finite")
    index = int(np.argmin(np.abs(frequency - around)))
    above = values > level
    if not above[index]:
        raise MeasureError(f"{values[index]:.4g} at {frequency[index]:g} Hz is not above {level:.4g}")
    low = index
    while low > 0 and above[low - 1]:
        low -= 1
    high = index
    while high < len(values) - 1 and above[high + 1]:
        high += 1
    if low == 0 or high == len(values) - 1:
        raise MeasureError(f"the band above {level:.4g} reaches an end of the sweep")
    return crossing(frequency, values, low - 1, level), crossing(frequency, values, high, level)


def sparameter_figures(frequency, s11, s21, s12, s22):
    s11_db = db(s11)
    s21_db = db(s21)
    peak = int(np.argmax(s21_db))
    s21_low, s21_high = band(frequency, s21_db, s21_db[peak] - S21_DROP_DB, frequency[peak])
    # Below -10 dB is above 10 dB of return loss
    s11_low, s11_high = band(frequency, -s11_db, -S11_LEVEL_DB, CENTRE)
    return {
        "s21_2p44ghz_db": float(db(sparam.at_frequency(frequency, s21, CENTRE))),
        "s21_peak_db": float(s21_db[peak]),
        "s21_peak_ghz": float(frequency[peak]) / 1e9,
        "s21_3db_low_ghz": s21_low / 1e9,
        "s21_3db_high_ghz": s21_high / 1e9,
        "s11_10db_low_ghz": s11_low / 1e9,
        "s11_10db_high_ghz": s11_high / 1e9,
        "s11_band_db": sparam.worst_in_band(frequency, s11_db, sparam.BAND_START, sparam.BAND_STOP),
        "k_min": sparam.least(sparam.rollett_k(s11, s21, s12, s22), "K"),
    }


def noise_figures(frequency, nf_db):
    return {"nf_2p44ghz_db": float(sparam.at_frequency(frequency, nf_db, CENTRE))}


# POST SCRIPTS

def post(part, folder):
    if part == "sparam":
        frequency, ports = read_sparameters(folder)
        return sparameter_figures(frequency, *ports)
    return noise_figures(*read_noise(folder))


# RECORDS

UNITS = {"db": "dB", "ghz": "GHz"}


def unit(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "-")


def ran(runs, bench, corner, failures):
    """Folder of a bench's run, its failure on the list first."""
    folder, reason = records.run(runs, bench, corner)
    if reason:
        failures.append(reason)
    return folder


def signoff_figures(runs, corner, failures):
    """S21 of the spot_sparam bench and NF of the spot_noise bench at 2.44 GHz, left out where a run failed."""
    found = {}
    folder = ran(runs, SPOT_SPARAM, corner, failures)
    try:
        found["s21_sparam_bench_db"] = sparam.measure(folder)["s21_db"]
    except MeasureError as error:
        failures.append(f"sparam: {error}")
    folder = ran(runs, SPOT_NOISE, corner, failures)
    try:
        inoise = noise.spot(noise.read_raw(folder / noise.FILE), "inoise_spectrum")
        found["nf_noise_bench_db"] = noise.noise_figure_db(inoise)
    except noise.MeasureError as error:
        failures.append(f"noise: {error}")
    return found


def agree(figures, ours, theirs, what, bench, failures):
    if ours in figures and theirs in figures and abs(figures[ours] - figures[theirs]) > AGREEMENT_DB:
        failures.append(f"{what} at 2.44 GHz is {figures[ours]:.4f} dB, the {bench} bench's {figures[theirs]:.4f} dB")


def collect(runs, corner):
    benches = ("sweep", "sweep_noise", SPOT_SPARAM, SPOT_NOISE)
    record = records.Record(corner, "; ".join(records.command(bench, corner) for bench in benches)
                            + f", {records.VIEW}")
    figures = {}
    columns = {}

    folder = ran(runs, "sweep", corner, record.failures)
    try:
        frequency, ports = read_sparameters(folder)
        columns["freq_ghz"] = [f"{value / 1e9:.3f}" for value in frequency]
        for name, values in zip(("s11_db", "s21_db", "s12_db", "s22_db"), ports):
            columns[name] = [f"{value:.3f}" for value in db(values)]
        columns["k"] = [f"{value:.4g}" for value in sparam.rollett_k(*ports)]
        figures.update(sparameter_figures(frequency, *ports))
    except MeasureError as error:
        record.failures.append(f"sweep: {error}")

    folder = ran(runs, "sweep_noise", corner, record.failures)
    try:
        frequency, nf_db = read_noise(folder)
        columns.setdefault("freq_ghz", [f"{value / 1e9:.3f}" for value in frequency])
        columns["nf_db"] = [f"{value:.3f}" for value in nf_db]
        figures.update(noise_figures(frequency, nf_db))
    except MeasureError as error:
        record.failures.append(f"sweep_noise: {error}")

    figures.update(signoff_figures(runs, corner, record.failures))
    agree(figures, "s21_2p44ghz_db", "s21_sparam_bench_db", "S21", SPOT_SPARAM, record.failures)
    agree(figures, "nf_2p44ghz_db", "nf_noise_bench_db", "NF", SPOT_NOISE, record.failures)

    record.figures = [(name, f"{value:.6g}", unit(name)) for name, value in figures.items()]
    # A failed part leaves its cells empty, and the status says why
    if "freq_ghz" in columns:
        record.rows = [[columns[name][index] if name in columns else "" for name in COLUMNS]
                       for index in range(POINTS)]
    return record


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sparam", help="post script of the sweep bench, on $SIGNOFF_DIR")
    commands.add_parser("noise", help="post script of the sweep_noise bench, on $SIGNOFF_DIR")
    records.add_record_command(commands, "sweep")
    arguments = parser.parse_args(argv)
    if arguments.command == "record":
        return records.write_all("sweep", MODULE, collect, CORNERS, COLUMNS, arguments.runs, arguments.out)
    return records.post("sweep", lambda folder: post(arguments.command, folder), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
