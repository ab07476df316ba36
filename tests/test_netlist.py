import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = {"npn13G2", "rppd", "rsil", "cap_cmim", "cparasitic"}
CORNERS = {"tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"}


@pytest.fixture(scope="module")
def core():
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True, capture_output=True)
    return elements(ROOT / "build" / "netlist" / "fulnar_core.spice")


def elements(path):
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    return [line.split() for line in lines if not line.startswith(".")]


def instances(core, cell, **parameters):
    found = []
    for words in core:
        if cell in words and all(f"{key}={value}" in words for key, value in parameters.items()):
            found.append(words)
    return found


# CORE IS KIT DEVICES ONLY

def subcircuit(words):
    return [word for word in words if "=" not in word][-1]


def test_core_holds_only_kit_cells(core):
    for words in core:
        assert words[0][0] == "X", f"{words[0]} is not a subcircuit instance"
        assert subcircuit(words) in KIT_CELLS, " ".join(words)


def test_no_multiplier_anywhere(core):
    top = elements(ROOT / "spice" / "fulnar.spice")
    for words in core + top:
        assert not any(re.match(r"m=", word, re.IGNORECASE) for word in words), " ".join(words)


def test_input_device_and_mirror_are_separate_instances(core):
    q1 = [words for words in instances(core, "npn13G2", Nx=10) if words[1:4] == ["mid", "base", "emit"]]
    qref = [words for words in instances(core, "npn13G2", Nx=1) if words[1:4] == ["ibias", "refb", "refe"]]
    assert len(q1) == 12
    assert len(qref) == 3


def top_level(name):
    """Element lines of one subcircuit of spice/fulnar.spice."""
    lines = (ROOT / "spice" / "fulnar.spice").read_text().splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", name]))
    end = lines.index(f".ends {name}", start)
    return [line.split() for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def test_top_level_is_coils_core_step_and_controller():
    cells = [subcircuit(words) for words in top_level("fulnar")]
    assert sorted(cells) == ["coil", "coil", "coil", "fulnar_core", "fulnar_ctrl", "fulnar_step"]


def test_small_signal_view_is_the_amplifier_without_its_controller():
    # Both views must hold the same analog lines, since the small-signal rows judge the one and
    # the transient rows the other
    amplifier = [words for words in top_level("fulnar") if subcircuit(words) != "fulnar_ctrl"]
    assert top_level("fulnar_ac") == amplifier


# CORNERS

def test_configuration_has_every_corner():
    limits = tomllib.loads((ROOT / "signoff" / "fulnar.limits.toml").read_text())
    configuration = tomllib.loads((ROOT / "signoff" / "fulnar.toml").read_text())
    assert configuration["include"] == "signoff/fulnar.limits.toml"
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(corners) == CORNERS
    for name in CORNERS - {"tt"}:
        library = "wcs" if name.startswith("slow") else "bcs"
        assert all(corners[name][kind] == library for kind in ("hbt", "res", "cap"))
    assert {corner["temp"] for corner in corners.values()} >= {-40, 85}
