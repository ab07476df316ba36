import math

import numpy as np
import pytest

from tests import decks
from tests.posts import assert_fails
from tests.test_blocker import waves, write

from fulnar import probes
from fulnar.spectrum import SpectrumError
from fulnar.wrdata import DataError

WANTED = 2.44e9


def tone(amplitude_source, amplitude_output):
    t = np.arange(0, 100e-9 + 1e-12, 10e-12)
    return {"time": t, "source": amplitude_source * np.sin(2 * np.pi * WANTED * t),
            "rfout": amplitude_output * np.sin(2 * np.pi * WANTED * t + 1.1)}


# VCE COLUMNS

@pytest.mark.parametrize("device", ["q1", "q2", "q2d", "qref"])
def test_every_probed_device_is_required(tmp_path, device):
    data = waves()
    del data[f"vce_{device}"]
    write(tmp_path / "blocker.dat", data)
    with pytest.raises(DataError, match=f"no Vce of {device}$"):
        probes.vce_columns(tmp_path / "blocker.dat")


def test_extra_devices_are_kept(tmp_path):
    data = waves()
    data["vce_qdet"] = data["vce_q1"]
    write(tmp_path / "blocker.dat", data)
    assert probes.vce_columns(tmp_path / "blocker.dat") == ["vce_q1", "vce_q2", "vce_q2d", "vce_qref", "vce_qdet"]


# TONE GAIN

def test_tone_gain_of_a_known_tone():
    # rfout carries the source's whole open-circuit amplitude, twice the available wave: +6.02 dB
    assert probes.tone_gain_db(tone(0.02, 0.02), WANTED, (20e-9, 70e-9)) == pytest.approx(6.0206, abs=1e-3)
    assert probes.tone_gain_db(tone(0.02, 0.005), WANTED, (20e-9, 70e-9)) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("source, output", [(0.02, 0.0), (0.0, 0.02), (0.0, 0.0)])
def test_tone_gain_without_a_tone_is_refused(source, output):
    with pytest.raises(SpectrumError, match="tone of"):
        probes.tone_gain_db(tone(source, output), WANTED, (20e-9, 70e-9))


# POST SCRIPT MAIN

def test_missing_file_is_a_clear_error(tmp_path):
    assert_fails(decks.post("blocker", tmp_path), "blocker.dat is missing")


def test_garbled_file_is_a_clear_error(tmp_path):
    write(tmp_path / "blocker.dat", waves())
    path = tmp_path / "blocker.dat"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(decks.post("blocker", tmp_path), "line 8 is not numeric")


def test_silent_tone_is_a_clear_error(tmp_path):
    data = waves()
    data["rfout"] = np.zeros_like(data["rfout"])
    write(tmp_path / "blocker.dat", data)
    assert_fails(decks.post("blocker", tmp_path), "at rfout")


@pytest.mark.parametrize("signoff_dir", [None, ""])
def test_post_without_run_folder_fails(tmp_path, signoff_dir):
    write(tmp_path / "blocker.dat", waves())
    assert_fails(decks.post("blocker", signoff_dir, cwd=tmp_path), "SIGNOFF_DIR")


def test_figures_are_printed(tmp_path):
    write(tmp_path / "blocker.dat", waves())
    result = decks.post("blocker", tmp_path)
    assert result.returncode == 0, result.stderr
    assert math.isclose(decks.figures(result.stdout)["vce_qref_max_v"], 0.8, abs_tol=1e-4)
