import os
import sys
from pathlib import Path

from fulnar import loopgain
from fulnar.deck import BenchError, render, run_deck, single
from fulnar.modelbench import ALLOWED_LOG, nodeset, subcircuit, transistors
from fulnar.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
TOP = ROOT / "spice" / "fulnar.spice"

CORE = "fulnar_core"
# The small-signal view, since the controller's d_cosim model does not evaluate in an AC analysis
AMPLIFIER = "fulnar_ac"
REFERENCE = "ibias"
DEVICE_SIDE = "loopc"
PROBE = "loopa"
BREAK_NETS = (DEVICE_SIDE, PROBE, "vloop", "iloop", "eloop")

# Nets of the bench that each pin of the amplifier is tied to
# High gain: gain_lo and lo low, the steering rail on vcc
PINS = {"rfin": "rfin", "rfout": "rfout", "vcc": "vcc", "ibias": "ibias", "vss": "0", "vss_rf": "0", "vcc_steer": "vcc",
        "vdd_lv": "vdd_lv", "gain_lo": "0", "lo": "0", "flag": "flag"}

START = 1e3
STOP = 10e9
PER_DECADE = 50
POINTS = 7 * PER_DECADE + 1


# NETLISTS

def reference_devices(lines):
    """Indexes of the npn13G2 instances whose collector is on ibias, which all share one base and emitter."""
    found = []
    for k, line in enumerate(lines[1:-1], 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "npn13g2":
            if words[1].lower() == REFERENCE:
                found.append(k)
    if not found:
        raise BenchError(f"{CORE} holds no npn13G2 with its collector on {REFERENCE}")
    bases = {lines[k].split()[2].lower() for k in found}
    emitters = {lines[k].split()[3].lower() for k in found}
    if len(bases) != 1 or len(emitters) != 1:
        raise BenchError(f"the npn13G2 collectors on {REFERENCE} sit on bases {sorted(bases)} and "
                         f"emitters {sorted(emitters)}, not one of each")
    if bases & {REFERENCE} or emitters & {REFERENCE}:
        raise BenchError(f"a device on {REFERENCE} has its base or emitter there too")
    return found


def break_loop(text):
    """The netlist with the mirror loop of the core broken at the collectors of its reference devices.

    Their collectors move to a net of their own, loopc. vloop runs from ibias to loopc, iloop
    drives ibias from vss, and eloop copies ibias onto loopa for probing, since ibias is a port.
    The core's header is kept as it is. Returns the text and the names of the broken devices.
    """
    lines = text.splitlines()
    core = subcircuit(text, CORE)
    start = lines.index(core[0])
    header = core[0].split()
    ports = [word.lower() for word in header[2:]]
    for port in (REFERENCE, "vss"):
        if port not in ports:
            raise BenchError(f"{CORE} has no port {port}")
    if any(line.lstrip().startswith("+") for line in core):
        raise BenchError(f"{CORE} holds continuation lines, which the loop bench does not read")
    nets = {word.lower() for line in core for word in line.split()}
    taken = sorted(set(BREAK_NETS) & nets)
    if taken:
        raise BenchError(f"{CORE} already uses {', '.join(taken)}")

    devices = reference_devices(core)
    body = list(core)
    for k in devices:
        words = body[k].split()
        words[1] = DEVICE_SIDE
        body[k] = " ".join(words)
    body[-1:-1] = [
        "* LOOP BREAK",
        f"vloop {REFERENCE} {DEVICE_SIDE} dc 0 ac 1",
        f"iloop vss {REFERENCE} dc 0 ac 0",
        f"eloop {PROBE} vss {REFERENCE} vss 1",
    ]
    out = lines[:start] + body + lines[start + len(core):]
    return "\n".join(out) + "\n", [core[k].split()[0].lower() for k in devices]


def top_instance(text):
    """The amplifier's instance line, its pins read from its .subckt line and tied by name."""
    header = subcircuit(text, AMPLIFIER)[0].split()
    pins = [word.lower() for word in header[2:] if "=" not in word]
    unknown = [pin for pin in pins if pin not in PINS]
    if unknown:
        raise BenchError(f"{AMPLIFIER} has pins {', '.join(unknown)} that the loop bench does not tie")
    missing = sorted(set(PINS) - set(pins))
    if missing:
        raise BenchError(f"{AMPLIFIER} has no pin {', '.join(missing)}")
    return " ".join(["xdut"] + [PINS[pin] for pin in pins] + [AMPLIFIER])


# BENCH

def measure(environment):
    run_dir = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist, TOP, DECK):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    netlist_text = netlist.read_text()
    broken, devices = break_loop(netlist_text)
    broken_path = run_dir / "broken.spice"
    broken_path.write_text(broken)

    files = {name: run_dir / f"{name}.txt" for name in ("voltage", "current")}
    for path in files.values():
        path.unlink(missing_ok=True)
    result = run_dir / "loop.out"
    values = {
        "HEADER": header, "NETLIST": broken_path, "ROOT": ROOT,
        "NODESET": nodeset(transistors(netlist_text), "xdut.xcore."),
        "TOP": top_instance(TOP.read_text()),
        "PER_DECADE": PER_DECADE, "START": f"{START:g}", "STOP": f"{STOP:g}",
        "VOLTAGE": files["voltage"].name, "CURRENT": files["current"].name,
        "PROBES": " ".join(loopgain.COLUMNS[1:]),
        "RESULT": result.name,
    }
    operating = run_deck("loop", render(DECK.read_text(), values), result, run_dir, allowed=ALLOWED_LOG)
    frequency, gain = loopgain.read_runs(files["voltage"], files["current"], START, STOP, POINTS)
    found = loopgain.figures(loopgain.margins(frequency, gain))
    found.update({
        "loop_reference_devices": float(len(devices)),
        "loop_reference_ua": single(operating, "reference", "loop") * 1e6,
        "loop_supply_ma": single(operating, "supply", "loop") * 1e3,
    })
    return found


def main():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(key)]
    if missing:
        print(f"loopbench: {', '.join(missing)} not set; run it as signoff's loop bench", file=sys.stderr)
        return 1
    try:
        found = measure(os.environ)
    except (BenchError, DataError, loopgain.LoopError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    (Path(os.environ["SIGNOFF_DIR"]) / "loop.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
