import math
import os
import subprocess
import sys

import pytest

from fulnar import loopbench
from fulnar.deck import BenchError

from decks import ROOT
from tests.test_loopgain import poles, write_runs

CORE_TEXT = """* core
.subckt fulnar_core in emit coll rfout vcc ibias vss
X1 mid base emit vss npn13g2 nx=10
XQ2 coll vb2 mid vss npn13g2 nx=10
X60 ibias refb refe vss npn13g2 nx=1
X61 ibias refb refe vss npn13g2 nx=1
X62 ibias refb refe vss npn13g2 nx=1
X7 base ibias vss rppd l=4.8u w=0.5u
X8 ibias refb vss rppd l=59u w=0.5u
X9 refe vss vss rsil l=5.2u w=2u
Cw1 ibias refb 1.8e-15
.ends fulnar_core
.subckt coil a b l=1n q=10 fq=2.44e9
L1 a tap {l}
R1 tap b {6.283185307*fq*l/q}
.ends
"""


# LOOP BREAK

def test_break_moves_the_reference_collectors_only():
    text, devices = loopbench.break_loop(CORE_TEXT)
    lines = text.splitlines()
    assert devices == ["x60", "x61", "x62"]
    for name in ("X60", "X61", "X62"):
        assert f"{name} loopc refb refe vss npn13g2 nx=1" in lines
    assert "X7 base ibias vss rppd l=4.8u w=0.5u" in lines
    assert "Cw1 ibias refb 1.8e-15" in lines
    assert "X1 mid base emit vss npn13g2 nx=10" in lines
    core = lines[lines.index(".subckt fulnar_core in emit coll rfout vcc ibias vss"):lines.index(".ends fulnar_core") + 1]
    assert "vloop ibias loopc dc 0 ac 1" in core
    assert "iloop vss ibias dc 0 ac 0" in core
    assert "eloop loopa vss ibias vss 1" in core
    assert ".subckt coil a b l=1n q=10 fq=2.44e9" in lines


def test_break_keeps_extra_ports_in_their_order():
    text = CORE_TEXT.replace("fulnar_core in emit coll rfout vcc ibias vss",
                             "fulnar_core mid in emit coll rfout vcc vss vb2 tap ibias")
    broken, devices = loopbench.break_loop(text)
    assert ".subckt fulnar_core mid in emit coll rfout vcc vss vb2 tap ibias" in broken.splitlines()
    assert len(devices) == 3


def test_break_reads_device_names_of_any_case():
    text = CORE_TEXT.replace("X61 ibias refb refe vss npn13g2", "xqref_b IBIAS refb refe vss npn13G2")
    broken, devices = loopbench.break_loop(text)
    assert devices == ["x60", "xqref_b", "x62"]
    assert "xqref_b loopc refb refe vss npn13G2 nx=1" in broken.splitlines()


@pytest.mark.parametrize("change, message", [
    (("X60 ibias refb", "X60 ibias refx"), "bases"),
    (("X60 ibias refb refe", "X60 ibias refb vss"), "emitters"),
    (("Cw1 ibias refb", "Cw1 loopc refb"), "already uses loopc"),
    (("fulnar_core in emit coll rfout vcc ibias vss", "fulnar_core in emit coll rfout vcc vss"), "no port ibias"),
    ((".ends fulnar_core", ""), "no .ends"),
    (("X9 refe vss vss rsil l=5.2u w=2u", "X9 refe vss vss rsil\n+ l=5.2u w=2u"), "continuation"),
])
def test_break_refuses_a_netlist_it_cannot_read(change, message):
    with pytest.raises(BenchError, match=message):
        loopbench.break_loop(CORE_TEXT.replace(*change, 1))


@pytest.mark.parametrize("tied", ["ibias ibias refe", "ibias refb ibias"], ids=["base", "emitter"])
def test_break_refuses_a_device_tied_on_ibias(tied):
    with pytest.raises(BenchError, match="base or emitter"):
        loopbench.break_loop(CORE_TEXT.replace("ibias refb refe", tied))


def test_break_needs_the_vss_port():
    text = CORE_TEXT.replace("fulnar_core in emit coll rfout vcc ibias vss", "fulnar_core in emit coll rfout vcc ibias gnd")
    with pytest.raises(BenchError, match="no port vss"):
        loopbench.break_loop(text)


def test_break_needs_a_reference_device():
    text = "\n".join(line for line in CORE_TEXT.splitlines() if not line.startswith("X6"))
    with pytest.raises(BenchError, match="no npn13G2"):
        loopbench.break_loop(text)


# AMPLIFIER INSTANCE

ALL_PINS = "rfin rfout vcc ibias vss vss_rf vcc_steer vdd_lv gain_lo lo flag"


def test_instance_of_the_amplifier_as_built():
    assert loopbench.top_instance((ROOT / "spice" / "fulnar.spice").read_text()) == \
        "xdut rfin rfout vcc ibias 0 0 vcc vdd_lv 0 0 flag fulnar_ac"


def test_instance_ties_pins_by_name():
    text = ".subckt fulnar_ac vss ibias vcc rfout rfin lo gain_lo vdd_lv vcc_steer flag vss_rf\n.ends fulnar_ac\n"
    assert loopbench.top_instance(text) == "xdut 0 ibias vcc rfout rfin 0 0 vdd_lv vcc flag 0 fulnar_ac"


def test_instance_refuses_a_pin_it_does_not_know():
    text = f".subckt fulnar_ac {ALL_PINS} nokit_pin\n.ends fulnar_ac\n"
    with pytest.raises(BenchError, match="nokit_pin"):
        loopbench.top_instance(text)
    with pytest.raises(BenchError, match="no pin ibias"):
        loopbench.top_instance(f".subckt fulnar_ac {ALL_PINS.replace(' ibias', '')}\n.ends fulnar_ac\n")


# BENCH ON STAND-IN RUNS

def test_figures_of_stand_in_runs(tmp_path, monkeypatch):
    # ngspice is stood in for by injections whose loop gain is sqrt 202 / ((1 + j f / 1 MHz)(1 + j f / 10 MHz)),
    # 50.71 degrees of margin at 10 MHz, written at 50 points a decade from 1 kHz to 10 GHz
    decks = []

    def run_deck(name, deck, result, run_dir, allowed=()):
        decks.append(deck)
        write_runs(run_dir, poles(math.sqrt(202), 1e6, 10e6))
        return {"reference": [98.5e-6], "supply": [4.25e-3], "complete": [1.0]}

    monkeypatch.setattr(loopbench, "run_deck", run_deck)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(CORE_TEXT)
    found = loopbench.measure({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    assert found["loop_phase_margin_deg"] == pytest.approx(50.71, abs=0.05)
    assert found["loop_unity_mhz"] == pytest.approx(10.0, rel=2e-3)
    assert found["loop_reference_devices"] == 3
    assert found["loop_reference_ua"] == pytest.approx(98.5, rel=1e-9)
    assert found["loop_supply_ma"] == pytest.approx(4.25, rel=1e-9)
    assert decks[0].count("ac dec 50 1000 1e+10") == 2


# COMMAND

def test_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "fulnar.loopbench"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_command_with_a_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    result = subprocess.run([sys.executable, "-m", "fulnar.loopbench"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "missing" in result.stderr and "cells.spice" in result.stderr
    assert result.stdout == ""


def test_command_whose_run_fails_exits_non_zero(tmp_path):
    # The header loads no models, so ngspice cannot read the core's devices
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(CORE_TEXT)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "-m", "fulnar.loopbench"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "loopbench: ngspice" in result.stderr
    assert result.stdout == ""
    assert (tmp_path / "broken.spice").is_file()
