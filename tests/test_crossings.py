# ---------------------------------------------------------------------------
# test_crossings.py: make crossings summary on fake run folders
# ---------------------------------------------------------------------------
import pytest

from ingle.measure import crossings, runs
from ingle.measure.runs import RunError

STARTUP = {"started": 1, "tail_rms_ua": 2.5, "oscillating": 1, "growth_ratio": 1.0, "amp_share": 0.6,
           "phase_dev_deg": 1.5}
TRAN    = {"freq_mhz": 0.93, "phase_dev_deg": 1.2, "amp_ratio_db": -0.1, "idd_ua": 88.0, "thd_io1_pct": 14.0,
           "thd_io2_pct": 1.5}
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


def fake_call(tmp_path, startup=None, tran=None, exit_status=1):
    """The crossing configuration, the call's folder and its log."""
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "run"
    for corner in ("ss_hot", "ff_rc_high"):
        post(folder / "spec" / "startup" / f"{corner}_vdd_1.62", (startup or {}).get(corner, STARTUP))
        post(folder / "spec" / "tran" / f"{corner}_vdd_1.62", (tran or {}).get(corner, TRAN))
    log = tmp_path / "run.log"
    log.write_text(f"command: signoff sim signoff/crossings.toml startup tran\ncommit: abc1234 clean\n"
                   f"row lines\nexit: {exit_status}\n")
    return folder, log, config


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
    _, _, config = fake_call(tmp_path)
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
    folder, log, config = fake_call(tmp_path, tran={"ff_rc_high": TRAN | {"phase_dev_deg": 3.2, "amp_ratio_db": -1.01}})
    text = crossings.summary(folder, log, config)
    assert "commit abc1234, tracked files clean" in text and "(exit 1)" in text
    assert "  tran     phase_dev_deg     +1.200 deg  met (phase_error -3 to 3)" in text
    assert "  tran     thd_io1_pct      +14.000 %    missed (stretch thd_io1 at most 2)" in text
    assert "  tran     thd_io2_pct       +1.500 %    met (stretch thd_io2 at most 2)" in text
    assert "binding limits missed: 2\n  ff_rc_high: tran phase_dev_deg +3.200 deg\n" in text
    assert "  ff_rc_high: tran amp_ratio_db -1.010 dB" in text
    assert "ss_hot:" not in text.split("binding limits missed")[1]


def test_summary_reports_a_crossing_that_did_not_start(tmp_path):
    damped = {"started": 0, "tail_rms_ua": 0.2, "oscillating": 1, "growth_ratio": 0.7, "amp_share": 0.05}
    folder, log, config = fake_call(tmp_path, startup={"ss_hot": damped}, tran={"ss_hot": {"started": 0}})
    text = crossings.summary(folder, log, config)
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
    folder, log, config = fake_call(tmp_path)
    damage(folder)
    with pytest.raises(RunError, match=message):
        crossings.summary(folder, log, config)


def test_a_crossing_without_a_run_fails(tmp_path):
    folder, log, config = fake_call(tmp_path)
    config.write_text(CONFIG.replace("ff_rc_high", "ss_rc_low"))
    with pytest.raises(RunError, match="no run ss_rc_low_vdd_1.62"):
        crossings.summary(folder, log, config)


def test_the_command_line_fails_loudly_without_a_log(tmp_path, capsys):
    folder, log, _ = fake_call(tmp_path)
    log.unlink()
    assert crossings.main([str(folder), str(log), "--out", str(tmp_path / "summary.txt")]) == 1
    assert "run.log: no such file" in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()


def test_the_limits_are_the_specification_rows():
    assert runs.limits("amp_ratio") == (-1, 1)
    assert runs.limits("thd_io1") == (None, 2)
