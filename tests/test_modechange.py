import numpy as np
import pytest

from tests import decks
from tests.test_blocker import write

from fulnar.modechange import MeasureError, measure

WANTED = 2.44e9


def waves(high_db=18.0, low_db=3.0, low_delay=20e-9, high_delay=20e-9, drift_db=0.0, peaks=None, bumps=()):
    """A wanted tone whose gain steps from high_db to low_db at 200 ns plus low_delay and back at
    500 ns plus high_delay. drift_db ramps the gain over the last 150 ns, and each (start, stop, db)
    of bumps adds db over that time."""
    t = np.arange(0, 800e-9 + 1e-12, 10e-12)
    gain = np.where((t >= 200e-9 + low_delay) & (t < 500e-9 + high_delay), low_db, high_db)
    gain = gain + drift_db * np.clip((t - 650e-9) / 150e-9, 0, 1)
    for start, stop, db in bumps:
        gain = gain + np.where((t >= start) & (t < stop), db, 0.0)
    source = 0.02 * np.sin(2 * np.pi * WANTED * t)
    data = {"time": t, "source": source,
            "rfout": 0.5 * 10 ** (gain / 20) * 0.02 * np.sin(2 * np.pi * WANTED * t + 0.4)}
    peaks = peaks or {"q1": 1.0, "q2": 1.2, "q2d": 1.1, "qref": 0.8}
    bump = np.exp(-(((t - 210e-9) / 1e-9) ** 2))
    for device, peak in peaks.items():
        data[f"vce_{device}"] = 0.7 + (peak - 0.7) * bump
    return data


# KNOWN ANSWERS

def test_gains_of_both_modes():
    figures = measure(waves(18.0, 3.0))
    assert figures["gain_high_db"] == pytest.approx(18.0, abs=0.05)
    assert figures["gain_low_db"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("low_delay, high_delay", [(30e-9, 100e-9), (100e-9, 30e-9)])
def test_settling_of_the_slower_change(low_delay, high_delay):
    # A window that holds 10 ns of the old gain is still more than 1 dB off, so each change settles at the end of
    # the first window that starts after the step
    figures = measure(waves(low_delay=low_delay, high_delay=high_delay))
    assert figures["settle_low_us"] == pytest.approx((low_delay + 50e-9) * 1e6, abs=1e-6)
    assert figures["settle_high_us"] == pytest.approx((high_delay + 50e-9) * 1e6, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(0.15, abs=1e-6)


def test_no_change_settles_within_one_window():
    figures = measure(waves(3.0, 3.0))
    assert figures["settle_us"] == pytest.approx(0.05, abs=1e-6)


def test_gain_within_1_db_counts_as_settled():
    # Low gain comes 0.8 dB high from 220 to 300 ns, then final: the first window that starts
    # after the step, 220 to 270 ns, is within 1 dB
    figures = measure(waves(bumps=((220e-9, 300e-9, 0.8),)))
    assert figures["settle_low_us"] == pytest.approx(0.07, abs=1e-6)
    assert figures["gain_low_db"] == pytest.approx(3.0, abs=0.01)


def test_bump_before_the_final_windows_is_left_out():
    # The final windows of low gain start from 350 ns to 450 ns, so a 3 dB bump from 340 to 350 ns
    # touches none of them
    figures = measure(waves(bumps=((340e-9, 350e-9, 3.0),)))
    assert figures["gain_low_db"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("device", ["q1", "q2", "q2d", "qref"])
def test_highest_vce_of_each_device(device):
    peaks = {"q1": 1.0, "q2": 1.2, "q2d": 1.1, "qref": 0.8}
    peaks[device] = 1.65
    assert measure(waves(peaks=peaks))["vce_max_v"] == pytest.approx(1.65, abs=1e-6)


# FAILURES

@pytest.mark.parametrize("drift_db", [2.0, 1.1])
def test_gain_still_moving_at_the_end_fails(drift_db):
    # A drift of 1.1 dB over the last 150 ns moves the final windows by about 0.73 dB
    with pytest.raises(MeasureError, match="still moves by .* dB in the last 150 ns before 800 ns"):
        measure(waves(drift_db=drift_db))


@pytest.mark.parametrize("bump", [(480e-9, 500e-9, 1.5), (350e-9, 360e-9, 3.0)], ids=["last", "first"])
def test_bump_in_a_final_window_fails(bump):
    # A bump in the last 20 ns before the toggle at 500 ns, or in the first 10 ns of the final span,
    # moves one final window by about 0.65 dB
    with pytest.raises(MeasureError, match="still moves by .* dB in the last 150 ns before 500 ns"):
        measure(waves(bumps=(bump,)))


def test_short_run_fails():
    data = waves()
    short = {name: values[data["time"] < 700e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="ends"):
        measure(short)


def test_missing_device_fails(tmp_path):
    data = waves()
    del data["vce_q1"]
    write(tmp_path / "modechange.dat", data)
    result = decks.post("modechange", tmp_path)
    assert result.returncode != 0
    assert "q1" in result.stderr


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "modechange.dat", waves())
    path = tmp_path / "modechange.dat"
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    result = decks.post("modechange", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
