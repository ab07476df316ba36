import math
import sys
from pathlib import Path

from fulnar import post
from fulnar.wrdata import DataError, number, text_of

FILE = "package.txt"
HEADER = "request vcc_lead vss_lead vss_rf_lead steer_lead s21_db s11_db k_min delta_max"
IDEAL = 1e-15
GROUND = 0.3e-9
VSS_RF_LEAD = 0.1e-9
SUPPLY_LEADS = (0.3e-9, 0.44e-9, 0.5e-9, 0.7e-9, 1e-9, 1.5e-9)
STEER_LEAD = 1e-9
MODES = ("high", "low")


class MeasureError(Exception):
    pass


# READING

def read_cases(path):
    """Cases of the package deck by (mode, supply lead, vss lead, vss_rf lead), each with S21, S11, K and |Delta|."""
    path = Path(path)
    try:
        lines = [line for line in text_of(path).splitlines() if line.strip()]
    except DataError as error:
        raise MeasureError(str(error)) from None
    if not lines or lines[0].split() != HEADER.split():
        raise MeasureError(f"{path}: the first line is not '{HEADER}'")
    cases = {}
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            request, supply, ground, rf_ground, steer, s21, s11, k, delta = (number(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: unparsed case {line!r}") from None
        if not all(math.isfinite(value) for value in (s21, s11, k, delta)):
            raise MeasureError(f"{path}:{line_number}: a figure is not finite")
        mode = "low" if request > 0 else "high"
        expected_steer = IDEAL if supply < 1e-12 else STEER_LEAD
        if not math.isclose(steer, expected_steer, rel_tol=1e-6):
            raise MeasureError(f"{path}:{line_number}: steering lead {steer:g} H where the case has {expected_steer:g} H")
        key = (mode, lead(supply), lead(ground), lead(rf_ground))
        if key in cases:
            raise MeasureError(f"{path}:{line_number}: case {key} stands twice")
        cases[key] = {"s21_db": s21, "s11_db": s11, "k_min": k, "delta_max": delta}
    missing = [key for key in expected_cases() if key not in cases]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} cases missing, the first {missing[0]}")
    extra = [key for key in cases if key not in expected_cases()]
    if extra:
        raise MeasureError(f"{path}: case {extra[0]} is not one of the deck's")
    return cases


def lead(value):
    """A lead's inductance rounded to 1 pH, so that the deck's printed values key the cases."""
    return round(value * 1e12) / 1e12


def expected_cases():
    return [(mode, lead(supply), lead(ground), lead(rf_ground)) for mode in MODES
            for rf_ground in (IDEAL, VSS_RF_LEAD) for ground in (IDEAL, GROUND)
            for supply in (IDEAL,) + SUPPLY_LEADS]


# FIGURES

def measure(cases):
    """Worst figures of three groups of cases against the ideal supply.

    package has the supply leads alone, ground adds the vss lead, and vss_rf adds 0.1 nH on vss_rf
    with either vss lead.
    """
    def key(mode, supply, ground, rf_ground):
        return (mode, lead(supply), lead(ground), lead(rf_ground))

    ideal = {mode: cases[key(mode, IDEAL, IDEAL, IDEAL)]["s21_db"] for mode in MODES}
    ideal_step = ideal["high"] - ideal["low"]
    figures = {}

    # SUPPLY LEADS, THEN THE VSS LEAD
    # The ideal supply is not a leaded case; the vss lead's cases include the one with no supply lead
    for prefix, supplies, ground in (("package", SUPPLY_LEADS, IDEAL), ("ground", (IDEAL,) + SUPPLY_LEADS, GROUND)):
        keys = [key(mode, supply, ground, IDEAL) for mode in MODES for supply in supplies]
        figures[f"{prefix}_k_min"] = min(cases[case]["k_min"] for case in keys)
        figures[f"{prefix}_delta_max"] = max(cases[case]["delta_max"] for case in keys)
        figures[f"{prefix}_s21_change_db"] = max(abs(cases[case]["s21_db"] - ideal[case[0]]) for case in keys)
        steps = [cases[key("high", supply, ground, IDEAL)]["s21_db"] - cases[key("low", supply, ground, IDEAL)]["s21_db"]
                 for supply in supplies]
        figures[f"{prefix}_step_change_db"] = max(abs(step - ideal_step) for step in steps)

    # VSS_RF LEAD
    keys = {mode: [key(mode, supply, ground, VSS_RF_LEAD) for ground in (IDEAL, GROUND)
                   for supply in (IDEAL,) + SUPPLY_LEADS] for mode in MODES}
    both = keys["high"] + keys["low"]
    figures["vss_rf_k_min"] = min(cases[case]["k_min"] for case in both)
    figures["vss_rf_delta_max"] = max(cases[case]["delta_max"] for case in both)
    # Low gain's S21 is about 4 dB by design, so only high gain's is judged
    figures["vss_rf_s21_high_db"] = min(cases[case]["s21_db"] for case in keys["high"])
    figures["vss_rf_s11_db"] = max(cases[case]["s11_db"] for case in both)
    return figures


def main():
    return post.folder_main("package", lambda folder: measure(read_cases(folder / FILE)), (MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
