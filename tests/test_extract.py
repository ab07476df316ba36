import math

import pytest
from pytest import approx

from fulnar import extract, model

F = 2.44e9


def known(**changes):
    values = dict(rb=3.0, beta=800.0, ft=40e9, ic=4e-3, temperature=300.0, ideality=1.3, cmu=50e-15)
    values.update(changes)
    return model.Device(**values)


def measured(part):
    y12 = complex(0.0, -2 * math.pi * F * part.cmu)
    return part.ic, part.ib, part.h11(F), part.beta_at(F), y12


# BETA

def test_beta_of_a_known_stage():
    assert extract.beta_dc(4e-3, 5e-6) == approx(800.0, rel=1e-12)
    assert extract.beta_dc(5e-6, 4e-3) == approx(1 / 800.0, rel=1e-12)


@pytest.mark.parametrize("ic, ib", [(4e-3, 0.0), (4e-3, -5e-6), (0.0, 5e-6), (math.nan, 5e-6), (4e-3, math.inf)])
def test_beta_refuses_a_bad_current(ic, ib):
    with pytest.raises(extract.ExtractionError):
        extract.beta_dc(ic, ib)


# FT

@pytest.mark.parametrize("ft", [20e9, 40e9, 80e9])
def test_ft_of_a_single_pole(ft):
    h21 = 1 / complex(1 / 800.0, F / ft)
    assert extract.transit_frequency(h21, F) == approx(ft, rel=1e-12)


def test_ft_refuses_a_gain_with_the_wrong_phase():
    h21 = 1 / complex(1 / 800.0, F / 40e9)
    with pytest.raises(extract.ExtractionError):
        extract.transit_frequency(h21.conjugate(), F)
    with pytest.raises(extract.ExtractionError):
        extract.transit_frequency(0j, F)


# CMU, GM AND RB

def test_cmu_of_a_known_capacitor():
    assert extract.feedback_capacitance(complex(0, -2 * math.pi * F * 50e-15), F) == approx(50e-15, rel=1e-12)
    with pytest.raises(extract.ExtractionError):
        extract.feedback_capacitance(complex(0, 2 * math.pi * F * 50e-15), F)


@pytest.mark.parametrize("rb", [0.8, 3.0, 12.0])
def test_known_hybrid_pi_is_recovered(rb):
    part = known(rb=rb)
    found = extract.device(*measured(part), part.temperature, F).device
    assert found.rb == approx(rb, rel=1e-9)
    assert found.beta == approx(800.0, rel=1e-12)
    assert found.cmu == approx(50e-15, rel=1e-12)
    assert found.ideality == approx(1.3, rel=1e-9)
    # fT from Im(1/h21) moves with Cmu by (omega Cmu / gm)^2, far under a percent here
    assert found.ft == approx(40e9, rel=1e-3)


def test_input_impedance_of_known_real_part():
    # h11 = rb + h21 / (gm - j omega Cmu), so rb is what is left of its real part
    part = known(rb=5.0, cmu=0.0, ideality=1.0)
    gm = part.gm
    h21 = part.beta_at(F)
    h11 = complex(5.0, 0.0) + h21 / gm
    assert extract.base_resistance(h11, h21, gm, 0.0, F) == approx(5.0, rel=1e-12)
    assert extract.base_resistance(h11 + 5.0, h21, gm, 0.0, F) == approx(10.0, rel=1e-12)
    with pytest.raises(extract.ExtractionError):
        extract.base_resistance(h11 - 6.0, h21, gm, 0.0, F)


def test_transconductance_picks_the_root_near_the_guess():
    part = known()
    ic, _, h11, h21, _ = measured(part)
    gm = extract.transconductance(h11, h21, part.cmu, F, ic / model.thermal_voltage(part.temperature))
    assert gm == approx(part.gm, rel=1e-9)
    with pytest.raises(extract.ExtractionError):
        extract.transconductance(h11.conjugate(), h21, part.cmu, F, part.gm)


def test_shunt_is_taken_off():
    part = known()
    _, _, h11, h21, _ = measured(part)
    shunt = complex(0.0, 2 * math.pi * F * 100e-15)
    # The shunt takes part of the input current: the stage then shows 1/h11' = 1/h11 + y
    loaded_h11 = 1 / (1 / h11 + shunt)
    loaded_h21 = h21 * loaded_h11 / h11
    back = extract.remove_shunt(loaded_h11, loaded_h21, shunt)
    assert back[0] == approx(h11, rel=1e-12)
    assert back[1] == approx(h21, rel=1e-12)


def test_garbled_h_parameters_fail():
    part = known()
    ic, ib, h11, h21, y12 = measured(part)
    with pytest.raises(extract.ExtractionError):
        extract.device(ic, ib, complex(math.nan, 0), h21, y12, part.temperature, F)
    with pytest.raises(extract.ExtractionError):
        extract.device(ic, ib, h11, complex(h21.real, math.inf), y12, part.temperature, F)
