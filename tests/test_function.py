import math

import numpy as np
import pytest

from fulnar import function
from fulnar.function import COLUMNS, MeasureError, measure
from fulnar.wrdata import DataError, read


def bench_data(source=0.02, output=0.04, q1=0.9, q2=1.0, qref=0.8, q1_off=1.1, drift=0.0):
    start, stop = function.GAIN_WINDOW
    coarse = np.arange(0, start - 10e-9, 1e-9)
    fine = np.arange(start - 10e-9, stop + 1e-15, 10e-12)
    t = np.concatenate((coarse, fine))
    tone = 2 * np.pi * function.TONE * t
    tone_on = t >= function.IDLE_READS[1]
    off = t < (function.OFF_READS[1] + function.IDLE_READS[0]) / 2
    first, second = function.IDLE_READS
    mid = np.where(off, q1_off, q1)
    data = {
        "time": t,
        "v(source)": np.where(tone_on, source * np.sin(tone), 0.0),
        "v(rfout)": np.where(tone_on, output * np.sin(tone + 1.0), 0.0),
        "v(vcc)": np.full_like(t, 2.0),
        "supply": 4e-3 * (1 + drift * (t - first) / (second - first)),
        "reference": np.where(off, 0.0, 100e-6),
        "ibias": np.full_like(t, 0.81 + qref - 0.8),
        "emit": np.zeros_like(t),
        "coll": mid + q2,
        "mid": mid,
        "refe": np.full_like(t, 0.01),
        "emitter_current": np.full_like(t, 4e-3),
    }
    return data


def write(path, data):
    names = COLUMNS
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_gain_of_a_known_tone():
    figures = measure(bench_data(source=0.02, output=0.04))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


def test_gain_catches_half_the_output():
    figures = measure(bench_data(source=0.02, output=0.02))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_power_and_mirror_ratio():
    figures = measure(bench_data())
    assert figures["power_mw"] == pytest.approx(8.0, rel=1e-6)
    assert figures["ic1_over_iref"] == pytest.approx(40.0, rel=1e-6)


# WORST VCE IN BOTH ORDERS

def test_highest_vce_is_q2_when_q2_is_higher():
    figures = measure(bench_data(q1=0.9, q2=1.3, q1_off=1.0))
    assert figures["vce_dc_max_v"] == pytest.approx(1.3, abs=1e-9)


def test_highest_vce_is_q1_when_q1_is_higher():
    figures = measure(bench_data(q1=1.25, q2=1.0, q1_off=1.0))
    assert figures["vce_dc_max_v"] == pytest.approx(1.25, abs=1e-9)


def test_highest_vce_with_ibias_off_counts():
    figures = measure(bench_data(q1=0.9, q2=1.0, q1_off=1.7))
    assert figures["vce_off_max_v"] == pytest.approx(1.7, abs=1e-9)
    assert figures["vce_dc_max_v"] == pytest.approx(1.7, abs=1e-9)


# FAILURES

def test_moving_idle_current_fails():
    with pytest.raises(MeasureError, match="idle supply current"):
        measure(bench_data(drift=0.01))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1


def test_garbled_line_fails(tmp_path, monkeypatch):
    path = tmp_path / "function.dat"
    write(path, bench_data())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1


def test_nan_fails(tmp_path):
    path = tmp_path / "function.dat"
    data = bench_data()
    data["v(rfout)"][200] = np.nan
    write(path, data)
    with pytest.raises(DataError, match="NaN"):
        read(path, COLUMNS)


def test_written_file_round_trips(tmp_path, monkeypatch, capsys):
    write(tmp_path / "function.dat", bench_data())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 0
    assert "gain_db = 12.04" in capsys.readouterr().out
