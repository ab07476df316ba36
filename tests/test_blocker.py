import numpy as np
import pytest

from tests import decks

from fulnar import blocker
from fulnar.blocker import MeasureError, measure

WANTED = 2.44e9
BLOCKER = 2.40e9


def waves(alone_db=3.5, blocked_db=4.5, settle_db=0.0, peaks=None):
    """Blocker waveforms whose wanted gain is alone_db before 150 ns and blocked_db from 300 ns.

    The second blocked window moves by settle_db. peaks gives each device's Vce peak, reached at 320 ns.
    """
    t = np.arange(0, 400e-9 + 5e-12, 10e-12)
    source_wanted = 0.02 * np.sin(2 * np.pi * WANTED * t)
    source_blocker = np.where(t >= 150e-9, 0.6 * np.sin(2 * np.pi * BLOCKER * t), 0.0)
    gain = np.where(t < 150e-9, alone_db, blocked_db + np.where(t >= 350e-9, settle_db, 0.0))
    # rfout holds half the source's wanted tone times the gain, and some of the blocker
    rfout = 0.5 * 10 ** (gain / 20) * 0.02 * np.sin(2 * np.pi * WANTED * t + 0.7) + 0.1 * source_blocker
    data = {"time": t, "source": source_wanted + source_blocker, "rfout": rfout}
    peaks = peaks or {"q1": 1.1, "q2": 1.2, "q2d": 1.0, "qref": 0.8}
    bump = np.exp(-(((t - 320e-9) / 1e-9) ** 2))
    for device, peak in peaks.items():
        data[f"vce_{device}"] = 0.7 + (peak - 0.7) * bump
    return data


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# KNOWN ANSWERS

@pytest.mark.parametrize("alone, blocked", [(3.5, 4.5), (3.5, 1.5)])
def test_wanted_gain_change_of_either_sign(alone, blocked):
    figures = measure(waves(alone, blocked))
    assert figures["wanted_gain_db"] == pytest.approx(alone, abs=0.01)
    assert figures["wanted_gain_change_db"] == pytest.approx(blocked - alone, abs=0.01)


def test_change_is_read_in_the_second_blocked_window():
    figures = measure(waves(3.5, 4.5, settle_db=0.1))
    assert figures["wanted_gain_change_db"] == pytest.approx(1.1, abs=0.01)


def gains(monkeypatch, alone, first, second):
    """tone_gain_db replaced by the given gains of the alone, first and second blocked windows."""
    found = {(100e-9, 150e-9): alone, (300e-9, 350e-9): first, (350e-9, 400e-9): second}
    monkeypatch.setattr(blocker, "tone_gain_db", lambda waves, frequency, window: found[tuple(window)])


def test_windows_that_differ_by_the_settling_limit_pass(monkeypatch):
    gains(monkeypatch, 0.0, 0.0, 0.2)
    assert measure(waves())["wanted_gain_change_db"] == 0.2


def test_run_ending_before_the_watch_fails(monkeypatch):
    # The tone windows are stood in for, so that the watch's own refusal is reached
    gains(monkeypatch, 0.0, 0.0, 0.0)
    data = waves()
    short = {name: values[data["time"] < 70e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="ends before"):
        measure(short)


@pytest.mark.parametrize("device", ["q1", "q2", "q2d", "qref"])
def test_highest_vce_of_each_device(device):
    peaks = {"q1": 1.1, "q2": 1.2, "q2d": 1.0, "qref": 0.8}
    peaks[device] = 1.55
    figures = measure(waves(peaks=peaks))
    assert figures["vce_max_v"] == pytest.approx(1.55, abs=1e-6)
    assert figures[f"vce_{device}_max_v"] == pytest.approx(1.55, abs=1e-6)


def test_vce_before_the_watch_is_left_out():
    data = waves()
    data["vce_q2"] = np.where(data["time"] < 50e-9, 2.0, data["vce_q2"])
    assert measure(data)["vce_max_v"] == pytest.approx(1.2, abs=1e-6)


# FAILURES

@pytest.mark.parametrize("settle_db", [0.5, -0.5, 0.25, -0.25])
def test_moving_gain_fails(settle_db):
    with pytest.raises(MeasureError, match="still moves"):
        measure(waves(settle_db=settle_db))


def test_missing_device_fails(tmp_path):
    data = waves()
    del data["vce_q2d"]
    write(tmp_path / "blocker.dat", data)
    result = decks.post("blocker", tmp_path)
    assert result.returncode != 0
    assert "q2d" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "blocker.dat", waves())
    path = tmp_path / "blocker.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    result = decks.post("blocker", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = decks.post("blocker", tmp_path)
    assert result.returncode != 0
    assert "blocker.dat" in result.stderr


def test_run_ending_early_fails():
    data = waves()
    short = {name: values[data["time"] < 380e-9] for name, values in data.items()}
    with pytest.raises(MeasureError):
        measure(short)


def test_post_prints_figures(tmp_path):
    write(tmp_path / "blocker.dat", waves())
    result = decks.post("blocker", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert figures["wanted_gain_change_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(1.2, abs=1e-4)
