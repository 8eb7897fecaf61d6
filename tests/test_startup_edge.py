# ---------------------------------------------------------------------------
# test_startup_edge.py: started test at the start-up bench's own length
# ---------------------------------------------------------------------------
import math
import re

import numpy
import pytest
from scipy import optimize

from benches import post, render
from ingle.design import sizing
from ingle.measure import bench, waves
from ingle.measure.envelope import CYCLES, HOLD_SHARE, STARTED_SHARE, started
from netlist import cells

RECORD    = re.compile(r'^echo "(.+)" >>? startup\.params$', re.MULTILINE)
POINTS    = 200
REST      = 0.9
SETTLE    = 5
TOLERANCE = 2e-3

# start amplitude, the injected noise rms
LEVEL     = render.load_noise()
A0        = render.rms(LEVEL["density_a_rthz"], LEVEL["step_s"])

# design and bench length frequencies
FREQUENCIES = [sizing.F_TARGET, render.LENGTH_SHARE * sizing.F_TARGET]
EDGES       = [(1.02, True), (0.98, False)]


@pytest.fixture(scope="module")
def record(root, tmp_path_factory):
    """The startup.params lines that the start-up deck writes, and their values."""
    lines = RECORD.findall((root / "benches" / "startup.sp").read_text())
    path = tmp_path_factory.mktemp("record") / "startup.params"
    path.write_text("".join(f"{line}\n" for line in lines))
    return lines, bench.read_params(path, ("stop_s", "expected_a"))


# ---------------------------------------------------------------------------
# envelopes
# ---------------------------------------------------------------------------
def mean_share(rate, span):
    """Fitted amplitude over span of an envelope growing at rate, as a share
    of its value at the end of span: the envelope's mean over span."""
    return -math.expm1(-rate * span) / (rate * span)


def growth_eps(target, f, stop):
    """eps of a0 exp(pi eps f t) whose fit over the last cycles at stop is target."""
    span = CYCLES / f

    def excess(eps):
        rate = math.pi * eps * f
        return math.log(A0) + rate * stop + math.log(mean_share(rate, span)) - math.log(target)

    return optimize.brentq(excess, 1e-6, 1.0, xtol=1e-15)


def growing(eps, f):
    return lambda t: A0 * numpy.exp(math.pi * eps * f * t)


def saturating(peak, ratio, f, stop):
    """Growth from A0 to peak, SETTLE cycles before the last two tens, then a
    decay by ratio every CYCLES cycles."""
    knee = stop - (2 * CYCLES + SETTLE) / f
    rise = math.log(peak / A0) / knee
    fall = -math.log(ratio) * f / CYCLES
    return lambda t: numpy.where(t < knee, A0 * numpy.exp(rise * t), peak * numpy.exp(-fall * (t - knee)))


def trace(envelope, f, stop):
    t = numpy.linspace(0, stop, round(stop * f * POINTS) + 1)
    angle = 2 * math.pi * f * t
    return t, envelope(t) * numpy.cos(angle), envelope(t) * numpy.sin(angle)


# ---------------------------------------------------------------------------
# started share
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("f", FREQUENCIES, ids=["f_target", "f_length"])
@pytest.mark.parametrize("share, expected", EDGES, ids=["fast_enough", "too_slow"])
def test_growth_at_the_started_share(record, f, share, expected):
    bench_values = record[1]
    stop, amplitude = bench_values["stop_s"], bench_values["expected_a"]
    target = share * STARTED_SHARE * amplitude
    eps = growth_eps(target, f, stop)
    start = started(*trace(growing(eps, f), f, stop), amplitude, stop)

    # fitted figures where the case puts them
    rise = math.exp(math.pi * eps * f * CYCLES / f)
    assert start.freq == pytest.approx(f, rel=1e-4)
    assert start.last == pytest.approx((target, target), rel=TOLERANCE)
    assert start.previous == pytest.approx((target / rise, target / rise), rel=TOLERANCE)
    assert rise > 1 / HOLD_SHARE
    assert start.started is expected


def test_the_slow_growth_has_the_same_law_at_a_lower_rate(record):
    stop, amplitude = record[1]["stop_s"], record[1]["expected_a"]
    fast, slow = (growth_eps(share * STARTED_SHARE * amplitude, sizing.F_TARGET, stop) for share, _ in EDGES)
    assert 0.99 * fast < slow < fast


# ---------------------------------------------------------------------------
# hold share
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("f", FREQUENCIES, ids=["f_target", "f_length"])
@pytest.mark.parametrize("share, expected", EDGES, ids=["held", "fading"])
def test_saturated_decay_at_the_hold_share(record, f, share, expected):
    stop, amplitude = record[1]["stop_s"], record[1]["expected_a"]
    ratio = share * HOLD_SHARE
    start = started(*trace(saturating(amplitude, ratio, f, stop), f, stop), amplitude, stop)

    # only the hold rule decides
    assert start.freq == pytest.approx(f, rel=1e-4)
    assert [now / before for now, before in zip(start.last, start.previous)] == pytest.approx([ratio, ratio],
                                                                                              rel=TOLERANCE)
    assert min(start.last) > 2 * STARTED_SHARE * amplitude
    assert start.started is expected


# ---------------------------------------------------------------------------
# post script
# ---------------------------------------------------------------------------
def run_folder(folder, lines, envelope, f, stop):
    """startup.txt and startup.params of a start-up run, node 1 and node 2 at REST."""
    t, io1, io2 = trace(envelope, f, stop)
    rest = numpy.full_like(t, REST)
    ibias = numpy.full_like(t, cells.load()["bias"]["ibias_ua"] * 1e-6)
    columns = [rest, rest, io1, io2, ibias]
    assert len(columns) == len(bench.COLUMNS["startup"])
    folder.joinpath("startup.txt").write_text("".join("".join(f"{time: .10e} {column[k]: .10e} " for column in columns)
                                                      + "\n" for k, time in enumerate(t)))
    folder.joinpath("startup.params").write_text("".join(f"{line}\n" for line in lines))


def tail_rms(eps, f, stop):
    """rms of the growing output over the last TAIL_SHARE of the trace."""
    rate = math.pi * eps * f
    span = bench.TAIL_SHARE * stop
    return A0 * math.exp(rate * stop) * math.sqrt(-math.expm1(-2 * rate * span) / (4 * rate * span))


@pytest.mark.parametrize("share, expected", EDGES, ids=["fast_enough", "too_slow"])
def test_post_script_prints_the_started_figure(record, tmp_path, capsys, share, expected):
    lines, bench_values = record
    f, stop, amplitude = sizing.F_TARGET, bench_values["stop_s"], bench_values["expected_a"]
    target = share * STARTED_SHARE * amplitude
    eps = growth_eps(target, f, stop)
    run_folder(tmp_path, lines, growing(eps, f), f, stop)

    # fitted figures of the written file
    t, data = waves.read_wrdata(tmp_path / "startup.txt", bench.COLUMNS["startup"])
    assert started(t, data["io1"], data["io2"], amplitude, stop).last == pytest.approx((target, target),
                                                                                        rel=TOLERANCE)

    found = dict(bench.startup(tmp_path))
    assert found["started"] == int(expected)
    assert found["tail_rms_ua"] == pytest.approx(tail_rms(eps, f, stop) * 1e6, rel=1e-2)
    assert ("phase_dev_deg" in found) is expected

    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["started"] == str(int(expected))
    assert float(printed["tail_rms_ua"]) == pytest.approx(found["tail_rms_ua"], rel=1e-5)


# The outputs are in exact quadrature, but the harmonic fit of a pair whose
# envelope grows at pi eps f reads a phase of eps / 2 rad (0.58 degrees here).
@pytest.mark.xfail(strict=True, reason="waves.quadrature fits a steady amplitude, so a pair still growing "
                                       "at the stop reads a phase deviation of eps / 2 rad")
def test_a_pair_that_just_started_prints_no_phase_deviation(record, tmp_path):
    lines, bench_values = record
    f, stop, amplitude = sizing.F_TARGET, bench_values["stop_s"], bench_values["expected_a"]
    eps = growth_eps(EDGES[0][0] * STARTED_SHARE * amplitude, f, stop)
    run_folder(tmp_path, lines, growing(eps, f), f, stop)
    found = dict(bench.startup(tmp_path))
    assert found["started"] == 1
    assert found["phase_dev_deg"] == pytest.approx(0.0, abs=0.05)
