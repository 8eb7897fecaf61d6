# ---------------------------------------------------------------------------
# test_sizing.py: sizing rules, targets and committed sizes
# ---------------------------------------------------------------------------
import copy
import math

import pytest

from ingle.design import check, fit, model, sizing, spice
from netlist import cells


@pytest.fixture(scope="module")
def fits(root):
    return fit.load(root / "design" / "kit_fit.toml")


@pytest.fixture(scope="module")
def sizes(root):
    return cells.load(root / "design" / "do_cdta.toml")


# ---------------------------------------------------------------------------
# committed views
# ---------------------------------------------------------------------------
def test_committed_sizes_equal_the_sizing(fits, sizes):
    assert sizing.size(fits) == sizes


def test_committed_netlists_equal_the_templates(root):
    cells.main(["--check", "--outdir", str(root / "netlist")])


def test_render_check_fails_on_an_edited_netlist(root, tmp_path):
    for cell in cells.CELLS:
        (tmp_path / f"{cell}.spice").write_text((root / "netlist" / f"{cell}.spice").read_text())
    edited = tmp_path / "do_cdta.spice"
    text = edited.read_text()
    changed = text.replace("w=0.84 l=2.0", "w=1.68 l=2.0", 1)
    assert changed != text
    edited.write_text(changed)
    with pytest.raises(SystemExit, match="do_cdta.spice"):
        cells.main(["--check", "--outdir", str(tmp_path)])


def test_render_check_fails_on_a_missing_netlist(root, tmp_path):
    (tmp_path / "do_cdta.spice").write_text((root / "netlist" / "do_cdta.spice").read_text())
    with pytest.raises(SystemExit, match="qosc.spice"):
        cells.main(["--check", "--outdir", str(tmp_path)])


def test_netlists_hold_only_the_kit_devices(root):
    for cell in cells.CELLS:
        for line in (root / "netlist" / f"{cell}.spice").read_text().splitlines():
            if line.startswith("X") and not line.startswith("Xcdta"):
                assert line.split()[5 if cell == "do_cdta" else 3] in (
                    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1")
            assert " m=" not in line
            assert not line[:1] in ("R", "C", "L", "E", "G", "F", "H", "V", "I", "B")


def test_every_z_output_sources_the_p_copy_and_sinks_the_n_copy(root):
    text = (root / "netlist" / "do_cdta.spice").read_text()
    for k in (1, 2, 3):
        assert f"Xmz{k}_p_0 z{k} pp vdd vdd sky130_fd_pr__pfet_01v8" in text
        assert f"Xmz{k}_n_0 cz{k} n vss vss sky130_fd_pr__nfet_01v8" in text
    assert "Xmip_0 pp p vss vss sky130_fd_pr__nfet_01v8" in text


# ---------------------------------------------------------------------------
# size file
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("edit, message", [
    (lambda s: s["device"]["pair2"].update(w=0.3), "under 0.42"),
    (lambda s: s["device"]["pair2"].update(fingers=0), "fingers"),
    (lambda s: s["device"]["pair2"].update(model="x"), "not n or p"),
    (lambda s: s.pop("capacitor"), "no \\[capacitor\\]"),
])
def test_a_bad_size_file_fails(sizes, tmp_path, edit, message):
    bad = copy.deepcopy(sizes)
    edit(bad)
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.dumps(bad) if "capacitor" in bad else "[device]\n")
    with pytest.raises(cells.SizeError, match=message):
        cells.load(path)


def test_a_garbled_or_missing_size_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[device\nw = ")
    with pytest.raises(cells.SizeError, match="garbled"):
        cells.load(path)
    with pytest.raises(cells.SizeError, match="cannot read"):
        cells.load(tmp_path / "none.toml")


def test_halving_keeps_the_finger_width(sizes):
    half = model.variants(sizes)["half"]
    assert sizes["device"]["pair2"]["fingers"] == 4
    assert half["device"]["pair2"]["fingers"] == 2
    assert half["device"]["pair2"]["w"] == sizes["device"]["pair2"]["w"] >= 0.42
    assert half["device"]["pair2_out"] == sizes["device"]["pair2_out"]


# ---------------------------------------------------------------------------
# kit lookups and hand figures
# ---------------------------------------------------------------------------
def test_a_missing_or_garbled_fit_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "none.toml")
    garbled = tmp_path / "fit.toml"
    garbled.write_text("density = [1, 2")
    with pytest.raises(fit.FitError):
        fit.load(garbled)
    assert sizing.main(["--fits", str(garbled), "--out", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_a_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no SKY130 model library"):
        spice.header(spice.corners()["tt"])


def test_a_garbled_model_library_fails(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* no sections here\n.lib xx\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no section tt"):
        spice.header(spice.corners()["tt"])


def test_density_outside_the_fit_fails(fits):
    with pytest.raises(sizing.SizingError):
        sizing.density_for(fits, "n", "tt", 40.0)
    with pytest.raises(sizing.SizingError):
        sizing.density_for(fits, "n", "tt", 1.0)


def test_density_for_inverts_the_gm_id_column(fits):
    density = sizing.density_for(fits, "n", "tt", 12.0)
    assert fit.figure(fits, "n", "tt", "gm_id", density) == pytest.approx(12.0, rel=0.02)


def test_width_fit_of_the_mismatch_recovers_a_known_law():
    table = {"n": {"tt": {"pelgrom": {"w_um": [0.5, 1, 2, 4], "l_um": [0.5, 1, 2, 4],
                                      "sigma_vt_mv": [(3 + 2 / w) / w for w in (0.5, 1, 2, 4)]}}}}
    assert sizing.pelgrom_coefficients(table, "n", "tt") == pytest.approx((3.0, 2.0))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_avt_takes_the_worst_corner_in_either_order(order):
    laws = {"a": (3.0, 1.0), "b": (4.0, 1.0)}
    fits_table = {"corners": list(order), "n": {}}
    for corner in order:
        a, b = laws[corner]
        fits_table["n"][corner] = {"pelgrom": {"w_um": [1, 2], "l_um": [1, 2],
                                               "sigma_vt_mv": [(a + b / w) / w for w in (1, 2)]}}
    assert sizing.avt(fits_table, "n", 1.0) == pytest.approx(5.0)


def test_copy_sigma_against_a_hand_calculation(fits):
    # the kit card's nfet threshold term, 3.356 mV um, times its size factor
    w = l = 2.0
    factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    hand = 10.0 * 3.356e-3 * factor * math.sqrt(2 / (w * l))
    assert sizing.copy_sigma(fits, "n", w, l, 10.0) == pytest.approx(hand, rel=0.1)


def test_hand_frequency_is_eq9_of_the_reference_paper(fits, sizes):
    hand = sizing.corner_figures(fits, sizes, "tt", 1.8, sizing.I0)
    c1, c2 = sizing.wired(sizes)
    assert c1 / c2 == pytest.approx(sizes["capacitor"]["c1_units"] / sizes["capacitor"]["c2_units"])
    assert c1 == pytest.approx(sizing.capacitance(sizes)[0] * (1 + sizing.WIRING_SHARE))
    assert hand["f_eq9_hz"] == pytest.approx(math.sqrt(hand["gm1"] * hand["gm2"] / (c1 * c2)) / (2 * math.pi))
    assert hand["f_eq20_hz"] < hand["f_eq9_hz"]


def test_tuning_biases_bracket_the_nominal(sizes):
    bias = sizes["bias"]
    assert bias["ibias_low_ua"] < bias["ibias_ua"] < bias["ibias_high_ua"]


# ---------------------------------------------------------------------------
# targets
# ---------------------------------------------------------------------------
EXTRA = [name for name, _, _ in model.EXTRA]


def synthetic(sizes, **changes):
    """A passing set of check results, with some figures changed."""
    figures = {"eps_eq": 0.15, "sigma_eps": 0.05, "phase_dev_deg": 1.0, "allpass_deg": 89.0}
    loop = {"g2_over_wc2": 0.01, "idd_ua": 80.0, "c": 3e-12, "cz1": 0.02e-12}
    loops = {name: {**loop, "model": dict(figures)} for name in check.table_names() + EXTRA}
    loops.update({name: {**loop, "model": {**figures, "eps_eq": -0.15}} for name in check.table_names("half")})
    trans = {name: {"phase_dev_deg": 1.0, "ip_margin": 1.7, "in_margin": 2.0} for name in ("tt_1v62", "ff_hot_1v62")}
    sigmas = {"z1_nmos": 0.02, "z2_pmos": 0.025}
    rise = check.STEP_CURRENT * check.STEP_TIME / 3.02e-12 * 1e3
    step = {"step_rise_mv": rise}
    agreement = [{"kind": "pole pair eps_eq", "condition": "tt_nominal", "share": 0.4, "agrees": True},
                 {"kind": "all-pass phase at its pole (deg)", "condition": "ss_cold_nominal", "share": 0.7,
                  "agrees": True}]
    tables = {"loops": loops, "trans": trans}
    for key, value in changes.items():
        where, name, figure = key.split("__")
        if where == "sigmas":
            sigmas[name] = value
        elif where == "model":
            loops[name]["model"][figure] = value
        else:
            tables[where][name][figure] = value
    return 0.05, {}, sigmas, sizes, loops, trans, step, agreement


def verdicts(arguments):
    return {row["key"]: row["passed"] for row in check.evaluate(*arguments)}


def test_a_passing_set_passes_every_computed_target(sizes):
    passed = verdicts(synthetic(sizes))
    assert all(passed[key] for key in ("eps_eq_floor", "eps_eq_ceiling", "eps_eq_halved", "phase_nominal",
                                       "phase_transient", "allpass_phase", "copy_sigma", "g2_over_wc2",
                                       "ib0_peak", "supply", "step_rise", "model_agreement"))


@pytest.mark.parametrize("change, key, passes", [
    ({"model__ss_cold_nominal__eps_eq": 0.1224}, "eps_eq_floor", False),
    ({"model__ss_cold_nominal__eps_eq": 0.1226}, "eps_eq_floor", True),
    ({"model__ss_cold_nominal__sigma_eps": 0.0667}, "eps_eq_floor", False),
    ({"model__ss_cold_nominal__sigma_eps": 0.0666}, "eps_eq_floor", True),
    ({"model__tt_nominal__eps_eq": 0.2001}, "eps_eq_ceiling", False),
    ({"model__tt_nominal__eps_eq": 0.1999}, "eps_eq_ceiling", True),
    ({"model__ff_hot_1v62_nominal_half__eps_eq": -0.0824}, "eps_eq_halved", False),
    ({"model__ff_hot_1v62_nominal_half__eps_eq": -0.0826}, "eps_eq_halved", True),
    ({"model__ff_hot_1v62_nominal__phase_dev_deg": 1.501}, "phase_nominal", False),
    ({"model__ff_hot_1v62_nominal__phase_dev_deg": -1.501}, "phase_nominal", False),
    ({"model__ff_hot_1v62_nominal__phase_dev_deg": -1.499}, "phase_nominal", True),
    ({"trans__ff_hot_1v62__phase_dev_deg": 1.501}, "phase_transient", False),
    ({"trans__ff_hot_1v62__phase_dev_deg": -1.501}, "phase_transient", False),
    ({"trans__ff_hot_1v62__phase_dev_deg": -1.499}, "phase_transient", True),
    ({"model__ss_cold_nominal__allpass_deg": 87.99}, "allpass_phase", False),
    ({"model__ss_cold_nominal__allpass_deg": 88.01}, "allpass_phase", True),
    ({"sigmas__z2_pmos__": 0.0301}, "copy_sigma", False),
    ({"sigmas__z2_pmos__": 0.0149}, "copy_sigma", False),
    ({"loops__ff_hot_1v62_nominal__g2_over_wc2": 0.0201}, "g2_over_wc2", False),
    ({"loops__ff_hot_1v62_nominal__g2_over_wc2": 0.0199}, "g2_over_wc2", True),
    ({"trans__tt_1v62__ip_margin": 1.499}, "ib0_peak", False),
    ({"trans__tt_1v62__in_margin": 1.499}, "ib0_peak", False),
    ({"trans__tt_1v62__in_margin": 1.501}, "ib0_peak", True),
    ({"loops__ff_hot_1v8__idd_ua": 100.01}, "supply", False),
    ({"loops__ff_hot_1v8__idd_ua": 99.99}, "supply", True),
])
def test_a_case_just_past_each_target(sizes, change, key, passes):
    assert verdicts(synthetic(sizes, **change))[key] is passes


@pytest.mark.parametrize("first, second", [(0.12, 0.16), (0.16, 0.12)])
def test_the_worst_corner_is_found_in_either_order(sizes, first, second):
    arguments = synthetic(sizes, model__tt_nominal__eps_eq=first, model__ss_cold_nominal__eps_eq=second)
    row = next(row for row in check.evaluate(*arguments) if row["key"] == "eps_eq_floor")
    assert row["passed"] is False
    assert min(row["values"], key=row["values"].get) == ("tt_nominal" if first < second else "ss_cold_nominal")
    assert min(row["values"].values()) == pytest.approx(0.12 - check.EPS_FLOOR - check.EPS_SIGMAS * 0.05)


@pytest.mark.parametrize("factor, passes", [(2.01, False), (1.99, True), (0.499, False), (-1.0, False)])
def test_the_step_must_rise_at_the_hand_rate(sizes, factor, passes):
    arguments = list(synthetic(sizes))
    arguments[6] = {"step_rise_mv": arguments[6]["step_rise_mv"] * factor}
    assert verdicts(arguments)["step_rise"] is passes


def test_one_comparison_past_its_bound_fails_the_model_agreement(sizes):
    arguments = list(synthetic(sizes))
    arguments[7][1] = {**arguments[7][1], "share": 1.2, "agrees": False}
    row = next(row for row in check.evaluate(*arguments) if row["key"] == "model_agreement")
    assert row["passed"] is False
    assert row["values"]["all-pass phase at its pole (deg), ss_cold_nominal"] == 1.2


@pytest.mark.parametrize("name, keys", [
    ("ss_cold_high", ("eps_eq_floor", "eps_eq_ceiling", "phase_nominal", "allpass_phase")),
    ("ss_cold_high_half", ("eps_eq_halved",)),
])
def test_a_failed_model_condition_fails_its_rows_with_a_note(sizes, name, keys):
    arguments = synthetic(sizes)
    arguments[4][name]["model"] = {"error": "the pole pair is undecided"}
    rows = {row["key"]: row for row in check.evaluate(*arguments)}
    for key in keys:
        assert rows[key]["passed"] is False, key
        assert name in rows[key]["note"], key


def test_a_halved_case_without_its_whole_sigma_fails(sizes):
    arguments = synthetic(sizes, model__ss_cold_high_half__eps_eq=0.3)
    arguments[4]["ss_cold_high"]["model"] = {"error": "the pole pair is undecided"}
    row = {row["key"]: row for row in check.evaluate(*arguments)}["eps_eq_halved"]
    assert row["passed"] is False
    assert "ss_cold_high_half" in row["note"]


def test_the_copy_length_rule_reads_the_sizes(sizes):
    longer = copy.deepcopy(sizes)
    for role in ("pinv_copy", "inv1_copy"):
        longer["device"][role]["l"] = 2.0
    arguments = list(synthetic(longer))
    assert verdicts(arguments)["copy_length"] is True
    longer["device"]["inv1_copy"]["l"] = 1.95
    assert verdicts(list(synthetic(longer)))["copy_length"] is False


def test_missing_conditions_fail(sizes):
    arguments = list(synthetic(sizes))
    del arguments[4]["tt_nominal"]
    with pytest.raises(KeyError):
        check.evaluate(*arguments)


def test_the_fitted_k_prime_is_the_square_law_of_its_own_gm_id(fits):
    # kp_op = gm^2 / (2 Id W/L) = (gm/Id)^2 (Id / (W/L)) / 2
    for kind in ("n", "p"):
        for corner in fits["corners"]:
            table = fits[kind][corner]
            for density, kp, gm_id in zip(fits["density"], table["kp_op"], table["gm_id"]):
                assert kp == pytest.approx(gm_id ** 2 * density * 1e-6 / 2, rel=0.01)


# ---------------------------------------------------------------------------
# tuning search
# ---------------------------------------------------------------------------
def frequency_law(rising):
    """A hand frequency of 1 MHz at I0 that rises or falls as the square root of ibias."""
    power = 0.5 if rising else -0.5
    return lambda fits, sizes, corner, ibias: 1e6 * (ibias / sizing.I0) ** power


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("target", [0.6e6, 1.5e6])
def test_the_tuning_search_finds_the_bias_below_and_above_the_nominal(monkeypatch, rising, target):
    monkeypatch.setattr(sizing, "large_frequency", frequency_law(rising))
    hand = sizing.I0 * (target / 1e6) ** (2 if rising else -2)
    assert sizing.tuning_bias(None, None, target) == pytest.approx(hand, rel=1e-14)


@pytest.mark.parametrize("share, inside", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_a_target_just_past_the_top_of_the_bias_range_fails(monkeypatch, share, inside):
    monkeypatch.setattr(sizing, "large_frequency", frequency_law(True))
    top = sizing.TUNE_RANGE[1] * sizing.I0
    target = share * frequency_law(True)(None, None, "tt", top)
    if inside:
        assert sizing.tuning_bias(None, None, target) == pytest.approx(top, rel=1e-8)
    else:
        with pytest.raises(sizing.SizingError, match="no ibias"):
            sizing.tuning_bias(None, None, target)


# the rising law reaches 0.6 MHz in five steps of the search
@pytest.mark.parametrize("steps, settles", [(5, True), (4, False)])
def test_a_tuning_search_one_step_short_of_its_bound_fails(monkeypatch, steps, settles):
    monkeypatch.setattr(sizing, "large_frequency", frequency_law(True))
    monkeypatch.setattr(sizing, "TUNE_ITER", steps)
    if settles:
        assert sizing.tuning_bias(None, None, 0.6e6) == pytest.approx(0.36 * sizing.I0, rel=1e-14)
    else:
        with pytest.raises(sizing.SizingError, match="does not settle"):
            sizing.tuning_bias(None, None, 0.6e6)


@pytest.mark.parametrize("law, target", [
    (frequency_law(True), 100e6),
    (lambda fits, sizes, corner, ibias: 1e6, 1.5e6),
    (lambda fits, sizes, corner, ibias: math.nan, 1.5e6),
])
def test_a_tuning_target_without_a_bias_fails(monkeypatch, law, target):
    monkeypatch.setattr(sizing, "large_frequency", law)
    with pytest.raises(sizing.SizingError, match="no ibias"):
        sizing.tuning_bias(None, None, target)


# ---------------------------------------------------------------------------
# mirror width search
# ---------------------------------------------------------------------------
def mirror_fits(a, b):
    """A kit fit with the fold mirror's gm/Id target at 1 uA per square and
    sigma(Vt) sqrt(W L) = a + b / W mV um at every size."""
    sides = (0.5, 1.0, 2.0, 4.0)
    target = sizing.MIRRORS["fold"][2]
    return {"corners": ["tt"], "density": [0.5, 1.0, 2.0],
            "n": {"tt": {"gm_id": [target + 1, target, target - 1],
                         "pelgrom": {"w_um": list(sides), "l_um": list(sides),
                                     "sigma_vt_mv": [(a + b / side) / side for side in sides]}}}}


def hand_width(a, b, ratio):
    """Root of w = k (a + b / w), the copy sigma rule of the fold mirror."""
    _, sigma, gm_id = sizing.MIRRORS["fold"]
    k = math.sqrt(2 * ratio) * gm_id * 1e-3 / sigma
    return (k * a + math.sqrt((k * a) ** 2 + 4 * k * b)) / 2


# the search starts from the square device, 2 um wide at W / L = 4
@pytest.mark.parametrize("a, b, above", [(3.0, 2.0, True), (0.5, 0.25, False)])
def test_the_mirror_width_search_finds_a_root_above_or_below_its_start(a, b, above):
    hand = hand_width(a, b, 4.0)
    assert (hand > 2.0) is above
    assert sizing.mirror_width(mirror_fits(a, b), "fold", 4.0) == pytest.approx(hand, rel=1e-13)
    assert sizing.mirror_geometry(mirror_fits(a, b), "fold", 4e-6) == (sizing.snap(hand), sizing.snap(hand / 4))


# the first law settles in five steps of the search
@pytest.mark.parametrize("steps, settles", [(5, True), (4, False)])
def test_a_mirror_width_search_one_step_short_of_its_bound_fails(monkeypatch, steps, settles):
    monkeypatch.setattr(sizing, "WIDTH_ITER", steps)
    if settles:
        assert sizing.mirror_width(mirror_fits(3.0, 2.0), "fold", 4.0) == pytest.approx(hand_width(3.0, 2.0, 4.0),
                                                                                         rel=1e-13)
    else:
        with pytest.raises(sizing.SizingError, match="does not settle"):
            sizing.mirror_width(mirror_fits(3.0, 2.0), "fold", 4.0)


@pytest.mark.parametrize("a", [0.0, math.nan])
def test_a_mirror_without_a_positive_width_fails(a):
    with pytest.raises(sizing.SizingError, match="reached"):
        sizing.mirror_width(mirror_fits(a, 0.0), "fold", 4.0)


# ---------------------------------------------------------------------------
# io2 output copies and split mirror fingers
# ---------------------------------------------------------------------------
def test_the_committed_x2b_copies_are_nine_eighths_of_their_diodes(sizes):
    device = sizes["device"]
    num, den = sizing.OUTPUT_GAIN
    assert (num, den) == (9, 8)
    for diode, copy in (("fold3_diode", "fold3_out"), ("inv3_diode", "inv3_copy")):
        assert device[copy]["w"] * den == pytest.approx(device[diode]["w"] * num, abs=1e-9)
        assert device[copy]["l"] == device[diode]["l"]
    assert device["fold3_copy"]["w"] == device["fold3_diode"]["w"]


@pytest.mark.parametrize("width, diode, copy", [(1.5, 1.6, 1.8), (1.9, 2.0, 2.25), (0.3, 0.8, 0.9)])
def test_output_copies_round_the_diode_to_eight_grid_steps(width, diode, copy):
    device = {role: {"model": "n", "w": width, "l": 1.2, "fingers": 1}
              for role in ("fold3_diode", "fold3_copy", "inv3_diode", "inv3_copy")}
    sizing.output_copies(device)
    assert device["fold3_diode"]["w"] == pytest.approx(diode) and device["fold3_copy"]["w"] == pytest.approx(diode)
    assert device["fold3_out"]["w"] == pytest.approx(copy) and device["inv3_copy"]["w"] == pytest.approx(copy)
    assert device["fold3_diode"]["w"] >= sizing.MIN_W


def test_output_copies_need_their_diodes():
    with pytest.raises(KeyError):
        sizing.output_copies({"fold3_diode": {"model": "n", "w": 1.5, "l": 1.2, "fingers": 1}})


def test_no_mirror_finger_is_wider_than_the_finger_limit(sizes):
    for role, entry in sizes["device"].items():
        if role.endswith(("_diode", "_copy", "_out")) and role not in ("vref_diode", "cascode_diode"):
            assert entry["w"] <= sizing.FINGER_MAX, role
    # the p inversion mirror is the one split: two fingers of half its width
    assert sizes["device"]["pinv_diode"]["fingers"] == 2 and sizes["device"]["pinv_copy"]["fingers"] == 2


def op_device(gm=1e-5, gds=1e-7, cdd=1e-15, cgg=2e-15):
    return {"id": 1e-6, "gm": gm, "gds": gds, "gmbs": 0.0, "vds": 0.5, "vgs": 0.6, "vdsat": 0.1,
            "cgg": cgg, "cdd": cdd}


def op_run(names):
    figures = {"c_unit": 2e-13}
    for name in names:
        for key, value in op_device().items():
            figures[f"op_{name}_{key}"] = value
    return figures


def test_op_figures_count_every_finger_of_the_pmos_node_copies(sizes):
    names = ("m1a_0", "m1b_0", "m2a_0", "m2b_0", "m3a_0", "mz1_p_0", "mz1_n_0", "mz1_c_0", "mz2_p_0", "mz2_n_0",
             "mz2_c_0", "mx1b_p_0", "mx1b_n_0", "mx1b_c_0")
    one = copy.deepcopy(sizes)
    one["device"]["pinv_copy"]["fingers"] = 1
    two = copy.deepcopy(sizes)
    two["device"]["pinv_copy"]["fingers"] = 2
    single = check.op_figures(op_run(names), one, 2e-13)
    double = check.op_figures(op_run(names), two, 2e-13)
    assert double["g1"] - single["g1"] == pytest.approx(1e-7, rel=1e-9)
    assert double["cz1"] - single["cz1"] == pytest.approx(1e-15, rel=1e-9)
    assert double["cz2"] - single["cz2"] == pytest.approx(1e-15, rel=1e-9)
