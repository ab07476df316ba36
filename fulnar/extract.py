import math
from dataclasses import dataclass

from fulnar import model


class ExtractionError(Exception):
    pass


def _finite(name, value):
    if isinstance(value, complex):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ExtractionError(f"{name} is not finite: {value!r}")
    elif not math.isfinite(value):
        raise ExtractionError(f"{name} is not finite: {value!r}")
    return value


def beta_dc(ic, ib):
    """DC current gain from the collector and base currents of the biased device."""
    _finite("Ic", ic)
    _finite("Ib", ib)
    if ic <= 0.0:
        raise ExtractionError(f"collector current {ic:.4g} A is not positive")
    if ib <= 0.0:
        raise ExtractionError(f"base current {ib:.4g} A is not positive")
    return ic / ib


def transit_frequency(h21, frequency):
    """fT of a single-pole h21, where 1 / h21 = 1 / beta + j f / fT."""
    h21 = complex(_finite("h21", complex(h21)))
    if h21 == 0:
        raise ExtractionError("h21 is zero")
    slope = (1.0 / h21).imag
    if slope <= 0.0:
        raise ExtractionError(f"h21 has no transit phase (Im 1/h21 = {slope:.4g})")
    return frequency / slope


def feedback_capacitance(y12, frequency):
    """Cmu from the reverse admittance, y12 = -j omega Cmu."""
    y12 = complex(_finite("y12", complex(y12)))
    if y12.imag > 0.0:
        raise ExtractionError(f"y12 is not capacitive (Im y12 = {y12.imag:.4g} S)")
    return -y12.imag / (2.0 * math.pi * frequency)


def transconductance(h11, h21, cmu, frequency, guess):
    """gm from Im h11 = Im(h21 / (gm - j omega Cmu)), the root nearer the guess.

    With h21 = a + j b, Im h11 = y and c = omega Cmu this is y gm^2 - b gm + y c^2 - a c = 0.
    """
    h11 = complex(_finite("h11", complex(h11)))
    h21 = complex(_finite("h21", complex(h21)))
    a, b, y = h21.real, h21.imag, h11.imag
    c = 2.0 * math.pi * frequency * cmu
    if y >= 0.0:
        raise ExtractionError(f"input impedance is not capacitive (Im h11 = {y:.4g} ohm)")
    discriminant = b * b - 4.0 * y * (y * c * c - a * c)
    if discriminant < 0.0:
        raise ExtractionError("h11 and h21 give no real transconductance")
    roots = [(b + sign * math.sqrt(discriminant)) / (2.0 * y) for sign in (1.0, -1.0)]
    roots = [root for root in roots if root > 0.0]
    if not roots:
        raise ExtractionError("h11 and h21 give no positive transconductance")
    return min(roots, key=lambda root: abs(math.log(root / guess)))


def base_resistance(h11, h21, gm, cmu, frequency):
    """rb + re from the input impedance, h11 = rb + h21 / (gm - j omega Cmu)."""
    h11 = complex(_finite("h11", complex(h11)))
    h21 = complex(_finite("h21", complex(h21)))
    if not gm > 0.0:
        raise ExtractionError(f"transconductance {gm!r} is not positive")
    rest = h11 - h21 / complex(gm, -2.0 * math.pi * frequency * cmu)
    if rest.real <= 0.0:
        raise ExtractionError(f"input impedance leaves no positive base resistance ({rest.real:.4g} ohm)")
    return rest.real


def remove_shunt(h11, h21, y_shunt):
    """h11 and h21 of a stage with an admittance from its base to ground taken off."""
    h11 = complex(_finite("h11", complex(h11)))
    h21 = complex(_finite("h21", complex(h21)))
    remaining = 1.0 - y_shunt * h11
    if remaining == 0:
        raise ExtractionError("the shunt takes all of the stage's input current")
    return h11 / remaining, h21 / remaining


@dataclass(frozen=True)
class Extraction:
    device: model.Device
    h11: complex
    h21: complex

    @property
    def beta_ac(self):
        """|h21| at the extraction frequency."""
        return abs(self.h21)


def device(ic, ib, h11, h21, y12, temperature, frequency):
    """Hybrid-pi device from a DC point and the y12, h11 and h21 of one frequency."""
    beta = beta_dc(ic, ib)
    ft = transit_frequency(h21, frequency)
    cmu = feedback_capacitance(y12, frequency)
    vt = model.thermal_voltage(temperature)
    gm = transconductance(h11, h21, cmu, frequency, ic / vt)
    rb = base_resistance(h11, h21, gm, cmu, frequency)
    try:
        found = model.Device(rb, beta, ft, ic, temperature, ideality=ic / (gm * vt), cmu=cmu)
    except model.ModelError as error:
        raise ExtractionError(str(error)) from None
    return Extraction(found, complex(h11), complex(h21))
