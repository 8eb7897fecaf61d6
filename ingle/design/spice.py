# ---------------------------------------------------------------------------
# spice.py: corner headers and batch ngspice runs of the sizing
# ---------------------------------------------------------------------------
import dataclasses
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "qosc.limits.toml"
BENCHES = ROOT / "benches" / "sizing"

# The sizing runs two ngspice processes at once, one thread each, because
# the machine has two cores.
WORKERS = 2

# A hung simulator is a failed run, never a result.
TIMEOUT_S = 900

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
    r"Timestep too small|could not find a valid modelname|no such command|"
    r"Unable to open|Undefined parameter|Too (few|many) parameters|"
    r"measure .* failed|interrupted due to error", re.M)
VALUE  = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"

    def at(self, vdd):
        """The same corner at another supply."""
        return dataclasses.replace(self, vdd=vdd)


def corners(path=LIMITS):
    """The specification's corners, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def library():
    """The combined SKY130 model library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"no SKY130 model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SpiceError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1].strip("\"'"), words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def models(corner, mismatch=False):
    """Model cards of a corner. The kit pairs R and C corners with typical
    transistors only, so the passive parameter files are swapped here."""
    lines = list(_section(library(), corner.process + ("_mm" if mismatch else "")))
    if corner.res != "typ" or corner.cap != "typ":
        swapped = []
        for line in lines:
            line = line.replace("parameters_res_nom", f"parameters_res_{corner.res}")
            line = line.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
            line = line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
            swapped.append(line)
        if swapped == lines:
            raise SpiceError(f"section {corner.process} names no passive corner to swap")
        lines = swapped
    return lines


def header(corner, seed=None):
    """Models, temperature and supply of one corner; a seed draws one mismatch sample."""
    lines = models(corner, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def deck(name, fields):
    """A bench of benches/sizing with its fields, marked @NAME@, filled.
    ngspice uses $ and braces itself, so the fields take at signs."""
    path = BENCHES / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read bench {path}: {error}") from None
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise SpiceError(f"bench {name} has unfilled fields: {', '.join(left)}")
    return text


def bench_body(deck, netlists):
    """A signoff bench deck as a body for run(): its title line and .end
    dropped, and the netlists that signoff would supply included."""
    lines = deck.split("\n", 1)
    if len(lines) < 2 or not lines[0].startswith("*"):
        raise SpiceError("a bench deck starts with a title line")
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return includes + lines[1].replace(".end\n", "")


def values(text):
    """{name: value} of the 'name = number' lines; a line that names a
    figure but holds no number is an error."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            number = float(word)
        except ValueError:
            raise SpiceError(f"unparsed figure line: {name} = {word}") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is {word}")
        found[name.lower()] = number
    return found


def run(body, folder, corner, title="sizing run", seed=None, figures=()):
    """Run one deck body at a corner in its own folder and return its figures.
    Every name in figures must be printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(f"* {title} at {corner.name}\n{header(corner, seed)}{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.out").write_text(log)
    bad = ERROR.search(log)
    if bad or done.returncode != 0:
        line = log[bad.start():].split("\n")[0] if bad else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {line.strip()}")
    found = values(log)
    missing = [name for name in figures if name.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return found


def run_all(jobs):
    """Run (body, folder, corner, keywords) jobs two at a time, in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, body, folder, corner, **keywords) for body, folder, corner, keywords in jobs]
        return [future.result() for future in futures]
