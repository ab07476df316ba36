import csv
import math

import pytest
from pytest import approx

from fulnar import model, modelcurve

T = 300.15


def write_sizing(path, rows, drop=None):
    columns = ["section"] + modelcurve.COLUMNS
    if drop:
        columns.remove(drop)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def row(density, nfmin, equation, ft=30.0):
    return {"section": "device", "density_ua": density, "ic_ma": density * 10 / 1000, "beta": 800.0,
            "ft_ghz": ft, "rb_ohm": 12.0, "ideality": 1.0, "cmu_ff": 15.0, "nfmin_db": nfmin,
            "nfmin_equation_db": equation}


def test_rows_are_read_and_sorted(tmp_path):
    path = tmp_path / "sizing.csv"
    write_sizing(path, [row(40.0, 0.24, 0.25), dict(row(10.0, 0.27, 0.30), section="stage"), row(20.0, 0.25, 0.26)])
    rows = modelcurve.device_rows(path)
    assert [r["density_ua"] for r in rows] == [20.0, 40.0]


@pytest.mark.parametrize("damage", ["column", "number", "one row", "missing"])
def test_bad_sizing_table_fails(tmp_path, damage):
    path = tmp_path / "sizing.csv"
    rows = [row(20.0, 0.25, 0.26), row(40.0, 0.24, 0.25)]
    if damage == "column":
        write_sizing(path, rows, drop="rb_ohm")
    elif damage == "number":
        write_sizing(path, [row(20.0, 0.25, 0.26), dict(row(40.0, 0.24, 0.25), beta="many")])
    elif damage == "one row":
        write_sizing(path, rows[:1])
    with pytest.raises(modelcurve.CurveError):
        modelcurve.device_rows(path)


def test_interpolation_is_linear_in_log_density():
    rows = [row(10.0, 0, 0), row(40.0, 0, 0)]
    value = modelcurve.interpolate(rows, 20.0, lambda r: r["density_ua"])
    assert value == approx(10.0 + 30.0 * 0.5, rel=1e-12)
    assert modelcurve.interpolate(rows, 5.0, lambda r: r["density_ua"]) == 10.0
    assert modelcurve.interpolate(rows, 80.0, lambda r: r["density_ua"]) == 40.0


def test_stage_of_twelve_devices_with_extra_capacitance():
    device_row = row(33.3, 0.234, 0.245)
    per_device = modelcurve.input_capacitance(device_row, T)
    stage = modelcurve.stage(device_row, T, 12 * per_device)
    assert stage.ic == approx(12 * device_row["ic_ma"] * 1e-3, rel=1e-12)
    assert stage.rb == approx(1.0, rel=1e-12)
    assert stage.cmu == approx(180e-15, rel=1e-12)
    # Twice the input capacitance halves fT
    assert stage.ft == approx(15e9, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_equation_error_in_both_orders(order):
    rows = [row(10.0, 0.27, 0.30), row(30.0, 0.234, 0.245), row(200.0, 0.323, 0.302)][::order]
    rows = sorted(rows, key=lambda r: r["density_ua"])
    q1 = modelcurve.stage(rows[1], T, 120e-15)
    q2 = model.Device(9.3, 740.0, 225e9, 4e-3, T, ideality=1.6, cmu=18e-15)
    omega = 2 * math.pi * model.FREQUENCY
    network = model.Network(
        lg=model.Coil(5.3e-9, 10.0, T), le=model.Coil(0.37e-9, 10.0, T), z_cin=1 / (1j * omega * 2.9e-12),
        y_rb=complex(1 / 2580, 0), c_base=110e-15, y_mid=complex(0.022, 0.029),
        z_vb2=1 / (1j * omega * 9.6e-12), z_transfer=complex(23.0, 43.0), y_output=complex(0.0052, -0.010),
        y_cascode=complex(0, omega * 20e-15), temperature=T)
    points, sweep, figures = modelcurve.curves(rows, q1, q2, network)
    named = {name: float(value) for name, value, _ in figures}
    assert named["nfmin_equation_error_db"] == approx(0.030, abs=1e-9)
    assert named["nfmin_equation_error_density_ua"] == 10.0
    assert named["extra_input_capacitance_ff"] == approx(120.0, rel=1e-6)
    assert len(points) == 3 and len(sweep) == 2
