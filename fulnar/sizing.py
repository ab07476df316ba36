import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fulnar import extract, model
from fulnar import noiseparams as npar
from fulnar.deck import BenchError, read_results, render, single
from fulnar.deck import run_deck as run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches" / "sizing"
RUN_DIR = ROOT / "build" / "sizing"
MODEL_DIR = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"

FREQUENCY = 2.44e9
OMEGA = 2.0 * math.pi * FREQUENCY
VCE = 1.0
L_CHOKE = 1.0
C_BLOCK = 1e-6
R_SHUNT = 1e12
VBE_START = 0.75
SEARCH_LIMIT = 60
STRIPES_PER_DEVICE = 10
STAGE_DEVICES = 12
STAGE_CURRENT = 4.0e-3
STAGE_CEX_PF = 0.11
# cap_cmim at typical, per area and per perimeter
CMIM_AREA = 1.5e-3
CMIM_PERIMETER = 40e-12
MAX_PARALLEL = 2
RUN_TIMEOUT = 600
CURRENT_TOLERANCE = 0.01
CHECK_TOLERANCE_DB = 0.05
HEATING_LIMIT = 10.0
MODEL_TOLERANCE_DB = 0.005

DEVICE_DENSITIES = [10e-6 * 20.0 ** (k / 14) for k in range(15)]
CHECK_RATIOS = [0.7 + 0.05 * k for k in range(13)]
CHECK_POINTS = ["stage_tt", "device_06"]


@dataclass(frozen=True)
class Corner:
    temperature: float
    hbt: str
    cap: str
    res: str = "res_typ"


CORNERS = {
    "tt": Corner(27.0, "hbt_typ", "cap_typ"),
    "slow_cold": Corner(-40.0, "hbt_wcs", "cap_wcs"),
    "slow_hot": Corner(85.0, "hbt_wcs", "cap_wcs"),
    "fast_cold": Corner(-40.0, "hbt_bcs", "cap_bcs"),
    "fast_hot": Corner(85.0, "hbt_bcs", "cap_bcs"),
}


@dataclass(frozen=True)
class Point:
    name: str
    section: str
    corner: str
    devices: int
    cex_pf: float
    current: float

    @property
    def stripes(self):
        return self.devices * STRIPES_PER_DEVICE

    @property
    def density(self):
        return self.current / self.stripes

    @property
    def reference_impedance(self):
        return 50.0 * 120.0 / self.stripes


# DECKS

def number(value):
    return float(f"{value:.12g}")


def read_template(name):
    path = BENCH_DIR / name
    if not path.is_file():
        raise BenchError(f"missing template {path}")
    return path.read_text()


def cmim_side(capacitance):
    """Side of a square cap_cmim of this capacitance, or None for none."""
    if capacitance == 0:
        return None
    perimeter = 4 * CMIM_PERIMETER
    return (-perimeter + math.sqrt(perimeter**2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)


def dut_lines(point):
    lines = [f"xq{k} c b e 0 npn13G2 Nx={STRIPES_PER_DEVICE}" for k in range(1, point.devices + 1)]
    side = cmim_side(point.cex_pf * 1e-12)
    if side is not None:
        lines.append(f"xcex b e cap_cmim w={side:.6g} l={side:.6g}")
    return "\n".join(lines)


def nodeset_line(point, copies):
    nodes = [f"v(x{copy}.xq{k}.t)=0" for copy in range(1, copies + 1) for k in range(1, point.devices + 1)]
    return ".nodeset " + " ".join(nodes)


def thermal_voltage(temperature):
    # slope of the search, a little above kT/q for nf and the emitter resistance
    return 1.02 * 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19


def common_values(point, label, result, copies):
    corner = CORNERS[point.corner]
    search = render(read_template("search.ctl"), {
        "ITARGET": f"{point.current:.12g}",
        "VBE_START": f"{VBE_START:.12g}",
        "VTHERM": f"{thermal_voltage(corner.temperature):.6g}",
        "SEARCH_LIMIT": str(SEARCH_LIMIT),
        "RESULT": result.name,
    })
    return {
        "LABEL": label,
        "HBT_LIB": corner.hbt,
        "CAP_LIB": corner.cap,
        "RES_LIB": corner.res,
        "TEMP": f"{corner.temperature:g}",
        "DUT": dut_lines(point),
        "VBE_START": f"{VBE_START:.12g}",
        "VCE": f"{VCE:.12g}",
        "C_BLOCK": f"{C_BLOCK:.12g}",
        "L_CHOKE": f"{L_CHOKE:.12g}",
        "SEARCH": search,
        "RESULT": result.name,
        "FREQ": f"{FREQUENCY:.12g}",
        "NODESET": nodeset_line(point, copies),
    }


def twoport_deck(point, run_dir):
    result = run_dir / f"{point.name}.out"
    r_source = number(point.reference_impedance)
    l_source = number(point.reference_impedance / OMEGA)
    values = common_values(point, point.name, result, 6)
    values.update({
        "R_SHUNT": f"{R_SHUNT:.12g}",
        "R_SOURCE": f"{r_source:.12g}",
        "L_SOURCE": f"{l_source:.12g}",
    })
    deck = render(read_template("twoport.sp"), values)
    return deck, result, {"r_source": r_source, "l_source": l_source}


def series_lines(copy, reactance):
    """Series branch from n<copy> to the base, tuned to the reactance with the DC block.

    Returns the deck lines and the branch impedance including the block.
    """
    block = 1.0 / complex(0.0, OMEGA * C_BLOCK)
    if reactance >= 0.0:
        value = number(max(reactance, 1e-9) / OMEGA)
        lines = (f"lx{copy} n{copy} m{copy} {value:.12g}\n"
                 f"cs{copy} m{copy} b{copy} {C_BLOCK:.12g}")
        return lines, complex(0.0, OMEGA * value) + block
    # A capacitive source replaces the DC block, so no node floats at DC.
    value = number(1.0 / (OMEGA * -reactance + 1.0 / C_BLOCK))
    return f"cx{copy} n{copy} b{copy} {value:.12g}", 1.0 / complex(0.0, OMEGA * value)


def check_deck(point, params, run_dir):
    result = run_dir / f"{point.name}.out"
    resistances = [number(params.ropt * ratio) for ratio in CHECK_RATIOS]
    plus_lines, plus = series_lines(1, params.xopt)
    minus_lines, minus = series_lines(3, -params.xopt)
    values = common_values(point, point.name, result, 3)
    values.update({
        "R_START": f"{resistances[0]:.12g}",
        "R_LIST": " ".join(f"{r:.12g}" for r in resistances),
        "SERIES_PLUS": plus_lines,
        "SERIES_MINUS": minus_lines,
    })
    deck = render(read_template("check.sp"), values)
    return deck, result, {"resistances": resistances, "plus": plus, "minus": minus}


# SOURCE NETWORKS

def thevenin(series, block=True):
    """Thevenin impedance and gain at the base for a series source branch."""
    choke = complex(0.0, OMEGA * L_CHOKE)
    total = series + (1.0 / complex(0.0, OMEGA * C_BLOCK) if block else 0.0)
    return total * choke / (total + choke), choke / (total + choke)


def norton():
    block = 1.0 / complex(0.0, OMEGA * C_BLOCK)
    admittance = 1.0 / (R_SHUNT + block) + 1.0 / complex(0.0, OMEGA * L_CHOKE)
    return admittance, R_SHUNT / (R_SHUNT + block)


# RUNS

def run_deck(name, deck, result, run_dir):
    return run_ngspice(name, deck, result, run_dir, timeout=RUN_TIMEOUT)


def check_bias(values, point, copies, source):
    steps = single(values, "search_steps", source)
    if steps >= SEARCH_LIMIT:
        raise BenchError(f"{source}: bias search did not converge")
    for k in range(1, copies + 1):
        current = single(values, f"ic{k}", source)
        if abs(current / point.current - 1.0) > CURRENT_TOLERANCE:
            raise BenchError(f"{source}: copy {k} has Ic {current:.6g} A, target {point.current:.6g} A")
    heating = single(values, "heating", source)
    if not 0.0 <= heating < HEATING_LIMIT:
        raise BenchError(f"{source}: self-heating of {heating:.3g} K is implausible")


# EXTRACTION

def evaluate_twoport(point, values, sources):
    source = point.name
    check_bias(values, point, 6, source)
    z_short, g_short = thevenin(0.0)
    y_open, g_open = norton()
    z_res, g_res = thevenin(complex(sources["r_source"], 0.0))
    z_ind, g_ind = thevenin(complex(0.0, OMEGA * sources["l_source"]))
    runs = [
        npar.NoiseRun("voltage", z_short, single(values, "density_short", source), g_short),
        npar.NoiseRun("current", y_open, single(values, "density_open", source), g_open),
        npar.NoiseRun("voltage", z_res, single(values, "density_resistive", source), g_res),
        npar.NoiseRun("voltage", z_ind, single(values, "density_inductive", source), g_ind),
    ]
    try:
        sv, si, cross = npar.spectra_from_runs(runs)
        params = npar.noise_parameters(sv, si, cross)
    except ValueError as exc:
        raise BenchError(f"{source}: {exc}") from exc

    h21 = complex(single(values, "h21_re", source), single(values, "h21_im", source))
    if h21 == 0:
        raise BenchError(f"{source}: h21 is zero")
    inverse = 1.0 / h21
    if inverse.imag <= 0.0:
        raise BenchError(f"{source}: h21 has no transit phase")
    ic = single(values, "ic1", source)
    ib = single(values, "ib1", source)
    if ib <= 0.0:
        raise BenchError(f"{source}: base current {ib:.3g} A is not positive")
    corner = CORNERS[point.corner]

    # HYBRID-PI AND THE NFMIN EQUATION
    h11 = complex(single(values, "h11_re", source), single(values, "h11_im", source))
    y12 = complex(single(values, "y12_re", source), single(values, "y12_im", source))
    try:
        found = extract.device(ic, ib, h11, h21, y12, model.kelvin(corner.temperature), FREQUENCY)
    except extract.ExtractionError as exc:
        raise BenchError(f"{source}: {exc}") from exc
    hybrid = found.device
    return {
        "section": point.section,
        "name": point.name,
        "corner": point.corner,
        "temperature_c": corner.temperature,
        "devices": point.devices,
        "stripes": point.stripes,
        "cex_pf": point.cex_pf,
        "ic_ma": ic * 1e3,
        "density_ua": ic / point.stripes * 1e6,
        "vbe_v": single(values, "vbe_final", source),
        "heating_k": single(values, "heating", source),
        "beta": ic / ib,
        "ft_ghz": FREQUENCY / inverse.imag / 1e9,
        "ft_mag_ghz": FREQUENCY * abs(h21) / 1e9,
        "nfmin_db": params.nfmin_db,
        "fmin": params.fmin,
        "rb_ohm": hybrid.rb,
        "ideality": hybrid.ideality,
        "cmu_ff": hybrid.cmu * 1e15,
        "nfmin_equation_db": model.db(model.fmin_equation(hybrid, FREQUENCY)),
        "rn_ohm": params.rn,
        "ropt_ohm": params.ropt,
        "xopt_ohm": params.xopt,
        "stripes_x_ropt_ohm": params.ropt * point.stripes,
        "nf50_db": 10 * math.log10(npar.noise_factor(sv, si, cross, complex(50.0, params.xopt))),
        "gopt_ms": params.gopt * 1e3,
        "bopt_ms": params.bopt * 1e3,
        "sv_v2_hz": sv,
        "si_a2_hz": si,
        "c_re": cross.real,
        "c_im": cross.imag,
        "_params": params,
        "_spectra": (sv, si, cross),
    }


def evaluate_check(point, values, sources, spectra):
    source = point.name
    check_bias(values, point, 3, source)
    resistances = values.get("source_resistance", [])
    if [number(r) for r in resistances] != sources["resistances"]:
        raise BenchError(f"{source}: swept resistances do not match the deck")
    rows = []
    block = 1.0 / complex(0.0, OMEGA * C_BLOCK)
    for column, key, branch in (
        ("plus", "density_plus", sources["plus"]),
        ("none", "density_none", block),
        ("minus", "density_minus", sources["minus"]),
    ):
        densities = values.get(key, [])
        if len(densities) != len(resistances):
            raise BenchError(f"{source}: {key} has {len(densities)} of {len(resistances)} values")
        for resistance, density in zip(resistances, densities):
            if density <= 0.0:
                raise BenchError(f"{source}: {key} {density:.3g} is not a positive density")
            impedance, gain = thevenin(resistance + branch, block=False)
            direct = 1.0 + density * abs(gain) ** 2 / (npar.FOUR_KT0 * impedance.real)
            model = npar.noise_factor(*spectra, impedance)
            rows.append({
                "source": column,
                "rs_ohm": resistance,
                "xs_ohm": impedance.imag,
                "nf_direct_db": 10 * math.log10(direct),
                "nf_model_db": 10 * math.log10(model),
            })
    return rows


def summarize_check(rows, nfmin_db):
    summary = {"count": len(rows)}
    for source in ("plus", "none", "minus"):
        subset = [r for r in rows if r["source"] == source]
        best = min(subset, key=lambda r: r["nf_direct_db"])
        summary[source] = best
        edge = best is subset[0] or best is subset[-1]
        summary[f"{source}_edge"] = ", at the sweep edge" if edge else ""
    summary["sweep_error"] = summary["plus"]["nf_direct_db"] - nfmin_db
    summary["model_error"] = max(abs(r["nf_direct_db"] - r["nf_model_db"]) for r in rows)
    return summary


# REPORT

COLUMNS = [
    "section", "name", "corner", "temperature_c", "devices", "stripes", "cex_pf",
    "ic_ma", "density_ua", "vbe_v", "heating_k", "beta", "ft_ghz", "ft_mag_ghz", "nfmin_db", "fmin",
    "rb_ohm", "ideality", "cmu_ff", "nfmin_equation_db",
    "rn_ohm", "ropt_ohm", "xopt_ohm", "stripes_x_ropt_ohm", "nf50_db", "gopt_ms", "bopt_ms",
    "sv_v2_hz", "si_a2_hz", "c_re", "c_im",
]


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.10g}" if isinstance(v, float) else v) for k, v in row.items()})


def table(rows, fields):
    header = [title for title, _, _ in fields]
    body = [[fmt.format(row[key]) for _, key, fmt in fields] for row in rows]
    widths = [max(len(h), *(len(line[i]) for line in body)) for i, h in enumerate(header)]
    lines = ["  ".join(h.rjust(w) for h, w in zip(header, widths))]
    lines += ["  ".join(c.rjust(w) for c, w in zip(line, widths)) for line in body]
    return "\n".join(lines)


DEVICE_FIELDS = [
    ("uA/stripe", "density_ua", "{:.1f}"),
    ("Ic mA", "ic_ma", "{:.3f}"),
    ("Vbe V", "vbe_v", "{:.4f}"),
    ("beta", "beta", "{:.0f}"),
    ("fT GHz", "ft_ghz", "{:.1f}"),
    ("NFmin dB", "nfmin_db", "{:.3f}"),
    ("eq. (1) dB", "nfmin_equation_db", "{:.3f}"),
    ("rb ohm", "rb_ohm", "{:.2f}"),
    ("Rn", "rn_ohm", "{:.1f}"),
    ("Ropt", "ropt_ohm", "{:.1f}"),
    ("Xopt", "xopt_ohm", "{:.1f}"),
    ("N*Ropt", "stripes_x_ropt_ohm", "{:.0f}"),
]

STAGE_FIELDS = [
    ("corner", "corner", "{}"),
    ("T C", "temperature_c", "{:.0f}"),
    ("dev", "devices", "{}"),
    ("Cex pF", "cex_pf", "{:.2f}"),
    ("Ic mA", "ic_ma", "{:.3f}"),
    ("uA/stripe", "density_ua", "{:.1f}"),
    ("Vbe V", "vbe_v", "{:.4f}"),
    ("beta", "beta", "{:.0f}"),
    ("fT GHz", "ft_ghz", "{:.1f}"),
    ("NFmin dB", "nfmin_db", "{:.3f}"),
    ("eq. (1) dB", "nfmin_equation_db", "{:.3f}"),
    ("rb ohm", "rb_ohm", "{:.2f}"),
    ("Rn", "rn_ohm", "{:.2f}"),
    ("Ropt", "ropt_ohm", "{:.2f}"),
    ("Xopt", "xopt_ohm", "{:.2f}"),
    ("NF50 dB", "nf50_db", "{:.3f}"),
]


def optimum_density(rows, margins=(0.05, 0.1, 0.2), samples=2001):
    """Density of lowest NFmin and the spans within a margin of it.

    NFmin is interpolated by quadratics through neighbouring points in log
    density. A span edge outside the sweep is None.
    """
    rows = sorted(rows, key=lambda r: r["density_ua"])
    if len(rows) < 3:
        raise BenchError("need three densities to find an optimum")
    logs = [math.log(r["density_ua"]) for r in rows]
    nf = [r["nfmin_db"] for r in rows]

    def interpolate(x):
        k = min(range(len(logs)), key=lambda i: abs(logs[i] - x))
        k = min(max(k, 1), len(logs) - 2)
        total = 0.0
        for i in (k - 1, k, k + 1):
            weight = 1.0
            for j in (k - 1, k, k + 1):
                if j != i:
                    weight *= (x - logs[j]) / (logs[i] - logs[j])
            total += weight * nf[i]
        return total

    grid = [logs[0] + (logs[-1] - logs[0]) * n / (samples - 1) for n in range(samples)]
    curve = [interpolate(x) for x in grid]
    best = min(range(samples), key=curve.__getitem__)
    span = {}
    for margin in margins:
        limit = curve[best] + margin
        low = best
        while low > 0 and curve[low - 1] <= limit:
            low -= 1
        high = best
        while high < samples - 1 and curve[high + 1] <= limit:
            high += 1
        span[margin] = (
            None if low == 0 else math.exp(grid[low]),
            None if high == samples - 1 else math.exp(grid[high]),
        )
    return {
        "index": min(range(len(nf)), key=nf.__getitem__),
        "density_ua": math.exp(grid[best]),
        "nfmin_db": curve[best],
        "span": span,
    }


# MAIN

def points():
    found = []
    for k, density in enumerate(DEVICE_DENSITIES):
        found.append(Point(f"device_{k:02d}", "device", "tt", 1, 0.0,
                           density * STRIPES_PER_DEVICE))
    for corner in CORNERS:
        found.append(Point(f"stage_{corner}", "stage", corner, STAGE_DEVICES, STAGE_CEX_PF, STAGE_CURRENT))
    for cex in (0.0, 0.08, 0.1, 0.12, 0.15, 0.35, 0.7):
        found.append(Point(f"variant_{STAGE_DEVICES}x_cex{cex:g}".replace(".", "p"), "variant", "tt",
                           STAGE_DEVICES, cex, STAGE_CURRENT))
    for devices in (16, 20, 24):
        found.append(Point(f"variant_{devices}x_cex0", "variant", "tt", devices, 0.0, STAGE_CURRENT))
    return found


def preflight():
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    for name in ("cornerHBT.lib", "cornerCAP.lib", "cornerRES.lib", "sg13g2_hbt_mod.lib", "capacitors_mod.lib"):
        if not (Path(pdk) / MODEL_DIR / name).is_file():
            raise BenchError(f"missing model file {Path(pdk) / MODEL_DIR / name}")


def run_points(selected, run_dir, jobs):
    def work(point):
        deck, result, sources = twoport_deck(point, run_dir)
        values = run_deck(point.name, deck, result, run_dir)
        return evaluate_twoport(point, values, sources)

    rows, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(work, point): point for point in selected}
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            try:
                rows[point.name] = future.result()
            except (BenchError, ValueError, OSError) as exc:
                errors.append(f"{point.name}: {exc}")
    return [rows[p.name] for p in selected if p.name in rows], errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulnar.sizing",
                                     description="Noise parameters of npn13G2 at 2.44 GHz, in build/sizing")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--jobs", type=int, default=MAX_PARALLEL, choices=range(1, MAX_PARALLEL + 1))
    args = parser.parse_args(argv)

    start = time.monotonic()
    run_dir = args.run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    table_path = run_dir / "sizing.csv"
    check_path = run_dir / "sizing_check.csv"
    for path in (table_path, check_path, run_dir / "sizing.txt"):
        path.unlink(missing_ok=True)

    try:
        preflight()
    except BenchError as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1

    selected = points()
    rows, errors = run_points(selected, run_dir, args.jobs)
    if errors:
        for error in sorted(errors):
            print(f"sizing: FAIL {error}", file=sys.stderr)
        print(f"sizing: {len(errors)} of {len(selected)} runs failed, no results written", file=sys.stderr)
        return 1

    # CHECK AGAINST SOURCE SWEEPS
    by_name = {r["name"]: r for r in rows}
    check_rows, summaries, failures = [], [], []
    for name in CHECK_POINTS:
        reference = by_name[name]
        point = next(p for p in selected if p.name == name)
        check_point = Point(f"check_{name}", "check", point.corner, point.devices, point.cex_pf, point.current)
        try:
            deck, result, sources = check_deck(check_point, reference["_params"], run_dir)
            values = run_deck(check_point.name, deck, result, run_dir)
            found = evaluate_check(check_point, values, sources, reference["_spectra"])
        except (BenchError, ValueError, OSError) as exc:
            print(f"sizing: FAIL {check_point.name}: {exc}", file=sys.stderr)
            return 1
        for row in found:
            row["point"] = name
        check_rows += found
        summary = summarize_check(found, reference["nfmin_db"])
        summaries.append((name, reference, summary))
        if summary["sweep_error"] > CHECK_TOLERANCE_DB or summary["sweep_error"] < -1e-6:
            failures.append(f"{name}: swept minimum differs from NFmin by {summary['sweep_error']:+.4f} dB")
        if summary["model_error"] > MODEL_TOLERANCE_DB:
            failures.append(f"{name}: direct NF differs from the noise parameters by {summary['model_error']:.4f} dB")

    # REPORT
    device_rows = [r for r in rows if r["section"] == "device"]
    optimum = optimum_density(device_rows)
    write_csv(table_path, rows, COLUMNS)
    write_csv(check_path, check_rows, ["point", "source", "rs_ohm", "xs_ohm", "nf_direct_db", "nf_model_db"])

    lines = [
        f"DEVICE npn13G2 Nx=10, Vce {VCE:g} V, tt 27 C, {FREQUENCY / 1e9:g} GHz",
        table(device_rows, DEVICE_FIELDS),
        "",
        f"lowest NFmin {optimum['nfmin_db']:.3f} dB at {optimum['density_ua']:.1f} uA/stripe",
    ]
    for margin, (low, high) in optimum["span"].items():
        low_text = f"{low:.1f}" if low else "<sweep"
        high_text = f"{high:.1f}" if high else ">sweep"
        lines.append(f"  within {margin:.2f} dB from {low_text} to {high_text} uA/stripe")
    best_device = device_rows[optimum["index"]]
    lines.append(f"  stripes for Ropt = 50 ohm at {best_device['density_ua']:.1f} uA/stripe: "
                 f"{best_device['stripes_x_ropt_ohm'] / 50:.0f}")
    lines += [
        "",
        f"STAGE {STAGE_DEVICES} x npn13G2 Nx=10, {STAGE_CURRENT * 1e3:g} mA, Cex {STAGE_CEX_PF:g} pF, emitter grounded",
        table([r for r in rows if r["section"] == "stage"], STAGE_FIELDS),
        "",
        "STAGE VARIANTS at tt",
        table([by_name["stage_tt"]] + [r for r in rows if r["section"] == "variant"], STAGE_FIELDS),
        "",
        "fT of a stage includes Cex. NF50 is the noise figure from 50 ohm + jXopt.",
    ]
    for name, reference, summary in summaries:
        lines += [
            "",
            f"CHECK {name}, NF from swept noiseless sources, Rs {CHECK_RATIOS[0]:g} to {CHECK_RATIOS[-1]:g} x Ropt",
            f"  Rs + jXopt: min NF {summary['plus']['nf_direct_db']:.4f} dB at Rs {summary['plus']['rs_ohm']:.2f} ohm, "
            f"NFmin {reference['nfmin_db']:.4f} dB, difference {summary['sweep_error']:+.2e} dB",
            f"  Rs alone:   min NF {summary['none']['nf_direct_db']:.4f} dB at Rs {summary['none']['rs_ohm']:.2f} ohm"
            f"{summary['none_edge']}",
            f"  Rs - jXopt: min NF {summary['minus']['nf_direct_db']:.4f} dB at Rs {summary['minus']['rs_ohm']:.2f} ohm"
            f"{summary['minus_edge']}",
            f"  largest direct minus model NF over {summary['count']} sources: {summary['model_error']:.2e} dB",
        ]
    text = "\n".join(lines)
    (run_dir / "sizing.txt").write_text(text + "\n")
    print(text)

    print(f"sizing: {len(selected) + len(CHECK_POINTS)} runs in {time.monotonic() - start:.1f} s, "
          f"results in {table_path}", file=sys.stderr)
    if failures:
        for failure in failures:
            print(f"sizing: FAIL {failure}", file=sys.stderr)
        for path in (table_path, check_path, run_dir / "sizing.txt"):
            path.unlink(missing_ok=True)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
