# ---------------------------------------------------------------------------
# noise.py: noise density of node 1 against .noise
# ---------------------------------------------------------------------------
import math

import numpy
from scipy import signal

from .waves import MeasureError, read_wrdata, waveform

# Welch segments hold this many periods of the peak frequency
SEGMENT_CYCLES = 8

# The density ratio is averaged over this band about the damped peak, because
# one bin of a 200 us transient scatters by more than 1 dB.
BAND           = (0.7, 1.3)

# the damped case must not grow: the rms of the last quarter over the first
GROWTH_LIMIT   = 2.0


# ---------------------------------------------------------------------------
# .noise sweep
# ---------------------------------------------------------------------------
def read_noise(path):
    """Frequency, input and output densities of the noise bench's wrdata."""
    frequency, found = read_wrdata(path, ("input", "output"))
    if frequency.size < 3:
        raise MeasureError(f"{path}: {frequency.size} frequencies, at least 3 needed")
    if (numpy.diff(frequency) <= 0).any():
        raise MeasureError(f"{path}: frequencies do not rise")
    if (found["input"] <= 0).any() or (found["output"] <= 0).any():
        raise MeasureError(f"{path}: a noise density is not positive")
    return frequency, found["input"], found["output"]


def peak(frequency, output):
    """Frequency of the largest output density, which must lie inside the sweep."""
    index = int(numpy.argmax(output))
    if index in (0, output.size - 1):
        raise MeasureError(f"the output density peaks at the sweep's edge, {frequency[index]:g} Hz")
    return float(frequency[index])


def density_at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(numpy.interp(at, frequency, values))


# ---------------------------------------------------------------------------
# transient density
# ---------------------------------------------------------------------------
def welch(t, x, step, segment):
    """One-sided power density of x resampled on a uniform grid of step, by
    Welch's method with Hann windows of segment points, half overlapped."""
    t, x = waveform(t, x)
    if segment < 2:
        raise MeasureError(f"a segment of {segment} points is too short")
    grid = numpy.arange(t[0], t[-1], step)
    sample = numpy.interp(grid, t, x)
    if sample.size < 2 * segment:
        raise MeasureError(f"{sample.size} points hold fewer than two segments of {segment}")
    return signal.welch(sample, fs=1 / step, window="hann", nperseg=segment, noverlap=segment // 2,
                        detrend="constant", scaling="density")


# ---------------------------------------------------------------------------
# match
# ---------------------------------------------------------------------------
def growth(t, x):
    """rms of the last quarter of x over that of its first quarter."""
    quarter = (t[-1] - t[0]) / 4
    first = x[t <= t[0] + quarter]
    last = x[t >= t[-1] - quarter]
    return last.std() / first.std() if first.std() > 0 else math.inf


def match(ac, tran, settle, step):
    """Density of V1 from the noise transient over the .noise output
    density in dB, the ratio averaged over the band about the damped peak."""
    frequency, _, output = ac
    t, v1 = waveform(*tran)

    # static part of the transient
    keep = t >= settle
    t, v1 = t[keep], v1[keep]
    if t.size < 2:
        raise MeasureError(f"no transient data after {settle:g} s")
    rise = growth(t, v1)
    if rise > GROWTH_LIMIT:
        raise MeasureError(f"the damped case grows by {rise:.3g} over the transient, so it is not static")

    # band about the damped peak
    centre = peak(frequency, output)
    low, high = BAND[0] * centre, BAND[1] * centre
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz leaves the .noise sweep")

    # density ratio over the band
    segment = int(round(SEGMENT_CYCLES / centre / step))
    psd_frequency, psd = welch(t, v1, step, segment)
    inside = (psd_frequency >= low) & (psd_frequency <= high)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 density bins between {low:g} and {high:g} Hz")
    ratio = psd[inside] / numpy.interp(psd_frequency[inside], frequency, output ** 2)
    return 10 * math.log10(float(ratio.mean())), centre
