import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from fulnar import noiseparams as npar

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
FOUR_KT0 = 4.0 * BOLTZMANN * T0
FREQUENCY = 2.44e9
SOURCE_OHMS = 50.0

# Collector current ideality, the n of the NFmin equation, where none is extracted
IDEALITY = 1.0

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_INPUTS = ROOT / "build" / "signoff" / "fulnar" / "spec" / "model" / "tt" / "model_inputs.json"


class ModelError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


def db(power_ratio):
    return 10.0 * math.log10(power_ratio)


# DEVICE

@dataclass(frozen=True)
class Device:
    """Hybrid-pi HBT with a single-pole current gain.

    rb holds the base and emitter resistance together, the (rb + re) of the
    NFmin equation. beta is the DC current gain, ft the transit frequency, ic
    the collector current and temperature the device's, in kelvin. The
    ideality n sets gm = Ic / (n Vt). cmu is the base-collector capacitance,
    through which the collector current leads the base voltage.
    """

    rb: float
    beta: float
    ft: float
    ic: float
    temperature: float
    ideality: float = IDEALITY
    cmu: float = 0.0

    def __post_init__(self):
        for name in ("rb", "beta", "ft", "ic", "temperature", "ideality"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0.0):
                raise ModelError(f"device {name} must be positive and finite, not {value!r}")
        if not (math.isfinite(self.cmu) and self.cmu >= 0.0):
            raise ModelError(f"device cmu must be finite and not negative, not {self.cmu!r}")

    @property
    def gm(self):
        return self.ic / (self.ideality * thermal_voltage(self.temperature))

    @property
    def ib(self):
        return self.ic / self.beta

    def single_pole(self, frequency):
        """beta / (1 + j beta f / fT), the current gain of the inner base."""
        return 1.0 / complex(1.0 / self.beta, frequency / self.ft)

    def forward(self, frequency):
        """Collector current per volt on the inner base, gm - j omega Cmu."""
        return complex(self.gm, -2.0 * math.pi * frequency * self.cmu)

    def z_inner(self, frequency):
        """Inner base to emitter impedance, r_pi in parallel with (C_pi + C_mu) = gm / (2 pi fT)."""
        return self.single_pole(frequency) / self.gm

    def beta_at(self, frequency):
        """h21 with the collector shorted, (gm - j omega Cmu) times z_inner."""
        return self.forward(frequency) * self.z_inner(frequency)

    def h11(self, frequency):
        return self.rb + self.z_inner(frequency)

    def noise_sources(self, frequency):
        """Input noise (Sv, Si, <en conj(in)>) of rb thermal, base and collector shot noise.

        en = v_rb + i_b rb - i_c (rb / beta(f) + 1 / (gm - j omega Cmu)) and
        in = i_b - i_c / beta(f), one-sided.
        """
        thermal = 4.0 * BOLTZMANN * self.temperature * self.rb
        shot_base = 2.0 * CHARGE * self.ib
        shot_collector = 2.0 * CHARGE * self.ic
        a = 1.0 / self.beta_at(frequency)
        e_collector = self.rb * a + 1.0 / self.forward(frequency)
        sv = thermal + shot_base * self.rb**2 + shot_collector * abs(e_collector) ** 2
        si = shot_base + shot_collector * abs(a) ** 2
        cross = shot_base * self.rb + shot_collector * e_collector * a.conjugate()
        return sv, si, cross

    def noise_parameters(self, frequency):
        return npar.noise_parameters(*self.noise_sources(frequency))


def fmin_equation(device, frequency):
    """NFmin equation of bipolar noise theory, as a noise factor.

    Fmin = 1 + n / beta + sqrt((2 Ic / Vt)(rb + re)(f / fT)^2 (1 + fT^2 / (beta f^2)) + n^2 / beta)

    at T0. At a device temperature T the rb noise and Vt scale with T while
    the source stays at T0, so the excess over 1 scales by T / T0.
    """
    n = device.ideality
    ratio = frequency / device.ft
    root = math.sqrt(
        2.0 * device.ic / thermal_voltage(device.temperature) * device.rb
        * ratio**2 * (1.0 + 1.0 / (device.beta * ratio**2))
        + n**2 / device.beta
    )
    return 1.0 + device.temperature / T0 * (n / device.beta + root)


# DEGENERATED STAGE

def stage_transfers(device, frequency, z_source, z_emitter):
    """Collector short-circuit current of the stage per unit of each source.

    Nodal equations of the hybrid-pi with its base (1), inner base (2) and
    emitter (3), the collector at RF ground and a Thevenin source z_source at
    the base. Cmu runs from the inner base to the collector, so its current
    bypasses z_emitter. The sources are the Thevenin voltage ("source"), rb's
    noise voltage ("rb"), base and collector shot noise ("base", "collector")
    and a voltage in series with z_emitter ("emitter").
    """
    g_b = 1.0 / device.rb
    y_mu = complex(0.0, 2.0 * math.pi * frequency * device.cmu)
    y_pi = device.gm / device.single_pole(frequency) - y_mu
    y_e = 1.0 / z_emitter
    y_s = 1.0 / z_source
    gm = device.gm
    matrix = np.array([
        [y_s + g_b, -g_b, 0.0],
        [-g_b, g_b + y_pi + y_mu, -y_pi],
        [0.0, -(y_pi + gm), y_pi + y_e + gm],
    ], dtype=complex)
    injections = {
        "source": [y_s, 0.0, 0.0],
        "rb": [g_b, -g_b, 0.0],
        "base": [0.0, -1.0, 1.0],
        "collector": [0.0, 0.0, 1.0],
        "emitter": [0.0, 0.0, y_e],
    }
    output_shot = {"collector": 1.0}
    transfers = {}
    for name, vector in injections.items():
        v1, v2, v3 = np.linalg.solve(matrix, np.array(vector, dtype=complex))
        transfers[name] = complex(gm * (v2 - v3) - y_mu * v2 + output_shot.get(name, 0.0))
    return transfers


def stage_noise(device, frequency, z_source, z_emitter):
    """Noise at the stage input, in V^2/Hz in series with the source, from rb and shot noise."""
    transfers = stage_transfers(device, frequency, z_source, z_emitter)
    densities = {
        "rb": 4.0 * BOLTZMANN * device.temperature * device.rb,
        "base": 2.0 * CHARGE * device.ib,
        "collector": 2.0 * CHARGE * device.ic,
    }
    total = sum(abs(transfers[name]) ** 2 * density for name, density in densities.items())
    return total / abs(transfers["source"]) ** 2


def stage_noise_parameters(device, frequency, z_emitter, probes=(20.0, 50.0 + 50.0j, 100.0 - 40.0j, 200.0 + 150.0j)):
    """Fmin, Rn and Yopt of the degenerated stage, fitted exactly from four source impedances."""
    runs = [npar.NoiseRun("voltage", z, stage_noise(device, frequency, z, z_emitter)) for z in probes]
    return npar.from_runs(runs)


# AMPLIFIER

@dataclass(frozen=True)
class Coil:
    inductance: float
    quality: float
    temperature: float
    tuned: float = FREQUENCY

    @property
    def resistance(self):
        """Series loss of the lumped coil, fixed at its value at the tuned frequency."""
        return 2.0 * math.pi * self.tuned * self.inductance / self.quality

    def impedance(self, frequency):
        return complex(self.resistance, 2.0 * math.pi * frequency * self.inductance)


@dataclass(frozen=True)
class Network:
    """Passive surroundings of the two HBT stages, at one frequency.

    z_cin      series input capacitor, base to in
    y_rb       Rb feed, base to the decoupled ibias node
    c_base     wiring capacitance from the base to RF ground
    y_mid      admittance at mid of everything but Q2 (Q1 with its Cmu
               feedback through the input, wiring, Rbl)
    z_vb2      cascode base node to ground (Cb2 and the divider)
    z_transfer rfout voltage per ampere into coll, 50 ohm load
    y_output   coll admittance of the output network with rfout open
    y_cascode  Q2 output admittance, added at coll
    """

    lg: Coil
    le: Coil
    z_cin: complex
    y_rb: complex
    c_base: float
    y_mid: complex
    z_vb2: complex
    z_transfer: complex
    y_output: complex
    y_cascode: complex
    temperature: float
    source_ohms: float = SOURCE_OHMS


@dataclass
class Prediction:
    frequency: float
    terms: dict = field(default_factory=dict)
    gain: complex = 0j
    q1_fmin_equation: float = 0.0
    q1_parameters: npar.NoiseParameters | None = None
    source_impedance: complex = 0j
    mid_impedance: complex = 0j
    transconductance: complex = 0j

    @property
    def noise_factor(self):
        return 1.0 + sum(self.terms.values())

    @property
    def nf_db(self):
        return db(self.noise_factor)

    @property
    def gain_db(self):
        return 20.0 * math.log10(abs(self.gain))


def predict(q1, q2, network, frequency=FREQUENCY):
    """Noise factor terms and S21 of the cascode at one frequency."""
    rs = network.source_ohms
    result = Prediction(frequency)

    # INPUT LOOP
    # The source, Lg and Cin in series, loaded at the base by the Rb feed and the wiring
    z_source = rs + network.lg.impedance(frequency) + network.z_cin
    y_base = network.y_rb + complex(0.0, 2.0 * math.pi * frequency * network.c_base)
    divider = 1.0 / (1.0 + z_source * y_base)
    z_thevenin = z_source * divider
    z_emitter = network.le.impedance(frequency)
    result.source_impedance = z_thevenin

    # Q1 TRANSCONDUCTANCE
    transfers = stage_transfers(q1, frequency, z_thevenin, z_emitter)
    gm_source = transfers["source"] * divider
    result.transconductance = gm_source

    # CASCODE
    # Q2's emitter faces y_mid, and its base loop holds h11 of Q2 and the vb2 node
    beta2 = q2.beta_at(frequency)
    z_in2 = (network.z_vb2 + q2.h11(frequency)) / (1.0 + beta2)
    to_cascode = 1.0 / (1.0 + network.y_mid * z_in2)
    alpha2 = beta2 / (1.0 + beta2)
    g_collector = gm_source * to_cascode * alpha2

    # OUTPUT
    z_collector = 1.0 / network.y_output if network.y_output != 0 else math.inf
    loading = 1.0 / (1.0 + network.y_cascode * z_collector) if math.isfinite(abs(z_collector)) else 0.0
    result.gain = 2.0 * g_collector * network.z_transfer * loading

    # NOISE TERMS
    # Each is a share of F - 1 against the 50 ohm source at T0.
    ambient = network.temperature / T0
    lg = network.lg
    le = network.le
    result.terms["Lg coil loss"] = lg.temperature / T0 * lg.resistance / rs
    result.terms["Rb feed"] = ambient * network.y_rb.real * abs(z_source) ** 2 / rs
    scale = abs(divider) ** -2
    result.terms["Le coil loss"] = (
        le.temperature / T0 * le.resistance * scale / rs
        * abs(transfers["emitter"] / transfers["source"]) ** 2
    )

    # Q1 against its own optimum
    # The stage's noise parameters include Le and Cmu. Its Fmin less the equation's is
    # what the equation leaves out, and the rest is the source's distance from Zopt.
    params = stage_noise_parameters(q1, frequency, z_emitter)
    fmin = fmin_equation(q1, frequency)
    result.q1_fmin_equation = fmin
    result.q1_parameters = params
    weight = z_thevenin.real * scale / rs
    stage_excess = stage_noise(q1, frequency, z_thevenin, z_emitter) / (FOUR_KT0 * z_thevenin.real)
    result.terms["Q1 at its optimum source (NFmin equation)"] = (fmin - 1.0) * weight
    result.terms["Q1 beyond the NFmin equation"] = (params.fmin - fmin) * weight
    result.terms["Q1 source mismatch"] = (1.0 + stage_excess - params.fmin) * weight

    z_mid = 1.0 / network.y_mid
    result.mid_impedance = z_mid
    sv2, si2, cross2 = q2.noise_sources(frequency)
    s2 = npar.source_noise(sv2, si2, cross2, z_mid + network.z_vb2)
    result.terms["Q2"] = s2 / (abs(z_mid * gm_source) ** 2 * FOUR_KT0 * rs)

    result.terms["output tank (Rsh, Lc)"] = (
        ambient * network.y_output.real / (rs * abs(g_collector * loading) ** 2)
    )
    return result


# REPORT

def report(prediction, q1, q2):
    excess = prediction.noise_factor - 1.0
    lines = [
        f"Q1  rb + re {q1.rb:.3f} ohm  beta {q1.beta:.1f}  fT {q1.ft / 1e9:.2f} GHz  "
        f"Ic {q1.ic * 1e3:.3f} mA  n {q1.ideality:.3f}  Cmu {q1.cmu * 1e15:.1f} fF  "
        f"{q1.temperature - 273.15:.0f} C",
        f"Q2  rb + re {q2.rb:.3f} ohm  beta {q2.beta:.1f}  fT {q2.ft / 1e9:.2f} GHz  "
        f"Ic {q2.ic * 1e3:.3f} mA  n {q2.ideality:.3f}  Cmu {q2.cmu * 1e15:.1f} fF",
        f"Q1 NFmin {db(prediction.q1_fmin_equation):.3f} dB by the equation, "
        f"{prediction.q1_parameters.nfmin_db:.3f} dB for the stage with Le and Cmu",
        f"stage Zopt {prediction.q1_parameters.ropt:.1f} {prediction.q1_parameters.xopt:+.1f}j ohm, "
        f"source at the base {prediction.source_impedance.real:.1f} "
        f"{prediction.source_impedance.imag:+.1f}j ohm",
        f"NF {prediction.nf_db:.3f} dB, F - 1 = {excess:.4f}, S21 {prediction.gain_db:.2f} dB",
    ]
    for name, value in sorted(prediction.terms.items(), key=lambda item: -item[1]):
        lines.append(f"  {value / excess * 100:6.2f} %  {value:.5f}  {name}")
    return "\n".join(lines)


# INPUTS FILE

def _encode(value):
    if isinstance(value, complex):
        return [value.real, value.imag]
    if hasattr(value, "__dataclass_fields__"):
        return {name: _encode(getattr(value, name)) for name in value.__dataclass_fields__}
    return value


def save_inputs(path, q1, q2, network, corner):
    """Write the parameters of one model run, for what-if runs and the datasheet's curves."""
    data = {"corner": corner, "q1": _encode(q1), "q2": _encode(q2), "network": _encode(network)}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_inputs(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        q1 = Device(**data["q1"])
        q2 = Device(**data["q2"])
        fields = dict(data["network"])
        fields["lg"] = Coil(**fields["lg"])
        fields["le"] = Coil(**fields["le"])
        for name in ("z_cin", "y_rb", "y_mid", "z_vb2", "z_transfer", "y_output", "y_cascode"):
            real, imaginary = fields[name]
            fields[name] = complex(real, imaginary)
        network = Network(**fields)
        corner = str(data["corner"])
    except FileNotFoundError:
        raise ModelError(f"{path}: missing; run the model bench first") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: unreadable model inputs ({error})") from None
    return q1, q2, network, corner


# WHAT-IF

def what_if(q1, q2, network, rb=None, beta=None, ft=None, ic=None, quality=None):
    """Prediction with some of Q1's parameters or the coils' Q replaced.

    Q1's transconductance follows a new Ic at the measured ideality, and Cmu is kept.
    """
    q1 = replace(q1, **{name: value for name, value in
                        (("rb", rb), ("beta", beta), ("ft", ft), ("ic", ic)) if value is not None})
    if quality is not None:
        network = replace(network, lg=replace(network.lg, quality=quality),
                          le=replace(network.le, quality=quality))
    return q1, predict(q1, q2, network)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fulnar.model",
        description="NF and S21 of the fulnar cascode at 2.44 GHz from Q1's rb, beta, fT and Ic "
                    "and the coils' Q, in the surroundings that a model bench run measured",
    )
    parser.add_argument("--inputs", type=Path, default=DEFAULT_INPUTS,
                        help="model_inputs.json of a model bench run (default: the last sign-off run at tt)")
    parser.add_argument("--rb", type=float, help="Q1 rb + re, ohm")
    parser.add_argument("--beta", type=float, help="Q1 DC beta")
    parser.add_argument("--ft", type=float, help="Q1 fT, GHz")
    parser.add_argument("--ic", type=float, nargs="+", help="Q1 collector currents, mA")
    parser.add_argument("--quality", type=float, help="Q of Lg and Le")
    parser.add_argument("--terms", action="store_true", help="print each term of F - 1")
    arguments = parser.parse_args(argv)

    try:
        q1, q2, network, corner = load_inputs(arguments.inputs)
        currents = [value * 1e-3 for value in arguments.ic] if arguments.ic else [None]
        print(f"surroundings of the model run at {corner} ({arguments.inputs})")
        print(f"{'Ic mA':>8} {'rb ohm':>8} {'beta':>7} {'fT GHz':>7} {'NFmin eq dB':>12} {'NF dB':>7} {'S21 dB':>7}")
        for current in currents:
            device, prediction = what_if(
                q1, q2, network, rb=arguments.rb, beta=arguments.beta,
                ft=arguments.ft * 1e9 if arguments.ft else None, ic=current, quality=arguments.quality)
            print(f"{device.ic * 1e3:8.3f} {device.rb:8.3f} {device.beta:7.0f} {device.ft / 1e9:7.2f} "
                  f"{db(prediction.q1_fmin_equation):12.4f} {prediction.nf_db:7.3f} {prediction.gain_db:7.2f}")
            if arguments.terms:
                print(report(prediction, device, q2))
    except (ModelError, ValueError, ZeroDivisionError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
