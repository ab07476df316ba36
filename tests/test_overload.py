import math

import numpy as np
import pytest

from tests import decks
from tests.test_blocker import write

from fulnar.overload import CLOCK, HOLD, MeasureError, first, measure

END = 452e-9


def waves(entry=120e-9, release=END + HOLD + 10e-9, toggles=(), again=None, peaks=None, flag_clear=END + 15e-9,
          peak_at=130e-9):
    """Protection waveforms: low gain from entry to release, back in high gain for each (start, stop)
    of toggles, and low gain again from the time again.

    vb2d sits on the tap (0.75 vcc) in high gain and on vb2 (0.875 vcc) in low gain. Every half
    nanosecond is a point, and whole nanoseconds are exact.
    """
    t = np.arange(3601) / 2e9
    low = (t >= entry) & (t < release)
    for start, stop in toggles:
        low &= ~((t >= start) & (t < stop))
    if again is not None:
        low |= t >= again
    tap = np.full_like(t, 1.5)
    vb2 = np.full_like(t, 1.75)
    data = {
        "time": t,
        "source": np.zeros_like(t),
        "tap": tap,
        "vb2": vb2,
        "vb2d": np.where(low, vb2, tap),
        "flag": np.where((t >= entry - 2e-9) & (t < flag_clear), 1.2, 0.0),
        "overload": np.where(low, 1.2, 0.0),
        "vdd_lv": np.full_like(t, 1.2),
    }
    peaks = peaks or {"q1": 1.1, "q2": 1.3, "q2d": 1.2, "qref": 0.8}
    bump = np.exp(-(((t - peak_at) / 2e-9) ** 2))
    for device, peak in peaks.items():
        data[f"vce_{device}"] = 0.7 + (peak - 0.7) * bump
    return data


# KNOWN ANSWERS

def test_trip_time_and_input_power():
    # Half way up the amplitude ramp is 6 dB below the blocker's -10 dBm
    figures = measure(waves(entry=100e-9))
    assert figures["trip_ns"] == pytest.approx(50.0, abs=0.6)
    assert figures["trip_dbm"] == pytest.approx(-16.02, abs=0.1)


@pytest.mark.parametrize("late", [-0.5, 0.5, 3.0])
def test_release_error_in_clocks(late):
    figures = measure(waves(release=END + HOLD + late * CLOCK))
    assert figures["release_error_clocks"] == pytest.approx(late, abs=0.02)
    assert figures["release_us"] == pytest.approx((HOLD + late * CLOCK) * 1e6, abs=1e-3)


def test_hold_is_32_clocks_of_32_mhz():
    # Released two clocks after 1 us, the 32 clocks of 31.25 ns that follow the blocker's end at 452 ns
    figures = measure(waves(release=452e-9 + 1e-6 + 2 * 31.25e-9))
    assert figures["release_error_clocks"] == pytest.approx(2.0, abs=0.02)
    assert figures["release_us"] == pytest.approx(1.0625, abs=1e-3)


def test_trip_at_the_start_of_the_ramp():
    # Low gain from the first point of the ramp, at 50 ns exactly, trips at no amplitude
    figures = measure(waves(entry=50e-9))
    assert figures["trip_ns"] == 0.0
    assert figures["trip_dbm"] == -math.inf


@pytest.mark.parametrize("condition, after, found", [
    ([False, False, True, True], 2.0, 2.0),
    ([True, False, False, True], 1.0, 3.0),
    ([False, True, True, False], 0.0, 1.0),
])
def test_first_point_at_or_after(condition, after, found):
    assert first(np.array([0.0, 1.0, 2.0, 3.0]), np.array(condition), after, "x") == found


def test_flag_clear_at_the_blocker_end():
    assert measure(waves(flag_clear=END))["flag_clear_ns"] == 0.0


def test_flag_clear_time():
    assert measure(waves(flag_clear=END + 20e-9))["flag_clear_ns"] == pytest.approx(20.0, abs=0.6)


@pytest.mark.parametrize("toggles, count", [((), 0), (((200e-9, 210e-9),), 1),
                                            (((200e-9, 210e-9), (300e-9, 320e-9)), 2)])
def test_toggles_while_the_blocker_lasts(toggles, count):
    assert measure(waves(toggles=toggles))["gain_toggles"] == count


@pytest.mark.parametrize("release, count", [(400e-9, 1), (END - 0.5e-9, 1), (END + HOLD + 10e-9, 0)])
def test_release_before_the_blocker_ends_is_a_toggle(release, count):
    assert measure(waves(release=release))["gain_toggles"] == count


def test_vce_from_the_start_of_the_run():
    figures = measure(waves(peaks={"q1": 1.1, "q2": 1.7, "q2d": 1.2, "qref": 0.8}, peak_at=20e-9))
    assert figures["vce_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["vce_q2_max_v"] == pytest.approx(1.7, abs=1e-6)


@pytest.mark.parametrize("device", ["q1", "q2", "q2d", "qref"])
def test_highest_vce_of_each_device(device):
    peaks = {"q1": 1.1, "q2": 1.3, "q2d": 1.2, "qref": 0.8}
    peaks[device] = 1.7
    figures = measure(waves(peaks=peaks))
    assert figures["vce_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures[f"vce_{device}_max_v"] == pytest.approx(1.7, abs=1e-6)


# FAILURES

def test_no_trip_fails():
    with pytest.raises(MeasureError, match="after the blocker has gone|never"):
        measure(waves(entry=2e-6))


def test_no_release_fails():
    with pytest.raises(MeasureError, match="high gain"):
        measure(waves(release=5e-6))


def test_low_gain_again_after_release_fails():
    with pytest.raises(MeasureError, match="again"):
        measure(waves(again=1700e-9))


def test_trip_after_the_blocker_has_gone_fails():
    with pytest.raises(MeasureError, match="after the blocker has gone"):
        measure(waves(entry=600e-9, release=1600e-9))


def test_low_gain_before_the_blocker_fails():
    with pytest.raises(MeasureError, match="before the blocker"):
        measure(waves(entry=20e-9))


def test_short_run_fails():
    data = waves()
    short = {name: values[data["time"] < 1400e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="ends"):
        measure(short)


def test_run_too_short_for_the_whole_release_fails():
    # An early release lies inside the run, but the run ends before a late one could be seen
    data = waves(release=END + HOLD - 0.5 * CLOCK)
    short = {name: values[data["time"] < 1480e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="before the release can be seen"):
        measure(short)


def test_missing_column_fails(tmp_path):
    data = waves()
    del data["vb2d"]
    write(tmp_path / "overload.dat", data)
    result = decks.post("overload", tmp_path)
    assert result.returncode != 0
    assert "vb2d" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = decks.post("overload", tmp_path)
    assert result.returncode != 0
    assert "overload.dat" in result.stderr


def test_post_prints_figures(tmp_path):
    write(tmp_path / "overload.dat", waves())
    result = decks.post("overload", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert figures["gain_toggles"] == 0
    assert figures["release_error_clocks"] == pytest.approx(0.32, abs=0.02)
