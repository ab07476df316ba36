import numpy as np
import pytest

from tests import decks, posts
from tests.test_blocker import write

from fulnar.detector import MeasureError, measure

TONE = 2.44e9
START = 20e-9
RAMP = 200e-9
END = 440e-9


def level(t, low=-40.0, span=30.0):
    """The bench's ramp in dBm: up span dB from START over RAMP, and down again."""
    up = np.clip(t - START, 0, RAMP)
    down = np.clip(t - START - RAMP, 0, RAMP)
    return low + span / RAMP * (up - down)


def time_at(dbm, rising, low=-40.0, span=30.0):
    share = (dbm - low) / span * RAMP
    return START + share if rising else START + 2 * RAMP - share


def waves(set_dbm=-25.0, clear_dbm=-27.0, q2_dbm=-22.0, vdd_lv=1.2, extra=(), step=10e-12):
    """Detector waveforms: the flag high between the set level on the way up and the clear level on the
    way down, and Q2's Vce peak reaching 1.5 V at q2_dbm. extra adds (start, stop) pulses of the flag."""
    t = np.arange(0, END + step / 2, step)
    dbm = level(t)
    # 2 sqrt(2 R P) is the open-circuit peak of a source of available power P
    source = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10)) * np.sin(2 * np.pi * TONE * t)
    high = (t >= time_at(set_dbm, True)) & (t < time_at(clear_dbm, False))
    for start, stop in extra:
        high |= (t >= start) & (t < stop)
    # Q2's swing grows with the tone, 1.5 V at q2_dbm on the way up
    swing = 0.4 * 10 ** ((dbm - q2_dbm) / 20)
    vce_q2 = 1.1 + swing * np.sin(2 * np.pi * TONE * t)
    return {
        "time": t,
        "source": source,
        "flag": np.where(high, vdd_lv, 0.0),
        "vdd_lv": np.full_like(t, vdd_lv),
        "vce_q2": vce_q2,
    }


# KNOWN ANSWERS

def test_set_clear_and_q2_levels():
    figures = measure(waves(set_dbm=-25.0, clear_dbm=-27.0, q2_dbm=-22.0))
    assert figures["set_dbm"] == pytest.approx(-25.0, abs=0.15)
    assert figures["clear_dbm"] == pytest.approx(-27.0, abs=0.15)
    assert figures["hysteresis_db"] == pytest.approx(2.0, abs=0.2)
    # Q2's peak first reaches 1.5 V at the crest of a period, within a period's 0.02 dB of ramp
    assert figures["q2_limit_dbm"] == pytest.approx(-22.0, abs=0.15)
    assert figures["set_margin_db"] == pytest.approx(3.0, abs=0.2)
    assert figures["flag_sets"] == 1


@pytest.mark.parametrize("set_dbm, clear_dbm", [(-21.0, -29.0), (-29.0, -33.0)])
def test_levels_follow_the_edges(set_dbm, clear_dbm):
    figures = measure(waves(set_dbm=set_dbm, clear_dbm=clear_dbm, q2_dbm=-16.0))
    assert figures["set_dbm"] == pytest.approx(set_dbm, abs=0.15)
    assert figures["clear_dbm"] == pytest.approx(clear_dbm, abs=0.15)


def test_tone_level_from_the_source_amplitude():
    # A source of twice the amplitude is 6 dB more, read from the waveform and not from the ramp
    data = waves()
    data["source"] = 2 * data["source"]
    figures = measure(data)
    assert figures["set_dbm"] == pytest.approx(-25.0 + 6.02, abs=0.15)
    assert figures["q2_limit_dbm"] == pytest.approx(-22.0 + 6.02, abs=0.15)


def test_negative_set_margin():
    figures = measure(waves(set_dbm=-20.0, clear_dbm=-24.0, q2_dbm=-22.0))
    assert figures["set_margin_db"] == pytest.approx(-2.0, abs=0.2)


def test_flag_threshold_follows_the_logic_supply():
    figures = measure(waves(vdd_lv=1.08))
    assert figures["set_dbm"] == pytest.approx(-25.0, abs=0.15)


def test_chatter_counts_sets_and_keeps_first_set_and_last_clear():
    # A second pulse on the way up, after a short drop, counts twice but moves neither level
    t_set = time_at(-25.0, True)
    data = waves(set_dbm=-25.0, clear_dbm=-27.0)
    drop = (data["time"] >= t_set + 5e-9) & (data["time"] < t_set + 6e-9)
    data["flag"][drop] = 0.0
    figures = measure(data)
    assert figures["flag_sets"] == 2
    assert figures["set_dbm"] == pytest.approx(-25.0, abs=0.15)
    assert figures["clear_dbm"] == pytest.approx(-27.0, abs=0.15)


# REFUSED WAVEFORMS

def test_flag_never_sets_fails():
    data = waves()
    data["flag"][:] = 0.0
    with pytest.raises(MeasureError, match="never sets"):
        measure(data)


def test_flag_high_before_the_tone_fails():
    with pytest.raises(MeasureError, match="before the tone"):
        measure(waves(extra=((0.0, 5e-9),)))


def test_flag_high_at_the_end_fails():
    with pytest.raises(MeasureError, match="end of the run"):
        measure(waves(extra=((430e-9, END + 1e-9),)))


def test_flag_set_only_on_the_way_down_fails():
    data = waves()
    t = data["time"]
    data["flag"] = np.where((t >= time_at(-20.0, False)) & (t < time_at(-27.0, False)), 1.2, 0.0)
    with pytest.raises(MeasureError, match="falls"):
        measure(data)


def test_q2_never_at_limit_fails():
    with pytest.raises(MeasureError, match="Q2 stays below"):
        measure(waves(q2_dbm=-5.0))


def test_tone_that_does_not_fall_again_fails():
    data = waves()
    t = data["time"]
    rising = -40.0 + 30.0 * np.clip(t - START, 0, 2 * RAMP) / (2 * RAMP)
    data["source"] = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (rising / 10)) * np.sin(2 * np.pi * TONE * t)
    with pytest.raises(MeasureError, match="ends at -10"):
        measure(data)


def test_short_run_fails():
    data = {name: values[:50] for name, values in waves().items()}
    with pytest.raises(MeasureError, match="fewer than three windows"):
        measure(data)


# THE POST SCRIPT

def test_post_prints_figures(tmp_path):
    write(tmp_path / "detector.dat", waves(step=20e-12))
    result = decks.post("detector", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert figures["set_dbm"] == pytest.approx(-25.0, abs=0.15)
    assert figures["clear_dbm"] == pytest.approx(-27.0, abs=0.15)
    assert figures["q2_limit_dbm"] == pytest.approx(-22.0, abs=0.15)
    assert figures["set_margin_db"] == pytest.approx(3.0, abs=0.2)


def test_missing_column_fails(tmp_path):
    data = waves(step=20e-12)
    del data["vce_q2"]
    write(tmp_path / "detector.dat", data)
    posts.assert_fails(decks.post("detector", tmp_path), "vce_q2")


def test_missing_file_fails(tmp_path):
    posts.missing_file("detector", tmp_path)


@pytest.mark.parametrize("case, message", posts.BAD_FILES[:5])
def test_garbled_file_fails(tmp_path, case, message):
    posts.bad_file("detector", tmp_path, case, message)


@pytest.mark.parametrize("signoff_dir", [None, ""])
def test_post_needs_signoff_dir(tmp_path, signoff_dir):
    posts.current_folder("detector", tmp_path, lambda path: write(path, waves(step=20e-12)), signoff_dir)
