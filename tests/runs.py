from pathlib import Path

from fulnar import linearity

CASES = Path(__file__).resolve().parent / "cases"


def make(folder, bench, figures, where="tt", status=0, output=None, post=None):
    """A run folder as the make targets leave it: the output of signoff sim with an exit line, and its post.log."""
    folder = Path(folder)
    log = folder / "spec" / bench / where / "post.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    if post is None:
        post = "".join(f"{name} = {value:.4f}\n" for name, value in figures.items())
    log.write_text(post)
    if output is None:
        said = ", ".join(f"{name}={value:.5g}" for name, value in figures.items())
        output = f"{bench} {where}: {said}\nNot a sign-off. Schematic of coil\n"
    folder.with_name(folder.name + ".txt").write_text(output + f"exit {status}\n")
    return folder


def make_point(runs, point, bench, figures, **options):
    return make(Path(runs) / f"{point:g}", bench, figures, where=f"tt_pin_dbm_{float(point)}", **options)


def collect(target, runs, points, out, extra=()):
    argv = [target, "--corner", "tt", "--runs", str(runs), "--points", *(f"{p:g}" for p in points),
            "--out", str(out), *extra]
    return linearity.main(argv)


def record(path):
    """Header lines by key, with figures by name, and the rows of a record."""
    lines = Path(path).read_text().splitlines()
    header = [line[2:] for line in lines if line.startswith("# ")]
    keys = {}
    figures = {}
    for line in header:
        key, _, value = line.partition(": ")
        if key == "figure":
            name, _, rest = value.partition(" = ")
            number, unit = rest.split(" ")
            figures[name] = (float(number), unit)
        else:
            keys[key] = value
    body = [line for line in lines if not line.startswith("#")]
    rows = [[float(field) for field in line.split(",")] for line in body[1:]]
    return keys, figures, body[0], rows
