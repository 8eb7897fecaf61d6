# ---------------------------------------------------------------------------
# test_fold.py: fold currents against the node 2 voltage
# ---------------------------------------------------------------------------
import pytest

from ingle.design import check, loop, spice

FOLDS = ("mk2a_0", "mk3a_0")


def printed(rest, least, full):
    """Figures as the fold bench prints them, one (rest, least, full) per fold."""
    lines = []
    for fold, values in zip(FOLDS, zip(rest, least, full)):
        for key, value in zip(check.FOLD_FIGURES, values):
            lines.append(f"{fold}_{key} = {value:g}")
    return spice.values("\n".join(lines))


# starvation bound
@pytest.mark.parametrize("least, expected", [(0.999, ["mk2a"]), (1.001, [])])
def test_a_fold_just_under_half_its_rest_is_starved(least, expected):
    folds = check.fold_figures(printed((2.0, 2.0), (least, 1.5), (least, 1.4)), FOLDS)
    assert check.starved(folds) == expected


def test_the_least_current_and_not_the_full_sweep_decides():
    folds = check.fold_figures(printed((2.0, 2.0), (1.2, 1.5), (0.1, 0.2)), FOLDS)
    assert check.starved(folds) == []


# least pick
@pytest.mark.parametrize("least, expected", [((0.3, 0.8), "mk2a"), ((0.8, 0.3), "mk3a")])
def test_the_weakest_fold_is_the_one_with_the_least_current(least, expected):
    folds = check.fold_figures(printed((2.0, 2.0), least, least), FOLDS)
    assert check.weakest(folds) == expected
    assert check.weakest(dict(reversed(folds.items()))) == expected


def test_the_names_drop_the_finger_index():
    folds = check.fold_figures(printed((2.0, 2.0), (0.3, 0.8), (0.2, 0.7)), FOLDS)
    assert list(folds) == ["mk2a", "mk3a"]
    assert folds["mk3a"] == {"rest_ua": 2.0, "least_ua": 0.8, "full_ua": 0.7}


# missing figures
@pytest.mark.parametrize("name", ["mk2a_0_rest_ua", "mk3a_0_least_ua", "mk3a_0_full_ua"])
def test_a_missing_printed_figure_fails(name):
    figures = printed((2.0, 2.0), (0.3, 0.8), (0.2, 0.7))
    figures.pop(name)
    with pytest.raises(check.CheckError, match=name):
        check.fold_figures(figures, FOLDS)


def test_no_fold_fails():
    with pytest.raises(check.CheckError, match="no fold"):
        check.weakest({})


# bench
def test_every_fold_diode_of_the_netlist_is_swept(root):
    groups = loop.groups(root / "netlist" / "do_cdta.spice")["n"]
    folds = [name for name in groups if check.FOLD_DIODES.match(name)]
    assert folds == ["mk1a_0", "mk1b_0", "mk2a_0", "mk2b_0", "mk3a_0", "mk3b_0"]


def test_the_swing_lies_inside_the_sweep_on_its_grid():
    assert 0 < check.NODE2_SWING < check.FOLD_SWEEP
    for span in (check.NODE2_SWING, check.FOLD_SWEEP):
        assert span / check.FOLD_STEP == pytest.approx(round(span / check.FOLD_STEP), abs=1e-9)


def test_the_bench_fields_are_all_filled(root):
    fields = {"DO_CDTA": root / "netlist" / "do_cdta.spice", "IBIAS": "2e-06", "PINS": "vdd vss ibias",
              "V1": "0.9", "V2": "0.9", "FOLDS": " ".join(FOLDS), "SWEEP_LOW": "0.55", "SWEEP_HIGH": "1.25",
              "SWEEP_STEP": "0.005", "SWING_LOW": "0.61", "SWING_HIGH": "1.19"}
    text = spice.deck("fold", fields)
    assert "dc V2 0.55 1.25 0.005" in text
    with pytest.raises(spice.SpiceError, match="SWING_HIGH"):
        spice.deck("fold", {key: value for key, value in fields.items() if key != "SWING_HIGH"})
