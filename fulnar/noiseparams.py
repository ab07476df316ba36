import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
FOUR_KT0 = 4.0 * BOLTZMANN * T0

# Cauchy-Schwarz slack, relative to Sv * Si, left for rounding in the spectra
CORRELATION_SLACK = 1e-9


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    gopt: float
    bopt: float
    ropt: float
    xopt: float
    gcor: float
    bcor: float
    gu: float

    @property
    def nfmin_db(self):
        return 10.0 * math.log10(self.fmin)

    @property
    def zopt(self):
        return complex(self.ropt, self.xopt)


def _real(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {value!r}") from exc
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _complex(name, value):
    try:
        number = complex(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {value!r}") from exc
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _power(name, value):
    number = _real(name, value)
    if number < 0.0:
        raise ValueError(f"{name} is a negative power: {number!r}")
    return number


def noise_parameters(sv, si, cross):
    """Return NoiseParameters from Sv = <|en|^2>, Si = <|in|^2>, C = <en conj(in)>.

    The two-port is taken as noiseless with en in series with its input and in across it,
    signed so that a source impedance Zs adds in Zs to en. Spectra are one-sided. A noiseless
    source Zs = Rs + j Xs then sees S(Zs) = Sv + |Zs|^2 Si + 2 Re(Zs conj(C)), and
    F = 1 + S(Zs) / (4 k T0 Rs) with T0 = 290 K.
    """
    sv = _power("Sv", sv)
    si = _power("Si", si)
    cross = _complex("C", cross)
    if sv == 0.0 and si == 0.0:
        raise ValueError("noiseless two-port has no optimum source")

    # CORRELATION BOUND
    excess = abs(cross) ** 2 - sv * si
    if excess > CORRELATION_SLACK * sv * si + 1e-300:
        raise ValueError("cross spectrum exceeds sqrt(Sv * Si)")
    root = math.sqrt(max(sv * si - cross.imag**2, 0.0))

    # OPTIMUM SOURCE
    fmin = 1.0 + 2.0 * (root + cross.real) / FOUR_KT0
    if si == 0.0:
        ropt, xopt = math.inf, 0.0
        gopt, bopt = 0.0, 0.0
    else:
        ropt = root / si
        xopt = -cross.imag / si
        magnitude = ropt**2 + xopt**2
        if magnitude == 0.0:
            gopt, bopt = math.inf, 0.0
        else:
            gopt = ropt / magnitude
            bopt = -xopt / magnitude

    # CORRELATION ADMITTANCE
    rn = sv / FOUR_KT0
    if sv == 0.0:
        gcor, bcor, gu = 0.0, 0.0, si / FOUR_KT0
    else:
        ycor = cross.conjugate() / sv
        gcor, bcor = ycor.real, ycor.imag
        gu = max(si - abs(ycor) ** 2 * sv, 0.0) / FOUR_KT0

    return NoiseParameters(
        fmin=fmin, rn=rn, gopt=gopt, bopt=bopt, ropt=ropt, xopt=xopt,
        gcor=gcor, bcor=bcor, gu=gu,
    )


def source_noise(sv, si, cross, zs):
    """Return the source-referred noise voltage density S(Zs) in V^2/Hz."""
    zs = _complex("Zs", zs)
    return sv + abs(zs) ** 2 * si + 2.0 * (zs * complex(cross).conjugate()).real


def noise_factor(sv, si, cross, zs):
    """Return F for a noiseless source impedance Zs."""
    zs = _complex("Zs", zs)
    if zs.real <= 0.0:
        raise ValueError(f"source resistance must be positive: {zs!r}")
    return 1.0 + source_noise(sv, si, cross, zs) / (FOUR_KT0 * zs.real)


@dataclass(frozen=True)
class NoiseRun:
    """One .noise run of the two-port from a noiseless source.

    kind "voltage" is a voltage source behind the Thevenin impedance z, with
    density the input-referred noise in V^2/Hz. kind "current" is a current
    source beside the Norton admittance y, with density in A^2/Hz. gain is the
    source to port transfer of the source network (Thevenin voltage over the
    source voltage, or Norton current over the source current), so that the
    density at the port is density * |gain|^2.
    """

    kind: str
    impedance: complex
    density: float
    gain: complex = 1.0


def _row(run):
    if not isinstance(run, NoiseRun):
        raise ValueError(f"not a NoiseRun: {run!r}")
    density = _power("noise density", run.density)
    gain = _complex("gain", run.gain)
    if gain == 0:
        raise ValueError("source network gain is zero")
    density *= abs(gain) ** 2
    if run.kind == "voltage":
        z = _complex("source impedance", run.impedance)
        # unknowns Sv, Si, Re C, Im C
        return [1.0, abs(z) ** 2, 2.0 * z.real, 2.0 * z.imag], density
    if run.kind == "current":
        y = _complex("source admittance", run.impedance)
        # <|in + y en|^2> = Si + |y|^2 Sv + 2 Re(y C)
        return [abs(y) ** 2, 1.0, 2.0 * y.real, -2.0 * y.imag], density
    raise ValueError(f"unknown run kind: {run.kind!r}")


def spectra_from_runs(runs):
    """Solve Sv, Si and C from four or more NoiseRun results."""
    runs = list(runs)
    if len(runs) < 4:
        raise ValueError(f"need at least four noise runs, got {len(runs)}")
    rows, densities = zip(*(_row(run) for run in runs))
    matrix = np.array(rows, dtype=float)
    rhs = np.array(densities, dtype=float)

    # Scale the columns so that the conditioning test sees the source
    # impedances and not the units.
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0.0):
        raise ValueError("noise runs do not determine all four spectra")
    scaled = matrix / scale
    if np.linalg.cond(scaled) > 1e8:
        raise ValueError("noise runs are degenerate (source impedances too alike)")
    solution, *_ = np.linalg.lstsq(scaled, rhs, rcond=None)
    sv, si, c_real, c_imag = solution / scale

    # Rounding can leave a tiny negative power from an exact zero.
    tolerance = 1e-12 * float(np.max(np.abs(rhs)))
    if sv < 0.0 and abs(sv) * matrix[:, 0].max() <= tolerance:
        sv = 0.0
    if si < 0.0 and abs(si) * matrix[:, 1].max() <= tolerance:
        si = 0.0
    return float(sv), float(si), complex(c_real, c_imag)


def from_runs(runs):
    """Return NoiseParameters from four or more NoiseRun results."""
    return noise_parameters(*spectra_from_runs(runs))
