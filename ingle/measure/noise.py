# ---------------------------------------------------------------------------
# noise.py: noise level of node 1 sized from .noise, and its match
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy

from .waves import MeasureError, read_wrdata, waveform

# Welch segments hold this many periods of the peak frequency
SEGMENT_CYCLES = 8

# The density ratio is averaged over this band about the damped peak, because
# one bin of a 200 us transient scatters by more than 1 dB.
BAND           = (0.7, 1.3)

# the damped case must not grow: the rms of the last quarter over the first
GROWTH_LIMIT   = 2.0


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


def welch(t, x, step, segment):
    """One-sided power density of x on a uniform grid of step, Hann windows
    of segment points, half overlapped."""
    t, x = waveform(t, x)
    grid = numpy.arange(t[0], t[-1], step)
    sample = numpy.interp(grid, t, x)
    if sample.size < 2 * segment:
        raise MeasureError(f"{sample.size} points hold fewer than two segments of {segment}")
    window = numpy.hanning(segment)
    scale = 1 / (window ** 2).sum() / (1 / step)
    spectra = []
    for start in range(0, sample.size - segment + 1, segment // 2):
        piece = sample[start:start + segment]
        spectrum = numpy.abs(numpy.fft.rfft((piece - piece.mean()) * window)) ** 2 * scale
        spectrum[1:-1] *= 2
        spectra.append(spectrum)
    return numpy.fft.rfftfreq(segment, step), numpy.mean(spectra, axis=0)


def band_power(frequency, density, low, high):
    """Integral of a density over low to high by the trapezium rule."""
    inside = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 points between {low:g} and {high:g} Hz")
    return float(numpy.trapezoid(density[inside], frequency[inside]))


def match(ac, tran, settle, step):
    """Density of V1 from the noise transient over the .noise output
    density in dB, the ratio averaged over the band about the damped peak."""
    frequency, _, output = ac
    t, v1 = tran
    t, v1 = waveform(t, v1)
    keep = t >= settle
    t, v1 = t[keep], v1[keep]
    if t.size < 2:
        raise MeasureError(f"no transient data after {settle:g} s")
    quarter = (t[-1] - t[0]) / 4
    first = v1[t <= t[0] + quarter]
    last = v1[t >= t[-1] - quarter]
    growth = last.std() / first.std() if first.std() > 0 else math.inf
    if growth > GROWTH_LIMIT:
        raise MeasureError(f"the damped case grows by {growth:.3g} over the transient, so it is not static")

    centre = peak(frequency, output)
    low, high = BAND[0] * centre, BAND[1] * centre
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz leaves the .noise sweep")
    segment = int(round(SEGMENT_CYCLES / centre / step))
    psd_frequency, psd = welch(t, v1, step, segment)
    inside = (psd_frequency >= low) & (psd_frequency <= high)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 density bins between {low:g} and {high:g} Hz")
    ratio = psd[inside] / numpy.interp(psd_frequency[inside], frequency, output ** 2)
    return 10 * math.log10(float(ratio.mean())), centre


def density_at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(numpy.interp(at, frequency, values))


# ---------------------------------------------------------------------------
# noise level from .noise at every corner
# ---------------------------------------------------------------------------
def run_bench(workdir, vdd=1.62):
    """The rendered noise bench at every corner, each in its own folder:
    {corner: {peak_hz, density_a_rthz, match_db}}."""
    from ingle.design import spice

    from . import bench

    root = Path(__file__).resolve().parents[2]
    try:
        deck = (root / "benches" / "noise.sp").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the noise bench: {error.strerror}") from None
    corners = spice.corners()
    try:
        body = spice.bench_body(deck, [root / "netlist" / "do_cdta.spice"])
        spice.run_all([(body, Path(workdir) / name, corner.at(vdd), {"title": "noise bench"})
                       for name, corner in corners.items()])
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    found = {}
    for name in corners:
        figures = dict(bench.noise_match(Path(workdir) / name))
        found[name] = {"peak_hz": figures["noise_peak_mhz"] * 1e6,
                       "density_a_rthz": figures["noise_input_pa"] * 1e-12,
                       "match_db": figures["noise_match_db"]}
    return found


def dumps(densities, step, command):
    lowest = min(densities, key=lambda name: densities[name]["density_a_rthz"])
    lines = [f"# Generated by ingle/measure/noise.py with: {command}",
             "# Input noise density of node 1 at the damped peak, from .noise at 1.62 V.",
             "# The benches inject the lowest of the corners.", "",
             "[level]",
             f"corner         = \"{lowest}\"",
             f"density_a_rthz = {densities[lowest]['density_a_rthz']:.4g}",
             f"step_s         = {step:.4g}", ""]
    for name, entry in densities.items():
        lines += [f"[corner.{name}]",
                  f"peak_hz        = {entry['peak_hz']:.6g}",
                  f"density_a_rthz = {entry['density_a_rthz']:.4g}", ""]
    return "\n".join(lines)


def main(argv=None):
    from ingle.design import sizing

    parser = argparse.ArgumentParser(prog="python -m ingle.measure.noise",
                                     description="Size the injected noise level of node 1 from .noise.")
    parser.add_argument("--workdir", type=Path, default=Path("build/noise"))
    parser.add_argument("--out", type=Path, default=Path("design/noise.toml"))
    arguments = parser.parse_args(argv)
    step = 1 / (20 * sizing.F_TARGET)
    try:
        densities = run_bench(arguments.workdir)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(dumps(densities, step, "make noise"))
    for name, entry in densities.items():
        print(f"{name}: {entry['density_a_rthz'] * 1e12:.3f} pA/rtHz at {entry['peak_hz'] / 1e6:.4f} MHz, "
              f"injected noise of the committed level {entry['match_db']:+.2f} dB against .noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
