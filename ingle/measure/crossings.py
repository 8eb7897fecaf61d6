# ---------------------------------------------------------------------------
# crossings.py: summary of the crossing runs of make crossings
# ---------------------------------------------------------------------------
import argparse
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import population, runs
from .runs import RunError

CONFIG = runs.ROOT / "signoff" / "crossings.toml"

# figure, row of the specification, unit; a row that the specification
# marks stretch is reported apart
STARTUP_ROWS = (("phase_dev_deg", "phase_error", "deg"),)
TRAN_ROWS    = (("phase_dev_deg", "phase_error", "deg"), ("amp_ratio_db", "amp_ratio", "dB"),
                ("thd_io1_pct", "thd_io1", "%"), ("thd_io2_pct", "thd_io2", "%"))

# The tune bench runs at one crossing and two supplies. Its start rows are
# specified at 1.62 V and are judged at 1.8 V too, because the use case asks
# for a start at every supply.
TUNE_CROSSING = "ss_hot"
TUNE_SUPPLIES = (1.62, 1.8)
TUNE_ROWS     = (("started_low", "tune_start_low"), ("started_high", "tune_start_high"))
TUNE_SHOWN    = ("f_high_mhz", "phase_dev_high_deg")


@dataclass(frozen=True)
class Crossing:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str

    def __str__(self):
        return f"{self.name} ({self.process}, {self.temp:g} C, {self.vdd:g} V, res {self.res}, cap {self.cap})"


def crossings(path=CONFIG):
    """The [[corner]] entries of the crossing configuration, in order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Crossing(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise RunError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise RunError(f"{path} names no corner")
    return found


def judge(value, bounds):
    """'met' where value lies within (min, max), either of which may be None."""
    low, high = bounds
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "met" if inside else "missed"


def bound_words(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def figure_line(bench, figure, value, unit, row, limit):
    """(verdict, line) of one figure; limit is the row's (bounds, stretch)."""
    bounds, stretch = limit
    verdict = judge(value, bounds)
    kind = "stretch " if stretch else ""
    return verdict, f"  {bench:8} {figure:14} {value:+9.3f} {unit:4} {verdict} ({kind}{row} {bound_words(bounds)})"


def crossing_lines(crossing, startup, tran, limits):
    """Report lines of one crossing and the binding items it missed."""
    lines, missed = [str(crossing)], []
    where = f"{crossing.name} startup"
    kind = population.startup_class(startup, where)
    lines.append(f"  startup  started        {int(kind == 'started'):9d}      "
                 + ("met (started)" if kind == "started" else f"missed (started; {kind})"))
    if kind != "started":
        missed.append(f"{crossing.name}: startup did not start ({kind})")
    for figure, row, unit in STARTUP_ROWS if kind == "started" else ():
        verdict, line = figure_line("startup", figure, startup[figure], unit, row, limits[row])
        lines.append(line)
        if verdict == "missed":
            missed.append(f"{crossing.name}: startup {figure} {startup[figure]:+.3f} {unit}")
    if not population.tran_started(tran, f"{crossing.name} tran"):
        lines.append("  tran     started                0      missed (tran prints no phase, amplitude or THD)")
        missed.append(f"{crossing.name}: tran did not start")
        return lines, missed
    runs.need(tran, [figure for figure, _, _ in TRAN_ROWS], f"{crossing.name} tran")
    for figure, row, unit in TRAN_ROWS:
        verdict, line = figure_line("tran", figure, tran[figure], unit, row, limits[row])
        lines.append(line)
        if verdict == "missed" and not limits[row][1]:
            missed.append(f"{crossing.name}: tran {figure} {tran[figure]:+.3f} {unit}")
    extra = [f"{name} {tran[name]:.4g}" for name in ("freq_mhz", "idd_ua") if name in tran]
    if extra:
        lines.append(f"  tran     {', '.join(extra)} (shown only: freq_typ is judged at tt, supply_current at 1.8 V)")
    return lines, missed


def tune_lines(crossing, vdd, figures, limits, specified):
    """Report lines of the tune run of a crossing at one supply and the binding
    items it missed; specified is the supply of each start row, or None."""
    where = f"{crossing.name} tune at {vdd:g} V"
    ends = dict(zip((figure for figure, _ in TUNE_ROWS), population.tune_started(figures, where)))
    lines, missed = [f"{replace(crossing, vdd=vdd)}, tune bench"], []
    for figure, row in TUNE_ROWS:
        bounds, stretch = limits[row]
        value = int(ends[figure])
        verdict = judge(value, bounds)
        note = ""
        if specified[row] is not None and vdd != specified[row]:
            note = (f", specified at {specified[row]:g} V and judged here too because the use case asks for a start "
                    "at every supply")
        kind = "stretch " if stretch else ""
        lines.append(f"  tune     {figure:14} {value:9d}      {verdict} ({kind}{row} {bound_words(bounds)}{note})")
        if verdict == "missed" and not stretch:
            missed.append(f"{crossing.name}: tune {figure} {value} at {vdd:g} V")
    if ends["started_high"]:
        high, phase = runs.need(figures, TUNE_SHOWN, where)
        lines.append(f"  tune     f_high_mhz {high:.4g}, phase_dev_high_deg {phase:+.3f} "
                     "(shown only: tune_high and tune_phase_high are judged at tt, 1.8 V)")
    return lines, missed


def summary(folder, log, tune_folder, tune_log, config=CONFIG, limits_path=runs.LIMITS):
    """The report text of the crossing runs in folder and of the tune runs in
    tune_folder, made by the calls in log and tune_log."""
    records = [runs.read_record(log), runs.read_record(tune_log)]
    commits = sorted({record.commit for record in records})
    if len(commits) != 1:
        raise RunError(f"the calls were made at different commits: {', '.join(commits)}")
    rows = [row for _, row, _ in STARTUP_ROWS + TRAN_ROWS] + [row for _, row in TUNE_ROWS]
    limits = {row: (runs.limits(row, limits_path), bool(runs.spec_row(row, limits_path).get("stretch")))
              for row in rows}
    specified = {row: runs.spec_row(row, limits_path).get("at", {}).get("vdd") for _, row in TUNE_ROWS}

    # crossing runs
    startup, tran = runs.run_folders(folder, "startup"), runs.run_folders(folder, "tran")
    found = []
    listed = crossings(config)
    for crossing in listed:
        run = f"{crossing.name}_vdd_{crossing.vdd:g}"
        for bench, figures in (("startup", startup), ("tran", tran)):
            if run not in figures:
                raise RunError(f"{folder}/spec/{bench}: no run {run}")
        found.append(crossing_lines(crossing, startup[run], tran[run], limits))

    # tune runs
    tuned = {crossing.name: crossing for crossing in listed}.get(TUNE_CROSSING)
    if tuned is None:
        raise RunError(f"{config} has no crossing {TUNE_CROSSING} for the tune bench")
    tune_runs = runs.run_folders(tune_folder, "tune")
    for vdd in TUNE_SUPPLIES:
        run = f"{tuned.name}_vdd_{vdd:g}"
        if run not in tune_runs:
            raise RunError(f"{tune_folder}/spec/tune: no run {run}")
        found.append(tune_lines(tuned, vdd, tune_runs[run], limits, specified))

    head, _, state = commits[0].partition(" ")
    lines = ["qosc crossings on the extracted netlist, nominal sample (make crossings, outside CI)",
             f"commit {head}, tracked files {state} when the calls were made"]
    lines += [f"command: {record.command}  (exit {record.exit})" for record in records]
    lines += ["", "Each crossing is judged against the specification's limits. A missed limit is reported here,",
              "and it does not fail make crossings.", ""]
    missed = []
    for crossing_text, crossing_missed in found:
        lines += crossing_text + [""]
        missed += crossing_missed
    lines.append("binding limits missed: " + ("none" if not missed else str(len(missed))))
    lines += [f"  {item}" for item in missed]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.crossings",
                                     description="Summary of the crossing runs of make crossings.")
    parser.add_argument("folder", type=Path, help="the crossing call's signoff output folder")
    parser.add_argument("log", type=Path, help="the crossing call's log, as ingle.measure.runs writes it")
    parser.add_argument("--tune", type=Path, nargs=2, required=True, metavar=("FOLDER", "LOG"),
                        help="the tune call's signoff output folder and log")
    parser.add_argument("--out", type=Path, required=True, help="summary file")
    args = parser.parse_args(argv)
    try:
        text = summary(args.folder, args.log, *args.tune)
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
