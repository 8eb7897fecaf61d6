# ---------------------------------------------------------------------------
# test_crossings.py: make crossings summary on fake run folders
# ---------------------------------------------------------------------------
import shutil

import pytest

from ingle.measure import crossings, runs
from ingle.measure.runs import RunError

STARTUP = {"started": 1, "tail_rms_ua": 2.5, "oscillating": 1, "growth_ratio": 1.0, "amp_share": 0.6,
           "phase_dev_deg": 1.5}
TRAN    = {"freq_mhz": 0.93, "phase_dev_deg": 1.2, "amp_ratio_db": -0.1, "idd_ua": 88.0, "thd_io1_pct": 14.0,
           "thd_io2_pct": 1.5}
TUNE    = {"started_low": 1, "f_low_mhz": 0.31, "phase_dev_low_deg": 0.4, "started_high": 1, "f_high_mhz": 1.52,
           "phase_dev_high_deg": -2.25, "idd_low_ua": 20.0, "idd_high_ua": 130.0}
CONFIG  = """\
include = "signoff/qosc.toml"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_rc_high"
process = "ff"
vdd     = 1.62
temp    = 27
res     = "high"
cap     = "high"
"""


def post(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))


def fake_call(tmp_path, startup=None, tran=None, tune=None, exit_status=1):
    """The crossing configuration and the folder and log of each call;
    tune maps a supply to the figures of its tune run."""
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "run"
    for corner in ("ss_hot", "ff_rc_high"):
        post(folder / "spec" / "startup" / f"{corner}_vdd_1.62", (startup or {}).get(corner, STARTUP))
        post(folder / "spec" / "tran" / f"{corner}_vdd_1.62", (tran or {}).get(corner, TRAN))
    tune_folder = tmp_path / "tune"
    for vdd in ("1.62", "1.8"):
        post(tune_folder / "spec" / "tune" / f"ss_hot_vdd_{vdd}", (tune or {}).get(vdd, TUNE))
    log, tune_log = tmp_path / "run.log", tmp_path / "tune.log"
    log.write_text(f"command: signoff sim signoff/crossings.toml startup tran\ncommit: abc1234 clean\n"
                   f"row lines\nexit: {exit_status}\n")
    tune_log.write_text("command: signoff sim signoff/crossings.toml tune --corner ss_hot --at vdd=1.62,1.8\n"
                        "commit: abc1234 clean\nrow lines\nexit: 0\n")
    return folder, log, tune_folder, tune_log, config


# ---------------------------------------------------------------------------
# judging
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("value, verdict", [(2.999, "met"), (3.0, "met"), (3.001, "missed"),
                                            (-2.999, "met"), (-3.001, "missed")])
def test_the_phase_bounds_are_met_up_to_the_limit(value, verdict):
    assert crossings.judge(value, (-3, 3)) == verdict


@pytest.mark.parametrize("value, verdict", [(1.999, "met"), (2.001, "missed"), (-50.0, "met")])
def test_a_lone_maximum(value, verdict):
    assert crossings.judge(value, (None, 2)) == verdict


def test_the_crossings_come_from_the_configuration(tmp_path):
    *_, config = fake_call(tmp_path)
    found = crossings.crossings(config)
    assert [crossing.name for crossing in found] == ["ss_hot", "ff_rc_high"]
    assert str(found[0]) == "ss_hot (ss, 125 C, 1.62 V, res high, cap high)"


def test_a_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('include = "signoff/qosc.toml"\n')
    with pytest.raises(RunError, match="names no corner"):
        crossings.crossings(config)


# ---------------------------------------------------------------------------
# whole summary
# ---------------------------------------------------------------------------
def test_summary_reports_met_and_missed_limits(tmp_path):
    *calls, config = fake_call(tmp_path, tran={"ff_rc_high": TRAN | {"phase_dev_deg": 3.2, "amp_ratio_db": -1.01}})
    text = crossings.summary(*calls, config)
    assert "commit abc1234, tracked files clean" in text and "(exit 1)" in text
    assert "  tran     phase_dev_deg     +1.200 deg  met (phase_error -3 to 3)" in text
    assert "  tran     thd_io1_pct      +14.000 %    missed (stretch thd_io1 at most 2)" in text
    assert "  tran     thd_io2_pct       +1.500 %    met (stretch thd_io2 at most 2)" in text
    assert "binding limits missed: 2\n  ff_rc_high: tran phase_dev_deg +3.200 deg\n" in text
    assert "  ff_rc_high: tran amp_ratio_db -1.010 dB" in text
    assert "ss_hot:" not in text.split("binding limits missed")[1]


def test_summary_reports_a_crossing_that_did_not_start(tmp_path):
    damped = {"started": 0, "tail_rms_ua": 0.2, "oscillating": 1, "growth_ratio": 0.7, "amp_share": 0.05}
    *calls, config = fake_call(tmp_path, startup={"ss_hot": damped}, tran={"ss_hot": {"started": 0}})
    text = crossings.summary(*calls, config)
    assert "missed (started; damped)" in text
    assert "  ss_hot: startup did not start (damped)\n  ss_hot: tran did not start\n" in text
    assert "binding limits missed: 2" in text


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "spec" / "tran" / "ss_hot_vdd_1.62" / "post.log").unlink(), "no such file"),
    (lambda folder: (folder / "spec" / "tran" / "ss_hot_vdd_1.62" / "post.log").write_text("post: trace ends\n"),
     "unparsed line 'post: trace ends'"),
    (lambda folder: post(folder / "spec" / "tran" / "ss_hot_vdd_1.62", {"phase_dev_deg": 1.0, "idd_ua": 80.0,
                                                                          "amp_ratio_db": 0.1}), "no thd_io1_pct"),
    (lambda folder: (folder / "spec" / "startup" / "ff_rc_high_vdd_1.62" / "post.log").write_text("started = 1\n"),
     "no oscillating"),
])
def test_a_run_without_its_figures_fails(tmp_path, damage, message):
    *calls, config = fake_call(tmp_path)
    damage(calls[0])
    with pytest.raises(RunError, match=message):
        crossings.summary(*calls, config)


def test_a_crossing_without_a_run_fails(tmp_path):
    *calls, config = fake_call(tmp_path)
    config.write_text(CONFIG.replace("ff_rc_high", "ss_rc_low"))
    with pytest.raises(RunError, match="no run ss_rc_low_vdd_1.62"):
        crossings.summary(*calls, config)


# ---------------------------------------------------------------------------
# tune bench at ss_hot
# ---------------------------------------------------------------------------
def test_tune_started_at_both_ends_and_supplies(tmp_path):
    *calls, config = fake_call(tmp_path)
    text = crossings.summary(*calls, config)
    block = text.split("ss_hot (ss, 125 C, 1.62 V, res high, cap high), tune bench\n")[1].split("\n\n")[0]
    assert block.splitlines() == [
        "  tune     started_low            1      met (tune_start_low at least 1)",
        "  tune     started_high           1      met (tune_start_high at least 1)",
        "  tune     f_high_mhz 1.52, phase_dev_high_deg -2.250 (shown only: tune_high and tune_phase_high are judged "
        "at tt, 1.8 V)"]
    assert "ss_hot (ss, 125 C, 1.8 V, res high, cap high), tune bench" in text
    assert "tune --corner ss_hot --at vdd=1.62,1.8  (exit 0)" in text
    assert "binding limits missed: none" in text


@pytest.mark.parametrize("end, other", [("low", "high"), ("high", "low")])
def test_a_tune_end_that_did_not_start_at_1v62_is_missed(tmp_path, end, other):
    figures = TUNE | {f"started_{end}": 0}
    del figures[f"f_{end}_mhz"], figures[f"phase_dev_{end}_deg"]
    *calls, config = fake_call(tmp_path, tune={"1.62": figures})
    text = crossings.summary(*calls, config)
    assert f"  tune     {'started_' + end:14}         0      missed (tune_start_{end} at least 1)\n" in text
    assert f"  tune     {'started_' + other:14}         1      met (tune_start_{other} at least 1)\n" in text
    assert f"binding limits missed: 1\n  ss_hot: tune started_{end} 0 at 1.62 V\n" in text
    assert text.count("f_high_mhz 1.52") == (2 if end == "low" else 1)


def test_the_1v8_run_is_judged_against_the_same_minimum(tmp_path):
    dead = {"started_low": 0, "started_high": 0, "idd_low_ua": 20.0, "idd_high_ua": 130.0}
    *calls, config = fake_call(tmp_path, tune={"1.8": dead})
    text = crossings.summary(*calls, config)
    block = text.split("ss_hot (ss, 125 C, 1.8 V, res high, cap high), tune bench\n")[1].split("\n\n")[0]
    assert block.splitlines() == [
        "  tune     started_low            0      missed (tune_start_low at least 1, specified at 1.62 V and judged "
        "here too because the use case asks for a start at every supply)",
        "  tune     started_high           0      missed (tune_start_high at least 1, specified at 1.62 V and judged "
        "here too because the use case asks for a start at every supply)"]
    assert ("binding limits missed: 2\n  ss_hot: tune started_low 0 at 1.8 V\n"
            "  ss_hot: tune started_high 0 at 1.8 V\n") in text


def test_tune_misses_count_with_the_crossing_misses(tmp_path):
    *calls, config = fake_call(tmp_path, tran={"ff_rc_high": TRAN | {"amp_ratio_db": 1.01}},
                               tune={"1.8": TUNE | {"started_low": 0}})
    text = crossings.summary(*calls, config)
    assert ("binding limits missed: 2\n  ff_rc_high: tran amp_ratio_db +1.010 dB\n"
            "  ss_hot: tune started_low 0 at 1.8 V\n") in text


def without(name):
    return {key: value for key, value in TUNE.items() if key != name}


@pytest.mark.parametrize("damage, message", [
    (lambda tune: shutil.rmtree(tune / "spec" / "tune" / "ss_hot_vdd_1.8"), "no run ss_hot_vdd_1.8"),
    (lambda tune: shutil.rmtree(tune / "spec" / "tune" / "ss_hot_vdd_1.62"), "no run ss_hot_vdd_1.62"),
    (lambda tune: shutil.rmtree(tune), "spec/tune: no such folder"),
    (lambda tune: (tune / "spec" / "tune" / "ss_hot_vdd_1.62" / "post.log").unlink(), "no such file"),
    (lambda tune: post(tune / "spec" / "tune" / "ss_hot_vdd_1.8", without("started_high")), "no started_high"),
    (lambda tune: post(tune / "spec" / "tune" / "ss_hot_vdd_1.62", without("started_low")), "no started_low"),
    (lambda tune: post(tune / "spec" / "tune" / "ss_hot_vdd_1.8", TUNE | {"started_low": 0.5}), "is 0.5, not 0 or 1"),
    (lambda tune: post(tune / "spec" / "tune" / "ss_hot_vdd_1.62", without("phase_dev_high_deg")),
     "no phase_dev_high_deg"),
    (lambda tune: (tune / "spec" / "tune" / "ss_hot_vdd_1.8" / "post.log").write_text("started_low = 1\npost: end\n"),
     "unparsed line 'post: end'"),
])
def test_a_tune_run_without_its_flags_fails(tmp_path, damage, message):
    *calls, config = fake_call(tmp_path)
    damage(calls[2])
    with pytest.raises(RunError, match=message):
        crossings.summary(*calls, config)


def test_a_missing_tune_log_fails(tmp_path):
    *calls, config = fake_call(tmp_path)
    calls[3].unlink()
    with pytest.raises(RunError, match="tune.log: no such file"):
        crossings.summary(*calls, config)


def test_calls_at_different_commits_fail(tmp_path):
    *calls, config = fake_call(tmp_path)
    calls[3].write_text(calls[3].read_text().replace("abc1234 clean", "abc1234 dirty"))
    with pytest.raises(RunError, match="different commits"):
        crossings.summary(*calls, config)


def test_a_configuration_without_the_tune_crossing_fails(tmp_path):
    *calls, config = fake_call(tmp_path)
    config.write_text(CONFIG.replace("ss_hot", "ss_warm"))
    for bench in ("startup", "tran"):
        (calls[0] / "spec" / bench / "ss_hot_vdd_1.62").rename(calls[0] / "spec" / bench / "ss_warm_vdd_1.62")
    with pytest.raises(RunError, match="no crossing ss_hot for the tune bench"):
        crossings.summary(*calls, config)


def test_the_command_line_fails_loudly_without_a_log(tmp_path, capsys):
    folder, log, tune_folder, tune_log, _ = fake_call(tmp_path)
    log.unlink()
    assert crossings.main([str(folder), str(log), "--tune", str(tune_folder), str(tune_log),
                           "--out", str(tmp_path / "summary.txt")]) == 1
    assert "run.log: no such file" in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()


def test_the_limits_are_the_specification_rows():
    assert runs.limits("amp_ratio") == (-1, 1)
    assert runs.limits("thd_io1") == (None, 2)
    assert runs.limits("tune_start_low") == (1, None)
    assert runs.limits("tune_start_high") == (1, None)
