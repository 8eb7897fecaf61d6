# ---------------------------------------------------------------------------
# test_bench.py: post scripts of the oscillator benches on known waves
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from benches import post
from ingle.measure import bench, envelope, noise
from ingle.measure.waves import MeasureError

FREQ  = 1e6
OMEGA = 2 * math.pi * FREQ
STOP  = 60 / FREQ


def write(path, t, columns):
    path.write_text("".join("".join(f" {time:.12e} {column[k]: .12e}" for column in columns) + "\n"
                            for k, time in enumerate(t)))


def oscillating(folder, name, amplitude=3e-6, lag_deg=1.0, stop=STOP, idd=90e-6, extra=True, second=(0.0, 0.0),
                rest=0.9, rest2=0.9):
    """Output pair with io2 lagging io1 by 90 degrees plus lag_deg, and node
    voltages with a second harmonic of the given amplitudes (V), node 1
    about rest (rest + 0.1 V at t = 0) and node 2 about rest2 (rest2 at
    t = 0)."""
    t = numpy.linspace(0, stop, int(stop * FREQ * 100) + 1)
    io1 = amplitude * numpy.cos(OMEGA * t)
    io2 = amplitude * numpy.cos(OMEGA * t - math.radians(90 + lag_deg))
    v1 = rest + 0.1 * numpy.cos(OMEGA * t) + second[0] * numpy.cos(2 * OMEGA * t)
    v2 = rest2 + 0.2 * numpy.sin(OMEGA * t) + second[1] * numpy.cos(2 * OMEGA * (t - 0.25 / FREQ))
    columns = [v1, v2, io1, io2, numpy.full_like(t, 2e-6)]
    if extra:
        columns.append(numpy.full_like(t, idd))
    write(folder / name, t, columns)


def params(folder, name, **values):
    (folder / name).write_text("".join(f"{key} = {value:g}\n" for key, value in values.items()))


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------
def test_startup_prints_started_and_phase(tmp_path):
    oscillating(tmp_path, "startup.txt", extra=False)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    found = dict(bench.startup(tmp_path))
    assert found["started"] == 1
    assert found["phase_dev_deg"] == pytest.approx(1.0, abs=1e-3)
    assert found["tail_rms_ua"] == pytest.approx(3.0 / 2 ** 0.5, rel=1e-3)


def test_startup_that_did_not_start_prints_no_phase(tmp_path):
    oscillating(tmp_path, "startup.txt", amplitude=1e-8, extra=False)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    found = bench.startup(tmp_path)
    assert [name for name, _ in found] == ["started", "tail_rms_ua", "oscillating", "growth_ratio", "amp_share"]
    assert found[0] == ("started", 0) and found[2] == ("oscillating", 1)
    assert found[1][1] == pytest.approx(1e-2 / 2 ** 0.5, rel=1e-3)
    assert dict(found)["amp_share"] == pytest.approx(1e-8 / 4e-6, rel=1e-3)


def test_startup_growth_is_the_started_test_result(tmp_path):
    t = numpy.linspace(0, STOP, int(STOP * FREQ * 100) + 1)
    io1 = 2e-6 * numpy.exp((t - STOP) * FREQ / 20) * numpy.cos(OMEGA * t)
    io2 = 2e-6 * numpy.cos(OMEGA * t - math.pi / 2)
    write(tmp_path / "startup.txt", t, [0.9 + 0.1 * numpy.cos(OMEGA * t), 0.9 + 0.2 * numpy.sin(OMEGA * t),
                                         io1, io2, numpy.full_like(t, 2e-6)])
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    start = envelope.started(t, io1, io2, 4e-6, STOP)
    found = dict(bench.startup(tmp_path))
    assert found["growth_ratio"] == pytest.approx(start.last[0] / start.previous[0], rel=1e-9)
    assert found["amp_share"] == pytest.approx(start.last[0] / 4e-6, rel=1e-9)
    assert found["growth_ratio"] == pytest.approx(math.exp(0.5), rel=0.02)


def test_startup_without_an_oscillation_prints_no_growth(tmp_path):
    oscillating(tmp_path, "startup.txt", amplitude=0.0, extra=False)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    found = bench.startup(tmp_path)
    assert [name for name, _ in found] == ["started", "tail_rms_ua", "oscillating"]
    assert found[0] == ("started", 0) and found[2] == ("oscillating", 0)


def test_tran_prints_the_hand_error_at_tt_only(tmp_path):
    oscillating(tmp_path, "tran.txt")
    params(tmp_path, "tran.params", stop_s=STOP, expected_a=4e-6)
    typical = dict(bench.tran(tmp_path, "tt", 1.8, hand=lambda vdd, ibias: (1.25e6, [("c1t_ff", 3000.0)])))
    assert typical["freq_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert typical["freq_hand_err_pct"] == pytest.approx(-20.0, abs=1e-3)
    assert typical["idd_ua"] == pytest.approx(90.0)
    assert typical["amp_ratio_db"] == pytest.approx(0.0, abs=2e-3)
    assert typical["v1_peak_v"] == pytest.approx(0.1, rel=1e-3)
    assert typical["v2_peak_v"] == pytest.approx(0.2, rel=1e-3)
    assert typical["c1t_ff"] == 3000.0
    assert "freq_hand_err_pct" not in dict(bench.tran(tmp_path, "ss_cold", 1.62, hand=unused))


def unused(vdd, ibias):
    pytest.fail("the hand frequency is taken at tt only")


# A second harmonic of 0.03 V on a 0.1 V swing takes the crest to 0.13 V on
# one side and 0.0717 V on the other (at cos wt = -5/6), so the greater half
# swing is 0.13 V whichever side the crest is on.
@pytest.mark.parametrize("second", [0.03, -0.03])
def test_node_peaks_take_the_greater_half_swing_on_either_side(tmp_path, second):
    oscillating(tmp_path, "tran.txt", second=(second, -second))
    params(tmp_path, "tran.params", stop_s=STOP, expected_a=4e-6)
    found = dict(bench.tran(tmp_path, "ss_cold", 1.62, hand=unused))
    assert found["v1_peak_v"] == pytest.approx(0.13, rel=1e-3)
    assert found["v2_peak_v"] == pytest.approx(0.23, rel=1e-3)


@pytest.mark.parametrize("lag_deg", [2.0, -3.0])
def test_crossing_phase_has_the_value_and_sign_of_the_lag(tmp_path, lag_deg):
    oscillating(tmp_path, "tran.txt", lag_deg=lag_deg)
    params(tmp_path, "tran.params", stop_s=STOP, expected_a=4e-6)
    found = dict(bench.tran(tmp_path, "ss_cold", 1.62, hand=unused))
    assert found["phase_dev_deg"] == pytest.approx(lag_deg, abs=1e-3)
    assert found["phase_zc_dev_deg"] == pytest.approx(lag_deg, abs=0.01)


def schematic_cells(root, folder):
    """The cells file of a run on the schematic, as signoff writes it."""
    path = folder / "cells.spice"
    path.write_text("".join((root / "netlist" / f"{name}.spice").read_text() for name in ("do_cdta", "qosc")))
    return path


def test_the_hand_frequency_is_the_sizing_figure_at_the_bias(root, tmp_path):
    from ingle.design import fit, sizing
    from netlist import cells
    figures = sizing.corner_figures(fit.load(fit.OUT), cells.load(sizing.SIZES), "tt", 1.8, 2e-6)
    frequency, extra = post.hand_frequency(schematic_cells(root, tmp_path), 1.8, 2e-6)
    assert frequency == figures["f_drawn_hz"]
    assert post.hand_frequency(schematic_cells(root, tmp_path), 1.8, 4e-6)[0] > 1.2 * figures["f_drawn_hz"]
    assert dict(extra) == {"c1t_ff": figures["c1t_drawn"] * 1e15, "c2t_ff": figures["c2t_drawn"] * 1e15,
                           "node1_wiring_ff": 0.0, "node2_wiring_ff": 0.0}


def test_the_hand_frequency_without_a_qosc_cell_fails(root, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((root / "netlist" / "do_cdta.spice").read_text())
    with pytest.raises(MeasureError, match="no subcircuit qosc"):
        post.hand_frequency(path, 1.8, 2e-6)
    with pytest.raises(MeasureError, match="cannot read"):
        post.hand_frequency(tmp_path / "none.spice", 1.8, 2e-6)


def test_tune_prints_each_end_that_started(tmp_path):
    oscillating(tmp_path, "tune_low.txt", amplitude=1e-8, idd=28e-6)
    oscillating(tmp_path, "tune_high.txt", idd=340e-6)
    params(tmp_path, "tune.params", low_stop_s=STOP, low_expected_a=1e-6, high_stop_s=STOP, high_expected_a=4e-6)
    found = dict(bench.tune(tmp_path))
    assert found["started_low"] == 0 and "f_low_mhz" not in found and "phase_dev_low_deg" not in found
    assert found["idd_low_ua"] == pytest.approx(28.0)
    assert found["started_high"] == 1
    assert found["f_high_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert found["idd_high_ua"] == pytest.approx(340.0)


def test_a_trace_that_stops_early_fails(tmp_path):
    oscillating(tmp_path, "startup.txt", stop=0.8 * STOP, extra=False)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    with pytest.raises(MeasureError, match="before the bench's stop"):
        bench.startup(tmp_path)


# ---------------------------------------------------------------------------
# injection guard
# ---------------------------------------------------------------------------
LOW, HIGH = bench.REST_WINDOW
OFFSET = bench.OFFSET_WINDOW


# 0.8927 V is node 1 at t = 0 in the start-up bench at tt, 1.8 V. Node 2 is
# placed where node 1 passes the offset check, so the edges of REST_WINDOW
# alone are tried.
@pytest.mark.parametrize("volts, passed", [(LOW - 1e-3, False), (LOW + 1e-3, True), (0.8927, True),
                                           (HIGH - 1e-3, True), (HIGH + 1e-3, False), (0.0, False)])
def test_injection_node_just_inside_and_past_each_edge(volts, passed):
    t, v, v2 = numpy.array([0.0, 1e-9]), numpy.array([volts, 0.9]), numpy.array([volts, 0.9])
    if passed:
        bench.injection_at_rest("run.txt", t, v, v2)
    else:
        with pytest.raises(MeasureError, match="the injection node reads .* at t = 0, outside"):
            bench.injection_at_rest("run.txt", t, v, v2)


# node 1 against node 2 at 0.8953 V, both ways; 0.735 V is node n at tt, 1.8 V
@pytest.mark.parametrize("offset, passed", [(OFFSET - 1e-3, True), (OFFSET + 1e-3, False), (-OFFSET + 1e-3, True),
                                            (-OFFSET - 1e-3, False), (-0.0026, True), (0.735 - 0.8953, False)])
def test_injection_node_just_inside_and_past_the_offset_from_node_2(offset, passed):
    t, v2 = numpy.array([0.0, 1e-9]), numpy.array([0.8953, 0.9])
    v = numpy.array([0.8953 + offset, 0.9])
    if passed:
        bench.injection_at_rest("run.txt", t, v, v2)
    else:
        with pytest.raises(MeasureError, match=f"mV from node 2, beyond {OFFSET * 1e3:.0f} mV"):
            bench.injection_at_rest("run.txt", t, v, v2)


def test_the_offset_is_read_at_t_0_only():
    t = numpy.array([0.0, 1e-9])
    bench.injection_at_rest("run.txt", t, numpy.array([0.9, 0.5]), numpy.array([0.9, 1.2]))
    with pytest.raises(MeasureError, match="from node 2"):
        bench.injection_at_rest("run.txt", t, numpy.array([0.5, 0.9]), numpy.array([1.2, 0.9]))


def test_a_trace_that_does_not_start_at_the_operating_point_fails():
    with pytest.raises(MeasureError, match="not at the operating point"):
        bench.injection_at_rest("run.txt", numpy.array([1e-9, 2e-9]), numpy.array([0.9, 0.9]), numpy.array([0.9, 0.9]))


def noise_files(folder, rest, rest2=0.9):
    """The noise bench's files, node 1 about rest and node 2 about rest2,
    each at its rest at t = 0."""
    (folder / "noise.params").write_text("settle_s = 0\nrms_a = 1e-8\nstep_s = 5e-8\n")
    (folder / "noise_ac.txt").write_text("".join(f" {f:e} 1e-12 {f:e} 1e-6\n" for f in (4e5, 1e6, 1.6e6)))
    t = numpy.linspace(0, 1e-5, 201)
    (folder / "noise_tran.txt").write_text("".join(f" {time:.12e} {rest + 1e-3 * math.sin(OMEGA * time): .12e}"
                                                   f" {time:.12e} {rest2 - 1e-3 * math.sin(OMEGA * time): .12e}\n"
                                                   for time in t))


def every_bench(tmp_path, name, v1, v2):
    """The four benches' files, the named one with node 1 at v1 and node 2 at
    v2 at t = 0 and the others with both near 0.9 V, and a call that runs
    the named bench."""
    for key in ("startup", "tran", "tune_low", "tune_high"):
        moved = key == name
        oscillating(tmp_path, f"{key}.txt", extra=key != "startup", rest=v1 - 0.1 if moved else 0.8,
                    rest2=v2 if moved else 0.9)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    params(tmp_path, "tran.params", stop_s=STOP, expected_a=4e-6)
    params(tmp_path, "tune.params", low_stop_s=STOP, low_expected_a=4e-6, high_stop_s=STOP, high_expected_a=4e-6)
    noise_files(tmp_path, *((v1, v2) if name == "noise" else (0.9, 0.9)))
    run = {"startup": lambda: bench.startup(tmp_path), "tran": lambda: bench.tran(tmp_path, "ss_cold", 1.62, unused),
           "tune": lambda: bench.tune(tmp_path), "noise": lambda: bench.noise_match(tmp_path)}
    return run[name.split("_")[0]]


BENCH_FILES = ["startup", "tran", "tune_low", "tune_high", "noise"]


# A floating node reads 0 V at t = 0. Node 1 at 0.735 V, where node n sits
# at tt and 1.8 V, lies 160 mV from node 2 at 0.8953 V.
@pytest.mark.parametrize("v1, v2, message", [
    (0.0, 0.9, "the injection node reads 0 V"),
    (0.735, 0.8953, "the injection node reads 0.735 V at t = 0, -160 mV from node 2"),
], ids=["floating", "away_from_node_2"])
@pytest.mark.parametrize("name", BENCH_FILES)
def test_every_bench_fails_on_an_injection_node_that_is_not_node_1(tmp_path, name, v1, v2, message):
    run = every_bench(tmp_path, name, v1, v2)
    file = "noise_tran" if name == "noise" else name
    with pytest.raises(MeasureError, match=f"{file}.txt: {message}"):
        run()


@pytest.mark.parametrize("line, message", [
    (" 0.0 0.9 0.0 0.9 0.0 0.0 0.0 0.0 0.0\n", "9 columns, expected 10"),
    (" 0.0 0.9 0.0 0.9 0.0 0.0 0.0 0.0 0.0 2e-6x\n", "'2e-6x' is not a number"),
])
def test_a_missing_column_or_garbled_first_line_fails(tmp_path, line, message):
    oscillating(tmp_path, "startup.txt", extra=False)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    rows = (tmp_path / "startup.txt").read_text().splitlines(keepends=True)
    (tmp_path / "startup.txt").write_text(line + "".join(rows[1:]))
    with pytest.raises(MeasureError, match=f"startup.txt:1: {message}"):
        bench.startup(tmp_path)


def test_command_line_fails_on_a_floating_injection_node(tmp_path, capsys):
    oscillating(tmp_path, "startup.txt", extra=False, rest=-0.1)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "the injection node reads 0 V at t = 0" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# parameter records and the command line
# ---------------------------------------------------------------------------
def test_missing_parameter_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bench.read_params(tmp_path / "none.params", ("stop_s",))


@pytest.mark.parametrize("text, message", [("stop_s 1e-5\n", "unparsed"), ("stop_s = fast\n", "not a number"),
                                           ("stop_s = nan\n", "not finite"), ("other = 1\n", "no stop_s"),
                                           ("stop_s = 1e-5\nstop_s = 2e-5\n", "bad.params:2: stop_s is given twice")])
def test_garbled_parameter_record_fails(tmp_path, text, message):
    (tmp_path / "bad.params").write_text(text)
    with pytest.raises(MeasureError, match=message):
        bench.read_params(tmp_path / "bad.params", ("stop_s",))


def test_command_line_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["startup"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_command_line_tran_needs_a_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["tran", "--dir", str(tmp_path)]) == 1
    assert "no corner or supply" in capsys.readouterr().err
    assert post.main(["tran", "--dir", str(tmp_path), "--corner", "tt"]) == 1


def test_command_line_prints_figures(monkeypatch, tmp_path, capsys):
    oscillating(tmp_path, "startup.txt", extra=False)
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    out = capsys.readouterr().out
    assert "started = 1\n" in out and "phase_dev_deg = " in out


def test_command_line_fails_on_a_missing_wave(tmp_path, capsys):
    params(tmp_path, "startup.params", stop_s=STOP, expected_a=4e-6)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_tail_rms_needs_samples():
    with pytest.raises(MeasureError, match="fewer than 2 samples"):
        bench.tail_rms(numpy.array([0.0, 1.0]), numpy.array([0.0, 1.0]), share=0.1)


def test_bench_body_drops_title_and_end_and_includes_the_netlists(tmp_path):
    from ingle.design import spice
    body = spice.bench_body("* title\nVdd vdd 0 1\n.end\n", [tmp_path / "qosc.spice"])
    assert body == f".include {tmp_path / 'qosc.spice'}\nVdd vdd 0 1\n"


def test_bench_body_without_a_title_line_fails():
    from ingle.design import spice
    with pytest.raises(spice.SpiceError, match="title line"):
        spice.bench_body("Vdd vdd 0 1\n.end\n", [])
