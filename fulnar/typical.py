import argparse
import re
import subprocess
import sys
from pathlib import Path

# A row's status as signoff writes it in spec/table.md
STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")
CELLS = 8
# signoff sim exits 1 where a row misses or a run fails, and 2 where it cannot start
RAN = (0, 1)


class TableError(Exception):
    pass


def cells(line):
    """The cells of one table line, split at pipes that are not escaped."""
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table row: {line!r}")
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(text):
    """The two head lines and the rows of one bench's table, each row as its line and its cells."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError("the table has no head")
    head = lines[:2]
    if len(cells(head[0])) != CELLS or cells(head[0])[-1] != "Status":
        raise TableError(f"unknown table head {head[0]!r}")
    rows = []
    for line in lines[2:]:
        found = cells(line)
        if len(found) != CELLS:
            raise TableError(f"{len(found)} cells, not {CELLS}, in {line!r}")
        if not STATUS.match(found[-1]):
            raise TableError(f"unknown status {found[-1]!r} in {line!r}")
        rows.append((line, found))
    if not rows:
        raise TableError("the table holds no row")
    return head, rows


def missed(row):
    return row[-1].startswith("missed")


def gating(row):
    return "(stretch)" not in row[-1]


def judge(status, output, table):
    """The head and rows of one bench's run, and why the bench could not run (empty where it ran).

    status is signoff sim's exit status, output what it printed and table the text of its
    spec/table.md, or None where it wrote none.
    """
    if status not in RAN:
        return None, [], [f"signoff sim exited {status}"]
    if not output.strip():
        return None, [], ["signoff sim printed nothing"]
    if table is None:
        return None, [], ["signoff sim wrote no table"]
    try:
        head, rows = read_table(table)
    except TableError as error:
        return None, [], [f"its table cannot be read: {error}"]
    problems = [f"row '{row[0]}' not measured" for _, row in rows if row[-1] == "not measured"]
    misses = [row for _, row in rows if missed(row) and gating(row)]
    if status == 1 and not misses and not problems:
        problems.append("signoff sim exited 1 with no row missed, so a run failed")
    if status == 0 and misses:
        problems.append(f"signoff sim exited 0 with row '{misses[0][0]}' missed")
    return head, rows, problems


def marked(line, row):
    """The row's line with a missed or unmeasured status in bold."""
    status = row[-1]
    if not (missed(row) or status == "not measured"):
        return line
    return line[:line.rstrip().rindex(status)] + f"**{status}** |"


# RUNS

def run(config, bench, corner, folder):
    """signoff sim of one bench, its output passed on as it comes; the exit status and the output."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   stdin=subprocess.DEVNULL)
    except OSError as error:
        return None, f"{command[0]}: {error.strerror}"
    output = []
    for line in process.stdout:
        sys.stdout.write(line)
        output.append(line)
    return process.wait(), "".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulnar.typical",
                                     description="Every bench at one corner and the whole table of its rows")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/signoff", help="folder of the runs, one NAME.sim.BENCH each")
    args = parser.parse_args(argv)

    head, lines, misses, failures = None, [], [], []
    for bench in args.benches:
        folder = Path(args.out) / f"{Path(args.config).stem}.sim.{bench}"
        # signoff leaves an old table where it cannot read the configuration
        table = folder / "spec" / "table.md"
        table.unlink(missing_ok=True)
        status, output = run(args.config, bench, args.corner, folder)
        if status is None:
            failures.append(f"{bench}: {output}")
            continue
        text = table.read_text() if table.is_file() else None
        found_head, rows, problems = judge(status, output, text)
        if found_head and head and found_head != head:
            problems.append("its table head differs from the first bench's")
        head = head or found_head
        lines += [marked(line, row) for line, row in rows]
        misses += [f"{bench}: {row[0]} ({row[-1]})" for _, row in rows if missed(row)]
        failures += [f"{bench}: {problem}" for problem in problems]

    # TABLE
    print()
    if head:
        print("\n".join(head + lines))
    if misses:
        print(f"\nMissed at {args.corner}:\n" + "\n".join(f"- {miss}" for miss in misses))
    if failures:
        print("\nCould not run:\n" + "\n".join(f"- {failure}" for failure in failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
