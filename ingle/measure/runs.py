# ---------------------------------------------------------------------------
# runs.py: records and figures of signoff sim run folders
# ---------------------------------------------------------------------------
import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bench
from .waves import MeasureError

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "qosc.limits.toml"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
RECORD = ("command", "commit", "exit")

# signoff sim exits 1 both where a run failed and where a row of the
# specification was missed, which a population or a crossing may do. Both
# are taken here, and a failed run shows as a run folder without figures.
ACCEPTED_EXITS = (0, 1)


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    command: str
    commit:  str
    exit:    int


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def read_post(path):
    """{name: number} of the 'name = number' lines that a post script printed,
    read by bench.read_figures without blank lines. A log without figures is
    an error."""
    try:
        found = bench.read_figures(path, FIGURE, blank_lines=False)
    except MeasureError as error:
        raise RunError(str(error)) from None
    if not found:
        raise RunError(f"{path}: no figures")
    return found


def need(figures, names, where):
    """The named figures, each of which must be there."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def flag(figures, name, where):
    """A 0 or 1 figure as a bool."""
    value = need(figures, (name,), where)[0]
    if value not in (0, 1):
        raise RunError(f"{where}: {name} is {value:g}, not 0 or 1")
    return value == 1


def run_folders(folder, bench):
    """{run name: figures} of every run folder of one bench in a signoff sim
    output folder. A run without figures is an error."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise RunError(f"{runs}: no such folder")
    found = {place.name: read_post(place / "post.log") for place in sorted(runs.iterdir()) if place.is_dir()}
    if not found:
        raise RunError(f"{runs}: no run folders")
    return found


def samples(folder, bench, corner, vdd, count):
    """{sample number: figures} of the mismatch runs of one corner and supply,
    which must be exactly samples 1 to count."""
    if count < 1:
        raise RunError(f"{folder}: {count} samples asked for, at least 1 is needed")
    pattern = re.compile(rf"{re.escape(corner)}_vdd_{re.escape(f'{vdd:g}')}_sample_(\d+)")
    found = {}
    for name, figures in run_folders(folder, bench).items():
        hit = pattern.fullmatch(name)
        if hit:
            found[int(hit.group(1))] = figures
    if not found:
        raise RunError(f"{folder}/spec/{bench}: no sample of {corner} at {vdd:g} V")
    wanted = set(range(1, count + 1))
    if set(found) != wanted:
        missing, extra = sorted(wanted - set(found)), sorted(set(found) - wanted)
        raise RunError(f"{folder}/spec/{bench}: samples of {corner} at {vdd:g} V are not 1 to {count}"
                       + f"; missing {numbers(missing, 20)}" * bool(missing)
                       + f"; unexpected {numbers(extra, 20)}" * bool(extra))
    return dict(sorted(found.items()))


def numbers(values, shown=None):
    """Sample numbers as a list, the first shown of them where shown is given."""
    values = list(values)
    words = [str(value) for value in values[:shown]]
    if len(words) < len(values):
        words.append(f"and {len(values) - len(words)} more")
    return ", ".join(words) or "none"


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------
def spec_row(name, path=LIMITS):
    """The [[spec]] entry of a row of the specification."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    for row in table.get("spec", []):
        if row.get("name") == name:
            return row
    raise RunError(f"{path} has no row {name}")


def limits(name, path=LIMITS):
    """(min, max) of a row of the specification, None where it has no bound."""
    row = spec_row(name, path)
    return row.get("min"), row.get("max")


# ---------------------------------------------------------------------------
# record of one call
# ---------------------------------------------------------------------------
def commit(root=ROOT):
    """Short commit of the tree and 'clean' or 'dirty' (tracked files)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git cannot name the commit: {error}") from None
    return f"{head.stdout.strip()} {'dirty' if status.stdout.strip() else 'clean'}"


def read_record(path):
    """The command, commit and exit status that call() wrote in a log."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file, so the call was not made") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read: {error}") from None
    found = {}
    for key, line in zip(RECORD, (lines[:1] + lines[1:2] + lines[-1:]) if len(lines) >= 3 else []):
        word, _, value = line.partition(": ")
        if word != key or not value:
            raise RunError(f"{path}: '{line}' is not the {key} line")
        found[key] = value
    if len(found) != len(RECORD):
        raise RunError(f"{path}: no command, commit and exit lines")
    if not re.fullmatch(r"-?\d+", found["exit"]):
        raise RunError(f"{path}: exit '{found['exit']}' is not a number")
    return Record(found["command"], found["commit"], int(found["exit"]))


def call(log, command, root=ROOT):
    """Run command, writing it, the commit, its output and its exit status to
    log, and return the exit status."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    words = shlex.join(command)
    print(words, flush=True)
    with open(log, "w", encoding="utf-8") as stream:
        stream.write(f"command: {words}\ncommit: {commit(root)}\n")
        stream.flush()
        try:
            done = subprocess.run(command, cwd=root, stdout=stream, stderr=subprocess.STDOUT)
            status = done.returncode
        except OSError as error:
            stream.write(f"{command[0]}: {error.strerror}\n")
            status = 127
        stream.write(f"exit: {status}\n")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.runs",
                                     description="Run one signoff call and record it in a log.")
    parser.add_argument("log", type=Path, help="log that receives the command, commit, output and exit status")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the call, after --")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command after --")
    try:
        status = call(args.log, command)
    except RunError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    lines = args.log.read_text(encoding="utf-8").splitlines()
    print("\n".join(lines[2:-1]))
    if status not in ACCEPTED_EXITS:
        print(f"runs: {command[0]} exited with {status}; see {args.log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
