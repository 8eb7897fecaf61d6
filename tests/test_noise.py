# ---------------------------------------------------------------------------
# test_noise.py: power density, level and the noise match
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from ingle.measure import bench, noise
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


def test_welch_keeps_the_power_of_a_tone():
    # a one-sided density integrates to the tone's mean square, A^2 / 2
    t = numpy.arange(int(400e-6 / STEP)) * STEP
    x = 3e-3 * numpy.cos(2 * math.pi * 1.1e6 * t)
    frequency, psd = noise.welch(t, x, STEP, 400)
    inside = (frequency >= 0.5e6) & (frequency <= 2e6)
    power = numpy.trapezoid(psd[inside], frequency[inside])
    assert power == pytest.approx(3e-3 ** 2 / 2, rel=0.02)


@pytest.mark.parametrize("points, passed", [(2 * 64, True), (2 * 64 - 1, False)])
def test_welch_needs_two_segments(points, passed):
    # the uniform grid runs from t[0] up to, not including, t[-1]
    t = numpy.array([0.0, (points - 0.5) * STEP])
    x = numpy.array([0.0, 1.0])
    if passed:
        frequency, _ = noise.welch(t, x, STEP, 64)
        assert frequency.size == 33
    else:
        with pytest.raises(MeasureError, match="fewer than two segments"):
            noise.welch(t, x, STEP, 64)


def test_welch_refuses_a_segment_of_one_point():
    t, x = white(20e-6)
    with pytest.raises(MeasureError, match="too short"):
        noise.welch(t, x, STEP, 1)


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


SWEEP = numpy.linspace(0.4e6, 1.6e6, 81)


def shaped(seconds=1.2e-3, centre=1e6):
    """.noise sweep and transient of a resonance at centre."""
    output = resonance(SWEEP, centre)
    t, v1 = filtered(seconds, lambda f: resonance(f, centre))
    return (SWEEP, output, output), t, v1


def quarter_ratio(t, x):
    quarter = (t[-1] - t[0]) / 4
    return x[t >= t[-1] - quarter].std() / x[t <= t[0] + quarter].std()


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
def test_growth_just_inside_and_past_the_limit(factor, passed):
    ac, t, v1 = shaped()
    last = t >= t[-1] - (t[-1] - t[0]) / 4
    v1 = v1.copy()
    v1[last] *= factor * noise.GROWTH_LIMIT / quarter_ratio(t, v1)
    assert quarter_ratio(t, v1) == pytest.approx(factor * noise.GROWTH_LIMIT, rel=1e-9)
    if passed:
        ratio, _ = noise.match(ac, (t, v1), 0.0, STEP)
        assert math.isfinite(ratio)
    else:
        with pytest.raises(MeasureError, match="not static"):
            noise.match(ac, (t, v1), 0.0, STEP)


@pytest.mark.parametrize("centre", [0.5e6, 1.4e6])
def test_band_outside_the_sweep_fails_on_either_side(centre):
    ac, t, v1 = shaped(centre=centre)
    with pytest.raises(MeasureError, match="leaves the .noise sweep"):
        noise.match(ac, (t, v1), 0.0, STEP)


def test_no_data_after_the_settle_time_fails():
    ac, t, v1 = shaped(seconds=100e-6)
    with pytest.raises(MeasureError, match="no transient data after"):
        noise.match(ac, (t, v1), t[-1] + STEP, STEP)
    with pytest.raises(MeasureError, match="no transient data after"):
        noise.match(ac, (t, v1), t[-1], STEP)


def test_a_transient_of_fewer_than_two_segments_fails():
    # 8 cycles of 1 MHz are 160 steps, so 15 us holds fewer than two segments
    ac, t, v1 = shaped(seconds=15e-6)
    with pytest.raises(MeasureError, match="fewer than two segments"):
        noise.match(ac, (t, v1), 0.0, STEP)


def test_peak_at_the_edge_fails():
    frequency = numpy.linspace(0.4e6, 1.6e6, 81)
    with pytest.raises(MeasureError, match="edge"):
        noise.peak(frequency, frequency)
    with pytest.raises(MeasureError, match="edge"):
        noise.peak(frequency, frequency[::-1])


def test_peak_next_to_the_edge_is_found():
    frequency = numpy.linspace(0.4e6, 1.6e6, 81)
    output = numpy.ones(81)
    output[1] = 2.0
    assert noise.peak(frequency, output) == frequency[1]
    output[1], output[-2] = 1.0, 2.0
    assert noise.peak(frequency, output) == frequency[-2]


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


def write_noise(path, rows):
    path.write_text("".join(f" {f} {a} {f2} {b}\n" for f, a, f2, b in rows))
    return path


GOOD = [("1e5", "1e-12", "1e5", "2e-6"), ("2e5", "1e-12", "2e5", "2e-6"), ("3e5", "1e-12", "3e5", "2e-6")]


@pytest.mark.parametrize("row, message", [
    (("2e5", "nan", "2e5", "2e-6"), "not finite"),
    (("2e5", "1e-12", "2e5", "inf"), "not finite"),
    (("2e5", "-inf", "2e5", "2e-6"), "not finite"),
    (("2e5", "1e-12", "2e5", "2e-6 7"), "5 columns, expected 4"),
    (("1e5", "1e-12", "1e5", "2e-6"), "frequencies do not rise"),
    (("0.5e5", "1e-12", "0.5e5", "2e-6"), "noise_ac.txt:2: time runs backwards"),
])
def test_bad_row_of_the_noise_file_fails(tmp_path, row, message):
    with pytest.raises(MeasureError, match=message):
        noise.read_noise(write_noise(tmp_path / "noise_ac.txt", [GOOD[0], row, GOOD[2]]))


def test_noise_file_of_two_rows_fails(tmp_path):
    with pytest.raises(MeasureError, match="2 frequencies, at least 3"):
        noise.read_noise(write_noise(tmp_path / "noise_ac.txt", GOOD[:2]))


def test_density_is_read_between_sweep_points():
    assert noise.density_at(numpy.array([0.0, 1.0]), numpy.array([2.0, 4.0]), 0.5) == 3.0
    with pytest.raises(MeasureError, match="outside"):
        noise.density_at(numpy.array([0.0, 1.0]), numpy.array([2.0, 4.0]), 1.5)


# ---------------------------------------------------------------------------
# injected level of the noise bench
# ---------------------------------------------------------------------------
def noise_folder(folder, rms, step):
    """A noise bench run folder, node 1 about its operating point of 0.9 V
    and node 2 held at 0.9 V."""
    ac, t, v1 = shaped()
    v1 = v1 + 0.9
    frequency, output, _ = ac
    (folder / "noise_ac.txt").write_text("".join(f" {f:.9e} {1e-12:.9e} {f:.9e} {o:.9e}\n"
                                                 for f, o in zip(frequency, output)))
    (folder / "noise_tran.txt").write_text("".join(f" {time:.12e} {value: .12e} {time:.12e} {0.9: .12e}\n"
                                                   for time, value in zip(t, v1)))
    (folder / "noise.params").write_text(f"settle_s = 0\nrms_a = {rms:g}\nstep_s = {step:g}\n")
    return folder


def test_noise_level_by_hand(tmp_path):
    # 1.721e-8 A held for 50 ns, 1.721e-8 * sqrt(1e-7) = 5.442e-12 A/rtHz
    found = dict(bench.noise_match(noise_folder(tmp_path, 1.721e-8, 50e-9)))
    assert found["noise_level_pa"] == pytest.approx(5.442, abs=1e-3)


def test_noise_level_against_the_density_of_held_samples(tmp_path):
    # Gaussian samples held for one step have the one-sided density
    # 2 rms^2 step sinc^2(f step), flat within 1 % below a twentieth of 1/step.
    rms, step = 1e-9, 50e-9
    level = dict(bench.noise_match(noise_folder(tmp_path, rms, step)))["noise_level_pa"] * 1e-12
    held = numpy.repeat(rms * numpy.random.default_rng(3).standard_normal(40000), 10)
    t = numpy.arange(held.size) * step / 10
    frequency, psd = noise.welch(t, held, step / 10, 8192)
    low = (frequency > 0) & (frequency < 0.05 / step)
    assert math.sqrt(psd[low].mean()) == pytest.approx(level, rel=0.03, abs=0)
