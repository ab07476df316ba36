import math

import numpy as np
import pytest

from tests import decks, standin
from tests import posts
from tests import runs as runs_module
from tests.test_twotone import amplitude, stepped_time, unequal, waves, write

from fulnar.intermod import IntermodError, extrapolate, law_misses, line, measure
from fulnar.twotone import TwoToneError

F1, F2 = 2.42e9, 2.46e9

# A cubic y = A1 x + A3 x^3 whose IIP3 amplitude is sqrt(4/3 |A1/A3|), here -7 dBm of available power
IIP3_DBM = -7.0
A1 = 10 ** (18 / 20)
A3 = -4 / 3 * A1 / amplitude(IIP3_DBM) ** 2


def tones(pin_dbm, a1=A1, a3=A3, t=None):
    """Source and output of a matched cubic stage driven by two equal tones."""
    if t is None:
        t = stepped_time()
    x = amplitude(pin_dbm) * (np.cos(2 * np.pi * F1 * t + 0.4) + np.cos(2 * np.pi * F2 * t - 1.1))
    return {"time": t, "source": 2 * x, "rfout": a1 * x + a3 * x**3 + 0.05 * x**2}


def closed_powers(pin_dbm, a1=A1, a3=A3):
    """Output power per tone and of each product, in dBm, of two tones through the cubic.

    Each tone of amplitude x comes out as A1 x + 9/4 A3 x^3 and each product as 3/4 |A3| x^3.
    """
    x = amplitude(pin_dbm)
    return (10 * math.log10((a1 * x + 2.25 * a3 * x**3) ** 2 / 100 / 1e-3),
            10 * math.log10((0.75 * a3 * x**3) ** 2 / 100 / 1e-3))


def sweep(points, a1=A1, a3=A3):
    t = stepped_time()
    rows = [measure(tones(p, a1, a3, t)) for p in points]
    return ([row[name] for row in rows] for name in ("pin_dbm", "fundamental_dbm", "im3_dbm"))


# ONE DRIVE

def test_known_products():
    # Two tones of amplitude x through the cubic: A1 x + 9/4 A3 x^3 at each tone, 3/4 |A3| x^3 at each product
    figures = measure(tones(-35.0))
    fundamental, product = closed_powers(-35.0)
    assert figures["pin_dbm"] == pytest.approx(-35.0, abs=1e-3)
    assert figures["fundamental_dbm"] == pytest.approx(fundamental, abs=2e-3)
    assert figures["im3_dbm"] == pytest.approx(product, abs=2e-3)
    assert figures["im3_lower_dbm"] == pytest.approx(product, abs=2e-3)
    assert figures["im3_upper_dbm"] == pytest.approx(product, abs=2e-3)
    # 28 dB below IIP3 the fundamental's own compression, 9/4 A3 x^3, takes 0.04 dB off it
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM - 0.021, abs=2e-3)


@pytest.mark.parametrize("product", [(-80.0, -77.0), (-77.0, -80.0)])
def test_larger_product_is_taken(product):
    figures = measure(unequal((-35.0, -35.0), (-19.0, -19.0), product))
    assert figures["im3_dbm"] == pytest.approx(-77.0, abs=0.01)
    assert figures["im3_lower_dbm"] == pytest.approx(product[0], abs=0.01)
    assert figures["im3_upper_dbm"] == pytest.approx(product[1], abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-35.0 + (-19.0 + 77.0) / 2, abs=0.01)


@pytest.mark.parametrize("pin, fundamental", [
    ((-35.0, -37.0), (-19.0, -22.0)),
    ((-37.0, -35.0), (-22.0, -19.0)),
])
def test_tones_are_means_in_db(pin, fundamental):
    figures = measure(unequal(pin, fundamental, (-80.0, -80.0)))
    assert figures["pin_dbm"] == pytest.approx(-36.0, abs=0.01)
    assert figures["fundamental_dbm"] == pytest.approx(-20.5, abs=0.01)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_window_of_lower_iip3_is_taken(shift):
    # A shift of the products in the second window moves its IIP3 by that much
    data = waves(-8.0, -8.0, second_window_shift_db=shift)
    figures = measure(data)
    assert figures["iip3_dbm"] == pytest.approx(-8.0 + min(0.0, shift), abs=0.02)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_windows_disagree(shift):
    with pytest.raises(IntermodError, match="windows"):
        measure(waves(second_window_shift_db=shift))


def test_silent_output_fails():
    data = tones(-35.0)
    data["rfout"] = np.zeros_like(data["time"])
    with pytest.raises(TwoToneError, match="not positive"):
        measure(data)


# SLOPES AND EXTRAPOLATED IIP3

def test_exact_lines():
    # Fundamental 1 dB per dB from -10 dBm out at 0 in, IM3 3 dB per dB from 60 dBm: they meet at -35 dBm
    pin = np.arange(-45.0, -34.0, 2.0)
    figures = extrapolate(pin, pin - 10.0, 3 * pin + 60.0, -45.0, -35.0)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=1e-9)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert figures["iip3_fit_dbm"] == pytest.approx(-35.0, abs=1e-9)


def test_points_outside_the_range_are_left_out():
    pin = np.arange(-45.0, -24.0, 2.0)
    fundamental = np.where(pin <= -35.0, pin + 18.0, -17.0 + 0.5 * (pin + 35.0))
    im3 = np.where(pin <= -35.0, 3 * pin + 32.0, -73.0 + 2.0 * (pin + 35.0))
    figures = extrapolate(pin, fundamental, im3, -45.0, -35.0)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=1e-9)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert figures["iip3_fit_dbm"] == pytest.approx(-7.0, abs=1e-9)


def test_slope_of_other_law():
    pin = [-45.0, -43.0, -41.0]
    assert line(pin, [2.5 * p for p in pin]) == pytest.approx((2.5, 0.0), abs=1e-9)


def closed_fit(points, a1=A1, a3=A3):
    """The fitted lines of the cubic's closed-form powers."""
    powers = [closed_powers(p, a1, a3) for p in points]
    return extrapolate(points, [f for f, _ in powers], [i for _, i in powers], -45.0, -35.0)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_cubic_through_the_bench_figures(scale):
    # The fit of the measured sweep matches the fit of the closed-form powers, and that lies near the
    # small-signal IIP3. Twice A3 is 6 dB more IM3, so IIP3 is 3 dB lower.
    points = np.arange(-45.0, -34.0, 2.0)
    figures = extrapolate(*sweep(points, a3=scale * A3), -45.0, -35.0)
    closed = closed_fit(points, a3=scale * A3)
    for name in ("fundamental_slope", "im3_slope", "iip3_fit_dbm"):
        assert figures[name] == pytest.approx(closed[name], abs=2e-3), name
    # The fundamental's own compression bends its line by up to 0.08 dB at -35 dBm
    assert closed["fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert closed["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert closed["iip3_fit_dbm"] == pytest.approx(IIP3_DBM - 10 * math.log10(scale), abs=0.15)
    assert law_misses(figures) == []


@pytest.mark.parametrize("fundamental_slope, im3_slope, missed", [
    (1.0, 3.0, []),
    (1.09, 2.91, []),
    (1.15, 3.0, ["fundamental"]),
    (0.85, 3.0, ["fundamental"]),
    (1.0, 2.8, ["im3"]),
    (1.0, 3.2, ["im3"]),
    (0.8, 2.5, ["fundamental", "im3"]),
])
def test_law_misses(fundamental_slope, im3_slope, missed):
    misses = law_misses({"fundamental_slope": fundamental_slope, "im3_slope": im3_slope})
    assert [miss.split()[1] for miss in misses] == missed


@pytest.mark.parametrize("pin, fundamental, im3, message", [
    ([-45.0, -43.0], [-27.0, -25.0], [-103.0, -97.0], "three"),
    ([-45.0, -43.0, -41.0], [-27.0, -25.0, -23.0], [-25.0, -23.0, -21.0], "never meet"),
    ([-45.0, -43.0, -41.0], [-27.0, -25.0, -23.0], [-25.0, -24.0, -23.0], "never meet"),
    ([-45.0, -43.0, -41.0], [-27.0, float("nan"), -23.0], [-103.0, -97.0, -91.0], "NaN"),
    ([-45.0, -43.0, -43.0], [-27.0, -25.0, -25.0], [-103.0, -97.0, -97.0], "twice"),
])
def test_bad_fit(pin, fundamental, im3, message):
    with pytest.raises(IntermodError, match=message):
        extrapolate(pin, fundamental, im3, -45.0, -35.0)


# POST SCRIPT

def good_waveform(path):
    write(path, unequal((-35.0, -35.0), (-17.0, -17.0), (-75.0, -78.0)))


def run_post(folder, cwd=decks.ROOT):
    return decks.post("intermod", folder, cwd=cwd)


def test_post_prints_figures(tmp_path):
    write(tmp_path / "intermod.dat", unequal((-35.0, -35.0), (-17.0, -17.0), (-75.0, -78.0)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert set(figures) == {"pin_dbm", "fundamental_dbm", "im3_dbm", "im3_lower_dbm", "im3_upper_dbm", "iip3_dbm"}
    assert figures["im3_dbm"] == pytest.approx(-75.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-6.0, abs=0.01)


def test_post_fails_on_missing_file(tmp_path):
    posts.missing_file("intermod", tmp_path)


@pytest.mark.parametrize("signoff_dir", [None, ""])
def test_post_refuses_the_current_folder(tmp_path, signoff_dir):
    posts.current_folder("intermod", tmp_path, good_waveform, signoff_dir)


@pytest.mark.parametrize("case, message", posts.BAD_FILES)
def test_post_fails_on_bad_file(tmp_path, case, message):
    posts.bad_file("intermod", tmp_path, case, message)


# DECK ON A STAND-IN

def standin_figures(pin_dbm):
    """Powers per tone of tests/cases/standin.spice, by hand."""
    x = standin.input_voltage(2 * amplitude(pin_dbm))
    fundamental = standin.output_voltage(standin.G1 * x - 2.25 * standin.G3 * x**3)
    product = standin.output_voltage(0.75 * standin.G3 * x**3)
    return {
        "pin_dbm": pin_dbm,
        "fundamental_dbm": 10 * math.log10(fundamental**2 / 100 / 1e-3),
        "im3_dbm": 10 * math.log10(product**2 / 100 / 1e-3),
        "iip3_dbm": pin_dbm + 10 * math.log10(fundamental / product),
    }


def simulate(folder, pin_dbm, patch=None):
    decks.copy("intermod", folder, "standin.spice", patch=patch)
    deck = (folder / "run.sp").read_text()
    assert deck.count(".param pin_dbm=-35\n") == 1
    (folder / "run.sp").write_text(deck.replace(".param pin_dbm=-35\n", f".param pin_dbm={pin_dbm}\n"))
    result = decks.run(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return run_post(folder)


def test_standin_hand_values():
    # The stand-in's IIP3 is -10 dBm in the small-signal limit, as its notes say
    assert standin_figures(-35.0)["iip3_dbm"] == pytest.approx(-10.041, abs=1e-3)


# At -45 dBm the products lie 70 dB below the tones, and the solver's tolerance leaves 0.03 dB on them
@pytest.mark.parametrize("pin_dbm, tolerance", [(-35.0, 0.01), (-45.0, 0.05)])
def test_deck_on_standin(tmp_path, pin_dbm, tolerance):
    result = simulate(tmp_path, pin_dbm)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    for name, value in standin_figures(pin_dbm).items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def test_deck_test_catches_planted_bug(tmp_path):
    result = simulate(tmp_path, -35.0, patch="intermod_source_after_port.patch")
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert abs(figures["pin_dbm"] - standin_figures(-35.0)["pin_dbm"]) > 1.0


def test_failed_run_leaves_no_data(tmp_path):
    posts.failed_run("intermod", tmp_path, good_waveform)


# RECORD

POINTS = [-45.0, -44.0, -43.0, -42.0, -41.0, -40.0, -39.0, -37.0, -35.0, -33.0, -31.0]


def sweep_runs(tmp_path, im3_slope=3.0, skip=(), twotone=True):
    # Fundamental at 18 dB of gain, IM3 from 60 dBm at 0 dBm in, so the lines meet at -21 dBm for a slope of 3
    runs = tmp_path / "runs"
    for p in POINTS:
        if p not in skip:
            figures = {"pin_dbm": p, "fundamental_dbm": p + 18.0, "im3_dbm": im3_slope * p + 60.0,
                       "iip3_dbm": -21.0}
            runs_module.make_point(runs, p, "intermod", figures)
    if twotone:
        runs_module.make(tmp_path / "twotone", "twotone", {"iip3_dbm": -6.9147, "vce_max_v": 1.19})
    return runs


def record_of(tmp_path, runs):
    out = tmp_path / "intermod_tt.csv"
    status = runs_module.collect("intermod", runs, POINTS, out, extra=("--twotone", str(tmp_path / "twotone")))
    return (status, *runs_module.record(out))


def test_record_of_a_full_sweep(tmp_path):
    status, keys, figures, columns, rows = record_of(tmp_path, sweep_runs(tmp_path))
    assert status == 0
    assert keys["status"] == "ok"
    assert keys["corner"] == "tt"
    assert "signoff sim benches/linearity.toml intermod --corner tt --samples 0 --at pin_dbm=P" in keys["run"]
    assert "signoff sim signoff/fulnar.toml twotone --corner tt --samples 0 for twotone_iip3_dbm" in keys["run"]
    assert columns == "pin_dbm,fundamental_dbm,im3_dbm"
    assert [row[0] for row in rows] == POINTS
    assert rows[0] == [-45.0, -27.0, -75.0]
    assert figures == {
        "fit_low_dbm": (-45.0, "dBm"), "fit_high_dbm": (-39.0, "dBm"),
        "fundamental_slope": (1.0, "-"), "im3_slope": (3.0, "-"),
        "iip3_fit_dbm": (-21.0, "dBm"), "twotone_iip3_dbm": (-6.91, "dBm")}


def test_record_of_other_fit_range(tmp_path):
    runs = sweep_runs(tmp_path)
    out = tmp_path / "intermod_tt.csv"
    runs_module.collect("intermod", runs, POINTS, out,
                        extra=("--twotone", str(tmp_path / "twotone"), "--fit", "-41", "-31"))
    _, figures, _, _ = runs_module.record(out)
    assert figures["fit_low_dbm"] == (-41.0, "dBm")
    assert figures["fit_high_dbm"] == (-31.0, "dBm")


@pytest.mark.parametrize("slope", [2.5, 3.5])
def test_record_says_when_the_law_fails(tmp_path, slope):
    status, keys, figures, _, rows = record_of(tmp_path, sweep_runs(tmp_path, im3_slope=slope))
    assert status == 1
    assert keys["status"] == (
        f"failed: the im3 slope is {slope:.3f}, not 3 within 0.1 from -45 to -39 dBm, so the products "
        "do not follow their small-signal law there and iip3_fit_dbm does not stand")
    assert figures["im3_slope"] == (slope, "-")
    assert len(rows) == len(POINTS)


def test_record_of_a_failed_run(tmp_path):
    runs = sweep_runs(tmp_path, skip=[-41.0])
    runs_module.make_point(runs, -41.0, "intermod", {}, status=1,
                           output="intermod tt pin_dbm=-41.0: post: intermod: error: IIP3 differs between windows\n")
    status, keys, figures, _, rows = record_of(tmp_path, runs)
    assert status == 1
    assert keys["status"] == ("failed: -41 dBm: signoff sim exited 1: "
                              "intermod tt pin_dbm=-41.0: post: intermod: error: IIP3 differs between windows")
    assert -41.0 not in [row[0] for row in rows]
    assert figures["iip3_fit_dbm"] == (-21.0, "dBm")


def test_record_with_too_few_points(tmp_path):
    runs = sweep_runs(tmp_path, skip=[-45.0, -44.0, -43.0, -42.0, -41.0])
    status, keys, figures, _, _ = record_of(tmp_path, runs)
    assert status == 1
    assert "fit: 2 points lie from -45 to -39 dBm, and a fit needs three" in keys["status"]
    assert "iip3_fit_dbm" not in figures
    assert figures["twotone_iip3_dbm"] == (-6.91, "dBm")


@pytest.mark.parametrize("change, message", [
    (lambda folder: folder.with_name("twotone.txt").unlink(), "twotone.txt is missing"),
    (lambda folder: next(folder.glob("spec/twotone/*/post.log")).write_text("vce_max_v = 1.1900\n"),
     "no iip3_dbm printed"),
    (lambda folder: next(folder.glob("spec/twotone/*/post.log")).write_text("iip3_dbm = -6.9l47\n"),
     "not a number"),
])
def test_record_of_a_bad_twotone_run(tmp_path, change, message):
    runs = sweep_runs(tmp_path)
    change(tmp_path / "twotone")
    status, keys, figures, _, _ = record_of(tmp_path, runs)
    assert status == 1
    assert keys["status"].startswith("failed: twotone bench: ")
    assert message in keys["status"]
    assert "twotone_iip3_dbm" not in figures
    assert figures["iip3_fit_dbm"] == (-21.0, "dBm")


def test_record_reads_the_high_gain_twotone_run(tmp_path):
    runs = sweep_runs(tmp_path)
    # The low-gain run of the same bench sits beside the high-gain one and must not be read
    low_gain = tmp_path / "twotone" / "spec" / "twotone" / "tt_gain_lo_1_pin_dbm_-20" / "post.log"
    low_gain.parent.mkdir(parents=True)
    low_gain.write_text("iip3_dbm = -8.1920\nvce_max_v = 1.1000\n")
    status, keys, figures, _, _ = record_of(tmp_path, runs)
    assert status == 0, keys["status"]
    assert figures["twotone_iip3_dbm"] == (-6.91, "dBm")


def test_record_without_the_high_gain_twotone_run_fails(tmp_path):
    runs = sweep_runs(tmp_path)
    high_gain = tmp_path / "twotone" / "spec" / "twotone" / "tt"
    high_gain.rename(high_gain.with_name("tt_gain_lo_1_pin_dbm_-20"))
    status, keys, figures, _, _ = record_of(tmp_path, runs)
    assert status == 1
    assert "holds 0 post logs of twotone at tt, not one" in keys["status"]
    assert "twotone_iip3_dbm" not in figures


def test_intermod_needs_twotone(tmp_path):
    with pytest.raises(SystemExit):
        runs_module.collect("intermod", sweep_runs(tmp_path), POINTS, tmp_path / "out.csv")
