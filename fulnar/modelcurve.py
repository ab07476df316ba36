import argparse
import csv
import math
import sys
from pathlib import Path

from fulnar import model, records
from fulnar.sizing import STAGE_DEVICES, STRIPES_PER_DEVICE

TARGET = "model-curve"
MODULE = "fulnar.modelcurve"
SIZING_RUN = "make sizing (one npn13G2 Nx=10 at Vce 1 V, tt, schematic)"
MODEL_RUN = "signoff sim signoff/fulnar.toml model --corner tt --samples 0, core extracted (parasitics c), coils lumped Q = 10"
COLUMNS = ["density_ua", "ic_ma", "beta", "ft_ghz", "rb_ohm", "ideality", "cmu_ff", "nfmin_db", "nfmin_equation_db"]

# The amplifier curve stops at 85 uA a stripe (10 mA), where Q2 and the surroundings held at
# their tt values stop being a fair stand-in
CURVE_DENSITY_LIMIT = 86.0


class CurveError(Exception):
    pass


# SIZING TABLE

def device_rows(path):
    """The sizing bench's device rows, sorted by current density."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"missing {path}; run make sizing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS + ["section"] if name not in (reader.fieldnames or [])]
        if missing:
            raise CurveError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for line, row in enumerate(reader, 2):
            if row["section"] != "device":
                continue
            try:
                values = {name: float(row[name]) for name in COLUMNS}
            except (TypeError, ValueError):
                raise CurveError(f"{path}:{line}: unparsed number") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise CurveError(f"{path}:{line}: a value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} device rows, need two or more")
    return sorted(rows, key=lambda row: row["density_ua"])


def input_capacitance(row, temperature):
    """C_pi + C_mu of one device, gm / (2 pi fT)."""
    gm = row["ic_ma"] * 1e-3 / (row["ideality"] * model.thermal_voltage(temperature))
    return gm / (2.0 * math.pi * row["ft_ghz"] * 1e9)


def interpolate(rows, density, key):
    """Linear in log density between the two rows around it, or at the nearer end."""
    logs = [math.log(row["density_ua"]) for row in rows]
    x = math.log(density)
    if x <= logs[0]:
        return key(rows[0])
    if x >= logs[-1]:
        return key(rows[-1])
    k = max(i for i in range(len(logs)) if logs[i] <= x)
    weight = (x - logs[k]) / (logs[k + 1] - logs[k])
    return key(rows[k]) * (1.0 - weight) + key(rows[k + 1]) * weight


def stage(row, temperature, extra_capacitance):
    """Q1 as twelve devices at the row's density, with the drawn core's extra input capacitance."""
    devices = STAGE_DEVICES
    ic = row["ic_ma"] * 1e-3 * devices
    gm = ic / (row["ideality"] * model.thermal_voltage(temperature))
    capacitance = devices * input_capacitance(row, temperature) + extra_capacitance
    return model.Device(
        rb=row["rb_ohm"] / devices, beta=row["beta"], ft=gm / (2.0 * math.pi * capacitance), ic=ic,
        temperature=temperature, ideality=row["ideality"], cmu=row["cmu_ff"] * 1e-15 * devices,
    )


# CURVES

def curves(rows, q1, q2, network):
    """Sizing points with the equation's NFmin, and the amplifier's NF against Q1's current."""
    temperature = q1.temperature
    density = q1.ic * 1e6 / (STAGE_DEVICES * STRIPES_PER_DEVICE)
    per_device = interpolate(rows, density, lambda row: input_capacitance(row, temperature))
    extra = q1.gm / (2.0 * math.pi * q1.ft) - STAGE_DEVICES * per_device
    if extra < 0.0:
        raise CurveError(f"the core's Q1 has {extra * 1e15:.1f} fF less input capacitance than twelve devices")

    points = []
    for row in rows:
        points.append([f"{row['ic_ma'] * STAGE_DEVICES:.6g}", f"{row['nfmin_db']:.6g}",
                       f"{row['nfmin_equation_db']:.6g}"])
    sweep = []
    for row in rows:
        if row["density_ua"] > CURVE_DENSITY_LIMIT:
            continue
        device = stage(row, temperature, extra)
        prediction = model.predict(device, q2, network)
        sweep.append([f"{device.ic * 1e3:.6g}", f"{model.db(prediction.q1_fmin_equation):.6g}",
                      f"{prediction.nf_db:.6g}"])
    worst = max(rows, key=lambda row: abs(row["nfmin_equation_db"] - row["nfmin_db"]))
    figures = [
        ("nfmin_equation_error_db", f"{worst['nfmin_equation_db'] - worst['nfmin_db']:.4g}", "dB"),
        ("nfmin_equation_error_density_ua", f"{worst['density_ua']:.4g}", "uA/stripe"),
        ("extra_input_capacitance_ff", f"{extra * 1e15:.4g}", "fF"),
    ]
    return points, sweep, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}",
                                     description="NFmin and NF of the model against Q1's current, for the datasheet")
    parser.add_argument("--sizing", type=Path, required=True, help="sizing.csv of make sizing")
    parser.add_argument("--inputs", type=Path, required=True, help="model_inputs.json of the model bench at tt")
    parser.add_argument("--exit", type=Path, help="file holding the model bench run's exit status")
    parser.add_argument("--out", type=Path, required=True, help="folder of the records")
    arguments = parser.parse_args(argv)

    failures, points, sweep, figures = [], [], [], []
    if arguments.exit is not None:
        status = arguments.exit.read_text().strip() if arguments.exit.is_file() else "missing"
        if status != "0":
            failures.append(f"the model bench exited with {status}")
    try:
        rows = device_rows(arguments.sizing)
        q1, q2, network, corner = model.load_inputs(arguments.inputs)
        if corner != "tt":
            raise CurveError(f"{arguments.inputs} is of {corner}, not tt")
        points, sweep, figures = curves(rows, q1, q2, network)
    except (CurveError, model.ModelError, ValueError, ZeroDivisionError) as error:
        failures.append(str(error))

    try:
        commit = records.commit()
    except records.RecordError as error:
        print(f"modelcurve: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    written = [
        ("sizing_points.csv", ["ic_ma", "nfmin_sizing_db", "nfmin_model_db"], points, figures),
        ("model_ic_sweep.csv", ["ic_ma", "nfmin_model_db", "nf_model_db"], sweep, []),
    ]
    for name, columns, rows_out, figures_out in written:
        record = records.Record("tt", f"{SIZING_RUN}; {MODEL_RUN}", list(failures), figures_out, rows_out)
        records.write(arguments.out / name, TARGET, MODULE, commit, record, columns)
    for failure in failures:
        print(f"modelcurve: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
