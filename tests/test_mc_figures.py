# ---------------------------------------------------------------------------
# test_mc_figures.py: the population of make mc against the sizing's hand
# figures: sigma(eps) from the start-up tail, and the phase sigma from the
# copy errors
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from ingle.design import check
from ingle.measure import population

CASE   = Path(__file__).parent / "cases" / "mc_figures.toml"

# A factor of 1.5 either way; a figure off by a factor of 2 lies outside it.
FACTOR = 1.5


@pytest.fixture(scope="module")
def case():
    return tomllib.loads(CASE.read_text())


def within(value, reference, factor=FACTOR):
    return reference / factor <= value <= reference * factor


def test_the_factor_shows_a_factor_of_two():
    assert FACTOR < 2
    assert not within(2.0, 1.0) and not within(0.5, 1.0)
    assert within(1.45, 1.0) and within(1 / 1.45, 1.0)


@pytest.mark.parametrize("value, reference, inside", [(1.5, 1.0, True), (1.51, 1.0, False), (1.0, 1.5, True),
                                                      (1.0, 1.51, False), (1 / 1.5, 1.0, True), (0.66, 1.0, False)])
def test_within_at_its_edges_in_both_orders(value, reference, inside):
    assert within(value, reference) is inside


def test_a_case_without_its_figures_fails(tmp_path):
    with pytest.raises(KeyError):
        tail_sigma({"samples": 300, "failed": 3})


def tail_sigma(tail):
    return population.sigma_from_tail(tail["samples"], tail["failed"], tail["eps_eq"], check.EPS_FLOOR)


def test_sigma_eps_of_the_start_up_tail_against_the_model(case):
    """Where samples failed, the tail gives sigma(eps), which must lie
    within the factor of the model's either way. Where none failed, it
    gives only the greatest sigma(eps) at 95 %, and the model's may not
    exceed it by more than the factor: a model twice too wide is caught,
    one too narrow is not."""
    tail = case["tail"]
    model = tail["sigma_eps"]
    if tail["failed"]:
        found = tail_sigma(tail)
        assert within(found, model), f"tail {found:.4f} against model {model:.4f}"
        assert not within(found, 2 * model) and not within(found, model / 2)
        return
    bound = population.sigma_bound_from_tail(tail["samples"], 0, tail["eps_eq"], check.EPS_FLOOR)
    assert model <= FACTOR * bound, f"model {model:.4f} against at most {bound:.4f} from the tail"
    assert 2 * model > FACTOR * bound


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_phase_sigma_of_the_population_against_the_copy_estimate(case, corner):
    entry = case["phase"][corner]
    found, estimate = entry["mc_sigma_deg"], entry["estimate_deg"]
    assert within(found, estimate), f"{corner}: population {found:.3f} against estimate {estimate:.3f} deg"
    assert not within(found, 2 * estimate) and not within(found, estimate / 2)


PLAIN_MISS = pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, ingle:miss:phase_estimate): d "
                               "radians for a copy error d runs 1.56 (tt) and 1.63 (ss_cold) times the population's "
                               "phase sigma; through each copy's gain share the estimate lies within the factor")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=PLAIN_MISS), pytest.param("ss_cold", marks=PLAIN_MISS),
                                    "ff_hot"])
def test_phase_sigma_of_the_population_against_the_plain_copy_estimate(case, corner):
    entry = case["phase"][corner]
    found, estimate = entry["mc_sigma_deg"], entry["plain_deg"]
    assert within(found, estimate), f"{corner}: population {found:.3f} against plain estimate {estimate:.3f} deg"
