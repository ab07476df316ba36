import math
import shutil

import numpy as np
import pytest

from tests import decks
from tests.record_files import lay_out_runs, read_record
from tests.test_noise import write_raw, write_sweep
from tests.test_sparam import write_wrdata

from fulnar import noise, sparam, sweep
from fulnar.sparam import MeasureError

GRID = np.linspace(1e9, 4e9, 301)
# Record bench and the deck it runs
DECKS = {"sweep": "sweep", "sweep_noise": "sweep_noise", "spot_sparam": "sparam", "spot_noise": "noise"}
BENCHES = tuple(DECKS)

# tests/cases/resonator.spice: series R, L and C between the two 50 ohm ports
R = 10.0
L = 10e-9
C = 4.788335710885528e-13
F0 = 2.3e9


def reactance(frequency):
    omega = 2 * math.pi * frequency
    return omega * L - 1 / (omega * C)


def edges(x):
    """Frequencies below and above F0 where the resonator's reactance is -x and +x."""
    half = x / (2 * L)
    root = math.sqrt(half**2 + (2 * math.pi * F0) ** 2)
    return (root - half) / (2 * math.pi), (root + half) / (2 * math.pi)


def resonator_s21_db(frequency):
    return 20 * math.log10(100 / abs(100 + R + 1j * reactance(frequency)))


# S21 falls 3 dB from its peak where X = (100 + R) sqrt(10^0.3 - 1), and |S11| = |Z / (Z + 100)| reaches
# -10 dB where X^2 = (0.1 (R + 100)^2 - R^2) / 0.9.
S21_EDGES = edges((100 + R) * math.sqrt(10**0.3 - 1))
S11_EDGES = edges(math.sqrt((0.1 * (R + 100) ** 2 - R**2) / 0.9))


def resonator_nf_db(temp):
    """R in series with the source: F - 1 = R / 50 ohm T / 290 K at every frequency."""
    return 10 * math.log10(1 + R / 50 * (temp + 273.15) / 290)


def post(part, folder, cwd=decks.ROOT):
    return decks.post("sweep", folder, cwd=cwd, arguments=[part])


def record(runs, out):
    return decks.post("sweep", None, arguments=["record", str(runs), str(out)])


# BAND EDGES

STEPS = np.arange(7) * 1e6


@pytest.mark.parametrize("values, low, high", [
    ([0, 1, 3, 5, 4, 2, 0], 1.75e6, 4.75e6),
    ([0, 2, 4, 5, 3, 1, 0], 1.25e6, 4.25e6),
])
def test_band_edges_in_both_orders(values, low, high):
    assert sweep.band(STEPS, values, 2.5, 3e6) == pytest.approx((low, high), abs=1)


@pytest.mark.parametrize("values, around, low, high", [
    ([0, 5, 0, 3, 3, 3, 0], 4e6, 2e6 + 2.5e6 / 3, 5e6 + 0.5e6 / 3),
    ([0, 3, 3, 3, 0, 5, 0], 2e6, 2.5e6 / 3, 3e6 + 0.5e6 / 3),
])
def test_band_is_the_run_about_its_frequency(values, around, low, high):
    assert sweep.band(STEPS, values, 2.5, around) == pytest.approx((low, high), abs=1)


@pytest.mark.parametrize("values", [[3, 3, 3, 5, 4, 2, 0], [0, 2, 4, 5, 3, 3, 3]])
def test_band_reaching_an_end_fails(values):
    with pytest.raises(MeasureError, match="end of the sweep"):
        sweep.band(STEPS, values, 2.5, 3e6)


def test_band_needs_its_frequency_inside():
    with pytest.raises(MeasureError, match="not above"):
        sweep.band(STEPS, [0, 1, 3, 5, 1, 0, 0], 2.5, 5e6)


def test_band_refuses_non_finite_values():
    with pytest.raises(MeasureError):
        sweep.band(STEPS, [0, 1, 3, np.nan, 4, 2, 0], 2.5, 3e6)


# FIGURES OF A KNOWN SWEEP

WIDTH_GHZ = 0.3
# Where a bump of 10 dB over -20 dB falls by 3 dB
HALF_WIDTH_GHZ = WIDTH_GHZ * math.sqrt(math.log(30 / 27))
# S11 of 0.1 from 2.11 to 2.59 GHz and 0.9 outside, so -10 dB lies 0.476 of a step outside each end
OUTSIDE_DB = 20 * math.log10(1 / 0.9)
S11_STEP_SHARE = (10 - OUTSIDE_DB) / (20 - OUTSIDE_DB)


def bumps_db(ghz, first_ghz, second_ghz):
    """A 10 dB bump at the first frequency and an 8 dB one at the second, over -20 dB."""
    first = 30 * np.exp(-(((ghz - first_ghz) / WIDTH_GHZ) ** 2))
    second = 28 * np.exp(-(((ghz - second_ghz) / WIDTH_GHZ) ** 2))
    return np.maximum(first, second) - 20


def bumps(first_ghz, second_ghz):
    """S21 of two bumps, and S11 below -10 dB from 2.11 to 2.59 GHz with its worst in band, 0.2, at 2.47 GHz."""
    ghz = GRID / 1e9
    s11 = np.where((ghz > 2.105) & (ghz < 2.595), 0.1, 0.9)
    s11[147] = 0.2
    return s11, 10 ** (bumps_db(ghz, first_ghz, second_ghz) / 20), np.full(len(GRID), 0.01), np.full(len(GRID), 0.2)


@pytest.mark.parametrize("first_ghz, second_ghz", [(1.8, 3.2), (3.2, 1.8)])
def test_figures_pick_the_higher_peak_in_both_orders(first_ghz, second_ghz):
    # The lower bump stands above the 7 dB level too, apart from the band of the peak
    figures = sweep.sparameter_figures(GRID, *bumps(first_ghz, second_ghz))
    assert figures["s21_peak_db"] == pytest.approx(10, abs=1e-9)
    assert figures["s21_peak_ghz"] == pytest.approx(first_ghz, abs=1e-9)
    assert figures["s21_3db_low_ghz"] == pytest.approx(first_ghz - HALF_WIDTH_GHZ, abs=0.002)
    assert figures["s21_3db_high_ghz"] == pytest.approx(first_ghz + HALF_WIDTH_GHZ, abs=0.002)
    assert figures["s21_2p44ghz_db"] == pytest.approx(bumps_db(2.44, first_ghz, second_ghz), abs=1e-6)
    assert figures["s11_10db_low_ghz"] == pytest.approx(2.10 + 0.01 * S11_STEP_SHARE, abs=1e-6)
    assert figures["s11_10db_high_ghz"] == pytest.approx(2.60 - 0.01 * S11_STEP_SHARE, abs=1e-6)
    assert figures["s11_band_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_s11_band_must_hold_the_centre():
    s11, s21, s12, s22 = bumps(1.8, 3.2)
    s11 = np.where((GRID > 2.6e9) & (GRID < 3.0e9), 0.1, 0.9)
    with pytest.raises(MeasureError, match="not above"):
        sweep.sparameter_figures(GRID, s11, s21, s12, s22)


def test_noise_figure_at_centre():
    nf_db = np.linspace(1.0, 4.0, 301)
    assert sweep.noise_figures(GRID, nf_db) == {"nf_2p44ghz_db": pytest.approx(2.44, abs=1e-9)}


# READING

def write_sweep_files(folder, ports=None, excess=None):
    """sweep.txt and sweep_noise.raw of the 1 to 4 GHz grid, F - 1 rising from 0.5 to 1.5 unless given."""
    s11, s21, s12, s22 = bumps(1.8, 3.2) if ports is None else ports
    write_wrdata(folder / "sweep.txt", GRID, {"s_1_1": s11, "s_2_1": s21, "s_1_2": s12, "s_2_2": s22})
    excess = np.linspace(0.5, 1.5, 301) if excess is None else excess
    inoise = np.sqrt(excess * 4 * noise.BOLTZMANN * noise.T0 * 50)
    write_sweep(folder / "sweep_noise.raw", {"frequency": GRID, "inoise_spectrum": inoise,
                                              "onoise_spectrum": 2 * inoise})


def test_noise_sweep_reads_noise_figures(tmp_path):
    write_sweep_files(tmp_path)
    frequency, nf_db = sweep.read_noise(tmp_path)
    assert frequency == pytest.approx(GRID)
    assert nf_db[0] == pytest.approx(10 * math.log10(1.5), abs=1e-9)
    assert nf_db[-1] == pytest.approx(10 * math.log10(2.5), abs=1e-9)


@pytest.mark.parametrize("frequency", [np.linspace(1e9, 4e9, 301)[::-1], np.linspace(1e9, 3.99e9, 301)])
def test_noise_sweep_on_another_grid_fails(tmp_path, frequency):
    write_sweep(tmp_path / "sweep_noise.raw", {"frequency": frequency, "inoise_spectrum": np.full(301, 1e-9)})
    with pytest.raises(MeasureError):
        sweep.read_noise(tmp_path)


@pytest.mark.parametrize("missing", ["sweep.txt", "sweep_noise.raw"])
def test_missing_file_fails(tmp_path, missing):
    write_sweep_files(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        sweep.read_noise(tmp_path) if missing.endswith(".raw") else sweep.read_sparameters(tmp_path)


@pytest.mark.parametrize("part, file", [("sparam", "sweep.txt"), ("noise", "sweep_noise.raw")])
def test_post_script_fails_on_a_garbled_file(tmp_path, part, file):
    write_sweep_files(tmp_path)
    assert post(part, tmp_path).returncode == 0
    lines = (tmp_path / file).read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (tmp_path / file).write_text("\n".join(lines) + "\n")
    result = post(part, tmp_path)
    assert result.returncode != 0
    assert file in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("part", ["sparam", "noise"])
def test_post_script_refuses_the_current_folder(tmp_path, part):
    write_sweep_files(tmp_path)
    assert post(part, tmp_path).returncode == 0
    result = post(part, None, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_post_script_prints_figures(tmp_path):
    write_sweep_files(tmp_path)
    figures = decks.figures(post("sparam", tmp_path).stdout)
    assert set(figures) == {"s21_2p44ghz_db", "s21_peak_db", "s21_peak_ghz", "s21_3db_low_ghz", "s21_3db_high_ghz",
                            "s11_10db_low_ghz", "s11_10db_high_ghz", "s11_band_db", "k_min"}
    assert figures["s21_peak_ghz"] == pytest.approx(1.8)
    # F - 1 = 0.5 + 1.44 / 3 at 2.44 GHz
    nf_db = decks.figures(post("noise", tmp_path).stdout)
    assert nf_db == {"nf_2p44ghz_db": pytest.approx(10 * math.log10(1.98), abs=1e-5)}


# DECKS ON KNOWN TWO-PORTS

def test_sweep_deck_on_unequal_two_port(tmp_path):
    # tests/cases/twoport.spice: S11 = 7/17, S21 = 40/17, S12 = 2/85, S22 = -5/17 and K = 7 at every frequency
    decks.simulate("sweep", tmp_path, "twoport.spice", temp=27)
    frequency, ports = sweep.read_sparameters(tmp_path)
    assert frequency == pytest.approx(GRID)
    for values, known in zip(ports, (7 / 17, 40 / 17, 2 / 85, -5 / 17)):
        assert values == pytest.approx(np.full(301, known), abs=1e-6)
    assert sparam.rollett_k(*ports) == pytest.approx(np.full(301, 7.0), rel=1e-5)
    # A flat S21 has no band, and S11 of -7.7 dB none below -10 dB
    result = post("sparam", tmp_path)
    assert result.returncode != 0
    assert "end of the sweep" in result.stderr
    assert result.stdout == ""


def test_sweep_deck_on_resonator(tmp_path):
    decks.simulate("sweep", tmp_path, "resonator.spice", temp=27)
    result = post("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert figures["s21_peak_ghz"] == pytest.approx(F0 / 1e9, abs=1e-6)
    assert figures["s21_peak_db"] == pytest.approx(20 * math.log10(100 / 110), abs=0.002)
    assert figures["s21_2p44ghz_db"] == pytest.approx(resonator_s21_db(2.44e9), abs=0.002)
    assert figures["s21_3db_low_ghz"] == pytest.approx(S21_EDGES[0] / 1e9, abs=0.001)
    assert figures["s21_3db_high_ghz"] == pytest.approx(S21_EDGES[1] / 1e9, abs=0.001)
    assert figures["s11_10db_low_ghz"] == pytest.approx(S11_EDGES[0] / 1e9, abs=0.001)
    assert figures["s11_10db_high_ghz"] == pytest.approx(S11_EDGES[1] / 1e9, abs=0.001)
    z = R + 1j * reactance(2.48e9)
    assert figures["s11_band_db"] == pytest.approx(20 * math.log10(abs(z / (z + 100))), abs=0.002)


@pytest.mark.parametrize("temp", [27, 85])
def test_noise_deck_on_resonator(tmp_path, temp):
    decks.simulate("sweep_noise", tmp_path, "resonator.spice", temp=temp)
    _, nf_db = sweep.read_noise(tmp_path)
    assert nf_db == pytest.approx(np.full(301, resonator_nf_db(temp)), abs=0.002)
    result = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert decks.figures(result.stdout) == {"nf_2p44ghz_db": pytest.approx(resonator_nf_db(temp), abs=0.002)}


@pytest.mark.parametrize("bench, part", [("sweep", "sparam"), ("sweep_noise", "noise")])
def test_failed_run_leaves_no_data(tmp_path, bench, part):
    write_sweep_files(tmp_path)
    assert post(part, tmp_path).returncode == 0
    result = decks.post_after_failed_run(bench, tmp_path, lambda: post(part, tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


# RECORDS

@pytest.fixture(scope="module")
def resonator_runs(tmp_path_factory):
    """Each bench's deck run once on the resonator at 27 C."""
    folder = tmp_path_factory.mktemp("resonator")
    for bench in BENCHES:
        (folder / bench).mkdir()
        decks.simulate(DECKS[bench], folder / bench, "resonator.spice", temp=27)
    return folder


@pytest.fixture
def runs(tmp_path, resonator_runs):
    """Runs of make sweep as the make target leaves them, every bench at every corner passed."""
    return lay_out_runs(tmp_path / "runs", {bench: resonator_runs / bench for bench in BENCHES}, sweep.CORNERS)


def test_record_of_passed_runs(tmp_path, runs):
    result = record(runs, tmp_path / "data")
    assert result.returncode == 0, result.stderr
    for corner in sweep.CORNERS:
        path = tmp_path / "data" / f"sweep_{corner}.csv"
        lines = path.read_text().splitlines()
        assert lines[0] == "# generated by make sweep (python3 -m fulnar.sweep); do not edit"
        assert [line.split(":")[0] for line in lines[1:5]] == ["# run", "# commit", "# corner", "# status"]
        header, figures, rows = read_record(path)
        assert header["corner"] == corner
        assert header["status"] == "ok"
        assert f"signoff sim benches/smallsignal.toml sweep --corner {corner} --samples 0" in header["run"]
        assert f"signoff sim benches/smallsignal.toml sweep_noise --corner {corner} --samples 0" in header["run"]
        assert f"signoff sim benches/smallsignal.toml spot_noise --corner {corner} --samples 0" in header["run"]
        assert header["run"].endswith("core extracted (parasitics c), coils lumped Q = 10")
        assert header["commit"].split(", ")[1] in ("clean", "modified")
        assert rows[0] == list(sweep.COLUMNS)
        assert len(rows) == 302
        s21_db = resonator_s21_db(2.44e9)
        assert float(figures["s21_2p44ghz_db"].split()[0]) == pytest.approx(s21_db, abs=0.002)
        assert float(figures["nf_2p44ghz_db"].split()[0]) == pytest.approx(resonator_nf_db(27), abs=0.002)
        assert figures["s21_sparam_bench_db"].endswith(" dB")
        assert figures["s21_3db_low_ghz"].endswith(" GHz")
        assert figures["k_min"].endswith(" -")
        centre = rows[1 + 144]
        assert centre[0] == "2.440"
        assert float(centre[2]) == pytest.approx(s21_db, abs=0.002)
        assert float(centre[6]) == pytest.approx(resonator_nf_db(27), abs=0.002)
        assert float(centre[1]) == float(centre[4])
        assert float(centre[2]) == float(centre[3])


@pytest.mark.parametrize("bench", BENCHES)
def test_failed_run_is_on_record(tmp_path, runs, bench):
    (runs / f"slow_hot.{bench}.exit").write_text("1\n")
    (runs / f"slow_hot.{bench}.txt").write_text(f"{bench} slow_hot: the post of bench {bench} exited with 1\n")
    result = record(runs, tmp_path / "data")
    assert result.returncode != 0
    assert "slow_hot" in result.stderr
    header, _, rows = read_record(tmp_path / "data" / "sweep_slow_hot.csv")
    assert header["status"].startswith("failed: ")
    assert f"{bench} exited with 1 ({bench} slow_hot: the post of bench {bench} exited with 1)" in header["status"]
    assert len(rows) == 302
    for corner in ("tt", "fast_cold"):
        assert read_record(tmp_path / "data" / f"sweep_{corner}.csv")[0]["status"] == "ok"


def test_run_that_never_ran_is_on_record(tmp_path, runs):
    (runs / "fast_cold.sweep.exit").unlink()
    shutil.rmtree(runs / "fast_cold.sweep")
    result = record(runs, tmp_path / "data")
    assert result.returncode != 0
    header, _, rows = read_record(tmp_path / "data" / "sweep_fast_cold.csv")
    assert "sweep has no exit status" in header["status"]
    assert "sweep.txt is missing" in header["status"]
    # The noise rows stand alone, with empty S-parameter cells
    assert len(rows) == 302
    assert rows[1][1:6] == ["", "", "", "", ""]
    assert float(rows[1][6]) == pytest.approx(resonator_nf_db(27), abs=0.002)


def test_missing_noise_leaves_its_cells_empty(tmp_path, runs):
    (runs / "tt.sweep_noise" / "spec" / "sweep_noise" / "tt" / "sweep_noise.raw").unlink()
    result = record(runs, tmp_path / "data")
    assert result.returncode != 0
    header, figures, rows = read_record(tmp_path / "data" / "sweep_tt.csv")
    assert header["status"].startswith("failed: sweep_noise: ")
    assert "nf_2p44ghz_db" not in figures
    assert all(row[6] == "" and row[2] != "" for row in rows[1:])


def scale_signoff_figure(runs, corner, bench, db_step):
    """Moves S21 of the spot_sparam bench or NF of the spot_noise bench at one corner by db_step."""
    folder = runs / f"{corner}.{bench}" / "spec" / bench / corner
    if DECKS[bench] == "sparam":
        frequency, ports = sparam.two_port(folder / "band.txt", 2.40e9, 2.48e9, 17)
        ports[1] = ports[1] * 10 ** (db_step / 20)
        write_wrdata(folder / "band.txt", frequency, dict(zip(sparam.PORTS, ports)))
    else:
        vectors = noise.read_raw(folder / "noise.raw")
        excess = noise.noise_factor_excess(vectors["inoise_spectrum"])
        moved = (1 + excess) * 10 ** (db_step / 10) - 1
        vectors["inoise_spectrum"] *= math.sqrt(moved / excess)
        write_raw(folder / "noise.raw", vectors)


@pytest.mark.parametrize("bench, what", [("spot_sparam", "S21"), ("spot_noise", "NF")])
@pytest.mark.parametrize("db_step", [0.02, -0.02])
def test_disagreement_with_signoff_bench_fails(tmp_path, runs, bench, what, db_step):
    scale_signoff_figure(runs, "tt", bench, db_step)
    result = record(runs, tmp_path / "data")
    assert result.returncode != 0
    header, figures, _ = read_record(tmp_path / "data" / "sweep_tt.csv")
    assert header["status"].startswith(f"failed: {what} at 2.44 GHz is ")
    assert f"the {bench} bench's" in header["status"]
    ours, theirs = (("s21_2p44ghz_db", "s21_sparam_bench_db") if bench == "spot_sparam"
                    else ("nf_2p44ghz_db", "nf_noise_bench_db"))
    difference = float(figures[theirs].split()[0]) - float(figures[ours].split()[0])
    assert difference == pytest.approx(db_step, abs=0.002)


@pytest.mark.parametrize("bench", ["spot_sparam", "spot_noise"])
@pytest.mark.parametrize("db_step", [0.008, -0.008])
def test_agreement_within_a_hundredth_passes(tmp_path, runs, bench, db_step):
    scale_signoff_figure(runs, "tt", bench, db_step)
    result = record(runs, tmp_path / "data")
    assert result.returncode == 0, result.stderr
    assert read_record(tmp_path / "data" / "sweep_tt.csv")[0]["status"] == "ok"
