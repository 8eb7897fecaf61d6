# ---------------------------------------------------------------------------
# crossings.py: summary of the crossing runs of make crossings
# ---------------------------------------------------------------------------
import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import population, runs
from .runs import RunError

CONFIG = runs.ROOT / "signoff" / "crossings.toml"

# figure, row of the specification, unit; a row that the specification
# marks stretch is reported apart
STARTUP_ROWS = (("phase_dev_deg", "phase_error", "deg"),)
TRAN_ROWS    = (("phase_dev_deg", "phase_error", "deg"), ("amp_ratio_db", "amp_ratio", "dB"),
                ("thd_io1_pct", "thd_io1", "%"), ("thd_io2_pct", "thd_io2", "%"))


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


def summary(folder, log, config=CONFIG, limits_path=runs.LIMITS):
    """The report text of the crossing runs in folder, made by the call in log."""
    record = runs.read_record(log)
    limits = {row: (runs.limits(row, limits_path), bool(runs.spec_row(row, limits_path).get("stretch")))
              for _, row, _ in STARTUP_ROWS + TRAN_ROWS}
    startup, tran = runs.run_folders(folder, "startup"), runs.run_folders(folder, "tran")
    found = []
    for crossing in crossings(config):
        run = f"{crossing.name}_vdd_{crossing.vdd:g}"
        for bench, figures in (("startup", startup), ("tran", tran)):
            if run not in figures:
                raise RunError(f"{folder}/spec/{bench}: no run {run}")
        found.append(crossing_lines(crossing, startup[run], tran[run], limits))
    head, _, state = record.commit.partition(" ")
    lines = ["qosc crossings on the extracted netlist, nominal sample (make crossings, outside CI)",
             f"commit {head}, tracked files {state} when the call was made",
             f"command: {record.command}  (exit {record.exit})", "",
             "Each crossing is judged against the specification's limits. A missed limit is reported here,",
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
    parser.add_argument("folder", type=Path, help="the call's signoff output folder")
    parser.add_argument("log", type=Path, help="the call's log, as ingle.measure.runs writes it")
    parser.add_argument("--out", type=Path, required=True, help="summary file")
    args = parser.parse_args(argv)
    try:
        text = summary(args.folder, args.log)
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
