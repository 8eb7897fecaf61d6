# ---------------------------------------------------------------------------
# test_noise.py: power density, band power and the noise match
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from ingle.measure import noise
from ingle.measure.waves import MeasureError

STEP    = 50e-9
DENSITY = 2e-6


def white(seconds, density=DENSITY, seed=5):
    """Samples of white noise whose one-sided density is density, in V/rtHz."""
    points = int(seconds / STEP)
    t = numpy.arange(points) * STEP
    return t, density / math.sqrt(2 * STEP) * numpy.random.default_rng(seed).standard_normal(points)


def resonance(frequency, centre=1e6, quality=3.0, height=DENSITY):
    ratio = frequency / centre
    return height / numpy.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2) * ratio / quality


def test_welch_finds_a_known_white_density():
    t, x = white(2e-3)
    frequency, psd = noise.welch(t, x, STEP, 1024)
    inside = (frequency > 0.2e6) & (frequency < 5e6)
    assert 10 * math.log10(psd[inside].mean() / DENSITY ** 2) == pytest.approx(0.0, abs=0.1)


def test_band_power_of_a_flat_density():
    frequency = numpy.linspace(0, 2e6, 201)
    assert noise.band_power(frequency, numpy.full(201, 3.0), 0.5e6, 1.5e6) == pytest.approx(3e6)


def test_band_power_needs_points():
    with pytest.raises(MeasureError, match="fewer than 3"):
        noise.band_power(numpy.array([0.0, 1e6]), numpy.ones(2), 0.0, 1e6)


def filtered(seconds, shape, seed=5):
    """White noise shaped in frequency by shape, a density ratio."""
    t, x = white(seconds, 1.0, seed)
    spectrum = numpy.fft.rfft(x)
    frequency = numpy.fft.rfftfreq(x.size, STEP)
    return t, numpy.fft.irfft(spectrum * shape(frequency), x.size)


@pytest.mark.parametrize("gain_db", [0.0, 1.9, -2.1])
def test_match_of_a_shaped_transient(gain_db):
    gain = 10 ** (gain_db / 20)
    frequency = numpy.linspace(0.4e6, 1.6e6, 81)
    output = resonance(frequency)
    t, v1 = filtered(1.2e-3, lambda f: gain * resonance(f))
    ratio, centre = noise.match((frequency, output, output), (t, v1), 0.0, STEP)
    assert centre == pytest.approx(1e6, rel=0.02)
    # the Hann windows of eight cycles smooth the peak, which reads 0.3 dB high here
    assert ratio == pytest.approx(gain_db, abs=0.5)


def test_growing_case_is_not_static():
    frequency = numpy.linspace(0.4e6, 1.6e6, 81)
    output = resonance(frequency)
    t, v1 = filtered(200e-6, lambda f: resonance(f))
    v1 = v1 * numpy.exp(t / 40e-6)
    with pytest.raises(MeasureError, match="not static"):
        noise.match((frequency, output, output), (t, v1), 0.0, STEP)


def test_peak_at_the_edge_fails():
    frequency = numpy.linspace(0.4e6, 1.6e6, 81)
    with pytest.raises(MeasureError, match="edge"):
        noise.peak(frequency, frequency)


def test_noise_file_reads_back(tmp_path):
    path = tmp_path / "noise_ac.txt"
    path.write_text("".join(f" {f:.6e} {1e-12:.6e} {f:.6e} {2e-6:.6e}\n" for f in (1e5, 2e5, 3e5)))
    frequency, inputs, output = noise.read_noise(path)
    assert list(frequency) == [1e5, 2e5, 3e5] and inputs[0] == 1e-12 and output[2] == 2e-6


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        noise.read_noise(tmp_path / "none.txt")


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise_ac.txt"
    path.write_text(" 1e5 1e-12 1e5 2e-6\n 2e5 nan? 2e5 2e-6\n 3e5 1e-12 3e5 2e-6\n")
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_noise(path)


def test_negative_density_fails(tmp_path):
    path = tmp_path / "noise_ac.txt"
    path.write_text(" 1e5 1e-12 1e5 2e-6\n 2e5 -1e-12 2e5 2e-6\n 3e5 1e-12 3e5 2e-6\n")
    with pytest.raises(MeasureError, match="not positive"):
        noise.read_noise(path)


def test_density_is_read_between_sweep_points():
    assert noise.density_at(numpy.array([0.0, 1.0]), numpy.array([2.0, 4.0]), 0.5) == 3.0
    with pytest.raises(MeasureError, match="outside"):
        noise.density_at(numpy.array([0.0, 1.0]), numpy.array([2.0, 4.0]), 1.5)
