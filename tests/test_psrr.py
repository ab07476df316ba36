import math
import shutil

import numpy as np
import pytest

from tests import decks
from tests.record_files import lay_out_runs, read_record
from tests.test_sparam import write_wrdata

from fulnar import psrr
from fulnar.sparam import MeasureError

CURVE = np.logspace(6, 10, 201)
RIPPLE = 2.44e9


def post(folder, cwd=decks.ROOT):
    return decks.post("psrr", folder, cwd=cwd)


def record(runs, out):
    return decks.post("psrr", None, arguments=["record", str(runs), str(out)])


def lowpass_db(frequency):
    """tests/cases/supply_lowpass.spice: rfout / vcc = 1 / (2 + j f / 50 MHz)."""
    return -20 * math.log10(abs(2 + 1j * frequency / 50e6))


def write_files(folder, curve_db=None, spot_db=-5.0):
    """Both sweeps as the deck writes them, rfout at the given dB below a supply ripple of 0.8 - 0.6j."""
    curve_db = np.linspace(-70, -4, 201) if curve_db is None else curve_db
    supply = 0.8 - 0.6j
    write_wrdata(folder / psrr.CURVE_FILE, CURVE, {"v(rfout)": supply * 1j * 10 ** (np.asarray(curve_db) / 20),
                                                   "v(vcc)": np.full(201, supply)})
    write_wrdata(folder / psrr.SPOT_FILE, [RIPPLE], {"v(rfout)": -supply * 10 ** (spot_db / 20), "v(vcc)": supply})


# FIGURES

def test_figures_of_known_curve(tmp_path):
    write_files(tmp_path)
    figures = psrr.measure(tmp_path)
    assert figures["psrr_1mhz_db"] == pytest.approx(-70, abs=1e-9)
    assert figures["psrr_100mhz_db"] == pytest.approx(-70 + 66 * 100 / 200, abs=1e-9)
    assert figures["psrr_2p44ghz_db"] == pytest.approx(-5.0, abs=1e-9)
    assert figures["psrr_max_db"] == pytest.approx(-4, abs=1e-9)
    assert figures["psrr_max_ghz"] == pytest.approx(10, abs=1e-9)


@pytest.mark.parametrize("first, second, worst_ghz", [(-3.0, -6.0, 0.1), (-6.0, -3.0, 1.0)])
def test_worst_in_both_orders(tmp_path, first, second, worst_ghz):
    curve_db = np.full(201, -40.0)
    curve_db[100] = first
    curve_db[150] = second
    write_files(tmp_path, curve_db)
    figures = psrr.measure(tmp_path)
    assert figures["psrr_max_db"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["psrr_max_ghz"] == pytest.approx(worst_ghz, rel=1e-9)


def test_gain_from_supply_stays_positive(tmp_path):
    # A supply that reaches rfout amplified reads above 0 dB, not as rejection
    write_files(tmp_path, np.full(201, 6.0), spot_db=6.0)
    figures = psrr.measure(tmp_path)
    assert figures["psrr_1mhz_db"] == pytest.approx(6.0, abs=1e-9)
    assert figures["psrr_2p44ghz_db"] == pytest.approx(6.0, abs=1e-9)


# READING

@pytest.mark.parametrize("missing", [psrr.CURVE_FILE, psrr.SPOT_FILE])
def test_missing_file_fails(tmp_path, missing):
    write_files(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        psrr.measure(tmp_path)


@pytest.mark.parametrize("garble", ["word", "short row", "no supply column", "header only"])
def test_garbled_curve_fails(tmp_path, garble):
    write_files(tmp_path)
    path = tmp_path / psrr.CURVE_FILE
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[7] = lines[7].replace(lines[7].split()[3], "3.0e-2V")
    elif garble == "short row":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif garble == "no supply column":
        lines = [" ".join(line.split()[:3]) for line in lines]
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=psrr.CURVE_FILE):
        psrr.measure(tmp_path)


@pytest.mark.parametrize("frequency", [CURVE[:-1], np.logspace(6, 9, 201), CURVE[::-1]])
def test_curve_on_another_grid_fails(tmp_path, frequency):
    write_files(tmp_path)
    write_wrdata(tmp_path / psrr.CURVE_FILE, frequency, {"v(rfout)": 0.1, "v(vcc)": 1.0})
    with pytest.raises(MeasureError):
        psrr.measure(tmp_path)


def test_spot_at_another_frequency_fails(tmp_path):
    write_files(tmp_path)
    write_wrdata(tmp_path / psrr.SPOT_FILE, [2.45e9], {"v(rfout)": 0.1, "v(vcc)": 1.0})
    with pytest.raises(MeasureError):
        psrr.measure(tmp_path)


@pytest.mark.parametrize("node", ["v(rfout)", "v(vcc)"])
def test_no_ripple_fails(tmp_path, node):
    write_files(tmp_path)
    vectors = {"v(rfout)": 0.1, "v(vcc)": 1.0}
    vectors[node] = 0.0
    write_wrdata(tmp_path / psrr.SPOT_FILE, [RIPPLE], vectors)
    with pytest.raises(MeasureError, match="no ripple"):
        psrr.measure(tmp_path)


@pytest.mark.parametrize("deck, message", [
    ("rsupply supply vcc 1\n.param vdd=2.0\n", None),
    ("rsupply supply vcc 1\nrsupply supply vcc 2\n.param vdd=2.0\n", "2 lines"),
    ("rsupply supply 0 1\n.param vdd=2.0\n", "0 lines"),
    ("rsupply supply vcc 1\n.param vdd=2.0\n.param vdd=1.9\n", "2 values"),
])
def test_supply_of_the_deck(tmp_path, deck, message):
    (tmp_path / "run.sp").write_text(deck)
    if message is None:
        assert psrr.supply(tmp_path) == ("2.0", "1")
    else:
        with pytest.raises(MeasureError, match=message):
            psrr.supply(tmp_path)


# POST SCRIPT

def test_post_script_prints_figures(tmp_path):
    write_files(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(decks.figures(result.stdout)) == {"psrr_1mhz_db", "psrr_100mhz_db", "psrr_2p44ghz_db", "psrr_max_db",
                                                 "psrr_max_ghz"}


@pytest.mark.parametrize("folder", [None, ""])
def test_post_script_refuses_the_current_folder(tmp_path, folder):
    write_files(tmp_path)
    assert post(tmp_path).returncode == 0
    result = post(folder, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_post_script_fails_on_garbled_bytes(tmp_path):
    write_files(tmp_path)
    raw = (tmp_path / psrr.CURVE_FILE).read_bytes()
    (tmp_path / psrr.CURVE_FILE).write_bytes(raw[:200] + b"\xe9" + raw[200:])
    result = post(tmp_path)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


# DECK ON KNOWN SUPPLY PATHS

def test_deck_on_divider(tmp_path):
    # rfout takes a quarter of the pin's ripple. Against the source's ripple it would read 0.04 dB lower.
    decks.simulate("psrr", tmp_path, "supply_divider.spice", temp=27)
    frequency, rejection_db = psrr.read_curve(tmp_path)
    assert frequency == pytest.approx(CURVE, rel=1e-8)
    assert rejection_db == pytest.approx(np.full(201, 20 * math.log10(0.25)), abs=0.001)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    for name in ("psrr_1mhz_db", "psrr_100mhz_db", "psrr_2p44ghz_db", "psrr_max_db"):
        assert figures[name] == pytest.approx(-12.041, abs=0.001)


def test_deck_on_lowpass(tmp_path):
    decks.simulate("psrr", tmp_path, "supply_lowpass.spice", temp=27)
    frequency, rejection_db = psrr.read_curve(tmp_path)
    assert rejection_db == pytest.approx([lowpass_db(value) for value in frequency], abs=0.001)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert figures["psrr_1mhz_db"] == pytest.approx(-6.021, abs=0.001)
    assert figures["psrr_100mhz_db"] == pytest.approx(-9.031, abs=0.001)
    assert figures["psrr_2p44ghz_db"] == pytest.approx(-33.775, abs=0.001)
    assert figures["psrr_max_db"] == pytest.approx(-6.021, abs=0.001)
    assert figures["psrr_max_ghz"] == pytest.approx(0.001, rel=1e-6)


def test_supply_shorted_at_the_pin_fails(tmp_path):
    # The stand-in of a failed run shorts vcc, which the source resistance keeps from being singular
    write_files(tmp_path)
    assert post(tmp_path).returncode == 0
    result = decks.post_after_failed_run("psrr", tmp_path, lambda: post(tmp_path))
    assert result.returncode != 0
    assert "no ripple at v(vcc)" in result.stderr
    assert result.stdout == ""


# RECORDS

@pytest.fixture(scope="module")
def lowpass_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lowpass")
    decks.simulate("psrr", folder, "supply_lowpass.spice", temp=27)
    return folder


@pytest.fixture
def runs(tmp_path, lowpass_run):
    """Runs of make psrr as the make target leaves them, every corner passed."""
    return lay_out_runs(tmp_path / "runs", {"psrr": lowpass_run}, psrr.CORNERS)


def test_record_of_passed_runs(tmp_path, runs):
    result = record(runs, tmp_path / "data")
    assert result.returncode == 0, result.stderr
    for corner in psrr.CORNERS:
        path = tmp_path / "data" / f"psrr_{corner}.csv"
        assert path.read_text().startswith("# generated by make psrr (python3 -m fulnar.psrr); do not edit\n")
        header, figures, rows = read_record(path)
        assert header["corner"] == corner
        assert header["status"] == "ok"
        assert header["run"] == (f"signoff sim benches/smallsignal.toml psrr --corner {corner} --samples 0, core "
                                 "extracted (parasitics c), coils lumped Q = 10, vcc from 2.0 V through 1 ohm, "
                                 "50 ohm at rfin and rfout, iref 100 uA")
        assert figures["psrr_1mhz_db"].endswith(" dB")
        assert float(figures["psrr_2p44ghz_db"].split()[0]) == pytest.approx(-33.775, abs=0.001)
        assert figures["psrr_max_ghz"] == "0.001 GHz"
        assert rows[0] == ["freq_hz", "psrr_db"]
        assert len(rows) == 202
        assert rows[1] == ["1000000", "-6.021"]
        assert rows[101][0] == "100000000"
        assert float(rows[101][1]) == pytest.approx(-9.031, abs=0.001)


def test_failed_run_is_on_record(tmp_path, runs):
    (runs / "fast_hot.psrr.exit").write_text("1\n")
    (runs / "fast_hot.psrr.txt").write_text("psrr fast_hot: ngspice failed\n")
    (runs / "fast_hot.psrr" / "spec" / "psrr" / "fast_hot" / psrr.SPOT_FILE).unlink()
    result = record(runs, tmp_path / "data")
    assert result.returncode != 0
    assert "fast_hot" in result.stderr
    header, figures, rows = read_record(tmp_path / "data" / "psrr_fast_hot.csv")
    assert header["status"].startswith("failed: psrr exited with 1 (psrr fast_hot: ngspice failed); psrr: ")
    assert "psrr_spot.txt is missing" in header["status"]
    assert figures == {}
    assert len(rows) == 202
    assert read_record(tmp_path / "data" / "psrr_tt.csv")[0]["status"] == "ok"


def test_run_that_never_ran_is_on_record(tmp_path, runs):
    shutil.rmtree(runs / "slow_cold.psrr")
    (runs / "slow_cold.psrr.exit").unlink()
    result = record(runs, tmp_path / "data")
    assert result.returncode != 0
    header, figures, rows = read_record(tmp_path / "data" / "psrr_slow_cold.csv")
    assert header["status"].startswith("failed: psrr has no exit status")
    assert "run.sp is missing" in header["status"]
    assert "source resistance not found" in header["run"]
    assert rows == [["freq_hz", "psrr_db"]]
