import math
import re
from pathlib import Path

import numpy as np
import pytest

from tests import decks, standin
from tests import posts
from tests import runs as runs_module
from tests.test_twotone import amplitude, stepped_time

from fulnar import linearity
from fulnar.compression import (
    COLUMNS, CompressionError, compression_point, measure, small_signal_gain, window_gain)
from fulnar.linearity import main as collect
from fulnar.spectrum import SpectrumError
from fulnar.twotone import TwoToneError

CASES = Path(__file__).resolve().parent / "cases"
TONE = 2.44e9

# A cubic y = A1 x + A3 x^3 whose IIP3 is -7 dBm of available power, with 18 dB of gain
IIP3_DBM = -7.0
A1 = 10 ** (18 / 20)
A3 = -4 / 3 * A1 / amplitude(IIP3_DBM) ** 2
# Closed form of the cubic: the fundamental falls by 1 - 3/4 |A3/A1| x^2, so P1dB lies
# 10 log10(1 - 10^(-1/20)) = -9.64 dB from IIP3 and the 3 dB point 10 log10(1 - 10^(-3/20)) = -5.35 dB
P1DB_DBM = IIP3_DBM + 10 * math.log10(1 - 10 ** (-1 / 20))
P3DB_DBM = IIP3_DBM + 10 * math.log10(1 - 10 ** (-3 / 20))


def tone(pin_dbm, a1=A1, a3=A3, gain_step_db=0.0, t=None):
    """Source and output of a matched cubic stage driven by one tone, the gain stepped by gain_step_db from 250 ns."""
    if t is None:
        t = stepped_time()
    x = amplitude(pin_dbm) * np.cos(2 * np.pi * TONE * t + 0.4)
    scale = np.where(t >= 250e-9, 10 ** (gain_step_db / 20), 1.0)
    return {"time": t, "source": 2 * x, "rfout": scale * (a1 * x + a3 * x**3) + 0.05 * x**2}


def closed_gain_db(pin_dbm, a1=A1, a3=A3):
    x = amplitude(pin_dbm)
    return 20 * math.log10(abs(a1 + 0.75 * a3 * x**2))


def write(path, data, names=COLUMNS):
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="% .8e", header=" ".join(names), comments=" ")


# ONE DRIVE

@pytest.mark.parametrize("pin_dbm", [-40.0, -16.0, -10.0])
def test_known_gain(pin_dbm):
    figures = measure(tone(pin_dbm))
    assert figures["pin_dbm"] == pytest.approx(pin_dbm, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(closed_gain_db(pin_dbm), abs=2e-3)
    assert figures["pout_dbm"] == pytest.approx(pin_dbm + closed_gain_db(pin_dbm), abs=2e-3)


def test_small_signal_gain_of_cubic():
    # 33 dB below IIP3 the cubic takes 0.004 dB off A1
    assert measure(tone(-40.0))["gain_db"] == pytest.approx(18.0 - 0.004, abs=1e-3)


@pytest.mark.parametrize("step, lower", [(0.03, "gain_window1_db"), (-0.03, "gain_window2_db")])
def test_window_of_less_gain_is_taken(step, lower):
    figures = measure(tone(-30.0, gain_step_db=step))
    assert figures["gain_window2_db"] - figures["gain_window1_db"] == pytest.approx(step, abs=2e-3)
    assert figures["gain_db"] == figures[lower]


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_windows_disagree(step):
    with pytest.raises(CompressionError, match="windows"):
        measure(tone(-30.0, gain_step_db=step))


def test_window_not_whole_periods():
    with pytest.raises(SpectrumError, match="periods"):
        window_gain(tone(-30.0), 200e-9, 249.9e-9)


def test_silent_output_fails():
    data = tone(-30.0)
    data["rfout"] = np.zeros_like(data["time"])
    with pytest.raises(TwoToneError, match="not positive"):
        measure(data)


# SWEEP

def test_cubic_through_the_bench_figures():
    # Each drive measured from its waveform, then P1dB and the 3 dB point between 1 dB steps.
    # The sweep stops short of -7 dBm, where the cubic's fundamental passes through zero.
    pin = np.concatenate((np.arange(-40.0, -20.0, 4.0), np.arange(-20.0, -9.5, 1.0)))
    gain = [measure(tone(p))["gain_db"] for p in pin]
    assert small_signal_gain(pin, gain) == pytest.approx(closed_gain_db(-40.0), abs=2e-3)
    # Straight lines between 1 dB steps move the 3 dB point by 0.03 dB
    assert compression_point(pin, gain, 1.0) == pytest.approx(P1DB_DBM, abs=0.05)
    assert compression_point(pin, gain, 3.0) == pytest.approx(P3DB_DBM, abs=0.05)


def test_closed_form_points():
    assert P1DB_DBM == pytest.approx(-16.64, abs=0.01)
    assert P3DB_DBM == pytest.approx(-12.35, abs=0.01)


def test_interpolates_between_steps():
    # Gain falls 0.5 dB a step from -20 dBm, so 1 dB below 20 dB is crossed at -18, 3 dB at -14
    pin = [-40, -30, -20, -19, -18.5, -17, -15, -13]
    gain = [20.0, 20.0, 20.0, 19.75, 19.0, 18.5, 17.5, 16.5]
    assert compression_point(pin, gain, 1.0) == pytest.approx(-18.5, abs=1e-9)
    assert compression_point(pin, gain, 3.0) == pytest.approx(-14.0, abs=1e-9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_order_of_points_does_not_matter(order):
    pin = np.array([-40.0, -20.0, -10.0, -5.0])
    gain = np.array([18.0, 17.8, 17.0, 14.0])
    assert compression_point(pin[order], gain[order], 1.0) == pytest.approx(-10.0, abs=1e-9)
    assert small_signal_gain(pin[order], gain[order]) == 18.0


def test_first_crossing_is_taken():
    # Gain that recovers after falling 1 dB keeps the first crossing
    pin = [-40, -20, -18, -16, -14]
    gain = [18.0, 17.5, 16.5, 17.5, 16.0]
    assert compression_point(pin, gain, 1.0) == pytest.approx(-19.0, abs=1e-9)


def test_expansion_never_compresses():
    # A cubic of the wrong sign expands the gain
    pin = np.arange(-40.0, -4.0, 2.0)
    gain = [closed_gain_db(p, a3=-A3) for p in pin]
    assert gain[-1] > gain[0]
    with pytest.raises(CompressionError, match="never falls 1 dB"):
        compression_point(pin, gain, 1.0)


def test_sweep_short_of_compression():
    pin = np.arange(-40.0, -14.0, 2.0)
    gain = [closed_gain_db(p) for p in pin]
    assert compression_point(pin, gain, 1.0) < -15
    with pytest.raises(CompressionError, match="never falls 3 dB"):
        compression_point(pin, gain, 3.0)


@pytest.mark.parametrize("pin, gain, message", [
    ([-38.0, -30.0, -20.0], [18.0, 17.0, 15.0], "starts at -38"),
    ([-40.0], [18.0], "two or more"),
    ([-40.0, -30.0], [18.0], "two or more"),
    ([-40.0, -30.0, -30.0], [18.0, 17.0, 16.0], "twice"),
    ([-40.0, -30.0, -20.0], [18.0, float("nan"), 15.0], "NaN"),
])
def test_bad_sweep(pin, gain, message):
    with pytest.raises(CompressionError, match=message):
        compression_point(pin, gain, 1.0)


# POST SCRIPT

def good_waveform(path):
    write(path, tone(-30.0))


def run_post(folder, cwd=decks.ROOT):
    return decks.post("compression", folder, cwd=cwd)


def test_post_prints_figures(tmp_path):
    write(tmp_path / "compression.dat", tone(-12.0))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert set(figures) == {"pin_dbm", "pout_dbm", "gain_db", "gain_window1_db", "gain_window2_db"}
    assert figures["pin_dbm"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(closed_gain_db(-12.0), abs=2e-3)


def test_post_fails_on_missing_file(tmp_path):
    posts.missing_file("compression", tmp_path)


@pytest.mark.parametrize("signoff_dir", [None, ""])
def test_post_refuses_the_current_folder(tmp_path, signoff_dir):
    posts.current_folder("compression", tmp_path, good_waveform, signoff_dir)


@pytest.mark.parametrize("case, message", posts.BAD_FILES)
def test_post_fails_on_bad_file(tmp_path, case, message):
    posts.bad_file("compression", tmp_path, case, message)


def test_post_fails_on_short_waveform(tmp_path):
    # Rows that end before the second window
    data = tone(-30.0, t=stepped_time(stop=260e-9))
    write(tmp_path / "compression.dat", data)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr


# DECK ON A STAND-IN

def standin_gain_db(pin_dbm):
    """Gain of tests/cases/standin.spice for one tone, by hand: G1 x - 3/4 G3 x^3 at the tone."""
    x = standin.input_voltage(2 * amplitude(pin_dbm))
    current = standin.G1 * x - 0.75 * standin.G3 * x**3
    return 20 * math.log10(standin.output_voltage(current) / amplitude(pin_dbm))


def simulate(folder, pin_dbm, patch=None):
    decks.copy("compression", folder, "standin.spice", patch=patch)
    deck = (folder / "run.sp").read_text()
    assert deck.count(".param pin_dbm=-40\n") == 1
    (folder / "run.sp").write_text(deck.replace(".param pin_dbm=-40\n", f".param pin_dbm={pin_dbm}\n"))
    result = decks.run(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return run_post(folder)


def test_standin_hand_values():
    # 100 ohm in behind 50 ohm, 0.1 S, 200 ohm in parallel with the 50 ohm load, less 0.009 dB
    # of the cubic 30 dB below its IIP3
    linear = 20 * math.log10(2 * 100 / 150 * 0.1 * 40)
    assert standin_gain_db(-40.0) == pytest.approx(linear - 0.009, abs=1e-3)
    assert standin_gain_db(-40.0) == pytest.approx(14.531, abs=1e-3)


@pytest.mark.parametrize("pin_dbm", [-40.0, -16.0])
def test_deck_on_standin(tmp_path, pin_dbm):
    result = simulate(tmp_path, pin_dbm)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert figures["pin_dbm"] == pytest.approx(pin_dbm, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(standin_gain_db(pin_dbm), abs=0.01)


def test_deck_test_catches_planted_bug(tmp_path):
    result = simulate(tmp_path, -40.0, patch="compression_source_after_port.patch")
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert abs(figures["gain_db"] - standin_gain_db(-40.0)) > 1.0


def test_failed_run_leaves_no_data(tmp_path):
    posts.failed_run("compression", tmp_path, good_waveform)


# RECORD

POINTS = [-40.0, -30.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0]


def sweep_runs(runs, points=POINTS, a3=A3, skip=()):
    for p in points:
        if p not in skip:
            gain = closed_gain_db(p, a3=a3)
            runs_module.make_point(runs, p, "compression", {"pin_dbm": p, "pout_dbm": p + gain, "gain_db": gain})


def record_of(tmp_path, points=POINTS):
    out = tmp_path / "compression_tt.csv"
    status = runs_module.collect("compression", tmp_path / "runs", points, out)
    return (status, *runs_module.record(out))


def test_record_of_a_full_sweep(tmp_path):
    sweep_runs(tmp_path / "runs")
    status, keys, figures, columns, rows = record_of(tmp_path)
    assert status == 0
    assert keys["generated by make compression (python3 -m fulnar.linearity); do not edit"] == ""
    assert keys["run"].startswith("signoff sim benches/linearity.toml compression --corner tt --samples 0 --at pin_dbm=P")
    assert keys["run"].endswith("core extracted (parasitics c), coils lumped Q = 10")
    assert keys["corner"] == "tt"
    assert keys["status"] == "ok"
    assert re.fullmatch(r"\w+, (clean|modified)", keys["commit"])
    assert columns == "pin_dbm,pout_dbm,gain_db"
    assert [row[0] for row in rows] == POINTS
    assert rows[1][2] == pytest.approx(closed_gain_db(-30.0), abs=1e-4)
    assert figures["small_signal_gain_db"] == (pytest.approx(closed_gain_db(-40.0), abs=0.005), "dB")
    # 2 dB steps near P1dB move it by up to 0.1 dB from the closed form
    assert figures["input_p1db_dbm"][0] == pytest.approx(P1DB_DBM, abs=0.1)
    assert figures["input_p3db_dbm"][0] == pytest.approx(P3DB_DBM, abs=0.1)
    assert figures["input_p1db_dbm"][1] == "dBm"


def sweep_with_failed_run(runs, failed):
    """Every point passed but one, whose signoff sim stopped on an ngspice error."""
    sweep_runs(runs, skip=[failed])
    runs_module.make_point(runs, failed, "compression", {}, status=1,
                           output=(CASES / "linearity_failed_run.txt").read_text())


def test_record_of_a_failed_run(tmp_path):
    sweep_with_failed_run(tmp_path / "runs", -10.0)
    status, keys, figures, _, rows = record_of(tmp_path)
    assert status == 1
    assert keys["status"].startswith("failed: -10 dBm: signoff sim exited 1: compression tt pin_dbm=-10.0: ngspice: ERROR")
    assert [row[0] for row in rows] == POINTS[:-1]
    # The other runs still give the figures, the 3 dB point from the step at -12 dBm alone
    assert set(figures) == {"small_signal_gain_db", "input_p1db_dbm", "input_p3db_dbm"}
    assert figures["input_p3db_dbm"][0] == pytest.approx(P3DB_DBM, abs=0.1)


def test_record_crossing_over_failed_runs_gives_no_figure(tmp_path):
    # P1dB lies between -18 and -16 dBm, and the run at -16 dBm failed
    sweep_with_failed_run(tmp_path / "runs", -16.0)
    status, keys, figures, _, _ = record_of(tmp_path)
    assert status == 1
    assert ("input_p1db_dbm: the gain crosses its level between -18 and -14 dBm, across 1 failed runs"
            in keys["status"])
    assert "input_p1db_dbm" not in figures
    assert figures["input_p3db_dbm"][0] == pytest.approx(P3DB_DBM, abs=0.1)


def test_gap_around_in_both_orders():
    points = [-20.0, -18.0, -16.0, -14.0]
    assert linearity.gap_around(-17.0, [-20.0, -18.0, -14.0], points) == (-18.0, -14.0, [-16.0])
    assert linearity.gap_around(-17.0, [-14.0, -18.0, -20.0], points[::-1]) == (-18.0, -14.0, [-16.0])
    assert linearity.gap_around(-19.0, [-20.0, -18.0, -14.0], points) == (-20.0, -18.0, [])
    assert linearity.gap_around(-18.0, [-20.0, -18.0, -14.0], points) == (-18.0, -18.0, [])
    assert linearity.gap_around(-12.0, [-20.0, -18.0, -14.0], points) == (-14.0, None, [])


def test_record_short_of_compression(tmp_path):
    sweep_runs(tmp_path / "runs", points=POINTS[:-2])
    status, keys, figures, _, _ = record_of(tmp_path, points=POINTS[:-2])
    assert status == 1
    assert keys["status"] == ("failed: input_p3db_dbm: the gain never falls 3 dB below its small-signal "
                              f"{closed_gain_db(-40.0):.3f} dB up to -14.000 dBm, where it is "
                              f"{closed_gain_db(-14.0):.3f} dB")
    assert set(figures) == {"small_signal_gain_db", "input_p1db_dbm"}


def test_record_without_small_signal_run(tmp_path):
    sweep_runs(tmp_path / "runs", skip=[-40.0])
    status, keys, figures, _, rows = record_of(tmp_path)
    assert status == 1
    assert keys["status"].startswith("failed: -40 dBm: ")
    assert "never started" in keys["status"]
    assert "starts at -30" in keys["status"]
    assert figures == {}
    assert len(rows) == len(POINTS) - 1


@pytest.mark.parametrize("change, message", [
    (lambda folder: folder.with_name(folder.name + ".txt").write_text("compression tt pin_dbm=-20.0: running\n"),
     "no single exit line"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_bytes(
        (CASES / "linearity_garbled_post.txt").read_bytes()), "pout_dbm = 6.4O00, not a number"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_text(
        "pin_dbm = -20.0000\npout_dbm = nan\ngain_db = 17.0000\n"), "pout_dbm = nan, not a finite number"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_text(
        "pin_dbm = -20.0000\npout_dbm = 1_0\ngain_db = 17.0000\n"), "pout_dbm = 1_0, not a number"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).unlink(), "0 post logs"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_text(""), "prints no figures"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_text(
        "pin_dbm = -20.0000\ngain_db = 17.0000\n"), "no pout_dbm printed"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_text(
        "pin_dbm = -19.5000\npout_dbm = -2.5000\ngain_db = 17.0000\n"), "gave -19.5000 dBm, not -20 dBm"),
    (lambda folder: next(folder.glob("spec/compression/*/post.log")).write_text(
        "pin_dbm = -20.0000\npout_dbm = -2.5000\ngain_db = 17.0000\ngain_db = 17.5000\n"), "gain_db twice"),
])
def test_record_of_a_bad_run(tmp_path, change, message):
    sweep_runs(tmp_path / "runs")
    change(tmp_path / "runs" / "-20")
    status, keys, _, _, rows = record_of(tmp_path)
    assert status == 1
    assert keys["status"].startswith("failed: -20 dBm: ")
    assert message in keys["status"]
    assert -20.0 not in [row[0] for row in rows]


def test_record_of_expansion(tmp_path):
    sweep_runs(tmp_path / "runs", a3=-A3)
    status, keys, figures, _, rows = record_of(tmp_path)
    assert status == 1
    assert "input_p1db_dbm: the gain never falls 1 dB" in keys["status"]
    assert list(figures) == ["small_signal_gain_db"]
    assert len(rows) == len(POINTS)
