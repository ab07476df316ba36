import shutil
import subprocess
from pathlib import Path

import pytest

from fulnar import rtlbench
from fulnar.rtlbench import CASES, RtlBenchError, parse

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "ctrl_set_on_clock.patch"
THREE_LATE = ROOT / "tests" / "cases" / "ctrl_hold_three_late.patch"
NO_TIMESCALE = ROOT / "tests" / "cases" / "ctrl_no_timescale.patch"


def output(failures=None, unknowns=0, checks=1234, cycles=40001, cases=None, end=True, extra=()):
    """Text as the bench prints it, with the given failures per case."""
    failures = failures or {}
    names = CASES if cases is None else cases
    lines = list(extra)
    for name in names:
        count = failures.get(name, 0)
        lines += [f"FAIL 1000 {name} overload low, 3 edges after the flag"] * count
        lines.append(f"CASE {name} {'fail' if count else 'pass'} failures={count} release_clocks=32.650")
    lines += [f"rtl_cases = {len(names)}", f"rtl_checks = {checks}", f"rtl_random_cycles = {cycles}",
              f"rtl_unknown_outputs = {unknowns}", f"rtl_failures = {sum(failures.values())}"]
    if end:
        lines.append("END")
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS

def test_clean_output():
    figures, cases = parse(output())
    assert figures == {"rtl_cases": 17, "rtl_checks": 1234, "rtl_random_cycles": 40001,
                       "rtl_unknown_outputs": 0, "rtl_failures": 0}
    assert set(cases) == set(CASES) and not any(cases.values())


def test_failures_and_unknowns_are_counted():
    figures, cases = parse(output({"hold_128": 2, "random": 3}, unknowns=5))
    assert figures["rtl_failures"] == 5
    assert figures["rtl_unknown_outputs"] == 5
    assert cases["hold_128"] == 2 and cases["random"] == 3 and cases["retrigger"] == 0


# GARBLED AND MISSING OUTPUT

def test_empty_output_fails():
    with pytest.raises(RtlBenchError, match="END"):
        parse("")


def test_cut_run_fails():
    with pytest.raises(RtlBenchError, match="END"):
        parse(output(end=False))


def test_garbled_line_fails():
    with pytest.raises(RtlBenchError, match="unparsed"):
        parse(output(extra=["rtl_failures = 0x3"]))


def test_compiler_chatter_fails():
    with pytest.raises(RtlBenchError, match="unparsed"):
        parse(output(extra=["VCD info: dumpfile wave.vcd opened for output."]))


def test_missing_figure_fails():
    text = output().replace("rtl_unknown_outputs = 0\n", "")
    with pytest.raises(RtlBenchError, match="rtl_unknown_outputs"):
        parse(text)


def test_missing_case_fails():
    with pytest.raises(RtlBenchError, match="not run: reset_in_hold"):
        parse(output(cases=[name for name in CASES if name != "reset_in_hold"]))


def test_failures_that_do_not_add_up_fail():
    text = output({"retrigger": 2}).replace("rtl_failures = 2", "rtl_failures = 0")
    with pytest.raises(RtlBenchError, match="add up"):
        parse(text)


def test_verdict_against_count_fails():
    text = output().replace("CASE hold_32 pass failures=0", "CASE hold_32 fail failures=0")
    with pytest.raises(RtlBenchError, match="says fail"):
        parse(text)


def test_short_random_phase_fails():
    with pytest.raises(RtlBenchError, match="random phase"):
        parse(output(cycles=39999))


def test_random_phase_of_exactly_40000_cycles_passes():
    assert parse(output(cycles=40000))[0]["rtl_random_cycles"] == 40000


def test_case_count_against_cases_reported_fails():
    text = output().replace("rtl_cases = 17", "rtl_cases = 18")
    with pytest.raises(RtlBenchError, match="rtl_cases = 18 with 17 cases"):
        parse(text)


def test_failures_without_a_fail_line_fail():
    text = "".join(line + "\n" for line in output({"random": 2}).splitlines() if not line.startswith("FAIL "))
    with pytest.raises(RtlBenchError, match="no FAIL line"):
        parse(text)


def test_more_fail_lines_than_failures_fail():
    text = output({"random": 1}, extra=["FAIL 2000 random overload high, 40 clocks after the flag"])
    with pytest.raises(RtlBenchError, match="2 FAIL lines with rtl_failures = 1"):
        parse(text)


def test_bench_that_checked_nothing_fails():
    with pytest.raises(RtlBenchError, match="checked nothing"):
        parse(output(checks=0))


# THE BENCH ITSELF

def copy_project(tmp_path):
    copy = tmp_path / "project"
    for source in rtlbench.SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, copy / source)
    return copy


def test_clean_controller_passes(tmp_path):
    figures, _ = parse(rtlbench.run(tmp_path))
    assert figures["rtl_failures"] == 0
    assert figures["rtl_unknown_outputs"] == 0
    assert figures["rtl_cases"] == len(CASES)


def test_planted_fault_fails(tmp_path):
    copy = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    work = tmp_path / "work"
    work.mkdir()
    figures, cases = parse(rtlbench.run(work, root=copy))
    assert figures["rtl_failures"] > 0
    assert cases["attack_clock_stopped_0"] > 0 and cases["attack_clock_stopped_1"] > 0


def test_release_three_clocks_late_fails(tmp_path):
    copy = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(THREE_LATE)], cwd=copy, check=True)
    work = tmp_path / "work"
    work.mkdir()
    figures, cases = parse(rtlbench.run(work, root=copy))
    for name in ("hold_32", "hold_128", "hold_512"):
        assert cases[name] > 0


def test_compiler_warning_fails(tmp_path):
    copy = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(NO_TIMESCALE)], cwd=copy, check=True)
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(RtlBenchError, match="iverilog exit 0: warning: .*time unit"):
        rtlbench.run(work, root=copy)


def test_missing_source_fails(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "rtl" / "fulnar_ctrl.sv").unlink()
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(RtlBenchError, match="iverilog exit"):
        rtlbench.run(work, root=copy)
