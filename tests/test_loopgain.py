import math

import numpy as np
import pytest
from pytest import approx

from fulnar import loopgain
from fulnar.loopgain import LoopError
from fulnar.wrdata import DataError

FREQUENCY = np.logspace(3, 10, 351)


def poles(gain, *corners):
    def loop(frequency):
        value = gain * np.ones_like(frequency, dtype=complex)
        for corner in corners:
            value = value / (1 + 1j * frequency / corner)
        return value
    return loop


# Device side of the break: a current output (1 Mohm), or as heavily loaded as the network side
LOADS = {"current": (1e6, 0.1e-12), "balanced": (3.8e3, 1e-12)}


def two_port(loop, frequency, load="current"):
    """Admittances of a loaded, slightly bilateral break whose loop gain is loop(frequency).

    With T = (y21 - y12) / (y11 + 2 y12 + y22), y21 follows from T and the other three.
    """
    omega = 2 * math.pi * frequency
    resistance, capacitance = LOADS[load]
    y11 = 1 / 3.8e3 + 1j * omega * 5e-12
    y22 = 1 / resistance + 1j * omega * capacitance
    y12 = -1j * omega * 10e-15
    y21 = loop(frequency) * (y11 + 2 * y12 + y22) + y12
    return y11, y12, y21, y22


def injections(loop, frequency=FREQUENCY, injected=1.0, load="current"):
    """va, vc of a 1 V series source from a to c, and ic of `injected` driven into the break."""
    y11, y12, y21, y22 = two_port(loop, frequency, load)
    total = y11 + y12 + y21 + y22
    va = (y12 + y22) / total
    vc = va - 1
    ic = injected * (y21 + y22) / total
    return va, vc, ic


# LOOP GAIN

@pytest.mark.parametrize("load", LOADS)
def test_loop_gain_of_a_loaded_bilateral_break(load):
    loop = poles(8.0, 1e6, 30e6)
    assert loopgain.loop_gain(*injections(loop, load=load)) == approx(loop(FREQUENCY), rel=1e-9)


def test_loop_gain_scales_with_the_injected_current():
    loop = poles(8.0, 1e6, 30e6)
    assert loopgain.loop_gain(*injections(loop, injected=2.0), injected=2.0) == approx(loop(FREQUENCY), rel=1e-9)


@pytest.mark.parametrize("load", LOADS)
def test_three_equal_poles_by_hand(load):
    # T = 2 sqrt 2 / (1 + j f / 10 MHz)^3 has |T| = 2 sqrt 2 / sqrt 2^3 = 1 at 10 MHz, where each pole
    # turns 45 degrees, so the phase is -135 degrees and the margin 45 degrees.
    gain = loopgain.loop_gain(*injections(poles(2 * math.sqrt(2), 10e6, 10e6, 10e6), load=load))
    result = loopgain.margins(FREQUENCY, gain)
    assert result.worst.margin_deg == approx(45.0, abs=0.05)
    assert result.worst.frequency == approx(10e6, rel=2e-3)
    assert result.low_gain_db == approx(20 * math.log10(2 * math.sqrt(2)), abs=1e-3)
    assert len(result.crossings) == 1 and not result.crossings[0].rising


@pytest.mark.parametrize("load", LOADS)
def test_two_poles_by_hand(load):
    # T = sqrt 202 / ((1 + j f / 1 MHz)(1 + j f / 10 MHz)) has |T| = sqrt 202 / (sqrt 101 sqrt 2) = 1 at
    # 10 MHz, with phase -atan(10) - 45 degrees, so the margin is 135 - atan(10) = 50.71 degrees.
    gain = loopgain.loop_gain(*injections(poles(math.sqrt(202), 1e6, 10e6), load=load))
    result = loopgain.margins(FREQUENCY, gain)
    assert result.worst.margin_deg == approx(135 - math.degrees(math.atan(10)), abs=0.05)
    assert result.worst.frequency == approx(10e6, rel=2e-3)
    figures = loopgain.figures(result)
    assert figures["loop_phase_margin_deg"] == approx(50.71, abs=0.05)
    assert figures["loop_unity_mhz"] == approx(10.0, rel=2e-3)
    assert figures["loop_gain_low_db"] == approx(10 * math.log10(202), abs=1e-3)
    assert figures["loop_crossings"] == 1


def test_margin_below_zero_by_hand():
    # T = K / (1 + j f / 10 MHz)^3 with K = 1 / cos(70 deg)^3 has |T| = 1 where each pole turns 70 degrees,
    # at 10 MHz tan(70 deg), so the phase is -210 degrees and the margin -30 degrees
    result = loopgain.margins(FREQUENCY, poles(1 / math.cos(math.radians(70)) ** 3, 10e6, 10e6, 10e6)(FREQUENCY))
    assert result.worst.margin_deg == approx(-30.0, abs=0.2)
    assert result.worst.frequency == approx(10e6 * math.tan(math.radians(70)), rel=2e-3)


def test_twice_the_gain_moves_the_margin():
    single = loopgain.margins(FREQUENCY, poles(math.sqrt(202), 1e6, 10e6)(FREQUENCY)).worst
    double = loopgain.margins(FREQUENCY, poles(2 * math.sqrt(202), 1e6, 10e6)(FREQUENCY)).worst
    assert double.frequency > 1.3 * single.frequency
    assert double.margin_deg < single.margin_deg - 10


def shaped(margins):
    """A loop gain that crosses unity three times, falling, rising and falling, with the given margins.

    Straight lines in dB and degrees against log frequency; the first margin holds to 30 MHz, the
    second from 100 MHz on.
    """
    position = np.log10(FREQUENCY)
    level_db = np.interp(position, [3, 6, 7, 8, np.log10(3e8), 9, np.log10(3e9), 10],
                         [20, 20, -10, -10, 6, 6, -20, -40])
    first, second = (margin - 180 for margin in margins)
    phase = np.interp(position, [3, 6, np.log10(30e6), 8, 10], [0, first, first, second, second])
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 20.0), (20.0, 60.0)])
def test_worst_crossing_in_both_orders(first, second):
    result = loopgain.margins(FREQUENCY, shaped((first, second)))
    assert [crossing.rising for crossing in result.crossings] == [False, True, False]
    assert [crossing.margin_deg for crossing in result.crossings] == approx([first, second, second], abs=1e-6)
    assert result.worst.margin_deg == approx(20.0, abs=1e-6)
    # The first falls through unity where 20 dB falls by 30 dB a decade, at 10^(6 + 2/3) Hz
    expected = 10 ** (6 + 2 / 3) if first < second else result.crossings[1].frequency
    assert result.worst.frequency == approx(expected, rel=1e-6)


def test_worst_crossing_is_the_first_of_equal_margins():
    result = loopgain.margins(FREQUENCY, shaped((20.0, 20.0)))
    assert result.worst is result.crossings[0]


# SIGNS AND ORIENTATION

@pytest.mark.parametrize("load", LOADS)
def test_sides_swapped_is_refused(load):
    va, vc, ic = injections(poles(2 * math.sqrt(2), 10e6, 10e6, 10e6), load=load)
    # Read the other way round, the source runs from c to a and the injected current reaches a
    with pytest.raises(LoopError, match="not positive"):
        loopgain.margins(FREQUENCY, loopgain.loop_gain(-vc, -va, 1 - ic))


@pytest.mark.parametrize("load", LOADS)
def test_current_sign_swapped_is_refused(load):
    va, vc, ic = injections(poles(2 * math.sqrt(2), 10e6, 10e6, 10e6), load=load)
    with pytest.raises(LoopError, match="not positive"):
        loopgain.margins(FREQUENCY, loopgain.loop_gain(va, vc, -ic))


def test_voltage_sign_swapped_is_refused():
    # Under a current output the voltage injection hardly counts, so the balanced load shows the slip
    va, vc, ic = injections(poles(2 * math.sqrt(2), 10e6, 10e6, 10e6), load="balanced")
    with pytest.raises(LoopError, match="not positive"):
        loopgain.margins(FREQUENCY, loopgain.loop_gain(va, -vc, ic))


def test_positive_feedback_is_refused():
    with pytest.raises(LoopError, match="not positive"):
        loopgain.margins(FREQUENCY, -poles(10.0, 1e6, 10e6)(FREQUENCY))


def test_loop_gain_in_quadrature_at_the_lowest_frequency_is_refused():
    gain = poles(10.0, 1e6, 10e6)(FREQUENCY)
    gain[0] = 10j
    with pytest.raises(LoopError, match="not positive"):
        loopgain.margins(FREQUENCY, gain)


def test_loop_gain_of_unity_at_the_lowest_frequency_never_crosses():
    gain = poles(0.9, 1e6)(FREQUENCY)
    gain[0] = 1.0
    with pytest.raises(LoopError, match="never"):
        loopgain.margins(FREQUENCY, gain)


def test_loop_gain_below_unity_never_crosses():
    with pytest.raises(LoopError, match="never"):
        loopgain.margins(FREQUENCY, poles(0.9, 1e6)(FREQUENCY))


def test_loop_gain_above_unity_at_the_end_of_the_sweep():
    with pytest.raises(LoopError, match="end of the sweep"):
        loopgain.margins(FREQUENCY, poles(1e6, 1e6)(FREQUENCY))


@pytest.mark.parametrize("change", ["nan", "short", "zero", "falling", "one point"])
def test_margins_refuse_bad_input(change):
    frequency = FREQUENCY.copy()
    gain = poles(10.0, 1e6, 10e6)(frequency)
    if change == "nan":
        gain[100] = np.nan
    elif change == "short":
        gain = gain[:-1]
    elif change == "zero":
        gain[200] = 0
    elif change == "falling":
        frequency[[100, 101]] = frequency[[101, 100]]
    elif change == "one point":
        frequency, gain = frequency[:1], gain[:1]
    with pytest.raises(LoopError):
        loopgain.margins(frequency, gain)


@pytest.mark.parametrize("change", ["nan", "short", "empty", "no signal"])
def test_loop_gain_refuses_bad_injections(change):
    va, vc, ic = injections(poles(10.0, 1e6, 10e6))
    if change == "nan":
        vc[3] = np.nan
    elif change == "short":
        ic = ic[:-1]
    elif change == "empty":
        va, vc, ic = va[:0], vc[:0], ic[:0]
    elif change == "no signal":
        va[5] = 0
    with pytest.raises(LoopError):
        loopgain.loop_gain(va, vc, ic)


# RUN FILES

def write_run(path, va, vc, ic, frequency=FREQUENCY):
    names = " ".join(["frequency"] + [f"{name} {name}" for name in loopgain.COLUMNS[1:]])
    rows = [f" {f:.10e}" + "".join(f" {value.real:.12e} {value.imag:.12e}" for value in values)
            for f, *values in zip(frequency, va, vc, ic)]
    path.write_text(" " + names + "\n" + "\n".join(rows) + "\n")


def write_runs(folder, loop):
    va, vc, ic = injections(loop)
    zero = np.zeros_like(va)
    # The voltage run's current and the current run's voltages are written but not used
    write_run(folder / "voltage.txt", va, vc, zero)
    y11, y12, y21, y22 = two_port(loop, FREQUENCY)
    node = 1 / (y11 + y12 + y21 + y22)
    write_run(folder / "current.txt", node, node, ic)
    return folder / "voltage.txt", folder / "current.txt"


def test_runs_read_back(tmp_path):
    loop = poles(math.sqrt(202), 1e6, 10e6)
    frequency, gain = loopgain.read_runs(*write_runs(tmp_path, loop), 1e3, 1e10, 351)
    assert frequency == approx(FREQUENCY, rel=1e-9)
    assert gain == approx(loop(FREQUENCY), rel=1e-6)
    assert loopgain.margins(frequency, gain).worst.margin_deg == approx(50.71, abs=0.05)


def test_complex_frequency_column_fails(tmp_path):
    voltage, current = write_runs(tmp_path, poles(10.0, 1e6, 10e6))
    lines = voltage.read_text().splitlines()
    lines[0] = lines[0].replace(" frequency ", " frequency frequency ", 1)
    lines[1:] = [" " + " ".join([line.split()[0], "0.0000000000e+00", *line.split()[1:]]) for line in lines[1:]]
    voltage.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="complex"):
        loopgain.read_runs(voltage, current, 1e3, 1e10, 351)


def test_missing_run_fails(tmp_path):
    voltage, current = write_runs(tmp_path, poles(10.0, 1e6, 10e6))
    current.unlink()
    with pytest.raises(DataError, match="missing"):
        loopgain.read_runs(voltage, current, 1e3, 1e10, 351)


@pytest.mark.parametrize("garble", ["word", "row cut", "column lost", "points", "frequencies apart"])
def test_garbled_run_fails(tmp_path, garble):
    voltage, current = write_runs(tmp_path, poles(10.0, 1e6, 10e6))
    lines = current.read_text().splitlines()
    if garble == "word":
        lines[7] = lines[7].replace("e", "x", 3)
    elif garble == "row cut":
        lines[9] = " ".join(lines[9].split()[:-1])
    elif garble == "column lost":
        lines[0] = lines[0].replace("i(v.xdut.xcore.vloop) i(v.xdut.xcore.vloop)", "i(vloop) i(vloop)")
    elif garble == "points":
        del lines[-1]
    elif garble == "frequencies apart":
        fields = lines[40].split()
        fields[0] = f"{float(fields[0]) * 1.001:.10e}"
        lines[40] = " ".join(fields)
    current.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        loopgain.read_runs(voltage, current, 1e3, 1e10, 351)
