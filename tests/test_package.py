import pytest

from tests import decks

from fulnar import package
from fulnar.package import GROUND, HEADER, IDEAL, SUPPLY_LEADS, VSS_RF_LEAD, MeasureError

GROUNDS = (IDEAL, GROUND)
RF_GROUNDS = (IDEAL, VSS_RF_LEAD)


def rows(changes=None, drop=None, repeat=None, extra=None):
    """Lines of a package run: S21 of 18 dB in high gain and 3 dB in low gain, S11 of -15 dB, K of 20, |Delta| of 0.9.

    changes maps a case (mode, supply lead, vss lead, vss_rf lead) to the figures that differ there.
    extra is one more case, written after the deck's.
    """
    changes = changes or {}
    keys = [(mode, supply, ground, rf_ground) for mode in ("high", "low") for rf_ground in RF_GROUNDS
            for ground in GROUNDS for supply in (IDEAL,) + SUPPLY_LEADS]
    lines = [HEADER]
    for key in keys + ([extra] if extra else []):
        if key == drop:
            continue
        mode, supply, ground, rf_ground = key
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
    return package.measure(package.read_cases(path))


# KNOWN ANSWERS

def test_flat_package_changes_nothing(tmp_path):
    figures = measure_text(tmp_path, rows())
    assert figures["package_k_min"] == 20.0
    assert figures["package_s21_change_db"] == 0.0
    assert figures["package_step_change_db"] == 0.0
    assert figures["ground_delta_max"] == 0.9
    assert figures["vss_rf_s21_high_db"] == 18.0
    assert figures["vss_rf_s11_db"] == -15.0


@pytest.mark.parametrize("supply", [SUPPLY_LEADS[0], SUPPLY_LEADS[-1]])
def test_worst_supply_lead_at_either_end(tmp_path, supply):
    # K of 2 and 5 at the two ends of the sweep: the least is taken wherever it stands
    other = SUPPLY_LEADS[-1] if supply == SUPPLY_LEADS[0] else SUPPLY_LEADS[0]
    changes = {("high", supply, IDEAL, IDEAL): {"k_min": 2.0}, ("low", other, IDEAL, IDEAL): {"k_min": 5.0}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["package_k_min"] == 2.0
    assert figures["ground_k_min"] == 20.0
    assert figures["vss_rf_k_min"] == 20.0


@pytest.mark.parametrize("shift", [0.7, -0.7])
def test_s21_change_of_either_sign(tmp_path, shift):
    # S21 moves 0.7 dB in low gain at 1 nH, so the step moves by 0.7 dB the other way
    figures = measure_text(tmp_path, rows({("low", 1e-9, IDEAL, IDEAL): {"s21_db": 3.0 + shift}}))
    assert figures["package_s21_change_db"] == pytest.approx(0.7)
    assert figures["package_step_change_db"] == pytest.approx(0.7)


def test_step_change_when_both_modes_move_together_is_zero(tmp_path):
    changes = {("high", 0.5e-9, IDEAL, IDEAL): {"s21_db": 17.2}, ("low", 0.5e-9, IDEAL, IDEAL): {"s21_db": 2.2}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["package_s21_change_db"] == pytest.approx(0.8)
    assert figures["package_step_change_db"] == pytest.approx(0.0, abs=1e-12)


def test_ground_lead_is_judged_apart(tmp_path):
    # The vss lead alone, with no supply lead, counts for the ground figures only
    changes = {("high", IDEAL, GROUND, IDEAL): {"k_min": 0.5, "s21_db": 19.5, "delta_max": 1.2}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["ground_k_min"] == 0.5
    assert figures["ground_delta_max"] == 1.2
    assert figures["ground_s21_change_db"] == pytest.approx(1.5)
    assert figures["package_k_min"] == 20.0
    assert figures["package_s21_change_db"] == 0.0
    assert figures["vss_rf_k_min"] == 20.0


def test_ideal_supply_is_not_a_leaded_case(tmp_path):
    # The ideal case's K and |Delta| would be the worst if it were counted with the supply leads
    changes = {("high", IDEAL, IDEAL, IDEAL): {"k_min": 0.5, "delta_max": 1.2},
               ("low", IDEAL, IDEAL, IDEAL): {"k_min": 0.7, "delta_max": 1.1}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["package_k_min"] == 20.0
    assert figures["package_delta_max"] == 0.9
    assert figures["ground_k_min"] == 20.0
    assert figures["vss_rf_k_min"] == 20.0


@pytest.mark.parametrize("ground", GROUNDS)
def test_vss_rf_lead_is_judged_apart_with_either_vss_lead(tmp_path, ground):
    changes = {("low", IDEAL, ground, VSS_RF_LEAD): {"k_min": -3.0, "delta_max": 1.3, "s11_db": -7.5},
               ("high", 1.5e-9, ground, VSS_RF_LEAD): {"k_min": 0.8, "delta_max": 1.1, "s11_db": -9.0}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["vss_rf_k_min"] == -3.0
    assert figures["vss_rf_delta_max"] == 1.3
    assert figures["vss_rf_s11_db"] == -7.5
    assert figures["package_k_min"] == 20.0
    assert figures["ground_k_min"] == 20.0
    assert figures["ground_delta_max"] == 0.9


@pytest.mark.parametrize("order", [(11.0, 13.0), (13.0, 11.0)])
def test_vss_rf_s21_is_the_least_in_high_gain(tmp_path, order):
    # Unequal S21 in both orders, and a low-gain S21 below both that must not count
    first, second = order
    changes = {("high", 0.3e-9, IDEAL, VSS_RF_LEAD): {"s21_db": first},
               ("high", 1e-9, GROUND, VSS_RF_LEAD): {"s21_db": second},
               ("low", 0.3e-9, GROUND, VSS_RF_LEAD): {"s21_db": 2.0}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["vss_rf_s21_high_db"] == 11.0


@pytest.mark.parametrize("order", [(-7.0, -9.0), (-9.0, -7.0)])
def test_vss_rf_s11_is_the_worst_of_both_modes(tmp_path, order):
    high, low = order
    changes = {("high", 0.7e-9, GROUND, VSS_RF_LEAD): {"s11_db": high},
               ("low", 0.44e-9, IDEAL, VSS_RF_LEAD): {"s11_db": low},
               ("high", 0.7e-9, GROUND, IDEAL): {"s11_db": -3.0}}
    figures = measure_text(tmp_path, rows(changes))
    assert figures["vss_rf_s11_db"] == -7.0


# FAILURES

def test_missing_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_text(tmp_path, rows(drop=("low", 0.7e-9, GROUND, IDEAL)))


def test_missing_vss_rf_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_text(tmp_path, rows(drop=("high", 0.5e-9, IDEAL, VSS_RF_LEAD)))


def test_repeated_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        measure_text(tmp_path, rows(repeat=("high", 0.44e-9, IDEAL, IDEAL)))


@pytest.mark.parametrize("extra", [("high", 0.6e-9, IDEAL, IDEAL), ("low", 1e-9, 0.2e-9, IDEAL),
                                   ("low", IDEAL, IDEAL, 0.2e-9)])
def test_case_outside_the_deck_fails(tmp_path, extra):
    # A supply, vss or vss_rf lead that the deck does not sweep, with every case of the deck present
    with pytest.raises(MeasureError, match="not one of the deck's"):
        measure_text(tmp_path, rows(extra=extra))


@pytest.mark.parametrize("figure", ["s21_db", "s11_db", "k_min", "delta_max"])
@pytest.mark.parametrize("value", ["nan", "inf"])
def test_figure_not_finite_fails(tmp_path, figure, value):
    text = rows({("low", 0.5e-9, GROUND, VSS_RF_LEAD): {figure: value}})
    with pytest.raises(MeasureError, match="not finite"):
        measure_text(tmp_path, text)


@pytest.mark.parametrize("garble", ["18.0", "1x.0 -15.0", "18.0 -15.0 20.0 0.9 0.9"])
def test_garbled_case_fails(tmp_path, garble):
    # A field short, a field not a number, and a field too many
    text = rows().replace("18.0 -15.0", garble, 1)
    with pytest.raises(MeasureError, match="unparsed"):
        measure_text(tmp_path, text)


def test_wrong_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="first line"):
        measure_text(tmp_path, rows().replace("vss_rf_lead ", ""))


def test_wrong_steering_lead_fails(tmp_path):
    lines = rows().splitlines()
    lines[2] = lines[2].replace(" 1e-09 ", " 2e-09 ", 1)
    with pytest.raises(MeasureError, match="steering lead"):
        measure_text(tmp_path, "\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    result = decks.post("package", tmp_path)
    assert result.returncode != 0
    assert "package.txt" in result.stderr
    assert result.stdout == ""


def test_post_prints_every_figure(tmp_path):
    (tmp_path / "package.txt").write_text(rows())
    result = decks.post("package", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(decks.figures(result.stdout)) == {
        f"{prefix}_{name}" for prefix in ("package", "ground")
        for name in ("k_min", "delta_max", "s21_change_db", "step_change_db")} | {
        "vss_rf_k_min", "vss_rf_delta_max", "vss_rf_s21_high_db", "vss_rf_s11_db"}
