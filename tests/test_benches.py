# ---------------------------------------------------------------------------
# test_benches.py: bench figures at tt against second computations
# ---------------------------------------------------------------------------
import functools
import math
import re

import numpy
import pytest

from benches import post, render
from ingle.design import check, fit, model, noise_level, sizing, spice
from ingle.measure import bench, waves
from netlist import cells

FOURIER = """\
let mean1 = mean(io1)
meas tran first when io1=$&mean1 rise=20
meas tran last when io1=$&mean1 rise=40
let fourier_hz = 20 / (last - first)
fourier $&fourier_hz io1 io2
"""


@pytest.fixture(scope="module")
def tran_run(root, tmp_path_factory):
    """The rendered tran bench at tt and 1.8 V, with ngspice's fourier of both outputs."""
    folder = tmp_path_factory.mktemp("tran")
    deck = (root / "benches" / "tran.sp").read_text()
    netlists = [root / "netlist" / f"{name}.spice" for name in ("do_cdta", "qosc")]
    body = spice.bench_body(deck, netlists)
    (folder / "cells.spice").write_text("".join(path.read_text() for path in netlists))
    spice.run(body.replace(".endc", FOURIER + ".endc"), folder, spice.corners()["tt"], title="tran with fourier")
    log = (folder / "run.out").read_text()
    thd = [float(value) for value in re.findall(r"THD:\s*([-+0-9.eE]+)\s*%", log)]
    t, data = waves.read_wrdata(folder / "tran.txt", bench.COLUMNS["tran"])
    hand = functools.partial(post.hand_frequency, folder / "cells.spice")
    return {"figures": dict(bench.tran(folder, "tt", 1.8, hand)), "thd": thd, "t": t, "data": data}


def test_the_tran_bench_oscillates_at_tt(tran_run):
    assert "freq_mhz" in tran_run["figures"], "the tran bench did not start"
    assert 0.85 < tran_run["figures"]["freq_mhz"] < 1.15


def test_fit_frequency_and_phase_against_an_fft_of_the_same_data(tran_run):
    t, data = tran_run["t"], tran_run["data"]
    frequency = tran_run["figures"]["freq_mhz"] * 1e6
    points = 20 * 512
    grid = t[-1] - 20 / frequency + numpy.arange(points) * (20 / frequency) / points
    bins = [numpy.fft.rfft(numpy.interp(grid, t, data[name]))[20] for name in ("io1", "io2")]
    phase = math.degrees(numpy.angle(bins[0] / bins[1])) - 90.0
    assert phase == pytest.approx(tran_run["figures"]["phase_dev_deg"], abs=0.05)

    # frequency from a Hann-windowed FFT of the last 40 cycles, peak interpolated
    grid = t[-1] - 40 / frequency + numpy.arange(40 * 64) * (40 / frequency) / (40 * 64)
    sample = numpy.interp(grid, t, data["io1"])
    spectrum = numpy.abs(numpy.fft.rfft((sample - sample.mean()) * numpy.hanning(sample.size)))
    k = int(numpy.argmax(spectrum))
    left, middle, right = numpy.log(spectrum[k - 1:k + 2])
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    fft_frequency = (k + shift) / (grid[1] - grid[0]) / sample.size
    assert fft_frequency == pytest.approx(frequency, rel=2e-3)


def test_thd_against_the_fourier_command(tran_run):
    thd = tran_run["thd"]
    assert len(thd) == 2, "ngspice printed no THD of both outputs"
    assert thd[0] == pytest.approx(tran_run["figures"]["thd_io1_pct"], rel=0.15)
    assert thd[1] == pytest.approx(tran_run["figures"]["thd_io2_pct"], rel=0.15)


def test_amplitude_ratio_against_gm2_over_w_c2(tran_run, tt_run):
    # Io1 / Io2 = (j w C2t + G2) / gm2, with gm2 the fundamental of Io2 over that
    # of V2 in the same window, and C2t and G2 from the operating point
    figures = tt_run["figures"]
    op = check.op_figures(figures, cells.load(sizing.SIZES), check.unit_capacitance(figures))
    t, data = tran_run["t"], tran_run["data"]
    frequency = tran_run["figures"]["freq_mhz"] * 1e6
    amplitude = {name: waves.fit_fundamental(t, data[name], frequency, bench.FIT_CYCLES, refine=False).amplitude
                 for name in ("v2", "io2")}
    gm2 = amplitude["io2"] / amplitude["v2"]
    c2t = op["c2"] + op["cz2"] + op["cx1"]
    hand_db = 20 * math.log10(gm2 / math.hypot(2 * math.pi * frequency * c2t, op["g2"]))
    assert tran_run["figures"]["amp_ratio_db"] == pytest.approx(hand_db, abs=0.5)


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, ingle:miss:phase_model): the tran phase "
                   "error at tt, 1.8 V on the schematic (+1.48 deg) lies 0.90 deg above the linear loop model's "
                   "(+0.59 deg), against a bound of 0.5 deg")
def test_phase_error_against_the_loop_model(tran_run, tt_run):
    assert tran_run["figures"]["phase_dev_deg"] == pytest.approx(tt_run["model"]["phase_dev_deg"], abs=0.5)


def test_hand_frequency_against_all_poles_of_the_schematic(tt_run):
    # .pz of the oscillator reaches its iteration limit, so the matrix poles stand in
    sizes = cells.load(sizing.SIZES)
    hand = sizing.corner_figures(fit.load(fit.OUT), sizes, "tt", 1.8, sizes["bias"]["ibias_ua"] * 1e-6)
    frequency, _ = tt_run["eigen"]
    assert frequency / hand["f_drawn_hz"] == pytest.approx(model.LINEAR_SHARE, abs=0.05)


def test_injected_noise_level_against_noise_within_2_db(tmp_path):
    found = noise_level.run_bench(tmp_path)
    for name, entry in found.items():
        assert abs(entry["match_db"]) <= 2.0, name
    level = render.load_noise()
    assert level["density_a_rthz"] == pytest.approx(min(entry["density_a_rthz"] for entry in found.values()),
                                                    rel=0.01, abs=0)
