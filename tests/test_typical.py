import os
import shutil
import subprocess
import sys

import pytest

from fulnar.typical import judge, marked, read_table

from tests.decks import CASES, ROOT

CONFIG = "tests/cases/typical/config.toml"
HEAD = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
MET = "| middle of two equal resistors | at least 0.9, at most 1.1 | 1 | V | tt | 1 | 1 | met |"
MISSED = "| lower tap of three equal resistors | at most 0.5 | 0.66667 | V | tt | 0.66667 | 0.66667 | missed |"
STRETCH = ("| lower tap of three equal resistors, stretch | at least 1 | 0.66667 | V | tt | 0.66667 | 0.66667 "
           "| missed (stretch) |")
UNMEASURED = "| a divider with an unknown resistor value | at least 0.9 |  | V |  |  |  | not measured |"
OUTPUT = "half tt: out_v=1\nNot a sign-off.\n"


def table(*rows):
    return "\n".join(HEAD + list(rows)) + "\n"


# THE TARGET ON RESISTOR DIVIDERS

def project(tmp_path, config=CONFIG):
    """A copy of the Makefile and the divider configuration, as a project root of its own."""
    for tool in ("make", "signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(CASES / "typical", tmp_path / "tests" / "cases" / "typical")
    return tmp_path


def typical(root, benches, config=CONFIG):
    # The tools, netlists and layout are the amplifier's, which the dividers do not need
    command = ["make", "-s", "-o", "tools", "-o", "netlist", "-o", "layout", "typical", f"CONFIG={config}",
               f"BENCHES={' '.join(benches)}", f"PYTHON={sys.executable}"]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=300)


def printed_table(stdout):
    lines = stdout.splitlines()
    start = lines.index(HEAD[0])
    end = next((k for k in range(start, len(lines)) if not lines[k].startswith("|")), len(lines))
    return lines[start:end]


def test_missed_row_runs_every_bench_and_prints_the_table(tmp_path):
    result = typical(project(tmp_path), ["third", "half"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "third tt: out_v=0.66667" in result.stdout
    assert "half tt: out_v=1" in result.stdout
    assert printed_table(result.stdout) == HEAD + [
        MISSED.replace("| missed |", "| **missed** |"),
        STRETCH.replace("| missed (stretch) |", "| **missed (stretch)** |"),
        MET,
    ]
    assert "Missed at tt:\n- third: lower tap of three equal resistors (missed)\n" in result.stdout
    assert "Could not run" not in result.stdout


def test_every_row_met_exits_0(tmp_path):
    result = typical(project(tmp_path), ["half"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed_table(result.stdout) == HEAD + [MET]
    assert "Missed" not in result.stdout


def test_bench_that_cannot_run_fails_after_every_bench(tmp_path):
    result = typical(project(tmp_path), ["third", "broken", "half"])
    assert result.returncode != 0
    assert "half tt: out_v=1" in result.stdout
    assert printed_table(result.stdout)[-2:] == [UNMEASURED.replace("| not measured |", "| **not measured** |"), MET]
    assert "Could not run:\n- broken: row 'a divider with an unknown resistor value' not measured" in result.stdout


def test_bench_missing_from_the_configuration_fails(tmp_path):
    result = typical(project(tmp_path), ["half", "nobench"])
    assert result.returncode != 0
    assert "- nobench: signoff sim exited 2" in result.stdout
    assert printed_table(result.stdout) == HEAD + [MET]


def test_unreadable_configuration_fails_despite_an_old_table(tmp_path):
    root = project(tmp_path)
    config = root / "tests" / "cases" / "typical" / "unreadable.toml"
    config.write_text((root / CONFIG).read_text() + "\nnokey = 1\n")
    # A table that an earlier run left, which signoff keeps when it cannot read the configuration
    old = root / "build" / "signoff" / "unreadable.sim.half" / "spec" / "table.md"
    old.parent.mkdir(parents=True)
    old.write_text(table(MET))
    (old.parents[1] / ".signoff").write_text("")
    result = typical(root, ["half"], config="tests/cases/typical/unreadable.toml")
    assert result.returncode != 0
    assert "- half: signoff sim exited 2" in result.stdout
    assert MET not in result.stdout


def test_missing_signoff_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "fulnar.typical", CONFIG, "half"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "- half: signoff:" in result.stdout


# JUDGING ONE BENCH

def test_met_and_missed_rows_are_read():
    head, rows, problems = judge(1, OUTPUT, table(MET, MISSED, STRETCH))
    assert head == HEAD
    assert [row[-1] for _, row in rows] == ["met", "missed", "missed (stretch)"]
    assert problems == []


@pytest.mark.parametrize("status", ["met on the schematic", "measured (stretch)", "missed on the schematic (stretch)"])
def test_other_statuses_are_read(status):
    line = MET.replace("| met |", f"| {status} |")
    assert judge(0, OUTPUT, table(line))[2] == []


def test_escaped_pipe_stays_in_its_cell():
    _, rows = read_table(table(MET.replace("middle of", r"\|middle\| of")))
    assert rows[0][1][0] == r"\|middle\| of two equal resistors"
    assert len(rows[0][1]) == 8


def test_stretch_miss_alone_exits_0():
    assert judge(0, OUTPUT, table(MET, STRETCH))[2] == []


@pytest.mark.parametrize("status, output, text, message", [
    (2, "SIGNOFF ERROR: there is no bench x\n", None, "exited 2"),
    (-9, OUTPUT, table(MET), "exited -9"),
    (0, "", table(MET), "printed nothing"),
    (0, " \n", table(MET), "printed nothing"),
    (1, OUTPUT, None, "no table"),
    (0, OUTPUT, "", "no head"),
    (0, OUTPUT, table(), "no row"),
    (0, OUTPUT, table(MET.replace(" 1 | V |", " V |")), "7 cells"),
    (0, OUTPUT, table(MET.replace("| met |", "| passed |")), "unknown status"),
    (0, OUTPUT, table(MET.rstrip("|")), "not a table row"),
    (0, OUTPUT, HEAD[0].replace("Status", "Verdict") + "\n" + HEAD[1] + "\n" + MET + "\n", "unknown table head"),
    (1, OUTPUT, table(MET, UNMEASURED), "not measured"),
    (1, OUTPUT, table(MET), "exited 1 with no row missed"),
    (1, OUTPUT, table(MET, STRETCH), "exited 1 with no row missed"),
    (0, OUTPUT, table(MET, MISSED), "exited 0 with row"),
])
def test_bench_that_cannot_run_is_told(status, output, text, message):
    problems = judge(status, output, text)[2]
    assert problems and message in problems[0]


def test_marks_fall_on_misses_and_unmeasured_rows_only():
    _, rows = read_table(table(MET, MISSED, STRETCH, UNMEASURED))
    assert [marked(line, row) for line, row in rows] == [
        MET,
        MISSED.replace("| missed |", "| **missed** |"),
        STRETCH.replace("| missed (stretch) |", "| **missed (stretch)** |"),
        UNMEASURED.replace("| not measured |", "| **not measured** |"),
    ]
