import numpy as np
import pytest

from tests import decks

from fulnar import sparam
from fulnar.sparam import MeasureError

BAND = np.linspace(2.40e9, 2.48e9, 17)
WIDE = np.logspace(8, 10, 201)


def write_wrdata(path, frequency, vectors):
    header = ["frequency"]
    columns = [np.asarray(frequency, dtype=float)]
    for name, values in vectors.items():
        values = np.broadcast_to(np.asarray(values, dtype=complex), np.shape(frequency))
        header += [name, name]
        columns += [values.real, values.imag]
    rows = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")


def attenuator(frequency, s11=0.0):
    return {"s_1_1": s11, "s_2_1": 0.5, "s_1_2": 0.5, "s_2_2": 0.0}


def write_good(folder):
    """Sweeps that the post script passes, with finite figures."""
    write_wrdata(folder / "band.txt", BAND, {"s_1_1": 0.1, "s_2_1": 4.0, "s_1_2": 0.01, "s_2_2": 0.25})
    write_wrdata(folder / "wide.txt", WIDE, attenuator(WIDE))


def post(folder, cwd=decks.ROOT):
    return decks.post("sparam", folder, cwd=cwd)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        assert name not in result
        result[name] = float(value)
    return result


# STABILITY FACTORS

@pytest.mark.parametrize("s11, s21, s12, s22, k, mu, delta", [
    (0, 0.5, 0.5, 0, 2.125, 4.0, -0.25),
    (0.5, 2, 0.2, 0.5, 0.653125, 0.75 / 0.975, -0.15),
    # The source side would give mu = 0.64 / 0.448 here.
    (0.2, 2, 0.1, 0.6, 1.516, 0.96 / 0.816, -0.08),
    (0.5j, 2, 0.1, 0.5j, 1.75625, 0.75 / 0.475, -0.45),
    # K above 1 with |Delta| above 1, which is not stable
    (0, 4, 0.5, 0, 1.25, 0.5, -2.0),
])
def test_known_two_ports(s11, s21, s12, s22, k, mu, delta):
    assert sparam.rollett_k(s11, s21, s12, s22) == pytest.approx(k, rel=1e-9)
    assert sparam.edwards_sinsky_mu(s11, s21, s12, s22) == pytest.approx(mu, rel=1e-9)
    assert sparam.determinant(s11, s21, s12, s22) == pytest.approx(delta, rel=1e-9)


@pytest.mark.parametrize("values, least", [([0.9, 1.2, 1.5], 0.9), ([1.5, 1.2, 0.9], 0.9)])
def test_least_in_both_orders(values, least):
    assert sparam.least(values, "K") == least


@pytest.mark.parametrize("values", [[1.5, 1.2, 0.9], [0.9, 1.2, 1.5]])
def test_largest_in_both_orders(values):
    assert sparam.largest(values, "|Delta|") == 1.5


@pytest.mark.parametrize("function", [sparam.least, sparam.largest])
def test_extremes_refuse_non_finite(function):
    with pytest.raises(MeasureError):
        function([1.2, np.inf, 1.5], "K")
    with pytest.raises(MeasureError):
        function([1.2, np.nan, 1.5], "K")


# BAND

def test_db():
    assert sparam.db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert sparam.db(-10) == pytest.approx(20.0)


@pytest.mark.parametrize("edge", [0, -1])
def test_worst_in_band_at_each_edge(edge):
    values = np.full(17, -20.0)
    values[edge] = -9.0
    values[-1 - edge] = -11.0
    assert sparam.worst_in_band(BAND, values, 2.40e9, 2.48e9) == -9.0


def test_worst_in_band_ignores_points_outside():
    frequency = np.concatenate([[2.39e9], BAND, [2.49e9]])
    values = np.concatenate([[-3.0], np.full(17, -20.0), [-4.0]])
    assert sparam.worst_in_band(frequency, values, 2.40e9, 2.48e9) == -20.0


@pytest.mark.parametrize("frequency", [BAND[1:], BAND[:-1]])
def test_worst_in_band_needs_both_edges(frequency):
    with pytest.raises(MeasureError):
        sparam.worst_in_band(frequency, np.zeros(len(frequency)), 2.40e9, 2.48e9)


def test_at_frequency():
    assert sparam.at_frequency(BAND, np.arange(17), 2.44e9) == 8
    with pytest.raises(MeasureError):
        sparam.at_frequency(BAND, np.arange(17), 2.4425e9)


# READING

def test_two_port_reads_complex_pairs(tmp_path):
    write_wrdata(tmp_path / "band.txt", BAND, {"s_1_1": 0.1 - 0.2j, "s_2_1": 3j, "s_1_2": 0.01, "s_2_2": -0.3})
    frequency, (s11, s21, s12, s22) = sparam.two_port(tmp_path / "band.txt", 2.40e9, 2.48e9, 17)
    assert frequency == pytest.approx(BAND)
    assert s11[0] == pytest.approx(0.1 - 0.2j)
    assert s21[0] == pytest.approx(3j)
    assert s12[0] == pytest.approx(0.01)
    assert s22[0] == pytest.approx(-0.3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sparam.two_port(tmp_path / "band.txt", 2.40e9, 2.48e9, 17)


def test_missing_vector_fails(tmp_path):
    vectors = attenuator(BAND)
    del vectors["s_1_2"]
    write_wrdata(tmp_path / "band.txt", BAND, vectors)
    with pytest.raises(MeasureError):
        sparam.two_port(tmp_path / "band.txt", 2.40e9, 2.48e9, 17)


@pytest.mark.parametrize("garble", ["word", "short row", "nan", "empty", "header only"])
def test_garbled_file_fails(tmp_path, garble):
    path = tmp_path / "band.txt"
    write_wrdata(path, BAND, attenuator(BAND))
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[3] = lines[3].replace(lines[3].split()[2], "1.0e-3x")
    elif garble == "short row":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif garble == "nan":
        lines[3] = lines[3].replace(lines[3].split()[1], "nan")
    elif garble == "empty":
        lines = []
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sparam.two_port(path, 2.40e9, 2.48e9, 17)


@pytest.mark.parametrize("frequency", [BAND[:-1], BAND + 5e6, BAND[::-1], np.linspace(2.40e9, 2.50e9, 17),
                                       np.linspace(2.40e9, 2.48e9, 9)])
def test_wrong_sweep_fails(tmp_path, frequency):
    write_wrdata(tmp_path / "band.txt", frequency, attenuator(frequency))
    with pytest.raises(MeasureError):
        sparam.two_port(tmp_path / "band.txt", 2.40e9, 2.48e9, 17)


# POST SCRIPT

def test_post_script_figures(tmp_path):
    s11 = np.full(17, 0.1, dtype=complex)
    s11[-1] = 0.2j
    write_wrdata(tmp_path / "band.txt", BAND, {"s_1_1": s11, "s_2_1": 4.0, "s_1_2": 0.01, "s_2_2": 0.25})
    write_wrdata(tmp_path / "wide.txt", WIDE, attenuator(WIDE))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"s11_db", "s21_db", "s12_db", "s22_db", "k_min", "mu_min", "delta_max"}
    assert values["s11_db"] == pytest.approx(-13.98, abs=0.01)
    assert values["s21_db"] == pytest.approx(12.04, abs=0.01)
    assert values["s12_db"] == pytest.approx(-40.0, abs=0.01)
    assert values["s22_db"] == pytest.approx(-12.04, abs=0.01)
    assert values["k_min"] == pytest.approx(2.125, rel=1e-5)
    assert values["mu_min"] == pytest.approx(4.0, rel=1e-5)
    assert values["delta_max"] == pytest.approx(0.25, rel=1e-5)


@pytest.mark.parametrize("edge", [0, -1])
def test_post_script_s22_worst_in_band(tmp_path, edge):
    # 0.4 at one band edge and 0.3 at the other, 0.1 elsewhere: the worst is the 0.4 edge
    s22 = np.full(17, 0.1, dtype=complex)
    s22[edge], s22[-1 - edge] = 0.4, 0.3
    write_wrdata(tmp_path / "band.txt", BAND, {"s_1_1": 0.1, "s_2_1": 4.0, "s_1_2": 0.01, "s_2_2": s22})
    write_wrdata(tmp_path / "wide.txt", WIDE, attenuator(WIDE))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s22_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-4)


@pytest.mark.parametrize("edge", [0, -1])
def test_post_script_delta_above_one_with_k_above_one(tmp_path, edge):
    # |Delta| = 2 at one end of the sweep and 1.5 at the other, K above 1 everywhere
    s21 = np.full(201, 0.5)
    s12 = np.full(201, 0.5)
    s21[edge], s12[edge] = 4.0, 0.5
    s21[-1 - edge], s12[-1 - edge] = 3.0, 0.5
    write_good(tmp_path)
    write_wrdata(tmp_path / "wide.txt", WIDE, {"s_1_1": 0.0, "s_2_1": s21, "s_1_2": s12, "s_2_2": 0.0})
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["delta_max"] == pytest.approx(2.0, rel=1e-5)
    assert values["k_min"] == pytest.approx(3.25 / 3, rel=1e-5)
    assert values["mu_min"] == pytest.approx(0.5, rel=1e-5)


def test_post_script_fails_without_folder():
    result = post(None)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("folder", [None, ""])
def test_post_script_refuses_the_current_folder(tmp_path, folder):
    # Good files in the current folder must not be read when SIGNOFF_DIR is unset or empty
    write_good(tmp_path)
    assert post(tmp_path).returncode == 0
    result = post(folder, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("garble", [b"\xe9", b"\0"])
def test_post_script_fails_on_unreadable_bytes(tmp_path, garble):
    write_good(tmp_path)
    raw = (tmp_path / "wide.txt").read_bytes()
    (tmp_path / "wide.txt").write_bytes(raw[:300] + garble + raw[300:])
    result = post(tmp_path)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "wide.txt" in result.stderr
    assert result.stdout == ""


def test_post_script_fails_without_wide_sweep(tmp_path):
    write_wrdata(tmp_path / "band.txt", BAND, attenuator(BAND))
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# DECK ON A KNOWN TWO-PORT

def test_deck_on_pad(tmp_path):
    decks.simulate("sparam", tmp_path, "pad.spice", temp=27)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s21_db"] == pytest.approx(-6.02, abs=0.005)
    assert values["s12_db"] == pytest.approx(-6.02, abs=0.005)
    assert values["s11_db"] < -60
    assert values["s22_db"] < -60
    assert values["k_min"] == pytest.approx(2.125, rel=1e-4)
    assert values["mu_min"] == pytest.approx(4.0, rel=1e-4)
    assert values["delta_max"] == pytest.approx(0.25, rel=1e-4)


def test_deck_on_unequal_two_port(tmp_path):
    # tests/cases/twoport.spice: Y = [[1/100, -0.001], [-0.1, 1/25]] S. With y = 50 ohm Y and
    # D = (1 + y11)(1 + y22) - y12 y21 = 4.25, S11 = 7/17, S21 = 40/17, S12 = 2/85, S22 = -5/17,
    # Delta = -3/17, K = 7 and mu = 3.
    decks.simulate("sparam", tmp_path, "twoport.spice", temp=27)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s11_db"] == pytest.approx(20 * np.log10(7 / 17), abs=0.005)
    assert values["s21_db"] == pytest.approx(20 * np.log10(40 / 17), abs=0.005)
    assert values["s12_db"] == pytest.approx(20 * np.log10(2 / 85), abs=0.005)
    assert values["s22_db"] == pytest.approx(20 * np.log10(5 / 17), abs=0.005)
    assert values["k_min"] == pytest.approx(7.0, rel=1e-4)
    assert values["mu_min"] == pytest.approx(3.0, rel=1e-4)
    assert values["delta_max"] == pytest.approx(3 / 17, rel=1e-4)


def test_failed_run_leaves_no_data(tmp_path):
    write_good(tmp_path)
    assert post(tmp_path).returncode == 0
    result = decks.post_after_failed_run("sparam", tmp_path, lambda: post(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""
