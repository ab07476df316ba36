import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = Path(__file__).resolve().parent / "cases" / "core_standin.spice"
FIGURE = re.compile(r"^ic1_over_iref = (\S+)$", re.MULTILINE)


def run(tmp_path, gain=40, drift=0.0, standin=STANDIN):
    """The core bench on a stand-in core; returns the figure it prints, or None, and ngspice's output."""
    title, rest = (ROOT / "benches" / "core.sp").read_text().split("\n", 1)
    cards = [f".param vdd=2.0 gain={gain} drift={drift}"] + ([f".include {standin}"] if standin else [])
    deck = tmp_path / "core.sp"
    deck.write_text("\n".join([title, *cards, rest]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    found = FIGURE.findall(output)
    return (float(found[-1]) if found else None), output


# KNOWN ANSWERS

def test_ratio_of_a_known_mirror(tmp_path):
    figure, output = run(tmp_path, gain=40)
    assert figure == pytest.approx(40, rel=1e-4), output


def test_ratio_catches_half_the_current(tmp_path):
    figure, output = run(tmp_path, gain=20)
    assert figure == pytest.approx(20, rel=1e-4), output


def test_ratio_is_positive_for_current_out_of_the_emitter(tmp_path):
    figure, output = run(tmp_path, gain=-40)
    assert figure == pytest.approx(-40, rel=1e-4), output


# SETTLING

@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_no_figure_while_the_current_moves(tmp_path, drift):
    # 1 mA over 1.5 us moves the current by 0.7% between the two reads
    figure, output = run(tmp_path, drift=drift)
    assert figure is None, output
    assert "not settled" in output


@pytest.mark.parametrize("drift", [3e-4, -3e-4])
def test_figure_when_the_drift_is_within_the_bound(tmp_path, drift):
    # 0.3 mA over 1.5 us moves it by 0.23%, inside the 0.5% bound
    figure, output = run(tmp_path, drift=drift)
    assert figure is not None, output


# MISSING INPUT

def test_no_figure_without_the_core(tmp_path):
    figure, output = run(tmp_path, standin=None)
    assert figure is None, output


def test_no_figure_when_no_current_flows(tmp_path):
    figure, output = run(tmp_path, gain=0)
    assert figure is None, output
