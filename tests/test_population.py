# ---------------------------------------------------------------------------
# test_population.py: make mc summary on fake run folders
# ---------------------------------------------------------------------------
import sys

import pytest

from ingle.measure import envelope, population, runs
from ingle.measure.runs import RunError

SHARE    = envelope.STARTED_SHARE
COMMIT   = "abc1234 clean"
STARTED  = {"started": 1, "tail_rms_ua": 2.5, "oscillating": 1, "growth_ratio": 1.01, "amp_share": 0.6,
            "phase_dev_deg": 0.5}
TRAN     = {"freq_mhz": 0.93, "phase_dev_deg": 0.8, "amp_ratio_db": 0.1, "idd_ua": 88.0}
TUNE     = {"started_low": 1, "f_low_mhz": 0.4, "started_high": 1, "f_high_mhz": 2.3}
LOW      = TUNE | {"phase_dev_low_deg": 0.6, "phase_dev_high_deg": -4.0}
HIGH_OFF = {"started_low": 1, "f_low_mhz": 0.42, "phase_dev_low_deg": 0.7, "started_high": 0}


def post(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)


def figures_text(figures):
    return "".join(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                   for name, value in figures.items())


def call_folder(root, bench, corner, vdd, samples, commit=COMMIT, exit_status=0):
    """A call's output folder and log as make mc leaves them, one figures
    dict for each sample, numbered from 1."""
    label = population.name(bench, corner, vdd)
    for number, figures in enumerate(samples, 1):
        post(root / label / "spec" / bench / f"{corner}_vdd_{vdd:g}_sample_{number}", figures_text(figures))
    (root / f"{label}.log").write_text(f"command: signoff sim signoff/qosc.toml {bench} --corner {corner}\n"
                                       f"commit: {commit}\nrow lines\nexit: {exit_status}\n")
    return root / label


def not_started(oscillating=1, growth_ratio=1.0, amp_share=0.1):
    figures = {"started": 0, "tail_rms_ua": 0.3, "oscillating": oscillating}
    if oscillating:
        figures |= {"growth_ratio": growth_ratio, "amp_share": amp_share}
    return figures


def whole_tree(root, corners=("tt",), startup=None, tran=None, tune=None, low_tune=None, commits=None):
    for corner in corners:
        call_folder(root, "startup", corner, 1.62, startup or [STARTED, STARTED | {"phase_dev_deg": -0.5}],
                    commit=(commits or {}).get(corner, COMMIT))
        for vdd in (1.62, 1.8):
            call_folder(root, "tran", corner, vdd, tran or [TRAN, TRAN | {"phase_dev_deg": 1.2, "idd_ua": 90.0}])
        call_folder(root, "tune", corner, 1.8, tune or [TUNE, TUNE])
        call_folder(root, "tune", corner, 1.62, (low_tune or {}).get(corner, [LOW, LOW | {"f_high_mhz": 2.1}]))


# ---------------------------------------------------------------------------
# post logs
# ---------------------------------------------------------------------------
def test_post_figures_are_read(tmp_path):
    post(tmp_path, "started = 1\ntail_rms_ua = 2.54893\n")
    assert runs.read_post(tmp_path / "post.log") == {"started": 1.0, "tail_rms_ua": 2.54893}


@pytest.mark.parametrize("text, message", [
    ("started = 1\nTraceback (most recent call last):\n", "unparsed line 'Traceback"),
    ("started = 1\nphase_dev_deg = 1.5 deg\n", "unparsed line"),
    ("started = 1\nphase_dev_deg = abc\n", "not a number"),
    ("started = 1\nphase_dev_deg = nan\n", "phase_dev_deg is nan"),
    ("started = 1\nstarted = 0\n", "given twice"),
    ("", "no figures"),
])
def test_a_garbled_post_log_fails(tmp_path, text, message):
    post(tmp_path, text)
    with pytest.raises(RunError, match=message):
        runs.read_post(tmp_path / "post.log")


def test_a_missing_post_log_fails(tmp_path):
    folder = call_folder(tmp_path, "startup", "tt", 1.62, [STARTED, STARTED])
    (folder / "spec" / "startup" / "tt_vdd_1.62_sample_2" / "post.log").unlink()
    with pytest.raises(RunError, match="sample_2/post.log: no such file"):
        runs.samples(folder, "startup", "tt", 1.62, 2)


def test_a_nominal_run_without_figures_fails(tmp_path):
    folder = call_folder(tmp_path, "tran", "tt", 1.62, [TRAN, TRAN])
    (folder / "spec" / "tran" / "tt_vdd_1.62").mkdir()
    with pytest.raises(RunError, match="tt_vdd_1.62/post.log: no such file"):
        runs.samples(folder, "tran", "tt", 1.62, 2)


# ---------------------------------------------------------------------------
# sample folders
# ---------------------------------------------------------------------------
def test_samples_are_numbered_from_one(tmp_path):
    folder = call_folder(tmp_path, "tune", "ss_cold", 1.8, [TUNE, TUNE | {"f_low_mhz": 0.45}])
    found = runs.samples(folder, "tune", "ss_cold", 1.8, 2)
    assert list(found) == [1, 2] and found[2]["f_low_mhz"] == 0.45


def test_a_missing_call_folder_fails(tmp_path):
    with pytest.raises(RunError, match="no such folder"):
        runs.samples(tmp_path / "startup_tt_1.62", "startup", "tt", 1.62, 2)


def test_zero_samples_fail(tmp_path):
    folder = call_folder(tmp_path, "startup", "tt", 1.62, [])
    (folder / "spec" / "startup").mkdir(parents=True)
    with pytest.raises(RunError, match="no run folders"):
        runs.samples(folder, "startup", "tt", 1.62, 2)
    with pytest.raises(RunError, match="0 samples asked for"):
        runs.samples(folder, "startup", "tt", 1.62, 0)


def test_samples_of_another_supply_do_not_count(tmp_path):
    folder = call_folder(tmp_path, "tran", "tt", 1.8, [TRAN, TRAN])
    with pytest.raises(RunError, match="no sample of tt at 1.62 V"):
        runs.samples(folder, "tran", "tt", 1.62, 2)


def test_a_missing_sample_fails(tmp_path):
    folder = call_folder(tmp_path, "startup", "tt", 1.62, [STARTED, STARTED, STARTED])
    (folder / "spec" / "startup" / "tt_vdd_1.62_sample_2" / "post.log").unlink()
    (folder / "spec" / "startup" / "tt_vdd_1.62_sample_2").rmdir()
    with pytest.raises(RunError, match="not 1 to 3; missing 2"):
        runs.samples(folder, "startup", "tt", 1.62, 3)
    with pytest.raises(RunError, match="not 1 to 2; missing 2; unexpected 3"):
        runs.samples(folder, "startup", "tt", 1.62, 2)


# ---------------------------------------------------------------------------
# start-up classes at their bounds
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, kind", [(0.999, "damped"), (1.001, "too slow")])
def test_growth_bound_parts_damped_from_too_slow(ratio, kind):
    assert population.startup_class(not_started(growth_ratio=ratio, amp_share=0.1)) == kind


@pytest.mark.parametrize("share, kind", [(SHARE * 0.999, "too slow"), (SHARE * 1.001, "io2 short")])
def test_share_bound_parts_too_slow_from_io2_short(share, kind):
    assert population.startup_class(not_started(growth_ratio=1.2, amp_share=share)) == kind


def test_no_oscillation_is_damped_and_a_started_sample_is_started():
    assert population.startup_class(not_started(oscillating=0)) == "damped"
    assert population.startup_class(STARTED | {"growth_ratio": 0.95}) == "started"


@pytest.mark.parametrize("figures, message", [
    ({k: v for k, v in not_started().items() if k != "growth_ratio"}, "no growth_ratio"),
    ({k: v for k, v in STARTED.items() if k != "phase_dev_deg"}, "no phase_dev_deg"),
    ({k: v for k, v in STARTED.items() if k != "oscillating"}, "no oscillating"),
    (STARTED | {"oscillating": 0}, "started without an oscillation"),
    (STARTED | {"started": 2}, "started is 2, not 0 or 1"),
])
def test_a_start_up_sample_without_its_figures_fails(figures, message):
    with pytest.raises(RunError, match=message):
        population.startup_class(figures, "here")


def test_tran_and_tune_figures_are_checked():
    assert population.tran_started({"started": 0}) is False
    assert population.tran_started(TRAN) is True
    with pytest.raises(RunError, match="no idd_ua"):
        population.tran_started({k: v for k, v in TRAN.items() if k != "idd_ua"})
    with pytest.raises(RunError, match="beside 1 other"):
        population.tran_started({"started": 0, "idd_ua": 30.0})
    assert population.tune_started({"started_low": 0, "started_high": 1, "f_high_mhz": 2.2}) == (False, True)
    with pytest.raises(RunError, match="no f_low_mhz"):
        population.tune_started({"started_low": 1, "started_high": 0})


# ---------------------------------------------------------------------------
# statistics
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_greatest_and_least_are_picked_in_either_order(order):
    values = {1: {"f_low_mhz": 0.41, "f_high_mhz": 2.6}, 2: {"f_low_mhz": 0.47, "f_high_mhz": 2.2}}
    found = {number: values[number] for number in order}
    assert population.extreme(found, "f_low_mhz", max, "t") == (0.47, 2)
    assert population.extreme(found, "f_high_mhz", min, "t") == (2.2, 2)
    assert population.extreme(found, "f_low_mhz", min, "t") == (0.41, 1)


def test_an_extreme_of_no_sample_fails():
    with pytest.raises(RunError, match="no sample gives f_low_mhz"):
        population.extreme({1: {"started_low": 0}}, "f_low_mhz", max, "t")


def test_spread_and_its_three_sigma_bounds():
    found = population.spread([1.0, 2.0, 3.0], "phase")
    assert (found.count, found.mean, found.sigma) == (3, 2.0, 1.0)
    assert (found.high, found.low) == (5.0, -1.0)
    for values in ([], [1.0]):
        with pytest.raises(RunError, match="a sigma needs 2"):
            population.spread(values, "phase")


def test_beyond_takes_the_bounds_as_met():
    found = {1: {"phase_dev_deg": 3.0}, 2: {"phase_dev_deg": 3.001}, 3: {"phase_dev_deg": -3.001}, 4: {}}
    assert population.beyond(found, "phase_dev_deg", -3, 3) == [2, 3]


# ---------------------------------------------------------------------------
# whole summary
# ---------------------------------------------------------------------------
def test_summary_names_the_samples_that_did_not_start(tmp_path):
    startup = [STARTED, not_started(oscillating=0), STARTED | {"phase_dev_deg": 3.2},
               not_started(growth_ratio=1.3, amp_share=0.2), not_started(growth_ratio=0.8)]
    tran = [TRAN, {"started": 0}, TRAN | {"phase_dev_deg": 1.2, "idd_ua": 90.0}]
    high_failed = {"started_low": 1, "f_low_mhz": 0.3, "started_high": 0}
    tune = [TUNE, high_failed, TUNE | {"f_low_mhz": 0.49, "f_high_mhz": 2.1}]
    low_tune = [LOW, HIGH_OFF, LOW | {"f_high_mhz": 2.1, "phase_dev_high_deg": -5.0}]
    whole_tree(tmp_path, corners=("tt", "ss_cold"), startup=startup, tran=tran, tune=tune,
               low_tune={"tt": low_tune, "ss_cold": low_tune})
    text = population.summary(tmp_path, ["tt", "ss_cold"], 5, 3)
    assert "commit abc1234, tracked files clean" in text
    assert "signoff sim signoff/qosc.toml tune --corner ss_cold  (0)" in text
    assert "startup  started 2 of 5 (0.4000" in text
    assert "damped (io1 shrinking, or no oscillation found): 2 (samples 2, 5)" in text
    assert "under 0.25 of the expected amplitude): 1 (sample 4)" in text
    assert "io2 short (io1 grown past both bounds, io2 not): 0\n" in text
    assert "phase_dev_deg over 2 started: mean +1.850" in text and "beyond -3 to +3 deg 1 (sample 3)" in text
    assert "tran     started 2 of 3, not started 1 (sample 2)" in text
    assert "idd_ua over 2 started: mean 89.000, sigma 1.414, mean+3sigma 93.243 uA" in text
    assert "started at both ends 2 of 3, failing 1 (sample 2)" in text
    assert "f_low_mhz max 0.4900 (sample 3, of 3 started low" in text
    assert "f_high_mhz min 2.1000 (sample 3, of 2 started high" in text
    assert text.count("idd_ua over") == 2 and text.index("tt, 1.62 V") < text.index("ss_cold, 1.62 V")
    assert "tune     started_high 2 of 3 (0.6667; at least 0.95, missed), not started 1 (sample 2)" in text
    assert "started_low  3 of 3 (1.0000; at least 0.95, met), not started 0" in text
    assert "tune_start_low and tune_start_high hold the nominal sample at 1.62 V" in text
    assert "over 2 started high: f_high_mhz mean 2.2000, sigma 0.1414" in text
    assert "phase_dev_high_deg mean -4.500, sigma 0.707, mean-3sigma -6.621, mean+3sigma -2.379 deg" in text
    assert text.index("tune     started_high") < text.index("tt, 1.8 V") < text.index("started at both ends")


def test_summary_fails_on_a_missing_call(tmp_path):
    whole_tree(tmp_path)
    (tmp_path / "tune_tt_1.8.log").unlink()
    with pytest.raises(RunError, match="tune_tt_1.8.log: no such file"):
        population.summary(tmp_path, ["tt"], 2, 2)
    with pytest.raises(RunError, match="startup_ss_cold_1.62.log: no such file"):
        population.summary(tmp_path, ["ss_cold"], 2, 2)


def test_summary_fails_on_a_missing_call_folder(tmp_path):
    whole_tree(tmp_path)
    for place in sorted((tmp_path / "tran_tt_1.8").rglob("*"), reverse=True):
        place.unlink() if place.is_file() else place.rmdir()
    (tmp_path / "tran_tt_1.8").rmdir()
    with pytest.raises(RunError, match="tran_tt_1.8/spec/tran: no such folder"):
        population.summary(tmp_path, ["tt"], 2, 2)


def test_summary_fails_where_calls_differ_in_commit(tmp_path):
    whole_tree(tmp_path, corners=("tt", "ff_hot"), commits={"ff_hot": "def5678 dirty"})
    with pytest.raises(RunError, match="different commits: abc1234 clean, def5678 dirty"):
        population.summary(tmp_path, ["tt", "ff_hot"], 2, 2)


def test_summary_fails_on_a_missing_low_supply_tune_call(tmp_path):
    whole_tree(tmp_path)
    for place in sorted((tmp_path / "tune_tt_1.62").rglob("*"), reverse=True):
        place.unlink() if place.is_file() else place.rmdir()
    (tmp_path / "tune_tt_1.62").rmdir()
    with pytest.raises(RunError, match="tune_tt_1.62/spec/tune: no such folder"):
        population.summary(tmp_path, ["tt"], 2, 2)
    (tmp_path / "tune_tt_1.62.log").unlink()
    with pytest.raises(RunError, match="tune_tt_1.62.log: no such file"):
        population.summary(tmp_path, ["tt"], 2, 2)


@pytest.mark.parametrize("flag", ["started_high", "started_low"])
def test_a_low_supply_tune_sample_without_its_flag_fails(tmp_path, flag):
    whole_tree(tmp_path, low_tune={"tt": [LOW, {k: v for k, v in LOW.items() if k != flag}]})
    with pytest.raises(RunError, match=f"tune_tt_1.62, sample 2: no {flag}"):
        population.summary(tmp_path, ["tt"], 2, 2)
    assert population.main(["check", str(tmp_path / "tune_tt_1.62"), "tune", "tt", "1.62", "2"]) == 1


def test_a_started_high_end_without_its_phase_fails(tmp_path):
    whole_tree(tmp_path, low_tune={"tt": [LOW, {k: v for k, v in LOW.items() if k != "phase_dev_high_deg"}]})
    with pytest.raises(RunError, match="tune_tt_1.62, sample 2: no phase_dev_high_deg"):
        population.summary(tmp_path, ["tt"], 2, 2)


@pytest.mark.parametrize("low_tune, started, missing", [([HIGH_OFF, HIGH_OFF], 0, "2 (samples 1, 2)"),
                                                        ([HIGH_OFF, LOW], 1, "1 (sample 1)")])
def test_a_high_end_that_did_not_start_is_counted(tmp_path, low_tune, started, missing):
    whole_tree(tmp_path, low_tune={"tt": low_tune})
    text = population.summary(tmp_path, ["tt"], 2, 2)
    assert f"started_high {started} of 2 ({started / 2:.4f}; at least 0.95, missed), not started {missing}" in text
    assert f"f_high_mhz and phase_dev_high_deg: {started} started high, too few for a spread" in text
    assert f"started_high least share {started / 2:.4f} ({started} of 2 at tt; at least 0.95, missed)" in text
    assert "started_low  least share 1.0000 (2 of 2 at tt; at least 0.95, met)" in text


@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_least_tune_share_is_picked_at_either_corner_order(tmp_path, corners):
    low_tune = {"tt": [LOW] * 20, "ss_cold": [LOW] * 18 + [HIGH_OFF, HIGH_OFF]}
    tran = [TRAN, TRAN | {"phase_dev_deg": 1.2}] * 10
    whole_tree(tmp_path, corners=corners, tran=tran, tune=[TUNE] * 20, low_tune=low_tune)
    text = population.summary(tmp_path, list(corners), 2, 20)
    assert "tune     started_high 20 of 20 (1.0000; at least 0.95, met)" in text
    assert "tune     started_high 18 of 20 (0.9000; at least 0.95, missed), not started 2 (samples 19, 20)" in text
    assert f"tune at 1.62 V over {', '.join(corners)}" in text
    assert "started_high least share 0.9000 (18 of 20 at ss_cold; at least 0.95, missed)" in text
    assert "started_low  least share 1.0000 (20 of 20 at " in text


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_least_share_is_picked_in_either_order(order):
    values = {"tt": (39, 40), "ss_cold": (37, 40)}
    assert population.least_share({corner: values[corner] for corner in order}, "t") == ("ss_cold", 37, 40)
    with pytest.raises(RunError, match="no corner"):
        population.least_share({}, "t")


@pytest.mark.parametrize("count, total, verdict", [(1901, 2000, "met"), (1899, 2000, "missed"), (38, 40, "met"),
                                                   (37, 40, "missed"), (40, 40, "met"), (0, 40, "missed")])
def test_a_share_just_above_or_below_the_bar(count, total, verdict):
    assert population.share_verdict(count, total, 0.95) == verdict


@pytest.mark.parametrize("count, total, bar, message", [(41, 40, 0.95, "not a share of samples"),
                                                        (-1, 40, 0.95, "not a share of samples"),
                                                        (0, 0, 0.95, "not a share of samples"),
                                                        (38.0, 40, 0.95, "not a whole number"),
                                                        (True, 40, 0.95, "not a whole number"),
                                                        (38, 40, None, "not a share"),
                                                        (38, 40, 95, "not a share")])
def test_a_garbled_share_fails(count, total, bar, message):
    with pytest.raises(RunError, match=message):
        population.share_verdict(count, total, bar)


def test_a_yield_row_without_its_bound_fails(tmp_path):
    whole_tree(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text(runs.LIMITS.read_text().replace("min       = 0.95\n", "", 1))
    assert runs.limits("startup_yield", limits) == (None, None)
    with pytest.raises(RunError, match="startup_yield has no min"):
        population.summary(tmp_path, ["tt"], 2, 2, limits=limits)


def test_summary_fails_where_no_sample_started(tmp_path):
    whole_tree(tmp_path, startup=[not_started(), not_started()])
    with pytest.raises(RunError, match="startup_tt_1.62: phase_dev_deg: 0 values"):
        population.summary(tmp_path, ["tt"], 2, 2)


def test_the_command_line_fails_loudly_on_a_garbled_line(tmp_path, capsys):
    whole_tree(tmp_path)
    post(tmp_path / "tran_tt_1.8" / "spec" / "tran" / "tt_vdd_1.8_sample_2", "idd_ua = 90\n#garbled\n")
    assert population.main(["summary", str(tmp_path), "--corners", "tt", "--startup", "2", "--samples", "2"]) == 1
    assert "sample_2/post.log:2: unparsed line '#garbled'" in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()
    assert population.main(["check", str(tmp_path / "tran_tt_1.8"), "tran", "tt", "1.8", "2"]) == 1


def test_the_command_line_writes_the_summary(tmp_path, capsys):
    whole_tree(tmp_path)
    assert population.main(["check", str(tmp_path / "startup_tt_1.62"), "startup", "tt", "1.62", "2"]) == 0
    assert population.main(["summary", str(tmp_path), "--corners", "tt", "--startup", "2", "--samples", "2"]) == 0
    assert (tmp_path / "summary.txt").read_text() in capsys.readouterr().out


# ---------------------------------------------------------------------------
# records of the calls
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("status, returned", [(0, 0), (1, 0), (2, 1)])
def test_a_call_is_recorded_and_only_exits_0_and_1_pass(tmp_path, status, returned):
    log = tmp_path / "call.log"
    command = [sys.executable, "-c", f"print('row x'); raise SystemExit({status})"]
    assert runs.main([str(log), "--", *command]) == returned
    record = runs.read_record(log)
    assert record.exit == status and record.command.endswith(f"raise SystemExit({status})'")
    assert record.commit.split()[1] in ("clean", "dirty")
    assert log.read_text().splitlines()[2] == "row x"


def test_a_record_without_its_lines_fails(tmp_path):
    log = tmp_path / "call.log"
    log.write_text("command: signoff sim\ncommit: abc1234 clean\nrow x\n")
    with pytest.raises(RunError, match="'row x' is not the exit line"):
        runs.read_record(log)
    log.write_text("command: signoff sim\nexit: 0\n")
    with pytest.raises(RunError, match="no command, commit and exit lines"):
        runs.read_record(log)


def test_a_row_that_the_limits_lack_fails(tmp_path):
    assert runs.limits("phase_error") == (-3, 3)
    with pytest.raises(RunError, match="has no row phase_typo"):
        runs.limits("phase_typo")
