import math
import re
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


# TEMPLATES

def render(template, values):
    text = template
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise BenchError(f"template has no placeholder {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"unfilled placeholders: {sorted(set(left))}")
    return text


# RUNS

ALLOWED_LOG = [re.compile(p) for p in (
    r"^Circuit: ",
    r"^Doing analysis at TEMP = [-\d.]+ and TNOM = [-\d.]+$",
    r"^Using SPARSE [\d.]+ as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    r"^Note: No compatibility mode selected!$",
    r"^Note: Simulation executed from \.control section\s*$",
)]

RESULT_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def read_results(path):
    """Parse "name = value" lines into lists of floats, in file order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing result file {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = RESULT_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{path.name}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as exc:
            raise BenchError(f"{path.name}: bad number in {line!r}") from exc
        if not math.isfinite(value):
            raise BenchError(f"{path.name}: non-finite value in {line!r}")
        values.setdefault(match.group(1), []).append(value)
    if values.get("complete") != [1.0]:
        raise BenchError(f"{path.name}: run did not complete")
    return values


def single(values, key, source):
    found = values.get(key)
    if not found:
        raise BenchError(f"{source}: missing {key}")
    if len(found) != 1:
        raise BenchError(f"{source}: {key} given {len(found)} times")
    return found[0]


def check_log(text, source, allowed=()):
    patterns = ALLOWED_LOG + [re.compile(p) for p in allowed]
    for line in text.splitlines():
        line = line.strip()
        if line and not any(p.match(line) for p in patterns):
            raise BenchError(f"{source}: ngspice said {line!r}")


def run_deck(name, deck, result, run_dir, allowed=(), timeout=None):
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    for path in (result, log_path):
        path.unlink(missing_ok=True)
    deck_path.write_text(deck)
    try:
        process = subprocess.run(
            ["ngspice", "-b", "-o", log_path.name, deck_path.name],
            cwd=run_dir, capture_output=True, text=True, timeout=timeout,
            stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired as exc:
        raise BenchError("ngspice timed out") from exc
    if process.returncode != 0:
        log = log_path.read_text().strip() if log_path.is_file() else ""
        detail = (process.stderr.strip() or log)[-300:].replace("\n", " | ")
        raise BenchError(f"ngspice exit {process.returncode}: {detail}")
    if process.stderr.strip():
        raise BenchError(f"ngspice stderr: {process.stderr.strip()[-300:]}")
    if not log_path.is_file():
        raise BenchError("missing log")
    check_log(log_path.read_text(), f"{name}.log", allowed)
    return read_results(result)
