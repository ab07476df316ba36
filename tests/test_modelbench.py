import math

import pytest
from pytest import approx

from fulnar import extract, model, modelbench
from fulnar.deck import BenchError, read_results

from decks import CASES, ROOT

F = model.FREQUENCY
OMEGA = 2 * math.pi * F
HEADER = CASES / "model_header.spice"
CORE = CASES / "model_core.spice"

CORE_TEXT = """* core
.subckt fulnar_core in emit coll rfout vcc ibias gnd mid vb2 tap
X1 mid base emit gnd npn13g2 nx=10
X2 mid base emit gnd npn13g2 nx=10
XQ2 coll vb2 mid gnd npn13g2 nx=10
X7 base ibias gnd rppd l=4.8u w=0.5u
X8 ibias refb gnd rppd l=59u w=0.5u
Cw0 base emit 7.6e-14
Cw1 base gnd 1.0e-13
Cw2 base ibias 7e-16
Cw3 base in 1.1e-14
Cw4 vb2 gnd 2e-15
.ends fulnar_core
.subckt coil a b l=1n q=10 fq=2.44e9
L1 a tap {l}
R1 tap b {6.283185307*fq*l/q}
.ends
"""


# NETLISTS

def test_cut_takes_q2_out_and_brings_rb_out_as_feed():
    cut = modelbench.cut_cascode(CORE_TEXT)
    lines = cut.splitlines()
    assert lines[0] == ".subckt fulnar_stage in emit coll rfout vcc ibias gnd mid vb2 tap base feed"
    assert lines[-1] == ".ends fulnar_stage"
    assert not any(line.lower().startswith("xq2 ") for line in lines)
    assert "X7 feed ibias gnd rppd l=4.8u w=0.5u" in lines
    assert "X8 ibias refb gnd rppd l=59u w=0.5u" in lines
    assert "coil" not in cut


def test_cut_takes_rb_written_either_way_round():
    swapped = CORE_TEXT.replace("X7 base ibias", "X7 ibias base")
    assert "X7 ibias feed gnd rppd l=4.8u w=0.5u" in modelbench.cut_cascode(swapped).splitlines()


@pytest.mark.parametrize("change", [
    ("XQ2 coll vb2 mid gnd npn13g2 nx=10\n", ""),
    ("XQ2 coll", "XQ2 coll vb2 mid gnd npn13g2 nx=10\nXQ2 coll"),
    ("X7 base ibias gnd rppd l=4.8u w=0.5u\n", ""),
    ("X8 ibias refb", "X8 ibias base"),
    (".ends fulnar_core", ""),
    ("fulnar_core in", "fulnar_top in"),
])
def test_cut_refuses_a_netlist_it_cannot_read(change):
    with pytest.raises(BenchError):
        modelbench.cut_cascode(CORE_TEXT.replace(*change, 1))


def test_base_to_ground_counts_grounded_wiring_only():
    # Cw1 to gnd and Cw2 to ibias count; Cw0 to emit is part of the stage and Cw3 to in is Cin's
    assert modelbench.base_to_ground(CORE_TEXT) == approx(1.007e-13, rel=1e-12)


def test_transistors_and_their_thermal_nodes():
    assert modelbench.transistors(CORE_TEXT) == ["x1", "x2", "xq2"]
    assert modelbench.nodeset(["x1", "xq2"], "xdut.xcore.") == ".nodeset v(xdut.xcore.x1.t)=0 v(xdut.xcore.xq2.t)=0"


def test_coil_values_from_the_top_level():
    top = (ROOT / "spice" / "fulnar.spice").read_text()
    values = modelbench.coil_values(top, CORE_TEXT)
    assert values == approx({"lg": 5.3e-9, "le": 0.37e-9, "lc": 6.0e-9, "q": 10.0, "fq": 2.44e9})
    with pytest.raises(BenchError):
        modelbench.coil_values(top.replace("xle emit vss_rf coil l=0.37n", "xle emit vss_rf coil"), CORE_TEXT)
    with pytest.raises(BenchError):
        modelbench.coil_values(top, CORE_TEXT.replace(" q=10", ""))


@pytest.mark.parametrize("text, value", [("5.3n", 5.3e-9), ("0.37N", 0.37e-9), ("2.44e9", 2.44e9),
                                         ("1meg", 1e6), ("4.8u", 4.8e-6), ("10", 10.0), ("22uF", 22e-6)])
def test_spice_numbers(text, value):
    assert modelbench.spice_number(text) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["n5", "", "1.2.3", "abc"])
def test_spice_number_refuses_garble(text):
    with pytest.raises(BenchError):
        modelbench.spice_number(text)


# FIGURES

def prediction_with(nf_db):
    prediction = model.Prediction(F)
    excess = 10 ** (nf_db / 10) - 1
    for name in modelbench.TERM_FIGURES:
        prediction.terms[name] = excess / len(modelbench.TERM_FIGURES)
    prediction.gain = 8.0
    prediction.q1_fmin_equation = 1.05
    prediction.q1_parameters = model.Device(1.0, 800.0, 30e9, 4e-3, 300.0).noise_parameters(F)
    return prediction


@pytest.mark.parametrize("model_db, spice_db", [(1.40, 1.30), (1.30, 1.40)])
def test_error_is_the_distance_in_both_orders(model_db, spice_db):
    part = model.Device(1.0, 800.0, 30e9, 4e-3, 300.0)
    measured = {"q1": part, "q2": part, "nf_spice_db": spice_db, "gain_spice_db": 18.0,
                "network": type("N", (), {"c_base": 1e-13})()}
    found = modelbench.figures(measured, prediction_with(model_db))
    assert found["nf_error_db"] == approx(0.1, abs=1e-9)
    assert found["nf_model_minus_spice_db"] == approx(model_db - spice_db, abs=1e-9)
    assert sum(found[key] for key in modelbench.TERM_FIGURES.values()) == approx(100.0)


# DECKS ON A STAND-IN

def stage_values(tmp_path):
    stage = tmp_path / "stage.spice"
    stage.write_text(modelbench.cut_cascode(CORE.read_text()))
    return {"HEADER": HEADER, "NETLIST": CORE, "STAGE": stage, "FREQ": f"{F:.12g}", "VMID": "0.9",
            "RLE": "0.578", "NODESET": modelbench.nodeset(["xq1a"], "xstage.")}


def test_stage_deck_recovers_a_known_hybrid_pi(tmp_path):
    # The stand-in's Q1: rb 2 ohm, beta 800, fT 30 GHz, Cmu 0.1 pF, and 100 fF of base wiring
    values = modelbench.run("stage", stage_values(tmp_path), tmp_path)
    complex_of = lambda key: modelbench.complex_of(values, key, "stage")  # noqa: E731
    h11, h21 = extract.remove_shunt(complex_of("h11"), complex_of("h21"),
                                    1j * OMEGA * modelbench.base_to_ground(CORE.read_text()))
    ie1, ib1 = values["ie1"][0], values["ib1"][0]
    found = extract.device(ie1 - ib1, ib1, h11, h21, complex_of("y12"), model.kelvin(27), F).device
    assert found.beta == approx(800.0, rel=1e-6)
    assert found.rb == approx(2.0, rel=0.02)
    assert found.ft == approx(30e9, rel=2e-3)
    assert found.cmu == approx(0.1e-12, rel=0.01)
    assert found.gm == approx(0.15, rel=2e-3)
    assert complex_of("y_cin") == approx(1j * OMEGA * 2.9e-12, rel=1e-6)
    # Rb returns to ground through the 388 ohm that holds ibias
    assert complex_of("y_rb") == approx(1 / (2580 + 388), rel=1e-6)


def test_cascode_deck_recovers_a_known_hybrid_pi(tmp_path):
    values = modelbench.run("cascode", {"HEADER": HEADER, "FREQ": f"{F:.12g}", "IC2": "4e-3", "VCB": "0.2",
                                        "VSUB": "-0.9", "NODESET": modelbench.nodeset(["xq"], "")}, tmp_path)
    complex_of = lambda key: modelbench.complex_of(values, key, "cascode")  # noqa: E731
    found = extract.device(values["ic"][0], values["ib"][0], complex_of("h11"), complex_of("h21"),
                           complex_of("y12"), model.kelvin(27), F).device
    assert found.ic == approx(4e-3 * 800 / 801, rel=1e-6)
    assert found.beta == approx(800.0, rel=1e-6)
    assert found.rb == approx(2.0, rel=0.02)
    assert found.ft == approx(30e9, rel=2e-3)
    assert found.cmu == approx(0.1e-12, rel=0.01)
    # With the base grounded the collector sees Cmu
    assert complex_of("y22").imag / OMEGA == approx(0.1e-12, rel=0.02)


def test_deck_that_fails_fails_the_bench(tmp_path):
    values = stage_values(tmp_path)
    values["STAGE"].write_text("* no subcircuit\n")
    with pytest.raises(BenchError):
        modelbench.run("stage", values, tmp_path)


def test_garbled_or_incomplete_output_fails(tmp_path):
    path = tmp_path / "stage.out"
    path.write_text("ie1 = 4e-3\nib1 = five\ncomplete = 1\n")
    with pytest.raises(BenchError):
        read_results(path)
    path.write_text("ie1 = 4e-3\nib1 = 5e-6\n")
    with pytest.raises(BenchError):
        read_results(path)
    with pytest.raises(BenchError):
        read_results(tmp_path / "none.out")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_on_a_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert modelbench.main() == 1


@pytest.mark.parametrize("line, allowed", [
    ("Warning: singular matrix:  check node xdut.xcore.net_182_20", True),
    ("OSDI(debug) n.xdut.xcore.x46.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax", True),
    ("OSDI(debug) n.xdut.xcore.x33.nr1: WARNING: Irb current density is greater than specified by jmax", True),
    ("Error: singular matrix", False),
    ("Warning: singular matrix:  check node", False),
])
def test_operating_point_warnings_that_the_benches_accept(line, allowed):
    import re
    assert any(re.match(pattern, line) for pattern in modelbench.ALLOWED_LOG) is allowed
