import math

import numpy as np
import pytest

from tests import decks, standin

from fulnar import function
from fulnar.function import COLUMNS, MeasureError, measure
from fulnar.spectrum import tone_amplitude
from fulnar.wrdata import DataError, read

DEVICES = ("q1", "q2", "qref")

# TIMES OF THE DECK AND ITS READS
# Typed here rather than taken from fulnar.function, so that a slip there moves the figures
TONE_START = 1510e-9
OFF_END = 410e-9
OFF_READS = (350e-9, 400e-9)
IDLE_READS = (1450e-9, 1500e-9)
GAIN_WINDOW = (1560e-9, 1610e-9)
# The reference ramps over the 10 ns before OFF_END, so its step is at 405 ns
REFERENCE_STEP = 405e-9


def bench_data(source=0.02, output=0.04, early_output=None, on=(0.9, 1.0, 0.8), off=(1.1, 0.9, 0.05),
               off_moves=(0.0, 0.0, 0.0), drift=0.0, vce_drift=0.0, supply=4e-3, vcc=2.0, emitter=4e-3,
               reference=100e-6, q2d=(0.7, 0.6), steer=0.0, steer_drift=0.0, logic=0.0, vdd_lv=1.2,
               overload=(), settle=None, step_delay=0.0):
    """Waveforms of the function bench with known figures.

    Vce of Q1, Q2 and Qref is on[k] after the reference comes up and off[k] before it, where it
    has moved by off_moves[k] from the first off read to the second. The idle supply current and
    every Vce change by the share drift and vce_drift from the first idle read to the second.
    early_output is the output amplitude from the tone's start to the gain window. Q2d's Vce is
    q2d[0] on and q2d[1] off, vcc_steer and vdd_lv draw steer and logic, and the overload output
    is high over each (start, stop) of overload. The reference ramps up over the 10 ns before
    OFF_END plus step_delay. The emitter current follows it at once, or settle(time after the step)
    gives it as a share of its final value.
    """
    start, stop = GAIN_WINDOW
    coarse = np.arange(0, TONE_START, 1e-9)
    fine = np.arange(TONE_START, stop + 1e-15, 10e-12)
    t = np.concatenate((coarse, fine))
    tone = 2 * np.pi * function.TONE * t
    tone_on = t >= TONE_START
    is_off = t < OFF_END
    ramp = np.clip((t - (OFF_END - 10e-9 + step_delay)) / 10e-9, 0.0, 1.0)
    if settle is None:
        emitter_share = ramp
    else:
        emitter_share = np.where(t >= REFERENCE_STEP + step_delay, settle(t - REFERENCE_STEP - step_delay), 0.0)
    first, second = IDLE_READS
    idle_slope = (t - first) / (second - first)
    off_slope = (t - OFF_READS[1]) / (OFF_READS[1] - OFF_READS[0])
    vce = {}
    for device, on_value, off_value, move in zip(DEVICES, on, off, off_moves):
        vce[device] = np.where(is_off, off_value + move * off_slope, on_value * (1 + vce_drift * idle_slope))
    output_amplitude = np.where(t < start, output if early_output is None else early_output, output)
    emit = np.full_like(t, 0.03)
    refe = np.full_like(t, 0.01)
    mid = emit + vce["q1"]
    high = np.zeros_like(t, dtype=bool)
    for begin, end in overload:
        high |= (t >= begin) & (t < end)
    return {
        "time": t,
        "v(source)": np.where(tone_on, source * np.sin(tone), 0.0),
        "v(rfout)": np.where(tone_on, output_amplitude * np.sin(tone + 1.0), 0.0),
        "v(vcc)": np.full_like(t, vcc),
        "supply": supply * (1 + drift * idle_slope),
        "reference": reference * ramp,
        "emit": emit,
        "mid": emit + vce["q1"],
        "coll": emit + vce["q1"] + vce["q2"],
        "ibias": refe + vce["qref"],
        "refe": refe,
        "emitter_current": emitter * emitter_share,
        "vcc_steer": mid + np.where(is_off, q2d[1], q2d[0]),
        "steer": steer * (1 + steer_drift * idle_slope),
        "vdd_lv": np.full_like(t, vdd_lv),
        "logic": np.full_like(t, logic),
        "overload": np.where(high, vdd_lv, 0.0),
    }


def write(path, data):
    names = COLUMNS
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_gain_of_a_known_tone():
    figures = measure(bench_data(source=0.02, output=0.04))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


def test_gain_catches_half_the_output():
    figures = measure(bench_data(source=0.02, output=0.02))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("early", [0.01, 0.08])
def test_gain_is_read_in_its_window(early):
    figures = measure(bench_data(source=0.02, output=0.04, early_output=early))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


def test_power_and_mirror_ratio():
    figures = measure(bench_data())
    assert figures["idle_current_ma"] == pytest.approx(4.0, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(8.0, rel=1e-6)
    assert figures["ic1_over_iref"] == pytest.approx(40.0, rel=1e-6)


def test_power_follows_the_supply_voltage():
    figures = measure(bench_data(vcc=1.9, supply=5e-3))
    assert figures["power_mw"] == pytest.approx(9.5, rel=1e-6)


def test_each_device_vce():
    figures = measure(bench_data(on=(0.9, 1.05, 0.75)))
    assert figures["vce_q1_dc_v"] == pytest.approx(0.9, abs=1e-9)
    assert figures["vce_q2_dc_v"] == pytest.approx(1.05, abs=1e-9)
    assert figures["vce_qref_dc_v"] == pytest.approx(0.75, abs=1e-9)


def test_power_counts_the_steering_and_logic_rails():
    # 1 mA on vcc_steer at 2 V (mid at 0.93 V and Q2d at 1.07 V) and 10 uA on vdd_lv at 1.2 V
    # add 2 mW and 0.012 mW
    figures = measure(bench_data(steer=1e-3, logic=10e-6, q2d=(1.07, 0.6)))
    assert figures["power_mw"] == pytest.approx(10.012, rel=1e-6)
    assert figures["idle_current_ma"] == pytest.approx(4.0, rel=1e-6)


def test_steering_and_logic_currents_in_high_gain():
    # Q2d's off current on vcc_steer and the logic's on vdd_lv, each read alone
    figures = measure(bench_data(steer=30e-6, logic=10e-6))
    assert figures["steer_idle_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["logic_idle_ua"] == pytest.approx(10.0, rel=1e-6)


def test_steering_current_is_read_at_the_second_read():
    # A drift inside the settling share moves the figure to the later read
    figures = measure(bench_data(steer=30e-6, steer_drift=0.01))
    assert figures["steer_idle_ua"] != pytest.approx(30.0, rel=1e-9)
    assert figures["steer_idle_ua"] == pytest.approx(30.3, rel=1e-6)


@pytest.mark.parametrize("drift", [0.2, -0.2])
def test_moving_steering_current_fails(drift):
    # 20 percent of 1 mA is 5 percent of the vcc current, above the settling share
    with pytest.raises(MeasureError, match="vcc_steer"):
        measure(bench_data(steer=1e-3, steer_drift=drift))


@pytest.mark.parametrize("overload, count", [
    ((), 0),
    (((720e-9, 760e-9),), 1),
    (((710e-9, 720e-9), (740e-9, 790e-9)), 2),
    (((0.0, 900e-9),), 1),
    (((250e-9, 290e-9),), 0),
])
def test_overload_trips_are_counted_from_the_watch(overload, count):
    # A trip before the watch starts is power-up; one high all along counts once
    assert measure(bench_data(overload=overload))["overload_trips"] == count


def test_overload_threshold_follows_the_logic_supply():
    data = bench_data(vdd_lv=1.08)
    data["overload"] = np.where(data["time"] > 720e-9, 0.6, 0.0)
    assert measure(data)["overload_trips"] == 1
    data["overload"] = np.where(data["time"] > 720e-9, 0.5, 0.0)
    assert measure(data)["overload_trips"] == 0


# WORST VCE IN EVERY ORDER

def test_highest_vce_is_q2d_when_q2d_is_higher():
    figures = measure(bench_data(on=(0.9, 1.0, 0.8), q2d=(1.4, 0.6)))
    assert figures["vce_dc_max_v"] == pytest.approx(1.4, abs=1e-9)
    assert figures["vce_q2d_dc_v"] == pytest.approx(1.4, abs=1e-9)


def test_highest_vce_with_ibias_off_of_q2d():
    figures = measure(bench_data(on=(0.9, 1.0, 0.8), q2d=(0.6, 1.5)))
    assert figures["vce_off_max_v"] == pytest.approx(1.5, abs=1e-9)

def test_highest_vce_is_q2_when_q2_is_higher():
    figures = measure(bench_data(on=(0.9, 1.3, 0.8), off=(1.0, 0.9, 0.05)))
    assert figures["vce_dc_max_v"] == pytest.approx(1.3, abs=1e-9)


def test_highest_vce_is_q1_when_q1_is_higher():
    figures = measure(bench_data(on=(1.25, 1.0, 0.8), off=(1.0, 0.9, 0.05)))
    assert figures["vce_dc_max_v"] == pytest.approx(1.25, abs=1e-9)


def test_highest_vce_is_qref_when_qref_is_higher():
    figures = measure(bench_data(on=(0.9, 1.0, 1.35), off=(1.1, 0.9, 0.05)))
    assert figures["vce_dc_max_v"] == pytest.approx(1.35, abs=1e-9)
    assert figures["vce_off_max_v"] == pytest.approx(1.1, abs=1e-9)


def test_highest_vce_with_ibias_off_counts():
    figures = measure(bench_data(on=(0.9, 1.0, 0.8), off=(1.7, 0.9, 0.05)))
    assert figures["vce_off_max_v"] == pytest.approx(1.7, abs=1e-9)
    assert figures["vce_dc_max_v"] == pytest.approx(1.7, abs=1e-9)


@pytest.mark.parametrize("off, highest", [((0.5, 1.2, 0.3), 1.2), ((0.5, 0.6, 1.2), 1.2)])
def test_highest_vce_with_ibias_off_of_q2_and_qref(off, highest):
    figures = measure(bench_data(on=(0.9, 1.0, 0.8), off=off))
    assert figures["vce_off_max_v"] == pytest.approx(highest, abs=1e-9)
    assert figures["vce_dc_max_v"] == pytest.approx(highest, abs=1e-9)


# BIAS SETTLING AFTER THE REFERENCE

def exponential(tau, start=0.0):
    """Share of the final value that rises from start with the time constant tau."""
    return lambda t: 1 - (1 - start) * np.exp(-t / tau)


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
@pytest.mark.parametrize("start", [0.0, 2.0])
def test_bias_settle_of_an_exponential(tau, start):
    # From below and from twice the final value, an exponential is within 1 percent at tau ln 100
    # times the share of its start's distance, 100 ns ln 100 = 0.4605 us from below
    figures = measure(bench_data(settle=exponential(tau, start)))
    expected = tau * math.log(100 * abs(1 - start))
    assert figures["bias_settle_us"] == pytest.approx(expected * 1e6, abs=0.002)


def test_bias_settle_of_a_slow_tail_near_the_limit():
    # A 217 ns time constant settles in 1.0 us and leaves 0.64 percent at the idle read, which
    # read alone as the final value would give 0.89 us
    tau = 1e-6 / math.log(100)
    figures = measure(bench_data(settle=exponential(tau)))
    assert figures["bias_settle_us"] == pytest.approx(1.0, abs=0.003)


@pytest.mark.parametrize("delay", [0.0, 200e-9])
def test_bias_settle_counts_from_the_reference_step(delay):
    # The reference and Ic1 both move later by delay, so the figure stays tau ln 100
    figures = measure(bench_data(settle=exponential(50e-9), step_delay=delay))
    assert figures["bias_settle_us"] == pytest.approx(50e-9 * math.log(100) * 1e6, abs=0.002)


def test_bias_settle_is_the_last_exit_from_the_band():
    # Settled at 0.23 us, then 2 percent high from 700 to 800 ns, so in the band from 800.5 ns on
    def settle(t):
        bump = np.interp(t + 405e-9, [699e-9, 700e-9, 800e-9, 801e-9], [0.0, 0.02, 0.02, 0.0])
        return 1 - np.exp(-t / 50e-9) + bump
    figures = measure(bench_data(settle=settle))
    assert figures["bias_settle_us"] == pytest.approx(0.3955, abs=0.002)


@pytest.mark.parametrize("settle", [exponential(232e-9), exponential(300e-9), exponential(2e-6), lambda t: t / 1e-6])
def test_bias_that_does_not_settle_by_the_idle_read_fails(settle):
    # In the band 1.07 us after the step, between the idle reads, then 1.38 us at 300 ns, a slower
    # exponential, and a ramp that never settles
    with pytest.raises(MeasureError, match="Ic1"):
        measure(bench_data(settle=settle))


def test_bias_ringing_at_the_idle_read_fails():
    with pytest.raises(MeasureError, match="does not settle"):
        measure(bench_data(settle=lambda t: 1 + 0.005 * np.cos(2 * np.pi * t / 200e-9)))


def test_reference_that_never_steps_fails():
    data = bench_data()
    data["reference"] = np.full_like(data["time"], 100e-6)
    with pytest.raises(MeasureError, match="never rises"):
        measure(data)


def test_missing_emitter_current_fails(tmp_path):
    data = bench_data()
    names = [name for name in COLUMNS if name != "emitter_current"]
    with open(tmp_path / "function.dat", "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in np.column_stack([data[name] for name in names]):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    result = decks.post("function", tmp_path)
    assert result.returncode != 0
    assert "emitter_current" in result.stderr
    assert result.stdout == ""


def test_idle_is_read_after_a_bias_settling_of_1_us():
    assert function.IDLE_READS[0] > REFERENCE_STEP + 1e-6


# READ TIMES

@pytest.mark.parametrize("drift", [0.004, -0.004])
def test_idle_is_read_at_the_second_read(drift):
    # Inside the settling share, so the figures must come from the second read alone
    figures = measure(bench_data(drift=drift, vce_drift=drift))
    assert figures["idle_current_ma"] == pytest.approx(4.0 * (1 + drift), rel=1e-6)
    assert figures["power_mw"] == pytest.approx(8.0 * (1 + drift), rel=1e-6)
    assert figures["vce_q2_dc_v"] == pytest.approx(1.0 * (1 + drift), abs=1e-9)


@pytest.mark.parametrize("move", [0.004, -0.004])
def test_ibias_off_is_read_at_the_second_read(move):
    figures = measure(bench_data(off=(1.1, 0.9, 0.05), off_moves=(move, 0.0, 0.0)))
    assert figures["vce_off_max_v"] == pytest.approx(1.1, abs=1e-9)


def test_idle_is_read_before_the_tone():
    assert function.IDLE_READS[1] < TONE_START


@pytest.mark.parametrize("move", [0.002, -0.002])
def test_lower_vce_may_move_within_the_share_of_the_highest(move):
    # Qref moves by 4 percent of its own Vce but by 0.18 percent of the highest
    figures = measure(bench_data(off=(1.1, 0.9, 0.05), off_moves=(0.0, 0.0, move)))
    assert figures["vce_off_max_v"] == pytest.approx(1.1, abs=1e-9)


# FAILURES

@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_moving_idle_current_fails(drift):
    with pytest.raises(MeasureError, match="idle supply current"):
        measure(bench_data(drift=drift))


@pytest.mark.parametrize("moves", [(0.01, 0.0, 0.0), (-0.01, 0.0, 0.0), (0.0, 0.0, 0.01), (0.0, -0.01, 0.0)])
def test_moving_ibias_off_state_fails(moves):
    # The highest Vce in the first two cases, a lower one in the others
    with pytest.raises(MeasureError, match="still moves"):
        measure(bench_data(off=(1.1, 0.9, 0.05), off_moves=moves))


@pytest.mark.parametrize("supply", [-4e-3, 0.0])
def test_supply_current_not_positive_fails(supply):
    with pytest.raises(MeasureError, match="not positive"):
        measure(bench_data(supply=supply))


def test_negative_supply_voltage_fails():
    with pytest.raises(MeasureError, match="supply voltage"):
        measure(bench_data(vcc=-2.0))


@pytest.mark.parametrize("reference", [-100e-6, 0.0])
def test_reference_current_not_positive_fails(reference):
    with pytest.raises(MeasureError, match="reference current"):
        measure(bench_data(reference=reference))


def test_negative_emitter_current_fails():
    with pytest.raises(MeasureError, match="emitter current"):
        measure(bench_data(emitter=-4e-3))


def test_post_script_fails_on_swapped_supply_sign(tmp_path):
    write(tmp_path / "function.dat", bench_data(supply=-4e-3))
    result = decks.post("function", tmp_path)
    assert result.returncode != 0
    assert "not positive" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1


@pytest.mark.parametrize("folder", [None, ""])
def test_post_script_refuses_the_current_folder(tmp_path, folder):
    # A good file in the current folder must not be read when SIGNOFF_DIR is unset or empty
    write(tmp_path / "function.dat", bench_data())
    result = decks.post("function", folder, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_garbled_line_fails(tmp_path, monkeypatch):
    path = tmp_path / "function.dat"
    write(path, bench_data())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1


@pytest.mark.parametrize("garble", [b"\xff\xfe", b"\0\0\0"])
def test_unreadable_bytes_fail(tmp_path, garble):
    path = tmp_path / "function.dat"
    write(path, bench_data())
    raw = path.read_bytes()
    path.write_bytes(raw[:5000] + garble + raw[5000:])
    result = decks.post("function", tmp_path)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "function.dat" in result.stderr
    assert result.stdout == ""


def test_nan_fails(tmp_path):
    path = tmp_path / "function.dat"
    data = bench_data()
    data["v(rfout)"][200] = np.nan
    write(path, data)
    with pytest.raises(DataError, match="NaN"):
        read(path, COLUMNS)


def test_run_ending_early_fails():
    data = bench_data()
    short = {name: values[data["time"] < 400e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="outside the run"):
        measure(short)


def test_written_file_round_trips(tmp_path, monkeypatch, capsys):
    write(tmp_path / "function.dat", bench_data())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 0
    assert "gain_db = 12.04" in capsys.readouterr().out


# DECK ON A STAND-IN

SOURCE = 0.02


def standin_figures():
    """The function figures of the stand-in, by hand."""
    # A single tone of amplitude x gives G1 x - 3/4 G3 x^3 at its own frequency
    x = standin.input_voltage(SOURCE)
    output = standin.output_voltage(standin.G1 * x - 0.75 * standin.G3 * x**3)
    q1 = standin.VDD - (standin.R_COLL + standin.R_Q2) * standin.IC1 - standin.R_EMIT * standin.IE1
    current = standin.IC1 + standin.IREF + standin.VDD / standin.R_DIVIDER
    return {
        # Q1's collectors sit at vdd while the reference is off
        "vce_off_max_v": standin.VDD,
        "vce_q1_dc_v": q1,
        "vce_q2_dc_v": standin.R_Q2 * standin.IC1,
        "vce_qref_dc_v": standin.R_REF * standin.IREF,
        # vcc_steer sits at vdd above mid
        "vce_q2d_dc_v": (standin.R_COLL + standin.R_Q2) * standin.IC1,
        "overload_trips": 0,
        # The stand-in draws nothing from vcc_steer and vdd_lv
        "steer_idle_ua": 0.0,
        "logic_idle_ua": 0.0,
        "vce_dc_max_v": standin.VDD,
        "idle_current_ma": current * 1e3,
        "power_mw": standin.VDD * current * 1e3,
        "ic1_over_iref": standin.IE1 / standin.IREF,
        # Ic1 follows the reference's 10 ns ramp, within 1 percent 4.9 ns after its middle
        "bias_settle_us": 0.0049,
        "gain_db": 20 * math.log10(2 * output / SOURCE),
    }


def misses(figures):
    """Figures of the stand-in run that are off their hand value, with both values."""
    expected = standin_figures()
    tolerance = {"gain_db": 0.005, "idle_current_ma": 1e-4 * 4.2, "power_mw": 1e-4 * 8.4, "ic1_over_iref": 1e-3,
                 "bias_settle_us": 2e-4}
    return {name: (figures.get(name), value) for name, value in expected.items()
            if figures.get(name) is None or abs(figures[name] - value) > tolerance.get(name, 1e-4)}


def test_standin_hand_values():
    figures = standin_figures()
    assert figures["vce_q1_dc_v"] == pytest.approx(1.1596, abs=1e-9)
    assert figures["power_mw"] == pytest.approx(8.4, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(14.4527, abs=1e-4)


def test_deck_on_standin(tmp_path):
    decks.simulate("function", tmp_path, "standin.spice")
    result = decks.post("function", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = decks.figures(result.stdout)
    assert set(figures) == set(standin_figures())
    assert misses(figures) == {}
    data = read(tmp_path / "function.dat", COLUMNS)
    source = tone_amplitude(data["time"], data["v(source)"], function.TONE, *GAIN_WINDOW)
    assert abs(source) == pytest.approx(SOURCE, rel=1e-3)


@pytest.mark.parametrize("patch, sign", [
    ("function_coll_from_vcc.patch", "vce_q2_dc_v"),
    ("function_supply_sign.patch", "not positive"),
    ("function_ports_swapped.patch", "0 V at rfout"),
])
def test_deck_test_catches_planted_bug(tmp_path, patch, sign):
    # sign is the figure off its hand value, or the post script's message when it fails
    decks.simulate("function", tmp_path, "standin.spice", patch=patch)
    result = decks.post("function", tmp_path)
    if result.returncode == 0:
        assert sign in misses(decks.figures(result.stdout))
    else:
        assert sign in result.stderr
        assert result.stdout == ""


def test_failed_run_leaves_no_data(tmp_path):
    write(tmp_path / "function.dat", bench_data())
    assert decks.post("function", tmp_path).returncode == 0
    result = decks.post_after_failed_run("function", tmp_path, lambda: decks.post("function", tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""
