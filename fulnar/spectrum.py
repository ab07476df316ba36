import math

import numpy as np

# A window may miss a whole number of periods by this many cycles, to allow for rounding
PERIOD_TOLERANCE = 1e-6

# Largest step allowed inside a window, as a share of the tone's period
STEP_LIMIT = 0.1

# Below this segment phase the moments come from their series, above it from a recursion
SERIES_LIMIT = 1.0
SERIES_TERMS = 24


class SpectrumError(ValueError):
    pass


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise SpectrumError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 3:
        raise SpectrumError(f"waveform has {t.size} points")
    if np.isnan(t).any() or np.isnan(v).any():
        raise SpectrumError("waveform contains NaN")
    if not np.isfinite(t).all() or not np.isfinite(v).all():
        raise SpectrumError("waveform contains an infinite value")
    if not (np.diff(t) > 0).all():
        raise SpectrumError("time is not strictly increasing")
    return t, v


def whole_periods(frequency, t_start, t_stop):
    cycles = frequency * (t_stop - t_start)
    count = round(cycles)
    if count < 1 or abs(cycles - count) > PERIOD_TOLERANCE * max(1.0, cycles):
        raise SpectrumError(
            f"window {t_start:.6g} to {t_stop:.6g} s holds {cycles:.9g} periods of {frequency:.6g} Hz")
    return count


# SEGMENT INTEGRALS

def moments(z):
    """Integrals of x**k exp(z x) over x from 0 to 1, for k = 0 to 3."""
    z = np.asarray(z, dtype=complex)
    result = np.empty((4,) + z.shape, dtype=complex)
    small = np.abs(z) < SERIES_LIMIT
    zs = z[small]
    for k in range(4):
        total = np.zeros_like(zs)
        power = np.ones_like(zs)
        for n in range(SERIES_TERMS):
            total += power / (math.factorial(n) * (n + k + 1))
            power = power * zs
        result[k][small] = total
    zl = z[~small]
    ez = np.exp(zl)
    previous = (ez - 1) / zl
    result[0][~small] = previous
    for k in range(1, 4):
        previous = (ez - k * previous) / zl
        result[k][~small] = previous
    return result


def hermite_weights(z):
    """Integrals of the four cubic Hermite basis functions times exp(z x) over x from 0 to 1."""
    i0, i1, i2, i3 = moments(z)
    return 2 * i3 - 3 * i2 + i0, i3 - 2 * i2 + i1, -2 * i3 + 3 * i2, i3 - i2


def slopes(t, v):
    """Derivative at each point from the parabola through it and its neighbours."""
    h = np.diff(t)
    s = np.diff(v) / h
    d = np.empty_like(v)
    d[1:-1] = (h[:-1] * s[1:] + h[1:] * s[:-1]) / (h[:-1] + h[1:])
    d[0] = s[0] - h[0] * (s[1] - s[0]) / (h[0] + h[1])
    d[-1] = s[-1] + h[-1] * (s[-1] - s[-2]) / (h[-1] + h[-2])
    return d


def hermite_point(t, v, d, time):
    """Value and derivative of the cubic Hermite interpolant at one time."""
    k = int(np.clip(np.searchsorted(t, time, side="right") - 1, 0, t.size - 2))
    h = t[k + 1] - t[k]
    x = (time - t[k]) / h
    v0, v1, m0, m1 = v[k], v[k + 1], h * d[k], h * d[k + 1]
    value = (v0 * (2 * x**3 - 3 * x**2 + 1) + m0 * (x**3 - 2 * x**2 + x)
             + v1 * (-2 * x**3 + 3 * x**2) + m1 * (x**3 - x**2))
    slope = (v0 * (6 * x**2 - 6 * x) + m0 * (3 * x**2 - 4 * x + 1)
             + v1 * (-6 * x**2 + 6 * x) + m1 * (3 * x**2 - 2 * x)) / h
    return value, slope


def window(t, v, t_start, t_stop):
    if not t_stop > t_start:
        raise SpectrumError(f"window end {t_stop:.6g} s is not after its start {t_start:.6g} s")
    slack = 1e-9 * (t_stop - t_start)
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise SpectrumError(
            f"window {t_start:.6g} to {t_stop:.6g} s is outside the data, {t[0]:.6g} to {t[-1]:.6g} s")
    d = slopes(t, v)
    inside = (t > t_start) & (t < t_stop)
    first = hermite_point(t, v, d, t_start)
    last = hermite_point(t, v, d, t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    vw = np.concatenate(([first[0]], v[inside], [last[0]]))
    dw = np.concatenate(([first[1]], d[inside], [last[1]]))
    return tw, vw, dw


# TONES

def tone_amplitude(t, v, frequency, t_start, t_stop):
    """Complex peak amplitude A of one tone, so that v is about Re(A exp(j 2 pi f t)) over the window.

    At frequency 0 it is the mean. The points are joined by cubic Hermite pieces, with slopes
    from their neighbours, and each piece is integrated against the exponential exactly. Tones
    of whole periods are then orthogonal whatever the steps. We do not resample onto a uniform
    grid, nor join the points by straight lines: the simulator's steps shrink and grow with the
    beat of two tones, and the error of straight lines, second order in the step, then lands on
    the third-order products at a level that shifts IP3 by about 0.1 dB at 4 ps steps.
    """
    t, v = check_waveform(t, v)
    if frequency < 0:
        raise SpectrumError(f"negative frequency {frequency:.6g} Hz")
    if frequency > 0:
        whole_periods(frequency, t_start, t_stop)
    tw, vw, dw = window(t, v, t_start, t_stop)
    h = np.diff(tw)
    if frequency > 0 and h.max() > STEP_LIMIT / frequency:
        raise SpectrumError(
            f"step of {h.max():.3g} s exceeds {STEP_LIMIT:g} of the period of {frequency:.6g} Hz")
    omega = 2 * np.pi * frequency
    w00, w10, w01, w11 = hermite_weights(-1j * omega * h)
    start = np.exp(-1j * omega * (tw[:-1] - t_start))
    pieces = vw[:-1] * w00 + h * dw[:-1] * w10 + vw[1:] * w01 + h * dw[1:] * w11
    integral = np.sum(h * start * pieces)
    length = t_stop - t_start
    if frequency == 0:
        return complex(integral.real / length)
    # Phase referred to t = 0, not to the window start
    return complex(2 * integral / length * np.exp(-1j * omega * t_start))
