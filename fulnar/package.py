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
# In the order of the deck's ground_case
CASE_SETS = ("package", "ground", "vss_rf")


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
    return cases


def case_set_of(cases, path="package.txt"):
    """The one set of the deck's whose cases the run holds, all of them and no other."""
    for case_set in CASE_SETS:
        if set(cases) == set(expected_cases(case_set)):
            return case_set
    # Report against the set that shares the most cases
    nearest = max(CASE_SETS, key=lambda case_set: len(set(cases) & set(expected_cases(case_set))))
    extra = [key for key in cases if key not in expected_cases(nearest)]
    if extra:
        raise MeasureError(f"{path}: case {extra[0]} is not one of the deck's {nearest} set")
    missing = [key for key in expected_cases(nearest) if key not in cases]
    raise MeasureError(f"{path}: {len(missing)} cases of the {nearest} set missing, the first {missing[0]}")


def lead(value):
    """A lead's inductance rounded to 1 pH, so that the deck's printed values key the cases."""
    return round(value * 1e12) / 1e12


def expected_cases(case_set):
    """The cases of one of the deck's sets, by its ground_case: the supply leads on ideal grounds, the
    0.3 nH vss lead with the ideal supply beside it, and the 0.1 nH vss_rf lead with either vss lead.
    """
    every = [(mode, lead(supply), lead(ground), lead(rf_ground)) for mode in MODES
             for rf_ground in (IDEAL, VSS_RF_LEAD) for ground in (IDEAL, GROUND)
             for supply in (IDEAL,) + SUPPLY_LEADS]
    ideal = lead(IDEAL)
    if case_set == "package":
        return [key for key in every if key[2] == ideal and key[3] == ideal]
    if case_set == "ground":
        return [key for key in every if key[3] == ideal and (key[2] == lead(GROUND) or key[1] == ideal)]
    if case_set == "vss_rf":
        return [key for key in every if key[3] == lead(VSS_RF_LEAD)]
    raise ValueError(f"no case set {case_set!r}")


# FIGURES

def measure(cases, case_set):
    """Worst figures of one set of cases, the supply and vss sets against the ideal supply.

    package has the supply leads alone, ground adds the vss lead, and vss_rf adds 0.1 nH on vss_rf
    with either vss lead.
    """
    def key(mode, supply, ground, rf_ground):
        return (mode, lead(supply), lead(ground), lead(rf_ground))

    figures = {}
    if case_set in ("package", "ground"):
        # SUPPLY LEADS, OR THE VSS LEAD
        # The ideal supply is not a leaded case; the vss lead's cases include the one with no supply lead
        ideal = {mode: cases[key(mode, IDEAL, IDEAL, IDEAL)]["s21_db"] for mode in MODES}
        ideal_step = ideal["high"] - ideal["low"]
        supplies, ground = (SUPPLY_LEADS, IDEAL) if case_set == "package" else ((IDEAL,) + SUPPLY_LEADS, GROUND)
        keys = [key(mode, supply, ground, IDEAL) for mode in MODES for supply in supplies]
        figures[f"{case_set}_k_min"] = min(cases[case]["k_min"] for case in keys)
        figures[f"{case_set}_delta_max"] = max(cases[case]["delta_max"] for case in keys)
        figures[f"{case_set}_s21_change_db"] = max(abs(cases[case]["s21_db"] - ideal[case[0]]) for case in keys)
        steps = [cases[key("high", supply, ground, IDEAL)]["s21_db"] - cases[key("low", supply, ground, IDEAL)]["s21_db"]
                 for supply in supplies]
        figures[f"{case_set}_step_change_db"] = max(abs(step - ideal_step) for step in steps)
        return figures
    if case_set != "vss_rf":
        raise ValueError(f"no case set {case_set!r}")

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


def measure_file(path):
    cases = read_cases(path)
    return measure(cases, case_set_of(cases, path))


def main():
    return post.folder_main("package", lambda folder: measure_file(folder / FILE), (MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
