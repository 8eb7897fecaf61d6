# ---------------------------------------------------------------------------
# test_phase_split.py: io1 phase spread against the copy-pair estimate
# ---------------------------------------------------------------------------
import math
import re

import pytest

from ingle.design import check, fit, sizing, spice

CASE = "phase_ss_cold.txt"


@pytest.fixture(scope="module")
def case(root):
    """{block: figures} of the printed figures of one corner's runs."""
    text = (root / "tests" / "cases" / CASE).read_text()
    blocks = re.split(r"^\* run (\S+)$", text, flags=re.M)
    return {name: spice.values(body) for name, body in zip(blocks[1::2], blocks[2::2])}


def spread(case):
    samples = [figures for name, figures in case.items() if name.startswith("seed_")]
    return check.phase_spread(case["nominal"], samples)


def gains(case):
    return {label: case["hand"][label] for label in check.COPY_PAIRS}


# fixture of printed figures
def test_the_case_holds_forty_samples(case):
    assert len(spread(case)["samples"]) == len(check.PHASE_SEEDS) == 40


def test_the_estimate_agrees_with_the_ac_sigma(case):
    ratio, agrees = check.phase_agreement(check.phase_estimate(gains(case)), spread(case)["sigma_deg"])
    assert agrees, ratio


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_an_estimate_off_by_a_factor_of_two_fails(case, factor):
    estimate = factor * check.phase_estimate(gains(case))
    ratio, agrees = check.phase_agreement(estimate, spread(case)["sigma_deg"])
    assert not agrees, ratio


def test_the_spread_is_the_sample_mean_and_sigma(case):
    found = spread(case)
    values = found["samples"]
    mean = sum(values) / len(values)
    assert found["mean_deg"] == pytest.approx(mean, rel=1e-12)
    assert found["sigma_deg"] == pytest.approx(math.sqrt(sum((v - mean) ** 2 for v in values) / 39), rel=1e-12)
    assert found["nominal_deg"] == case["nominal"]["phase_dev_deg"]


def test_a_missing_printed_figure_fails(case):
    nominal = dict(case["nominal"])
    nominal.pop("phase_dev_deg")
    samples = [figures for name, figures in case.items() if name.startswith("seed_")]
    with pytest.raises(check.CheckError, match="phase_dev_deg"):
        check.phase_spread(nominal, samples)
    with pytest.raises(check.CheckError, match="amp_ratio_db"):
        check.phase_spread(case["nominal"], samples[:3] + [{"phase_dev_deg": 0.1}])


# estimate
def test_the_weights_follow_the_quadrature_argument():
    one = {label: 0.0 for label in check.COPY_PAIRS}
    for label, weight in (("z_pmos", 1.0), ("z_nmos", 0.5), ("x_nmos", 0.25), ("x_pmos", 0.25)):
        single = {**one, label: 0.01}
        assert check.phase_estimate(single) == pytest.approx(math.degrees(weight * 0.01), rel=1e-12)
    s_zp, s_zn, s_xn, s_xp = 0.02, 0.018, 0.022, 0.024
    s_x = math.hypot(s_xn, s_xp) / 2
    found = check.phase_estimate({"z_pmos": s_zp, "z_nmos": s_zn, "x_nmos": s_xn, "x_pmos": s_xp})
    assert found == pytest.approx(math.degrees(math.sqrt(s_zp ** 2 + 0.25 * s_zn ** 2 + 0.25 * s_x ** 2)), rel=1e-12)


def test_a_missing_gain_sigma_fails():
    with pytest.raises(check.CheckError, match="x_pmos"):
        check.phase_estimate({"z_pmos": 0.02, "z_nmos": 0.02, "x_nmos": 0.02})


# gain share
@pytest.fixture(scope="module")
def fits(root):
    return fit.load(root / "design" / "kit_fit.toml")


@pytest.mark.parametrize("model", ["n", "p"])
def test_the_gain_share_falls_from_weak_to_strong_inversion(fits, model):
    shares = [sizing.gain_share(fits, model, "tt", density) for density in (0.2, 1.0, 10.0)]
    assert shares == sorted(shares, reverse=True)
    assert 0.75 < shares[0] <= 1.05
    assert 0.3 < shares[-1] < 0.65


def test_a_density_outside_the_fit_fails(fits):
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.gain_share(fits, "n", "tt", 100.0)
