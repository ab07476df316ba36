import numpy as np
import pytest

from tests import decks
from tests.posts import assert_fails
from tests.test_sparam import figures, write_wrdata

from fulnar import step
from fulnar.sparam import MeasureError

CENTRE = [2.44e9]


def write_modes(folder, high, low):
    write_wrdata(folder / "high.txt", CENTRE, {"s_1_1": 0.1, "s_2_1": high, "s_1_2": 0.001, "s_2_2": 0.1})
    write_wrdata(folder / "low.txt", CENTRE, {"s_1_1": 0.1, "s_2_1": low, "s_1_2": 0.001, "s_2_2": 0.1})


def post(folder):
    return decks.post("step", folder)


# KNOWN ANSWERS

@pytest.mark.parametrize("high, low, expected", [(8.0, 2.0, 12.041), (8.0j, -1.0, 18.062), (4.0, 4.0, 0.0)])
def test_step_of_known_gains(tmp_path, high, low, expected):
    write_modes(tmp_path, high, low)
    assert step.measure(tmp_path)["step_db"] == pytest.approx(expected, abs=1e-3)


def test_step_the_wrong_way_round_reads_negative(tmp_path):
    write_modes(tmp_path, 2.0, 8.0)
    values = step.measure(tmp_path)
    assert values["step_db"] == pytest.approx(-12.041, abs=1e-3)
    assert values["s21_high_db"] == pytest.approx(6.021, abs=1e-3)
    assert values["s21_low_db"] == pytest.approx(18.062, abs=1e-3)


# FAILURES

@pytest.mark.parametrize("missing", ["high.txt", "low.txt"])
def test_missing_mode_fails(tmp_path, missing):
    write_modes(tmp_path, 8.0, 2.0)
    (tmp_path / missing).unlink()
    result = post(tmp_path)
    assert_fails(result, f"{missing} is missing")
    assert result.stdout == ""


def test_garbled_mode_fails(tmp_path):
    write_modes(tmp_path, 8.0, 2.0)
    path = tmp_path / "low.txt"
    path.write_text(path.read_text().replace("e+00", "x+00", 1))
    result = post(tmp_path)
    assert_fails(result, "not numeric")
    assert result.stdout == ""


def test_sweep_off_the_centre_fails(tmp_path):
    write_modes(tmp_path, 8.0, 2.0)
    write_wrdata(tmp_path / "low.txt", [2.45e9], {"s_1_1": 0.1, "s_2_1": 2.0, "s_1_2": 0.001, "s_2_2": 0.1})
    with pytest.raises(MeasureError):
        step.measure(tmp_path)
    assert_fails(post(tmp_path), "2.45e+09 to 2.45e+09 Hz, not 2.44e+09 to 2.44e+09 Hz")


# DECK ON A STAND-IN

def test_deck_on_stepped_standin(tmp_path):
    # Half the port's source voltage reaches rfin and gm drives the 25 ohm of both output
    # resistors, so S21 = 25 ohm gm: 4 in high gain and 1 with lo at vdd_lv
    decks.simulate("step", tmp_path, "gain_step.spice", temp=27)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s21_high_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert values["s21_low_db"] == pytest.approx(0.0, abs=0.01)
    assert values["step_db"] == pytest.approx(12.04, abs=0.01)


@pytest.mark.parametrize("signoff_dir", [None, ""])
def test_post_without_run_folder_fails(tmp_path, signoff_dir):
    # Good files in the current folder must not be read when SIGNOFF_DIR is unset or empty
    write_modes(tmp_path, 8.0, 2.0)
    result = decks.post("step", signoff_dir, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
