# ---------------------------------------------------------------------------
# test_envelope.py: started test on growing, held and decaying envelopes
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from ingle.measure.envelope import CYCLES, HOLD_SHARE, STARTED_SHARE, started
from ingle.measure.waves import MeasureError

FREQ     = 1e6
OMEGA    = 2 * math.pi * FREQ
PERIODS  = 60
STOP     = PERIODS / FREQ
EXPECTED = 4e-6


def trace(envelope_a, envelope_b=None, stop=STOP, points=200):
    t = numpy.linspace(0, stop, int(stop * FREQ * points) + 1)
    envelope_b = envelope_a if envelope_b is None else envelope_b
    return t, envelope_a(t) * numpy.cos(OMEGA * t), envelope_b(t) * numpy.sin(OMEGA * t)


def held(level):
    return lambda t: numpy.full_like(t, level)


def rate(ratio):
    """Envelope that changes by ratio over the ten cycles of the test."""
    return math.log(ratio) * FREQ / CYCLES


def growing(final, ratio):
    return lambda t: final * numpy.exp(rate(ratio) * (t - STOP))


# ---------------------------------------------------------------------------
# thresholds
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("share, expected", [(1.02, True), (0.98, False)])
def test_held_envelope_at_the_share(share, expected):
    t, a, b = trace(held(share * STARTED_SHARE * EXPECTED))
    start = started(t, a, b, EXPECTED, STOP)
    assert start.started is expected
    assert start.freq == pytest.approx(FREQ, rel=1e-4)


@pytest.mark.parametrize("share, expected", [(1.03, True), (0.97, False)])
def test_growing_envelope_at_the_share(share, expected):
    # the fit gives the envelope's mean over the window, (1 - 1/r) / ln r of its end
    ratio = 3.0
    mean = (1 - 1 / ratio) / math.log(ratio)
    t, a, b = trace(growing(share * STARTED_SHARE * EXPECTED / mean, ratio))
    start = started(t, a, b, EXPECTED, STOP)
    assert start.started is expected
    assert start.last[0] == pytest.approx(share * STARTED_SHARE * EXPECTED, rel=0.01)


@pytest.mark.parametrize("ratio, expected", [(HOLD_SHARE * 1.02, True), (HOLD_SHARE * 0.98, False)])
def test_decaying_envelope_at_the_hold_share(ratio, expected):
    t, a, b = trace(growing(EXPECTED, ratio))
    start = started(t, a, b, EXPECTED, STOP)
    assert start.started is expected
    assert start.last[0] / start.previous[0] == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("order", ["a small", "b small"])
def test_both_outputs_must_start(order):
    small, large = held(0.5 * STARTED_SHARE * EXPECTED), held(EXPECTED)
    pair = (small, large) if order == "a small" else (large, small)
    t, a, b = trace(*pair)
    assert started(t, a, b, EXPECTED, STOP).started is False


def test_noise_alone_has_not_started():
    t = numpy.linspace(0, STOP, 12001)
    rng = numpy.random.default_rng(3)
    a, b = 1e-8 * rng.standard_normal(t.size), 1e-8 * rng.standard_normal(t.size)
    assert started(t, a, b, EXPECTED, STOP).started is False


def test_flat_trace_has_not_started():
    t = numpy.linspace(0, STOP, 1001)
    assert started(t, numpy.zeros_like(t), numpy.zeros_like(t), EXPECTED, STOP).started is False


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def test_trace_that_stops_early_fails():
    t, a, b = trace(held(EXPECTED), stop=0.9 * STOP)
    with pytest.raises(MeasureError, match="before the bench's stop"):
        started(t, a, b, EXPECTED, STOP)


def test_zero_expected_amplitude_fails():
    t, a, b = trace(held(EXPECTED))
    with pytest.raises(MeasureError, match="not positive"):
        started(t, a, b, 0.0, STOP)


def test_unequal_lengths_fail():
    t, a, b = trace(held(EXPECTED))
    with pytest.raises(MeasureError):
        started(t, a, b[:-1], EXPECTED, STOP)
