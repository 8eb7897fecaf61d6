# ---------------------------------------------------------------------------
# population.py: summary of the mismatch runs of make mc
# ---------------------------------------------------------------------------
import argparse
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy import stats

from . import envelope, runs
from .runs import RunError

LOW_VDD     = 1.62
NOMINAL_VDD = 1.8

# bench and supply of each call at a corner; startup takes its own count
CALLS       = (("startup", LOW_VDD), ("tran", LOW_VDD), ("tran", NOMINAL_VDD), ("tune", NOMINAL_VDD),
               ("tune", LOW_VDD))
TUNE_ENDS   = ("started_high", "started_low")
CLASSES     = ("damped", "too slow", "io2 short")
CLASS_WORDS = {"damped":    "damped (io1 shrinking, or no oscillation found)",
               "too slow":  f"too slow (io1 growing, under {envelope.STARTED_SHARE:g} of the expected amplitude)",
               "io2 short": "io2 short (io1 grown past both bounds, io2 not)"}


@dataclass(frozen=True)
class Spread:
    count: int
    mean:  float
    sigma: float

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def low(self):
        return self.mean - 3 * self.sigma


def name(bench, corner, vdd):
    """Folder and log name of one call."""
    return f"{bench}_{corner}_{vdd:g}"


# ---------------------------------------------------------------------------
# figures of one sample
# ---------------------------------------------------------------------------
def startup_class(figures, where=""):
    """'started', or why a start-up sample did not start: 'damped' where io1
    shrank over the last cycles or no oscillation was found, 'too slow'
    where io1 grew but stayed under the started share of the expected
    amplitude, 'io2 short' where io1 passed both bounds and io2 did not."""
    started = runs.flag(figures, "started", where)
    oscillating = runs.flag(figures, "oscillating", where)
    runs.need(figures, ("tail_rms_ua",), where)
    if started and not oscillating:
        raise RunError(f"{where}: started without an oscillation")
    if oscillating:
        ratio, share = runs.need(figures, ("growth_ratio", "amp_share"), where)
    if started:
        runs.need(figures, ("phase_dev_deg",), where)
        return "started"
    if not oscillating or ratio < 1:
        return "damped"
    if share < envelope.STARTED_SHARE:
        return "too slow"
    return "io2 short"


def tran_started(figures, where=""):
    """Whether a tran sample started; one that did prints only started = 0."""
    if "started" in figures:
        if figures["started"] != 0 or len(figures) != 1:
            raise RunError(f"{where}: started = {figures['started']:g} beside {len(figures) - 1} other figures")
        return False
    runs.need(figures, ("phase_dev_deg", "amp_ratio_db", "idd_ua"), where)
    return True


def tune_started(figures, where=""):
    """(low, high): whether each tuning end started, with its frequency."""
    ends = []
    for end in ("low", "high"):
        started = runs.flag(figures, f"started_{end}", where)
        if started:
            runs.need(figures, (f"f_{end}_mhz",), where)
        ends.append(started)
    return tuple(ends)


# ---------------------------------------------------------------------------
# statistics
# ---------------------------------------------------------------------------
def spread(values, what):
    """Mean and sample sigma; fewer than two values is an error."""
    values = list(values)
    if len(values) < 2:
        raise RunError(f"{what}: {len(values)} values, a sigma needs 2 or more")
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values))


def extreme(found, figure, pick, what):
    """(value, sample) of the greatest (pick=max) or least (pick=min) figure
    over {sample: figures} that hold it; none is an error."""
    held = [(figures[figure], number) for number, figures in found.items() if figure in figures]
    if not held:
        raise RunError(f"{what}: no sample gives {figure}")
    return pick(held, key=lambda pair: pair[0])


def least_share(counts, what):
    """(corner, count, total) of the least share count / total over
    {corner: (count, total)}; the first corner wins a tie, and none is an error."""
    if not counts:
        raise RunError(f"{what}: no corner to pick a least share from")
    return min(((corner, count, total) for corner, (count, total) in counts.items()),
               key=lambda entry: entry[1] / entry[2])


def share_verdict(count, total, bar):
    """'met' where count of total samples is a share of at least bar, else
    'missed'."""
    for value in (count, total):
        if isinstance(value, bool) or not isinstance(value, int):
            raise RunError(f"the count {value!r} is not a whole number")
    if not 0 <= count <= total or total < 1:
        raise RunError(f"{count} of {total} is not a share of samples")
    if isinstance(bar, bool) or not isinstance(bar, (int, float)) or not 0 < bar <= 1:
        raise RunError(f"the bar {bar!r} is not a share")
    return "met" if count / total >= bar else "missed"


def beyond(found, figure, low, high):
    """Samples whose figure lies outside low to high."""
    return [number for number, figures in found.items() if figure in figures and not low <= figures[figure] <= high]


def whole_counts(total, failed):
    """total and failed must be whole numbers with 0 <= failed < total."""
    for value, what in ((total, "total"), (failed, "failed")):
        if isinstance(value, bool) or not isinstance(value, int):
            raise RunError(f"the {what} count {value!r} is not a whole number")
    if not 0 <= failed < total:
        raise RunError(f"{failed} failed of {total}: a tail needs 0 or more failed and one started")


def sigma_at(share, eps_eq, eps_need):
    """sigma(eps) of a normal eps about eps_eq that leaves the share under
    eps_need; a share of a half or more is no tail."""
    for value, what in ((eps_eq, "eps_eq"), (eps_need, "eps_need")):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RunError(f"{what} {value!r} is not a number")
    if eps_eq <= eps_need:
        raise RunError(f"eps_eq {eps_eq:g} is not above the eps {eps_need:g} that a start needs")
    if share >= 0.5:
        raise RunError(f"a failing share of {share:.3g} is no tail above eps_need")
    return (eps_eq - eps_need) / statistics.NormalDist().inv_cdf(1 - share)


def failing_bound(total, failed, confidence=0.95):
    """One-sided upper bound, at the confidence, of the share that fails
    when failed of total samples failed (Clopper-Pearson); with no failure
    it is 1 - (1 - confidence) ** (1 / total)."""
    whole_counts(total, failed)
    if not 0 < confidence < 1:
        raise RunError(f"confidence {confidence!r} is not between 0 and 1")
    return float(stats.beta.ppf(confidence, failed + 1, total - failed))


def sigma_bound_from_tail(total, failed, eps_eq, eps_need, confidence=0.95):
    """Greatest sigma(eps), at the confidence, of a normal eps about eps_eq
    whose share under eps_need stays within what failed of total allow. It
    serves where no sample failed, which gives no sigma_from_tail."""
    return sigma_at(failing_bound(total, failed, confidence), eps_eq, eps_need)


def sigma_from_tail(total, failed, eps_eq, eps_need):
    """sigma(eps) of a normal eps about eps_eq that leaves failed of total
    samples under eps_need, the eps a sample needs to start within the
    bench. At least one sample must fail, and fewer than half."""
    whole_counts(total, failed)
    if not failed:
        raise RunError(f"0 failed of {total}: a tail figure needs at least one failed (sigma_bound_from_tail)")
    return sigma_at(failed / total, eps_eq, eps_need)


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def counted(numbers):
    """A count of samples with their numbers, as '2 (samples 3, 7)'."""
    numbers = list(numbers)
    if not numbers:
        return "0"
    return f"{len(numbers)} (sample{'s' * (len(numbers) > 1)} {runs.numbers(numbers)})"


def phase_line(found, where, bounds):
    low, high = bounds
    values = spread((figures["phase_dev_deg"] for figures in found.values()), f"{where}: phase_dev_deg")
    outside = beyond(found, "phase_dev_deg", low, high)
    return (f"phase_dev_deg over {values.count} started: mean {values.mean:+.3f}, sigma {values.sigma:.3f}, "
            f"mean+3sigma {values.high:+.3f}, mean-3sigma {values.low:+.3f} deg; "
            f"beyond {low:g} to {high:+g} deg {counted(outside)}")


def startup_lines(found, where, bounds, yield_min):
    classes = {number: startup_class(figures, f"{where}, sample {number}") for number, figures in found.items()}
    started = {number: found[number] for number, kind in classes.items() if kind == "started"}
    lines = [f"startup  started {len(started)} of {len(found)} ({len(started) / len(found):.4f}; "
             f"startup_yield at least {yield_min:g})"]
    for kind in CLASSES:
        failed = [number for number, found_kind in classes.items() if found_kind == kind]
        lines.append(f"         {CLASS_WORDS[kind]}: {counted(failed)}")
    lines.append("         " + phase_line(started, where, bounds))
    return lines


def tran_lines(found, where, bounds, supply_max, vdd):
    started = {number: figures for number, figures in found.items()
               if tran_started(figures, f"{where}, sample {number}")}
    missing = sorted(set(found) - set(started))
    lines = [f"tran     started {len(started)} of {len(found)}, not started {counted(missing)}",
             "         " + phase_line(started, where, bounds)]
    if vdd == NOMINAL_VDD:
        supply = spread((figures["idd_ua"] for figures in started.values()), f"{where}: idd_ua")
        lines.append(f"         idd_ua over {supply.count} started: mean {supply.mean:.3f}, sigma {supply.sigma:.3f}, "
                     f"mean+3sigma {supply.high:.3f} uA (supply_current at most {supply_max:g})")
    return lines


def tune_lines(found, where, low_max, high_min):
    ends = {number: tune_started(figures, f"{where}, sample {number}") for number, figures in found.items()}
    failing = [number for number, both in ends.items() if not all(both)]
    low_value, low_sample = extreme(found, "f_low_mhz", max, where)
    high_value, high_sample = extreme(found, "f_high_mhz", min, where)
    low_count = sum(low for low, _ in ends.values())
    high_count = sum(high for _, high in ends.values())
    return [f"tune     started at both ends {len(found) - len(failing)} of {len(found)}, failing {counted(failing)}",
            f"         f_low_mhz max {low_value:.4f} (sample {low_sample}, of {low_count} started low; "
            f"tune_low at most {low_max:g}), f_high_mhz min {high_value:.4f} (sample {high_sample}, "
            f"of {high_count} started high; tune_high at least {high_min:g})"]


def spread_line(values, figure, unit, form, where):
    found = spread(values, f"{where}: {figure}")
    return (f"{figure} mean {found.mean:{form}}, sigma {found.sigma:{form.lstrip('+')}}, "
            f"mean-3sigma {found.low:{form}}, mean+3sigma {found.high:{form}} {unit}")


def low_tune_counts(found, where):
    """{flag: samples where it is 1} of the 1.62 V tune samples; a sample
    without both flags is an error, one that did not start is counted."""
    ends = {number: tune_started(figures, f"{where}, sample {number}") for number, figures in found.items()}
    return {"started_low":  [number for number, (low, _) in ends.items() if low],
            "started_high": [number for number, (_, high) in ends.items() if high]}


def low_tune_lines(found, where, yield_min):
    started = low_tune_counts(found, where)
    lines = []
    for flag in TUNE_ENDS:
        count, missing = len(started[flag]), sorted(set(found) - set(started[flag]))
        verdict = share_verdict(count, len(found), yield_min)
        lines.append(f"{flag:12} {count} of {len(found)} ({count / len(found):.4f}; at least {yield_min:g}, "
                     f"{verdict}), not started {counted(missing)}")
    lines.append(f"each share is held to the {yield_min:g} of startup_yield, the bar asked of this population; "
                 f"the rows tune_start_low and tune_start_high hold the nominal sample at {LOW_VDD:g} V")

    # the high end of the samples that started there
    high = {number: found[number] for number in started["started_high"]}
    for number, figures in high.items():
        runs.need(figures, ("f_high_mhz", "phase_dev_high_deg"), f"{where}, sample {number}")
    if len(high) < 2:
        lines.append(f"f_high_mhz and phase_dev_high_deg: {len(high)} started high, too few for a spread")
    else:
        lines += [f"over {len(high)} started high: "
                  + spread_line((figures["f_high_mhz"] for figures in high.values()), "f_high_mhz", "MHz", ".4f", where)
                  + "; " + spread_line((figures["phase_dev_high_deg"] for figures in high.values()),
                                       "phase_dev_high_deg", "deg", "+.3f", where),
                  f"(shown only: tune_high and tune_phase_high are judged at tt, {NOMINAL_VDD:g} V)"]
    return ["tune     " + lines[0]] + ["         " + line for line in lines[1:]]


def least_lines(groups, corners, yield_min):
    """The least share of each start flag of the 1.62 V tune runs over the
    corners."""
    lines = ["", f"tune at {LOW_VDD:g} V over {', '.join(corners)}"]
    for flag in TUNE_ENDS:
        counts = {}
        for corner in corners:
            label = name("tune", corner, LOW_VDD)
            counts[corner] = (len(low_tune_counts(groups[label], label)[flag]), len(groups[label]))
        corner, count, total = least_share(counts, f"tune {flag}")
        lines.append(f"  {flag:12} least share {count / total:.4f} ({count} of {total} at {corner}; "
                     f"at least {yield_min:g}, {share_verdict(count, total, yield_min)})")
    return lines


def summary(root, corners, startup_count, count, limits=runs.LIMITS):
    """The report text of the runs under root."""
    root = Path(root)
    if not corners:
        raise RunError("no corners named")
    startup_bounds, tran_bounds = runs.limits("phase_error_mc", limits), runs.limits("phase_error", limits)
    yield_min = runs.limits("startup_yield", limits)[0]
    if yield_min is None:
        raise RunError("the row startup_yield has no min")
    supply_max = runs.limits("supply_current", limits)[1]
    low_max, high_min = runs.limits("tune_low", limits)[1], runs.limits("tune_high", limits)[0]

    # every call first, so that a missing one stops the report
    records, groups = {}, {}
    for corner in corners:
        for bench, vdd in CALLS:
            label = name(bench, corner, vdd)
            records[label] = runs.read_record(root / f"{label}.log")
            groups[label] = runs.samples(root / label, bench, corner, vdd, startup_count if bench == "startup" else count)
    commits = sorted({record.commit for record in records.values()})
    if len(commits) != 1:
        raise RunError(f"the calls were made at different commits: {', '.join(commits)}")
    head, _, state = commits[0].partition(" ")

    lines = ["qosc mismatch population on the extracted netlist (make mc, outside CI)",
             f"commit {head}, tracked files {state} when the calls were made", "", "commands (exit status)"]
    lines += [f"  {record.command}  ({record.exit})" for record in records.values()]
    for corner in corners:
        for vdd in (LOW_VDD, NOMINAL_VDD):
            lines += ["", f"{corner}, {vdd:g} V"]
            for bench, at in CALLS:
                if at != vdd:
                    continue
                label = name(bench, corner, vdd)
                found = groups[label]
                if bench == "startup":
                    lines += ["  " + line for line in startup_lines(found, label, startup_bounds, yield_min)]
                elif bench == "tran":
                    lines += ["  " + line for line in tran_lines(found, label, tran_bounds, supply_max, vdd)]
                elif vdd == LOW_VDD:
                    lines += ["  " + line for line in low_tune_lines(found, label, yield_min)]
                else:
                    lines += ["  " + line for line in tune_lines(found, label, low_max, high_min)]
    lines += least_lines(groups, corners, yield_min)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.population",
                                     description="Summary of the mismatch runs of make mc.")
    commands = parser.add_subparsers(dest="action", required=True)
    check = commands.add_parser("check", help="every run of one call gave its figures")
    check.add_argument("folder", type=Path, help="the call's signoff output folder")
    check.add_argument("bench", choices=("startup", "tran", "tune"))
    check.add_argument("corner")
    check.add_argument("vdd", type=float)
    check.add_argument("samples", type=int)
    report = commands.add_parser("summary", help="write summary.txt in the folder and print it")
    report.add_argument("folder", type=Path, help="folder that holds each call's output folder and log")
    report.add_argument("--corners", nargs="+", required=True)
    report.add_argument("--startup", type=int, required=True, help="samples of each start-up call")
    report.add_argument("--samples", type=int, required=True, help="samples of each tran and tune call")
    args = parser.parse_args(argv)

    try:
        if args.action == "check":
            found = runs.samples(args.folder, args.bench, args.corner, args.vdd, args.samples)
            judge = {"startup": startup_class, "tran": tran_started, "tune": tune_started}[args.bench]
            for number, figures in found.items():
                judge(figures, f"{args.folder}, sample {number}")
            print(f"population: {args.folder}: {len(found)} samples, each with its figures")
            return 0
        text = summary(args.folder, args.corners, args.startup, args.samples)
    except RunError as error:
        print(f"population: {error}", file=sys.stderr)
        return 1
    (args.folder / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
