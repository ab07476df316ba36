import cmath
import math

import pytest

from fulnar import noiseparams as npar
from fulnar.noiseparams import NoiseRun

KT4 = npar.FOUR_KT0


def approx(expected, rel=1e-12, abs=0.0):
    # pytest.approx keeps an absolute slack of 1e-12, far above a noise density
    return pytest.approx(expected, rel=rel, abs=abs)


def ladder(r1, x1, r2):
    """Series noisy R1, series lossless jX1, shunt noisy R2, all at T0.

    Referred to the source, en = e1 + i2 (R1 + jX1) and in = i2.
    """
    si = KT4 / r2
    sv = KT4 * r1 + abs(complex(r1, x1)) ** 2 * si
    cross = complex(r1, x1) * si
    return sv, si, cross


def runs_for(sv, si, cross, impedances, current_admittance=1e-12):
    runs = [NoiseRun("current", current_admittance,
                     abs(current_admittance) ** 2 * npar.source_noise(sv, si, cross, 1 / current_admittance))]
    for z in impedances:
        runs.append(NoiseRun("voltage", z, npar.source_noise(sv, si, cross, z)))
    return runs


# KNOWN ANSWERS

def test_series_resistor():
    r = 37.0
    p = npar.noise_parameters(KT4 * r, 0.0, 0.0)
    assert p.fmin == approx(1.0, abs=1e-12)
    assert p.rn == approx(r, rel=1e-12)
    assert p.ropt == math.inf
    assert p.xopt == 0.0
    assert p.gopt == 0.0
    assert npar.noise_factor(KT4 * r, 0.0, 0.0, 50.0) == approx(1 + r / 50.0, rel=1e-12)


def test_shunt_conductance():
    g = 1 / 400.0
    p = npar.noise_parameters(0.0, KT4 * g, 0.0)
    assert p.fmin == approx(1.0, abs=1e-12)
    assert p.rn == 0.0
    assert p.ropt == 0.0
    assert p.xopt == 0.0
    assert p.gopt == math.inf
    assert npar.noise_factor(0.0, KT4 * g, 0.0, 50.0) == approx(1 + 50.0 * g, rel=1e-12)


def test_ladder_by_hand():
    # R1 = 10, X1 = +25, R2 = 100 ohm
    # Rn = R1 + |R1 + jX1|^2 / R2 = 17.25 ohm
    # Xopt = -X1, Ropt = sqrt(R1 R2 + R1^2) = sqrt(1100)
    # Fmin = 1 + 2 (sqrt(0.11) + 0.1), which is also 1 / Ga of the ladder
    p = npar.noise_parameters(*ladder(10.0, 25.0, 100.0))
    assert p.rn == approx(17.25, rel=1e-12)
    assert p.xopt == approx(-25.0, rel=1e-9)
    assert p.ropt == approx(33.166248, rel=1e-7)
    assert p.fmin == approx(1.863325, abs=1e-6)
    assert p.nfmin_db == approx(2.702886, abs=1e-6)
    assert p.gopt == approx(33.166248 / 1725.0, rel=1e-7)
    assert p.bopt == approx(25.0 / 1725.0, rel=1e-9)
    assert p.gcor == approx(0.1 / 17.25, rel=1e-9)
    assert p.bcor == approx(-0.25 / 17.25, rel=1e-9)


def test_ladder_available_gain():
    # a passive network at T0 has F = 1 / Ga at any source
    r1, x1, r2 = 10.0, 25.0, 100.0
    spectra = ladder(r1, x1, r2)
    for zs in (50.0, complex(20.0, -40.0), complex(80.0, 15.0)):
        zout = 1 / (1 / (zs + complex(r1, x1)) + 1 / r2)
        thevenin = r2 / (zs + complex(r1, x1) + r2)
        gain = abs(thevenin) ** 2 / zout.real * zs.real
        assert npar.noise_factor(*spectra, zs) == approx(1 / gain, rel=1e-12)


def test_textbook_correlation_coefficient():
    # en = 1 nV, in = 10 pA, c = 0.3 + 0.4j
    # Ropt = (en / in) sqrt(1 - ci^2) = 91.6515, Xopt = -(en / in) ci = -40
    # Fmin = 1 + en in (sqrt(1 - ci^2) + cr) / (2 k T0) = 2.519170
    en, i_n, c = 1e-9, 10e-12, complex(0.3, 0.4)
    p = npar.noise_parameters(en**2, i_n**2, c * en * i_n)
    assert p.ropt == approx(91.6515, rel=1e-6)
    assert p.xopt == approx(-40.0, rel=1e-9)
    assert p.fmin == approx(2.519170, abs=1e-6)
    assert p.rn == approx(en**2 / KT4, rel=1e-12)


def test_fmin_relations():
    sv, si, cross = 3e-18, 4e-22, complex(2e-20, -1.5e-20)
    p = npar.noise_parameters(sv, si, cross)
    assert p.fmin == approx(1 + 2 * p.rn * (p.gcor + p.gopt), rel=1e-12)
    assert p.gopt == approx(math.sqrt(p.gu / p.rn + p.gcor**2), rel=1e-12)
    assert p.bopt == approx(-p.bcor, rel=1e-12)
    yopt = complex(p.gopt, p.bopt)
    assert p.zopt == approx(1 / yopt, rel=1e-12)
    for zs in (complex(10, 10), complex(300, -200), 55.0, complex(5, 400)):
        ys = 1 / zs
        expected = p.fmin + p.rn / ys.real * abs(ys - yopt) ** 2
        assert npar.noise_factor(sv, si, cross, zs) == approx(expected, rel=1e-10)
        assert npar.noise_factor(sv, si, cross, zs) > p.fmin
    assert npar.noise_factor(sv, si, cross, p.zopt) == approx(p.fmin, rel=1e-12)


def test_xopt_sign_is_not_mirrored():
    spectra = ladder(10.0, 25.0, 100.0)
    p = npar.noise_parameters(*spectra)
    mirrored = npar.noise_factor(*spectra, p.zopt.conjugate())
    assert mirrored - p.fmin > 0.1


# RAW RUNS

def test_runs_recover_ladder():
    sv, si, cross = ladder(10.0, 25.0, 100.0)
    runs = runs_for(sv, si, cross, [0.0, 50.0, 50j])
    got = npar.spectra_from_runs(runs)
    assert got[0] == approx(sv, rel=1e-9)
    assert got[1] == approx(si, rel=1e-9)
    assert got[2] == approx(cross, rel=1e-9)
    p = npar.from_runs(runs)
    assert p.xopt == approx(-25.0, rel=1e-7)
    assert p.ropt == approx(33.166248, rel=1e-6)
    assert p.fmin == approx(1.863325, abs=1e-6)


def test_runs_capacitive_source_and_order():
    sv, si, cross = 3e-18, 4e-22, complex(2e-20, -1.5e-20)
    runs = runs_for(sv, si, cross, [complex(0, -1e-4), 120.0, complex(10.0, -90.0)])
    reference = npar.noise_parameters(sv, si, cross)
    for order in (runs, runs[::-1]):
        p = npar.from_runs(order)
        assert p.fmin == approx(reference.fmin, rel=1e-9)
        assert p.xopt == approx(reference.xopt, rel=1e-7)
        assert p.ropt == approx(reference.ropt, rel=1e-7)


def test_runs_complex_norton_admittance():
    # only the current run sees Im C through a susceptance here
    sv, si, cross = 3e-18, 4e-22, complex(2e-20, -1.5e-20)
    y = complex(0.01, 0.02)
    norton = si + abs(y) ** 2 * sv + 2 * (y * cross).real
    runs = [NoiseRun("current", y, norton)]
    runs += [NoiseRun("voltage", z, npar.source_noise(sv, si, cross, z)) for z in (0.0, 50.0, 120.0)]
    got = npar.spectra_from_runs(runs)
    assert got[2] == approx(cross, rel=1e-9)
    assert npar.source_noise(sv, si, cross, 1 / y) * abs(y) ** 2 == approx(norton, rel=1e-12)


def test_runs_gain_of_source_network():
    # a 2:1 divider in the source network doubles the reported density
    sv, si, cross = ladder(10.0, 25.0, 100.0)
    runs = runs_for(sv, si, cross, [0.0, 50.0, 50j])
    halved = [NoiseRun(r.kind, r.impedance, r.density * 4.0, 0.5) for r in runs]
    assert npar.spectra_from_runs(halved)[2] == approx(cross, rel=1e-9)


def test_runs_overdetermined():
    sv, si, cross = ladder(10.0, 25.0, 100.0)
    runs = runs_for(sv, si, cross, [0.0, 50.0, 50j, complex(30, -70)])
    assert npar.from_runs(runs).fmin == approx(1.863325, abs=1e-6)


# GARBLED INPUT

@pytest.mark.parametrize("args", [
    (math.nan, 1e-22, 0.0),
    (1e-18, math.nan, 0.0),
    (1e-18, 1e-22, complex(math.nan, 0.0)),
    (math.inf, 1e-22, 0.0),
    (-1e-18, 1e-22, 0.0),
    (1e-18, -1e-22, 0.0),
    (1e-18, 1e-22, 2e-20),
    (1e-18, 1e-22, 2e-20j),
    (0.0, 0.0, 0.0),
    ("", 1e-22, 0.0),
    (None, 1e-22, 0.0),
    ("1e-18 V", 1e-22, 0.0),
])
def test_garbled_spectra_raise(args):
    with pytest.raises(ValueError):
        npar.noise_parameters(*args)


def test_wrong_run_count_raises():
    sv, si, cross = ladder(10.0, 25.0, 100.0)
    runs = runs_for(sv, si, cross, [0.0, 50.0, 50j])
    with pytest.raises(ValueError):
        npar.from_runs(runs[:3])
    with pytest.raises(ValueError):
        npar.from_runs([])


def test_degenerate_runs_raise():
    sv, si, cross = ladder(10.0, 25.0, 100.0)
    with pytest.raises(ValueError):
        npar.from_runs(runs_for(sv, si, cross, [50.0, 50.0, 50.0]))
    # no reactive source leaves Im C undetermined
    with pytest.raises(ValueError):
        npar.from_runs(runs_for(sv, si, cross, [0.0, 50.0, 120.0]))


@pytest.mark.parametrize("bad", [
    NoiseRun("voltage", 50.0, math.nan),
    NoiseRun("voltage", 50.0, -1e-18),
    NoiseRun("voltage", complex(math.nan, 0), 1e-18),
    NoiseRun("voltage", 50.0, 1e-18, 0.0),
    NoiseRun("impedance", 50.0, 1e-18),
    (50.0, 1e-18),
])
def test_garbled_run_raises(bad):
    sv, si, cross = ladder(10.0, 25.0, 100.0)
    runs = runs_for(sv, si, cross, [0.0, 50.0, 50j])
    runs[2] = bad
    with pytest.raises(ValueError):
        npar.from_runs(runs)


def test_nonpositive_source_resistance_raises():
    with pytest.raises(ValueError):
        npar.noise_factor(1e-18, 1e-22, 0.0, complex(0.0, 50.0))
    with pytest.raises(ValueError):
        npar.noise_factor(1e-18, 1e-22, 0.0, -50.0)


def test_phase_convention_of_cross_spectrum():
    # with en = Z_t in and Z_t = 20 + 30j, the source -Z_t cancels all noise
    z_t = complex(20.0, 30.0)
    si = 1e-22
    sv = abs(z_t) ** 2 * si
    cross = z_t * si
    assert npar.source_noise(sv, si, cross, -z_t) == approx(0.0, abs=1e-35)
    assert cmath.isclose(npar.source_noise(sv, si, cross, z_t), 4 * sv, rel_tol=1e-12)


# BENCH RESULTS

from fulnar import deck, model, sizing  # noqa: E402


def fake_twoport_values(point, sources, spectra, beta=800.0, ft=40e9, rb=3.0, cmu=20e-15):
    sv, si, cross = spectra
    z_short, g_short = sizing.thevenin(0.0)
    y_open, g_open = sizing.norton()
    z_res, g_res = sizing.thevenin(complex(sources["r_source"], 0.0))
    z_ind, g_ind = sizing.thevenin(complex(0.0, sizing.OMEGA * sources["l_source"]))
    norton_density = si + abs(y_open) ** 2 * sv + 2 * (y_open * cross).real
    temperature = model.kelvin(sizing.CORNERS[point.corner].temperature)
    device = model.Device(rb, beta, ft, point.current, temperature, cmu=cmu)
    h21 = device.beta_at(sizing.FREQUENCY)
    h11 = device.h11(sizing.FREQUENCY)
    y12 = complex(0.0, -2 * math.pi * sizing.FREQUENCY * cmu)
    values = {
        "search_steps": [5.0], "search_error": [1e-7], "vbe_final": [0.76],
        "ib1": [point.current / beta], "ib5": [point.current / beta], "heating": [0.5],
        "density_short": [npar.source_noise(*spectra, z_short) / abs(g_short) ** 2],
        "density_open": [norton_density / abs(g_open) ** 2],
        "density_resistive": [npar.source_noise(*spectra, z_res) / abs(g_res) ** 2],
        "density_inductive": [npar.source_noise(*spectra, z_ind) / abs(g_ind) ** 2],
        "h21_re": [h21.real], "h21_im": [h21.imag], "h11_re": [h11.real], "h11_im": [h11.imag],
        "y12_re": [y12.real], "y12_im": [y12.imag], "complete": [1.0],
    }
    for k in range(1, 7):
        values[f"ic{k}"] = [point.current]
    return values


def stage_point():
    return next(p for p in sizing.points() if p.name == "stage_tt")


def test_bench_assembly_recovers_ladder(tmp_path):
    point = stage_point()
    _, _, sources = sizing.twoport_deck(point, tmp_path)
    values = fake_twoport_values(point, sources, ladder(10.0, 25.0, 100.0))
    row = sizing.evaluate_twoport(point, values, sources)
    assert row["xopt_ohm"] == approx(-25.0, abs=1e-4)
    assert row["ropt_ohm"] == approx(33.166248, abs=1e-4)
    assert row["nfmin_db"] == approx(2.702886, abs=1e-5)
    assert row["ft_ghz"] == approx(40.0, rel=1e-3)
    assert row["beta"] == approx(800.0, rel=1e-12)
    assert row["rb_ohm"] == approx(3.0, rel=1e-6)
    assert row["cmu_ff"] == approx(20.0, rel=1e-9)
    assert row["ideality"] == approx(1.0, rel=1e-6)
    assert row["stripes_x_ropt_ohm"] == approx(120 * 33.166248, rel=1e-5)


def test_bench_rejects_current_off_target(tmp_path):
    point = stage_point()
    _, _, sources = sizing.twoport_deck(point, tmp_path)
    values = fake_twoport_values(point, sources, ladder(10.0, 25.0, 100.0))
    values["ic3"] = [point.current * 1.02]
    with pytest.raises(sizing.BenchError):
        sizing.evaluate_twoport(point, values, sources)
    values["ic3"] = [point.current * 0.98]
    with pytest.raises(sizing.BenchError):
        sizing.evaluate_twoport(point, values, sources)


def test_bench_rejects_missing_density(tmp_path):
    point = stage_point()
    _, _, sources = sizing.twoport_deck(point, tmp_path)
    values = fake_twoport_values(point, sources, ladder(10.0, 25.0, 100.0))
    del values["density_inductive"]
    with pytest.raises(sizing.BenchError):
        sizing.evaluate_twoport(point, values, sources)


@pytest.mark.parametrize("reactance", [51.5, -51.5, 1050.0, -1050.0])
def test_check_branch_reactance(reactance):
    # both branches include the DC block
    lines, branch = sizing.series_lines(1, reactance)
    block = -1 / (sizing.OMEGA * sizing.C_BLOCK)
    assert branch.imag == approx(reactance + block, rel=1e-10)
    assert abs(branch.real) < 1e-12
    assert ("lx1" in lines) == (reactance > 0)


def test_read_results(tmp_path):
    path = tmp_path / "run.out"
    path.write_text("ic1 = 4.0e-03\nsource_resistance = 15.5\nsource_resistance = 16.5\ncomplete = 1\n")
    values = sizing.read_results(path)
    assert values["ic1"] == [4e-3]
    assert values["source_resistance"] == [15.5, 16.5]


@pytest.mark.parametrize("text", [
    "ic1 = 4.0e-03\n",
    "ic1 = nan\ncomplete = 1\n",
    "ic1 = inf\ncomplete = 1\n",
    "ic1 = 4.0e-03,1.0e-03\ncomplete = 1\n",
    "ic1 4.0e-03\ncomplete = 1\n",
    "Error: no such vector ic1\ncomplete = 1\n",
    "ic1 = \ncomplete = 1\n",
])
def test_read_results_garbled(tmp_path, text):
    path = tmp_path / "run.out"
    path.write_text(text)
    with pytest.raises(sizing.BenchError):
        sizing.read_results(path)


def test_read_results_missing(tmp_path):
    with pytest.raises(sizing.BenchError):
        sizing.read_results(tmp_path / "absent.out")


def test_log_check():
    good = ("Circuit: * noise parameters and h21 of stage_tt\n"
            "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n")
    deck.check_log(good, "good")
    for bad in (
        "Error: no data saved for Noise analysis; analysis not run",
        "Warning: singular matrix:  check node s2",
        "Note: Starting dynamic gmin stepping",
        "The temperature limiting function received NaN.",
        "Using KLU as Direct Linear Solver",
    ):
        with pytest.raises(sizing.BenchError):
            deck.check_log(good + bad + "\n", "bad")


def test_render_placeholders():
    assert sizing.render("a @X@ b", {"X": "1"}) == "a 1 b"
    with pytest.raises(sizing.BenchError):
        sizing.render("a @X@ @Y@", {"X": "1"})
    with pytest.raises(sizing.BenchError):
        sizing.render("a @X@", {"X": "1", "Z": "2"})


def test_optimum_density_parabola():
    # NFmin = 0.2 + (ln J - ln 40)^2 has its lowest point at 40 uA
    rows = [{"density_ua": d, "nfmin_db": 0.2 + math.log(d / 40.0) ** 2} for d in (10, 20, 30, 50, 80, 160)]
    found = sizing.optimum_density(rows, margins=(0.05, 2.0))
    assert found["density_ua"] == approx(40.0, rel=0.005)
    assert found["nfmin_db"] == approx(0.2, abs=1e-5)
    low, high = found["span"][0.05]
    assert low == approx(40 * math.exp(-math.sqrt(0.05)), rel=0.005)
    assert high == approx(40 * math.exp(math.sqrt(0.05)), rel=0.005)
    # a span past the sweep has no edge
    assert found["span"][2.0] == (None, None)


def test_source_networks_are_nearly_ideal():
    block = 1 / complex(0.0, sizing.OMEGA * sizing.C_BLOCK)
    impedance, gain = sizing.thevenin(50.0)
    assert impedance == approx(50.0 + block, rel=1e-8)
    assert gain == approx(1.0, rel=1e-8)
    admittance, gain = sizing.norton()
    assert abs(admittance) < 1e-9
    assert gain == approx(1.0, rel=1e-12)
