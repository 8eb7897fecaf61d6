# ---------------------------------------------------------------------------
# waves.py: frequency, quadrature phase and distortion of transients
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import optimize

HARMONICS         = 7
POINTS_PER_PERIOD = 64
SEARCH_DRIFT      = 0.1
SEARCH_STEPS      = 100
SEARCH_TOLERANCE  = 1e-12
TIME_TOLERANCE    = 1e-9


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    freq:      float
    amplitude: float
    phase:     float
    offset:    float
    thd_pct:   float


@dataclass(frozen=True)
class Quadrature:
    freq:         float
    phase_deg:    float
    amp_ratio_db: float
    thd_a_pct:    float
    thd_b_pct:    float
    phase_zc_deg: float


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------
def read_wrdata(path, names):
    """Time and named vectors of an ngspice wrdata file."""
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None

    # numeric rows
    width = 2 * len(names)
    rows, numbers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width} "
                               f"for {' '.join(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            word = next(word for word in words if not is_number(word))
            raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
        numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = numpy.array(rows)

    # time columns
    times = table[:, 0::2]
    scale = TIME_TOLERANCE * max(float(numpy.abs(times).max()), sys.float_info.min)
    disagree = numpy.flatnonzero((numpy.abs(times - times[:, :1]) > scale).any(axis=1))
    if disagree.size:
        raise MeasureError(f"{path}:{numbers[disagree[0]]}: time columns disagree")
    backwards = numpy.flatnonzero(numpy.diff(times[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{numbers[backwards[0] + 1]}: time runs backwards")

    return times[:, 0].copy(), {name: table[:, 2 * index + 1].copy()
                                for index, name in enumerate(names)}


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# zero crossings
# ---------------------------------------------------------------------------
def crossings(t, x, level=None):
    """Rising crossings of x through level, by default its mean over the span."""
    t, x = waveform(t, x)
    if level is None:
        level = mean(t, x)
    y = x - level
    index = numpy.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    return t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def frequency_from_crossings(t, x, cycles):
    """Frequency over the last whole periods between rising crossings."""
    cycles = whole_cycles(cycles)
    found = crossings(t, x)
    if found.size < cycles + 1:
        raise MeasureError(f"{found.size} rising crossings, {cycles} cycles need {cycles + 1}")
    return cycles / (found[-1] - found[-1 - cycles])


def mean(t, x):
    if t[-1] == t[0]:
        return float(x.mean())
    return float(numpy.sum((x[1:] + x[:-1]) * numpy.diff(t)) / (2 * (t[-1] - t[0])))


# ---------------------------------------------------------------------------
# harmonic fit
# ---------------------------------------------------------------------------
def fit_fundamental(t, x, f, cycles, refine=True):
    """Offset, fundamental and THD over the last whole periods.

    The phase is the cosine phase referred to t = 0.
    """
    t, x = waveform(t, x)
    cycles = whole_cycles(cycles)
    if refine:
        f = refine_frequency(t, [x], f, cycles)
    window = Window(t, f, cycles)
    return harmonic_fit(window.resample(x), window)


def refine_frequency(t, waves, f, cycles):
    """Frequency of least residual common to the waves, near f."""
    points = Window(t, f, cycles).points
    lowest = max(f * (1 - SEARCH_DRIFT / cycles), cycles / (t[-1] - t[0]))
    highest = f * (1 + SEARCH_DRIFT / cycles)

    def residual(trial):
        trial_window = Window(t, trial, cycles, points)
        total = 0.0
        for x in waves:
            sample = trial_window.resample(x)
            spread = float(((sample - sample.mean()) ** 2).sum())
            if spread == 0:
                raise MeasureError("a wave is constant over the window")
            total += float(((sample - trial_window.model(sample)) ** 2).sum()) / spread
        return total

    # bounded Brent search
    found = optimize.minimize_scalar(residual, bounds=(lowest, highest), method="bounded",
                                     options={"xatol": SEARCH_TOLERANCE * f, "maxiter": SEARCH_STEPS})
    if not found.success:
        raise MeasureError(f"no least residual frequency near {f:g} Hz: {found.message}")
    return float(found.x)


class Window:
    """Uniform grid over the last whole periods of a waveform."""

    def __init__(self, t, f, cycles, points=None):
        if not f > 0:
            raise MeasureError(f"frequency {f:g} Hz is not positive")
        span = t[-1] - t[0]
        length = cycles / f
        if span * f < 1:
            raise MeasureError(f"data span {span:g} s is shorter than one period {1 / f:g} s")
        if span < length * (1 - TIME_TOLERANCE):
            raise MeasureError(f"data span {span:g} s is shorter than {cycles} cycles "
                               f"of {1 / f:g} s")
        self.t = t
        self.f = f
        self.start = max(t[-1] - length, t[0])
        if points is None:
            inside = int(numpy.count_nonzero(t >= self.start))
            points = cycles * max(POINTS_PER_PERIOD, math.ceil(inside / cycles))
        self.points = points
        self.times = self.start + (t[-1] - self.start) * numpy.arange(points) / points
        angle = 2 * math.pi * f * self.times
        columns = [numpy.ones(points)]
        for order in range(1, HARMONICS + 1):
            columns += [numpy.cos(order * angle), numpy.sin(order * angle)]
        self.terms = numpy.column_stack(columns)

    def resample(self, x):
        return numpy.interp(self.times, self.t, x)

    def solve(self, sample):
        return numpy.linalg.lstsq(self.terms, sample, rcond=None)[0]

    def model(self, sample):
        return self.terms @ self.solve(sample)


def harmonic_fit(sample, window):
    coefficients = window.solve(sample)
    cosine, sine = coefficients[1::2], coefficients[2::2]
    amplitudes = numpy.hypot(cosine, sine)
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental in the window")
    return Fit(freq=float(window.f), amplitude=float(amplitudes[0]),
               phase=math.atan2(-sine[0], cosine[0]), offset=float(coefficients[0]),
               thd_pct=float(numpy.sqrt((amplitudes[1:] ** 2).sum()) / amplitudes[0] * 100))


# ---------------------------------------------------------------------------
# quadrature pair
# ---------------------------------------------------------------------------
def quadrature(t, a, b, cycles):
    """Phase, amplitude ratio and THD of a pair at one common frequency."""
    t, a = waveform(t, a)
    t, b = waveform(t, b)
    cycles = whole_cycles(cycles)
    f = refine_frequency(t, [a, b], frequency_from_crossings(t, a, cycles), cycles)
    fit_a = fit_fundamental(t, a, f, cycles, refine=False)
    fit_b = fit_fundamental(t, b, f, cycles, refine=False)
    return Quadrature(freq=float(f), phase_deg=wrap(math.degrees(fit_a.phase - fit_b.phase)),
                      amp_ratio_db=20 * math.log10(fit_b.amplitude / fit_a.amplitude),
                      thd_a_pct=fit_a.thd_pct, thd_b_pct=fit_b.thd_pct,
                      phase_zc_deg=crossing_phase(t, a, b, f, cycles, fit_a.offset, fit_b.offset))


def crossing_phase(t, a, b, f, cycles, level_a, level_b):
    """Phase of a minus b in degrees from rising crossings."""
    start = t[-1] - cycles / f
    found_a = crossings(t, a, level_a)
    found_a = found_a[found_a >= start]
    found_b = crossings(t, b, level_b)
    if found_a.size == 0 or found_b.size == 0:
        raise MeasureError("no rising crossing of both waves in the window")
    nearest = found_b[numpy.abs(found_b[None, :] - found_a[:, None]).argmin(axis=1)]
    turn = numpy.exp(2j * math.pi * f * (nearest - found_a)).mean()
    return wrap(math.degrees(numpy.angle(turn)))


def peaks(t, x, cycles):
    """Minimum and maximum over the last whole periods."""
    t, x = waveform(t, x)
    cycles = whole_cycles(cycles)
    f = frequency_from_crossings(t, x, cycles)
    inside = x[t >= t[-1] - cycles / f]
    return float(inside.min()), float(inside.max())


def wrap(degrees):
    return 180 - (180 - degrees) % 360


# ---------------------------------------------------------------------------
# argument checks
# ---------------------------------------------------------------------------
def waveform(t, x):
    t = numpy.asarray(t, dtype=float)
    x = numpy.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time of {t.shape} and wave of {x.shape} samples differ")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, at least 2 needed")
    if (numpy.diff(t) < 0).any():
        raise MeasureError("time runs backwards")
    return t, x


def whole_cycles(cycles):
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles {cycles} is not a positive whole number")
    return int(cycles)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.waves",
                                     description="Quadrature figures of an ngspice wrdata file.")
    parser.add_argument("file", type=Path, help="wrdata file")
    parser.add_argument("--names", nargs=2, default=["io1", "io2"], metavar=("A", "B"),
                        help="vector names in column order")
    parser.add_argument("--cycles", type=int, default=20, help="whole periods measured")
    arguments = parser.parse_args(argv)

    try:
        t, waves = read_wrdata(arguments.file, arguments.names)
        figures = quadrature(t, waves[arguments.names[0]], waves[arguments.names[1]],
                             arguments.cycles)
    except MeasureError as error:
        print(f"waves: {error}", file=sys.stderr)
        return 1

    lines = [("freq_mhz", figures.freq / 1e6), ("phase_deg", figures.phase_deg),
             ("amp_ratio_db", figures.amp_ratio_db), ("thd_a_pct", figures.thd_a_pct),
             ("thd_b_pct", figures.thd_b_pct), ("phase_zc_deg", figures.phase_zc_deg)]
    for name, value in lines:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
