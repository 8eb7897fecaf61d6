# ---------------------------------------------------------------------------
# envelope.py: the started test of an oscillator transient
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy

from .waves import MeasureError, Window, crossings, harmonic_fit, refine_frequency, waveform

# both outputs in the last ten cycles, against the ten before
CYCLES         = 10

# A started output reaches this share of the expected amplitude, and its
# last ten cycles hold at least this share of the ten before.
STARTED_SHARE  = 0.25
HOLD_SHARE     = 0.9


@dataclass(frozen=True)
class Start:
    started:  bool
    freq:     float
    last:     tuple
    previous: tuple


def frequency(t, waves, cycles):
    """Common frequency of the waves over their last cycles, or None where
    the first wave has too few rising crossings to count them."""
    found = crossings(t, waves[0])
    if found.size < 2 * cycles + 1:
        return None
    rough = 2 * cycles / (found[-1] - found[-1 - 2 * cycles])
    return refine_frequency(t, waves, rough, 2 * cycles)


def amplitude(t, x, f, cycles, end):
    """Fundamental amplitude over the whole cycles that end at time end."""
    inside = t <= end * (1 + 1e-12)
    window = Window(t[inside], f, cycles)
    return harmonic_fit(window.resample(x[inside]), window).amplitude


def started(t, a, b, expected, stop, cycles=CYCLES):
    """Start of both outputs. A trace that ends before stop is an error."""
    t, a = waveform(t, a)
    t, b = waveform(t, b)
    if not expected > 0:
        raise MeasureError(f"expected amplitude {expected:g} is not positive")
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the trace ends at {t[-1]:g} s, before the bench's stop at {stop:g} s")

    # common frequency over twice the cycles
    f = frequency(t, [a, b], cycles)
    if f is None or t[-1] - t[0] < 2 * cycles / f:
        return Start(False, float("nan"), (0.0, 0.0), (0.0, 0.0))

    # last cycles against the ones before
    end = t[-1]
    last = tuple(amplitude(t, x, f, cycles, end) for x in (a, b))
    previous = tuple(amplitude(t, x, f, cycles, end - cycles / f) for x in (a, b))

    # both outputs grown and held
    ok = all(now >= STARTED_SHARE * expected and now >= HOLD_SHARE * before
             for now, before in zip(last, previous))
    return Start(bool(ok), float(f), last, previous)
