import math
import os
import re
import sys
from pathlib import Path

from fulnar import extract, model, noise
from fulnar.deck import BenchError, render, run_deck, single

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches" / "model"
TOP = ROOT / "spice" / "fulnar.spice"

CORE = "fulnar_core"
STAGE = "fulnar_stage"
CUT_PORTS = ["mid", "vb2", "base", "feed"]
RF_GROUND = {"vss", "vss_rf", "vcc", "ibias", "vb2", "refb", "refe"}

# At 85 C the HBT self-heating network warns and ngspice falls back on gmin stepping while
# the operating point is found. That operating point equals the settled power-up transient
# (design notes, 85 C operating point), and the bench checks the cut stage's Ic against Q2's.
ALLOWED_LOG = [
    r"^The temperature limiting function received NaN\.$",
    r"^Please check your power dissipation and improve your heat sink Rth!$",
    r"^This message will be shown only once\.$",
    r"^Note: Starting dynamic gmin stepping$",
    r"^Note: Dynamic gmin stepping completed$",
    # With fulnar_step's MOS in the circuit, Newton's first iterations of the operating point can meet
    # a singular matrix and push a resistor past its model's vmax or jmax at the hot and fast corners.
    # ngspice recovers by gmin stepping, and the benches check the bias they read.
    r"^Warning: singular matrix:\s+check node \S+$",
    r"^OSDI\(debug\) \S+: WARNING: V\(\w+,\w+\) voltage is greater than specified by vmax$",
    r"^OSDI\(debug\) \S+: WARNING: \w+ current density is greater than specified by jmax$",
]
BIAS_TOLERANCE = 0.02

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# NETLISTS

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt, from its header to its .ends."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"netlist holds {len(starts)} definitions of {name}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.subckt\b", lines[end], re.IGNORECASE):
            break
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return lines[starts[0]:end + 1]
    raise BenchError(f"{name} has no .ends")


def cut_cascode(text):
    """The core renamed fulnar_stage, Q2 taken out, and Rb's base end brought out as feed.

    The cut core's ports are the core's, then those of mid, vb2, base and feed that it lacks.
    A netlist in which Q2 or the Rb feed cannot be found exactly once is refused.
    """
    lines = subcircuit(text, CORE)
    header = lines[0].split()
    nets = {word.lower() for line in lines[1:-1] for word in line.split()[1:]}
    for net in ("mid", "vb2", "base", "ibias"):
        if net not in nets:
            raise BenchError(f"{CORE} has no net {net}")

    cascode = [k for k, line in enumerate(lines) if re.match(r"xq2\s", line, re.IGNORECASE)]
    if len(cascode) != 1:
        raise BenchError(f"{CORE} holds {len(cascode)} instances named XQ2")
    feeds = []
    for k, line in enumerate(lines[1:-1], 1):
        words = line.split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4].lower() == "rppd":
            if {words[1].lower(), words[2].lower()} == {"base", "ibias"}:
                feeds.append(k)
    if len(feeds) != 1:
        raise BenchError(f"{CORE} holds {len(feeds)} rppd resistors from base to ibias")

    ports = header[2:] + [port for port in CUT_PORTS if port not in {word.lower() for word in header[2:]}]
    out = [" ".join([".subckt", STAGE] + ports)]
    for k, line in enumerate(lines[1:], 1):
        if k == cascode[0]:
            continue
        if k == feeds[0]:
            words = line.split()
            words[1:3] = ["feed" if word.lower() == "base" else word for word in words[1:3]]
            line = " ".join(words)
        out.append(line)
    out[-1] = f".ends {STAGE}"
    return "\n".join(out) + "\n"


def base_to_ground(text):
    """Extracted wiring capacitance from Q1's base to nets held at RF ground in the amplifier.

    The h-parameters of the stage count it as base-emitter capacitance, but its current
    does not pass through Le.
    """
    total = 0.0
    for line in subcircuit(text, CORE)[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        nets = {words[1].lower(), words[2].lower()}
        if "base" in nets and (nets - {"base"}) <= RF_GROUND:
            total += spice_number(words[3])
    return total


def transistors(text):
    """Instance names of the core's npn13G2 devices, in lower case."""
    names = []
    for line in subcircuit(text, CORE)[1:-1]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "npn13g2":
            names.append(words[0].lower())
    if not names:
        raise BenchError(f"{CORE} holds no npn13G2")
    return names


def nodeset(names, prefix):
    return ".nodeset " + " ".join(f"v({prefix}{name}.t)=0" for name in names)


def coil_values(top_text, netlist_text):
    """Inductance of Lg, Le and Lc from the top level, and the coil's Q and tuned frequency."""
    values = {}
    # The small-signal view is the one that the model's amplifier deck holds
    top_lines = subcircuit(top_text, "fulnar_ac")
    for name in ("xlg", "xle", "xlc"):
        found = [line for line in top_lines if line.split()[:1] == [name]]
        if len(found) != 1:
            raise BenchError(f"top level holds {len(found)} lines for {name}")
        match = re.search(r"\bl=(\S+)", found[0])
        if not match or " coil " not in f" {found[0]} ":
            raise BenchError(f"{name} is not a coil with an inductance: {found[0]!r}")
        values[name[1:]] = spice_number(match.group(1))
    header = subcircuit(netlist_text, "coil")[0]
    for key in ("q", "fq"):
        match = re.search(rf"\b{key}=(\S+)", header)
        if not match:
            raise BenchError(f"coil has no default {key}")
        values[key] = spice_number(match.group(1))
    return values


# DECKS

def deck_text(name, values):
    path = BENCH_DIR / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"missing deck {path}")
    return render(path.read_text(), values)


def run(name, values, run_dir):
    result = run_dir / f"{name}.out"
    values = dict(values, RESULT=result.name)
    return run_deck(name, deck_text(name, values), result, run_dir, allowed=ALLOWED_LOG)


def complex_of(values, key, source):
    return complex(single(values, f"{key}_re", source), single(values, f"{key}_im", source))


# BENCH

def measure(environment):
    """Run the four decks at one corner and return the model's inputs and ngspice's figures."""
    run_dir = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    temperature = model.kelvin(float(environment["SIGNOFF_TEMP"]))
    netlist_text = netlist.read_text()
    coils = coil_values(TOP.read_text(), netlist_text)
    stage_path = run_dir / "stage.spice"
    stage_path.write_text(cut_cascode(netlist_text))

    devices = transistors(netlist_text)
    common = {"HEADER": header, "NETLIST": netlist, "FREQ": f"{model.FREQUENCY:.12g}"}
    cut = dict(common, STAGE=stage_path, NODESET=nodeset([d for d in devices if d != "xq2"], "xstage."))

    # WHOLE AMPLIFIER
    amplifier = run("amplifier", dict(common, ROOT=ROOT, NODESET=nodeset(devices, "xdut.xcore.")), run_dir)
    vmid = single(amplifier, "vmid", "amplifier")
    inoise = single(amplifier, "inoise", "amplifier")
    gain_spice = complex_of(amplifier, "s21", "amplifier")

    # Q1 STAGE
    le = model.Coil(coils["le"], coils["q"], temperature, coils["fq"])
    stage = run("stage", dict(cut, VMID=f"{vmid:.12g}", RLE=f"{le.resistance:.12g}"), run_dir)
    ie1 = single(stage, "ie1", "stage")
    ib1 = single(stage, "ib1", "stage")
    h11 = complex_of(stage, "h11", "stage")
    h21 = complex_of(stage, "h21", "stage")
    c_base = base_to_ground(netlist_text)
    h11, h21 = extract.remove_shunt(h11, h21, complex(0.0, 2.0 * math.pi * model.FREQUENCY * c_base))
    q1 = extract.device(ie1 - ib1, ib1, h11, h21, complex_of(stage, "y12", "stage"), temperature, model.FREQUENCY)

    # SURROUNDINGS
    surroundings = run("surroundings", dict(
        cut, VMID=f"{vmid:.12g}",
        LG=f"{coils['lg']:.12g}", LE=f"{coils['le']:.12g}", LC=f"{coils['lc']:.12g}"), run_dir)

    # Q2 ALONE
    # Q2 carries Q1's current less Rbl's and its own base current
    ic2 = single(amplifier, "ic2", "amplifier")
    if abs(ic2 / q1.device.ic - 1.0) > BIAS_TOLERANCE:
        raise BenchError(f"Q2 carries {ic2 * 1e3:.4g} mA in the amplifier but the cut stage's Q1 "
                         f"{q1.device.ic * 1e3:.4g} mA, so the two operating points differ")
    vcb2 = single(amplifier, "vcoll", "amplifier") - single(amplifier, "vvb2", "amplifier")
    cascode = run("cascode", dict(
        HEADER=header, FREQ=common["FREQ"], NODESET=nodeset(["xq"], ""),
        IC2=f"{ic2:.12g}", VCB=f"{vcb2:.12g}", VSUB=f"{-vmid:.12g}"), run_dir)
    q2 = extract.device(single(cascode, "ic", "cascode"), single(cascode, "ib", "cascode"),
                        complex_of(cascode, "h11", "cascode"), complex_of(cascode, "h21", "cascode"),
                        complex_of(cascode, "y12", "cascode"), temperature, model.FREQUENCY)

    network = model.Network(
        lg=model.Coil(coils["lg"], coils["q"], temperature, coils["fq"]),
        le=le,
        z_cin=1.0 / complex_of(stage, "y_cin", "stage"),
        y_rb=complex_of(stage, "y_rb", "stage"),
        c_base=c_base,
        y_mid=complex_of(surroundings, "y_mid", "surroundings"),
        z_vb2=complex_of(surroundings, "z_vb2", "surroundings"),
        z_transfer=complex_of(surroundings, "z_transfer", "surroundings"),
        y_output=complex_of(surroundings, "y_output", "surroundings"),
        y_cascode=complex_of(cascode, "y22", "cascode"),
        temperature=temperature,
    )
    return {
        "q1": q1.device, "q2": q2.device, "network": network,
        "nf_spice_db": noise.noise_figure_db(inoise, model.SOURCE_OHMS),
        "gain_spice_db": 20.0 * math.log10(abs(gain_spice)),
    }


TERM_FIGURES = {
    "Lg coil loss": "share_lg_pct",
    "Le coil loss": "share_le_pct",
    "Rb feed": "share_rb_pct",
    "Q1 at its optimum source (NFmin equation)": "share_q1_optimum_pct",
    "Q1 beyond the NFmin equation": "share_q1_beyond_pct",
    "Q1 source mismatch": "share_q1_mismatch_pct",
    "Q2": "share_q2_pct",
    "output tank (Rsh, Lc)": "share_output_pct",
}


def device_figures(prefix, device):
    return {
        f"{prefix}_rb_ohm": device.rb,
        f"{prefix}_beta": device.beta,
        f"{prefix}_ft_ghz": device.ft / 1e9,
        f"{prefix}_ic_ma": device.ic * 1e3,
        f"{prefix}_ideality": device.ideality,
        f"{prefix}_cmu_ff": device.cmu * 1e15,
    }


def figures(measured, prediction):
    nf_model = prediction.nf_db
    found = {
        "nf_model_db": nf_model,
        "nf_spice_db": measured["nf_spice_db"],
        "nf_error_db": abs(nf_model - measured["nf_spice_db"]),
        "nf_model_minus_spice_db": nf_model - measured["nf_spice_db"],
        "gain_model_db": prediction.gain_db,
        "gain_spice_db": measured["gain_spice_db"],
    }
    found.update(device_figures("q1", measured["q1"]))
    found.update({
        "q1_nfmin_equation_db": model.db(prediction.q1_fmin_equation),
        "q1_stage_nfmin_db": prediction.q1_parameters.nfmin_db,
        "q1_base_ground_ff": measured["network"].c_base * 1e15,
    })
    found.update(device_figures("q2", measured["q2"]))
    excess = prediction.noise_factor - 1.0
    for name, key in TERM_FIGURES.items():
        found[key] = prediction.terms[name] / excess * 100.0
    return found


def main():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        print(f"modelbench: {', '.join(missing)} not set; run it as signoff's model bench", file=sys.stderr)
        return 1
    try:
        measured = measure(os.environ)
        prediction = model.predict(measured["q1"], measured["q2"], measured["network"])
        found = figures(measured, prediction)
    except (BenchError, extract.ExtractionError, model.ModelError, noise.MeasureError, ValueError,
            ZeroDivisionError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    model.save_inputs(run_dir / "model_inputs.json", measured["q1"], measured["q2"], measured["network"],
                      os.environ.get("SIGNOFF_CORNER", "unnamed"))
    (run_dir / "model.txt").write_text("\n".join(lines) + "\n")
    (run_dir / "report.txt").write_text(model.report(prediction, measured["q1"], measured["q2"]) + "\n")
    print("\n".join(lines))
    print(model.report(prediction, measured["q1"], measured["q2"]), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
