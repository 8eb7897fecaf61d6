# ---------------------------------------------------------------------------
# test_tail.py: sigma(eps) from the share of start-up samples that fail
# ---------------------------------------------------------------------------
import math

import pytest

from ingle.measure import population
from ingle.measure.runs import RunError


def test_three_of_three_hundred_by_hand():
    # Phi^-1(0.99) = 2.3263 from a normal table: (0.15 - 0.04) / 2.3263
    assert population.sigma_from_tail(300, 3, 0.15, 0.04) == pytest.approx(0.04729, abs=2e-5)


def test_more_failures_give_a_wider_spread():
    few = population.sigma_from_tail(300, 2, 0.15, 0.04)
    many = population.sigma_from_tail(300, 12, 0.15, 0.04)
    assert few < many
    # Phi^-1(1 - 12/300) = Phi^-1(0.96) = 1.7507
    assert many == pytest.approx(0.11 / 1.7507, rel=1e-4)


@pytest.mark.parametrize("failed", [150, 151])
def test_half_or_more_failing_fails(failed):
    with pytest.raises(RunError):
        population.sigma_from_tail(300, failed, 0.15, 0.04)


def test_just_under_half_failing_gives_a_figure():
    assert population.sigma_from_tail(300, 149, 0.15, 0.04) > 1


@pytest.mark.parametrize("total, failed", [(300, 0), (300, 300), (300, 301), (0, 0), (300, -1)])
def test_counts_without_a_tail_fail(total, failed):
    with pytest.raises(RunError):
        population.sigma_from_tail(total, failed, 0.15, 0.04)


@pytest.mark.parametrize("total, failed", [(300.0, 3), (300, 3.0), ("300", 3), (300, True)])
def test_garbled_counts_fail(total, failed):
    with pytest.raises(RunError):
        population.sigma_from_tail(total, failed, 0.15, 0.04)


@pytest.mark.parametrize("eps_eq, eps_need", [(0.04, 0.04), (0.0399, 0.04), (math.nan, 0.04), (0.15, None),
                                              ("0.15", 0.04)])
def test_eps_at_or_under_the_need_or_garbled_fails(eps_eq, eps_need):
    with pytest.raises(RunError):
        population.sigma_from_tail(300, 3, eps_eq, eps_need)


def test_eps_just_over_the_need_gives_a_small_sigma():
    assert 0 < population.sigma_from_tail(300, 3, 0.0401, 0.04) < 1e-4


# bound where no sample failed
def test_no_failure_of_three_hundred_by_hand():
    # 1 - 0.05 ** (1 / 300) = 0.009936, Phi^-1(0.990064) = 2.3299
    assert population.failing_bound(300, 0) == pytest.approx(0.009936, rel=1e-3)
    assert population.sigma_bound_from_tail(300, 0, 0.157, 0.04) == pytest.approx(0.117 / 2.3299, rel=1e-3)


def test_the_bound_with_failures_is_above_the_share_seen():
    # 3 of 300 at 95 %: the Poisson table bound of 7.75 failures gives 7.75 / 300 = 0.0258
    assert population.failing_bound(300, 3) == pytest.approx(0.0258, abs=3e-4)
    assert population.failing_bound(300, 3) > 3 / 300 > population.failing_bound(300, 0)


def test_more_samples_without_failure_give_a_tighter_bound():
    few = population.sigma_bound_from_tail(300, 0, 0.157, 0.04)
    many = population.sigma_bound_from_tail(500, 0, 0.157, 0.04)
    assert many < few


@pytest.mark.parametrize("total, failed", [(300, 300), (300, -1), (0, 0), (300.0, 0), (300, None), (300, False)])
def test_bound_counts_that_leave_nothing_fail(total, failed):
    with pytest.raises(RunError):
        population.failing_bound(total, failed)


@pytest.mark.parametrize("confidence", [0, 1, 1.5, -0.1])
def test_bound_confidence_outside_its_range_fails(confidence):
    with pytest.raises(RunError):
        population.failing_bound(300, 0, confidence)


@pytest.mark.parametrize("eps_eq, eps_need", [(0.04, 0.04), (0.0399, 0.04), (math.nan, 0.04), ("0.15", 0.04)])
def test_bound_with_eps_at_or_under_the_need_fails(eps_eq, eps_need):
    with pytest.raises(RunError):
        population.sigma_bound_from_tail(300, 0, eps_eq, eps_need)


def test_bound_of_half_or_more_failing_fails():
    with pytest.raises(RunError):
        population.sigma_bound_from_tail(10, 5, 0.157, 0.04)
