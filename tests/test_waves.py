# ---------------------------------------------------------------------------
# test_waves.py: wrdata reading and quadrature figures of known waves
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from ingle.measure.waves import (MeasureError, crossings, fit_fundamental,
                                 frequency_from_crossings, main, peaks, quadrature, read_wrdata)

FREQ   = 1e6
PERIOD = 1 / FREQ
CYCLES = 20
OMEGA  = 2 * math.pi * FREQ


def jittered(periods, per_period=400, seed=7):
    """Sample times of ngspice-like uneven steps over the given periods."""
    steps = PERIOD / per_period * (0.5 + numpy.random.default_rng(seed).random(
        int(periods * per_period) + 1))
    t = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return t[t <= periods * PERIOD]


def pair(t, amplitude_a=1.0, amplitude_b=0.9, start=0.3, offset=0.05):
    a = offset + amplitude_a * numpy.cos(OMEGA * t + start)
    b = offset + amplitude_b * numpy.cos(OMEGA * t + start - math.pi / 2)
    return a, b


def write_wrdata(path, t, waves):
    lines = []
    for index, time in enumerate(t):
        lines.append("".join(f" {time:.15e} {wave[index]: .15e}" for wave in waves))
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_sine_pair_on_an_uneven_grid():
    t = jittered(25.37)
    figures = quadrature(t, *pair(t), CYCLES)
    assert figures.freq == pytest.approx(FREQ, rel=1e-4)
    assert figures.phase_deg == pytest.approx(90, abs=0.01)
    assert figures.amp_ratio_db == pytest.approx(20 * math.log10(0.9), abs=0.001)
    assert figures.phase_zc_deg == pytest.approx(90, abs=0.01)
    assert figures.thd_a_pct < 0.01 and figures.thd_b_pct < 0.01


def test_third_harmonic_moves_only_the_crossing_phase():
    # The harmonic is added to the sine wave because on cos(wt) a
    # cos(3wt) term leaves every zero where cos(wt) = 0.
    t = jittered(25.37)
    a = numpy.cos(OMEGA * t)
    b = 0.9 * (numpy.sin(OMEGA * t) + 0.1 * numpy.cos(3 * OMEGA * t))

    # rising zero by bisection
    low, high = -0.5, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        if math.sin(middle) + 0.1 * math.cos(3 * middle) < 0:
            low = middle
        else:
            high = middle
    expected = 90 + math.degrees((low + high) / 2)

    figures = quadrature(t, a, b, CYCLES)
    assert figures.phase_deg == pytest.approx(90, abs=0.01)
    assert figures.phase_zc_deg == pytest.approx(expected, abs=0.05)
    assert abs(figures.phase_zc_deg - figures.phase_deg) > 1
    assert figures.thd_b_pct == pytest.approx(10, abs=0.1)
    assert figures.thd_a_pct < 0.01


def test_fit_agrees_with_an_fft_on_whole_periods():
    per_period = 256
    t = numpy.arange(25 * per_period + 1) * PERIOD / per_period
    x = 0.1 + 0.7 * numpy.cos(OMEGA * t + 0.4) + 0.05 * numpy.cos(2 * OMEGA * t + 1.0)
    fit = fit_fundamental(t, x, frequency_from_crossings(t, x, CYCLES), CYCLES)

    # FFT of the last 20 periods
    first = 5 * per_period
    spectrum = numpy.fft.rfft(x[first:-1])
    frequencies = numpy.fft.rfftfreq(x[first:-1].size, d=t[1] - t[0])
    peak = int(numpy.abs(spectrum[1:]).argmax()) + 1
    fft_phase = math.degrees(numpy.angle(spectrum[peak]))
    fit_phase = math.degrees(fit.phase + 2 * math.pi * fit.freq * t[first])

    assert fit.freq == pytest.approx(frequencies[peak], rel=1e-6)
    assert (fit_phase - fft_phase + 180) % 360 - 180 == pytest.approx(0, abs=0.01)
    assert fit.amplitude == pytest.approx(2 * abs(spectrum[peak]) / (x.size - 1 - first), rel=1e-3)
    assert fit.offset == pytest.approx(0.1, abs=1e-4)
    assert fit.thd_pct == pytest.approx(0.05 / 0.7 * 100, abs=0.01)


@pytest.mark.parametrize("amplitudes", [(1.0, 0.9), (0.9, 1.0)])
def test_ratio_sign_follows_the_order(amplitudes):
    t = jittered(25.37)
    figures = quadrature(t, *pair(t, *amplitudes), CYCLES)
    assert figures.amp_ratio_db == pytest.approx(20 * math.log10(amplitudes[1] / amplitudes[0]),
                                                 abs=0.001)


def test_crossings_and_peaks():
    t = jittered(25.37)
    a, b = pair(t)
    rising = crossings(t, b, 0.05)
    assert numpy.diff(rising) == pytest.approx(PERIOD, rel=1e-5)
    low, high = peaks(t, b, CYCLES)
    assert (low, high) == pytest.approx((0.05 - 0.9, 0.05 + 0.9), abs=1e-4)


# ---------------------------------------------------------------------------
# failures
# ---------------------------------------------------------------------------
def test_quarter_cycle_fails():
    t = jittered(0.25)
    a, b = pair(t)
    with pytest.raises(MeasureError, match="crossings"):
        quadrature(t, a, b, CYCLES)
    with pytest.raises(MeasureError, match="one period"):
        fit_fundamental(t, a, FREQ, 1)


def test_fewer_periods_than_cycles_fails():
    t = jittered(10.5)
    a, _ = pair(t)
    with pytest.raises(MeasureError, match="crossings"):
        frequency_from_crossings(t, a, CYCLES)
    with pytest.raises(MeasureError, match="20 cycles"):
        fit_fundamental(t, a, FREQ, CYCLES)


def test_file_reads_back(tmp_path):
    t = jittered(2)
    a, b = pair(t)
    time, waves = read_wrdata(write_wrdata(tmp_path / "tran.txt", t, [a, b]), ["io1", "io2"])
    assert time == pytest.approx(t, rel=1e-14, abs=0)
    assert waves["io2"] == pytest.approx(b, rel=1e-14, abs=0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt", ["io1", "io2"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty.txt: no data"):
        read_wrdata(tmp_path / "empty.txt", ["io1", "io2"])


def test_garbled_line_fails(tmp_path):
    path = write_wrdata(tmp_path / "tran.txt", numpy.arange(5.0), [numpy.ones(5)] * 2)
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e+00", "x+00", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="tran.txt:3: .* is not a number"):
        read_wrdata(path, ["io1", "io2"])


def test_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "tran.txt", numpy.arange(5.0), [numpy.ones(5)] * 2)
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="tran.txt:4: 3 columns, expected 4"):
        read_wrdata(path, ["io1", "io2"])


def test_disagreeing_time_columns_fail(tmp_path):
    path = write_wrdata(tmp_path / "tran.txt", numpy.arange(5.0), [numpy.ones(5)] * 2)
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[2] = "7.0"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="tran.txt:2: time columns disagree"):
        read_wrdata(path, ["io1", "io2"])


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_command_line(tmp_path, capsys):
    t = jittered(25.37)
    path = write_wrdata(tmp_path / "tran.txt", t, pair(t))
    assert main([str(path), "--names", "io1", "io2", "--cycles", "20"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["freq_mhz", "phase_deg", "amp_ratio_db", "thd_a_pct", "thd_b_pct",
                             "phase_zc_deg"]
    assert float(figures["freq_mhz"]) == pytest.approx(1.0, rel=1e-4)
    assert float(figures["phase_deg"]) == pytest.approx(90, abs=0.01)


def test_command_line_fails_on_a_bad_file(tmp_path, capsys):
    (tmp_path / "empty.txt").write_text("")
    assert main([str(tmp_path / "empty.txt"), "--names", "io1", "io2"]) != 0
    assert "empty.txt" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# values and rows that cannot be read
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN"])
def test_value_that_is_not_finite_fails(tmp_path, word):
    path = write_wrdata(tmp_path / "tran.txt", numpy.arange(5.0), [numpy.ones(5)] * 2)
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[3] = word
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="tran.txt:3: value is not finite"):
        read_wrdata(path, ["io1", "io2"])


def test_extra_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "tran.txt", numpy.arange(5.0), [numpy.ones(5)] * 2)
    lines = path.read_text().splitlines()
    lines[1] += " 1.0"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="tran.txt:2: 5 columns, expected 4"):
        read_wrdata(path, ["io1", "io2"])


def test_time_running_backwards_fails(tmp_path):
    t = numpy.array([0.0, 1.0, 2.0, 1.5, 3.0])
    path = write_wrdata(tmp_path / "tran.txt", t, [numpy.ones(5)] * 2)
    with pytest.raises(MeasureError, match="tran.txt:4: time runs backwards"):
        read_wrdata(path, ["io1", "io2"])


def test_repeated_time_point_reads(tmp_path):
    # ngspice can repeat a time point at a breakpoint, which is not a step back
    path = write_wrdata(tmp_path / "tran.txt", numpy.array([0.0, 1.0, 1.0, 2.0]), [numpy.ones(4)] * 2)
    time, _ = read_wrdata(path, ["io1", "io2"])
    assert list(time) == [0.0, 1.0, 1.0, 2.0]


# ---------------------------------------------------------------------------
# frequency search
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("steps, settles", [(10, True), (9, False)])
def test_a_frequency_search_one_step_short_of_its_bound_fails(monkeypatch, steps, settles):
    # this search settles in 10 steps
    from ingle.measure import waves
    t = jittered(25.37)
    a, b = pair(t)
    monkeypatch.setattr(waves, "SEARCH_STEPS", steps)
    if settles:
        assert waves.refine_frequency(t, [a, b], 1.004 * FREQ, CYCLES) == pytest.approx(FREQ, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="no least residual frequency"):
            waves.refine_frequency(t, [a, b], 1.004 * FREQ, CYCLES)
