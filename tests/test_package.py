import pytest

from tests import decks

from fulnar import package
from fulnar.package import GROUND, HEADER, IDEAL, SUPPLY_LEADS, VSS_RF_LEAD, MeasureError

GROUNDS = (IDEAL, GROUND)
RF_GROUNDS = (IDEAL, VSS_RF_LEAD)


def rows(case_set, changes=None, drop=None, repeat=None, extra=None):
    """Lines of a package run of one case set: S21 of 18 dB in high gain and 3 dB in low gain, S11 of
    -15 dB, K of 20, |Delta| of 0.9.

    changes maps a case (mode, supply lead, vss lead, vss_rf lead) to the figures that differ there.
    extra is one more case, written after the set's.
    """
    def rounded(key):
        # As the post keys its cases, every lead to 1 pH and the ideal one to 0
        return key and (key[0], *(package.lead(value) for value in key[1:]))

    changes = {rounded(key): figures for key, figures in (changes or {}).items()}
    drop, repeat = rounded(drop), rounded(repeat)
    lines = [HEADER]
    for key in package.expected_cases(case_set) + ([rounded(extra)] if extra else []):
        if key == drop:
            continue
        mode, supply, ground, rf_ground = (key[0], *(value or IDEAL for value in key[1:]))
        figures = {"s21_db": 18.0 if mode == "high" else 3.0, "s11_db": -15.0, "k_min": 20.0, "delta_max": 0.9}
        figures.update(changes.get(key, {}))
        request = 0 if mode == "high" else 1.2
        steer = IDEAL if supply == IDEAL else 1e-9
        line = (f"{request} {supply:g} {ground:g} {rf_ground:g} {steer:g} {figures['s21_db']} "
                f"{figures['s11_db']} {figures['k_min']} {figures['delta_max']}")
        lines.append(line)
        if key == repeat:
            lines.append(line)
    return "\n".join(lines) + "\n"


def measure_text(tmp_path, text):
    path = tmp_path / "package.txt"
    path.write_text(text)
    return package.measure_file(path)


# KNOWN ANSWERS

def test_flat_package_changes_nothing(tmp_path):
    figures = measure_text(tmp_path, rows("package"))
    assert figures == {"package_k_min": 20.0, "package_delta_max": 0.9, "package_s21_change_db": 0.0,
                       "package_step_change_db": 0.0}
    figures = measure_text(tmp_path, rows("ground"))
    assert figures["ground_delta_max"] == 0.9
    assert figures["ground_step_change_db"] == 0.0
    figures = measure_text(tmp_path, rows("vss_rf"))
    assert figures["vss_rf_s21_high_db"] == 18.0
    assert figures["vss_rf_s11_db"] == -15.0


@pytest.mark.parametrize("case_set, count", [("package", 14), ("ground", 16), ("vss_rf", 28)])
def test_case_sets_hold_the_deck_cases(case_set, count):
    # The supply set has the ideal supply and six leads a mode, the ground set the ideal supply and
    # seven vss-lead cases, and the vss_rf set seven supply cases on each vss lead
    cases = package.expected_cases(case_set)
    assert len(cases) == len(set(cases)) == count


def test_case_set_is_read_from_the_cases(tmp_path):
    for case_set in package.CASE_SETS:
        path = tmp_path / f"{case_set}.txt"
        path.write_text(rows(case_set))
        assert package.case_set_of(package.read_cases(path)) == case_set


@pytest.mark.parametrize("supply", [SUPPLY_LEADS[0], SUPPLY_LEADS[-1]])
def test_worst_supply_lead_at_either_end(tmp_path, supply):
    # K of 2 and 5 at the two ends of the sweep: the least is taken wherever it stands
    other = SUPPLY_LEADS[-1] if supply == SUPPLY_LEADS[0] else SUPPLY_LEADS[0]
    changes = {("high", supply, IDEAL, IDEAL): {"k_min": 2.0}, ("low", other, IDEAL, IDEAL): {"k_min": 5.0}}
    figures = measure_text(tmp_path, rows("package", changes))
    assert figures["package_k_min"] == 2.0


@pytest.mark.parametrize("shift", [0.7, -0.7])
def test_s21_change_of_either_sign(tmp_path, shift):
    # S21 moves 0.7 dB in low gain at 1 nH, so the step moves by 0.7 dB the other way
    figures = measure_text(tmp_path, rows("package", {("low", 1e-9, IDEAL, IDEAL): {"s21_db": 3.0 + shift}}))
    assert figures["package_s21_change_db"] == pytest.approx(0.7)
    assert figures["package_step_change_db"] == pytest.approx(0.7)


def test_step_change_when_both_modes_move_together_is_zero(tmp_path):
    changes = {("high", 0.5e-9, IDEAL, IDEAL): {"s21_db": 17.2}, ("low", 0.5e-9, IDEAL, IDEAL): {"s21_db": 2.2}}
    figures = measure_text(tmp_path, rows("package", changes))
    assert figures["package_s21_change_db"] == pytest.approx(0.8)
    assert figures["package_step_change_db"] == pytest.approx(0.0, abs=1e-12)


def test_ground_lead_alone_counts(tmp_path):
    # The vss lead alone, with no supply lead, is a case of the ground set
    changes = {("high", IDEAL, GROUND, IDEAL): {"k_min": 0.5, "s21_db": 19.5, "delta_max": 1.2}}
    figures = measure_text(tmp_path, rows("ground", changes))
    assert figures["ground_k_min"] == 0.5
    assert figures["ground_delta_max"] == 1.2
    assert figures["ground_s21_change_db"] == pytest.approx(1.5)
    assert figures["ground_step_change_db"] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [(0.4, 0.6), (0.6, 0.4)])
def test_ground_step_against_the_ideal_supply(tmp_path, order):
    # Unequal changes of the step in both orders at the two ends of the supply sweep
    first, second = order
    changes = {("low", SUPPLY_LEADS[0], GROUND, IDEAL): {"s21_db": 3.0 - first},
               ("low", SUPPLY_LEADS[-1], GROUND, IDEAL): {"s21_db": 3.0 - second}}
    figures = measure_text(tmp_path, rows("ground", changes))
    assert figures["ground_step_change_db"] == pytest.approx(0.6)
    assert figures["ground_s21_change_db"] == pytest.approx(0.6)


@pytest.mark.parametrize("case_set", ["package", "ground"])
def test_ideal_supply_is_not_a_leaded_case(tmp_path, case_set):
    # The ideal case's K and |Delta| would be the worst if it were counted with the leads
    changes = {("high", IDEAL, IDEAL, IDEAL): {"k_min": 0.5, "delta_max": 1.2},
               ("low", IDEAL, IDEAL, IDEAL): {"k_min": 0.7, "delta_max": 1.1}}
    figures = measure_text(tmp_path, rows(case_set, changes))
    assert figures[f"{case_set}_k_min"] == 20.0
    assert figures[f"{case_set}_delta_max"] == 0.9


def test_ideal_supply_sets_the_reference(tmp_path):
    # Ideal S21 of 17 dB in high gain puts every leaded case's 18 dB 1 dB away
    figures = measure_text(tmp_path, rows("ground", {("high", IDEAL, IDEAL, IDEAL): {"s21_db": 17.0}}))
    assert figures["ground_s21_change_db"] == pytest.approx(1.0)
    assert figures["ground_step_change_db"] == pytest.approx(1.0)


@pytest.mark.parametrize("ground", GROUNDS)
def test_vss_rf_lead_with_either_vss_lead(tmp_path, ground):
    changes = {("low", IDEAL, ground, VSS_RF_LEAD): {"k_min": -3.0, "delta_max": 1.3, "s11_db": -7.5},
               ("high", 1.5e-9, ground, VSS_RF_LEAD): {"k_min": 0.8, "delta_max": 1.1, "s11_db": -9.0}}
    figures = measure_text(tmp_path, rows("vss_rf", changes))
    assert figures["vss_rf_k_min"] == -3.0
    assert figures["vss_rf_delta_max"] == 1.3
    assert figures["vss_rf_s11_db"] == -7.5


@pytest.mark.parametrize("order", [(11.0, 13.0), (13.0, 11.0)])
def test_vss_rf_s21_is_the_least_in_high_gain(tmp_path, order):
    # Unequal S21 in both orders, and a low-gain S21 below both that must not count
    first, second = order
    changes = {("high", 0.3e-9, IDEAL, VSS_RF_LEAD): {"s21_db": first},
               ("high", 1e-9, GROUND, VSS_RF_LEAD): {"s21_db": second},
               ("low", 0.3e-9, GROUND, VSS_RF_LEAD): {"s21_db": 2.0}}
    figures = measure_text(tmp_path, rows("vss_rf", changes))
    assert figures["vss_rf_s21_high_db"] == 11.0


@pytest.mark.parametrize("order", [(-7.0, -9.0), (-9.0, -7.0)])
def test_vss_rf_s11_is_the_worst_of_both_modes(tmp_path, order):
    high, low = order
    changes = {("high", 0.7e-9, GROUND, VSS_RF_LEAD): {"s11_db": high},
               ("low", 0.44e-9, IDEAL, VSS_RF_LEAD): {"s11_db": low}}
    figures = measure_text(tmp_path, rows("vss_rf", changes))
    assert figures["vss_rf_s11_db"] == -7.0


# FAILURES

def test_missing_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_text(tmp_path, rows("ground", drop=("low", 0.7e-9, GROUND, IDEAL)))


def test_missing_vss_rf_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_text(tmp_path, rows("vss_rf", drop=("high", 0.5e-9, IDEAL, VSS_RF_LEAD)))


def test_missing_ideal_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_text(tmp_path, rows("package", drop=("low", IDEAL, IDEAL, IDEAL)))


def test_empty_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_text(tmp_path, HEADER + "\n")


def test_repeated_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        measure_text(tmp_path, rows("package", repeat=("high", 0.44e-9, IDEAL, IDEAL)))


@pytest.mark.parametrize("case_set, extra", [("package", ("high", 0.6e-9, IDEAL, IDEAL)),
                                             ("ground", ("low", 1e-9, 0.2e-9, IDEAL)),
                                             ("vss_rf", ("low", IDEAL, IDEAL, 0.2e-9)),
                                             ("package", ("high", 0.5e-9, GROUND, IDEAL)),
                                             ("vss_rf", ("high", 0.5e-9, GROUND, IDEAL))])
def test_case_outside_the_set_fails(tmp_path, case_set, extra):
    # A lead that the deck does not sweep, or a case of another set, with every case of the set present
    with pytest.raises(MeasureError, match="not one of the deck's"):
        measure_text(tmp_path, rows(case_set, extra=extra))


def test_every_case_at_once_fails(tmp_path):
    # The three sets in one run match none of them
    text = rows("package") + "".join(rows(name).split("\n", 1)[1] for name in ("ground", "vss_rf"))
    text = "\n".join(dict.fromkeys(text.splitlines())) + "\n"
    with pytest.raises(MeasureError, match="not one of the deck's"):
        measure_text(tmp_path, text)


@pytest.mark.parametrize("figure", ["s21_db", "s11_db", "k_min", "delta_max"])
@pytest.mark.parametrize("value", ["nan", "inf"])
def test_figure_not_finite_fails(tmp_path, figure, value):
    text = rows("vss_rf", {("low", 0.5e-9, GROUND, VSS_RF_LEAD): {figure: value}})
    with pytest.raises(MeasureError, match="not finite"):
        measure_text(tmp_path, text)


@pytest.mark.parametrize("garble", ["18.0", "1x.0 -15.0", "18.0 -15.0 20.0 0.9 0.9"])
def test_garbled_case_fails(tmp_path, garble):
    # A field short, a field not a number, and a field too many
    text = rows("package").replace("18.0 -15.0", garble, 1)
    with pytest.raises(MeasureError, match="unparsed"):
        measure_text(tmp_path, text)


def test_wrong_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="first line"):
        measure_text(tmp_path, rows("package").replace("vss_rf_lead ", ""))


def test_wrong_steering_lead_fails(tmp_path):
    lines = rows("package").splitlines()
    lines[2] = lines[2].replace(" 1e-09 ", " 2e-09 ", 1)
    with pytest.raises(MeasureError, match="steering lead"):
        measure_text(tmp_path, "\n".join(lines) + "\n")


def test_unknown_case_set_fails(tmp_path):
    with pytest.raises(ValueError):
        package.expected_cases("every")
    path = tmp_path / "package.txt"
    path.write_text(rows("vss_rf"))
    with pytest.raises(ValueError):
        package.measure(package.read_cases(path), "every")


def test_missing_file_fails(tmp_path):
    result = decks.post("package", tmp_path)
    assert result.returncode != 0
    assert "package.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case_set, names", [
    ("package", {f"package_{name}" for name in ("k_min", "delta_max", "s21_change_db", "step_change_db")}),
    ("ground", {f"ground_{name}" for name in ("k_min", "delta_max", "s21_change_db", "step_change_db")}),
    ("vss_rf", {"vss_rf_k_min", "vss_rf_delta_max", "vss_rf_s21_high_db", "vss_rf_s11_db"})])
def test_post_prints_the_set_figures(tmp_path, case_set, names):
    (tmp_path / "package.txt").write_text(rows(case_set))
    result = decks.post("package", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(decks.figures(result.stdout)) == names
