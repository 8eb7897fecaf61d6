# ---------------------------------------------------------------------------
# fit.py: square-law and Pelgrom fits of the kit devices
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy

from . import spice

OUT     = spice.ROOT / "design" / "kit_fit.toml"
WORKDIR = spice.ROOT / "build" / "fit"

CORNERS   = ("tt", "ss_cold", "ff_hot")
DENSITIES = (0.125, 0.25, 0.5, 1, 2, 4, 8, 16)
SIZES     = ((0.5, 0.5), (1, 1), (2, 2), (4, 4))
SAMPLES   = 150
EPSILON0  = 8.8541878128e-12

# model: kit device, Pelgrom deck nodes (d g s b)
DEVICES = {"n": ("sky130_fd_pr__nfet_01v8", "dn gn 0 0"),
           "p": ("sky130_fd_pr__pfet_01v8", "dp gp vdd vdd")}

# per-density columns of a corner table
COLUMNS = ("vgs", "kp_op", "vt_op", "gm_id", "vdsat", "gds_id", "cgg_area")

MODEL_KEYS   = ("device", "bin", "u0", "toxe", "epsrox", "tnom", "kp_hand")
CORNER_KEYS  = ("process", "temp", "vdd", "w_um", "l_um", "vds") + COLUMNS
PELGROM_KEYS = ("section", "seed", "samples", "vgs", "vds", "w_um", "l_um", "sigma_vt_mv",
                "sigma_current_pct", "gm_id", "sigma_beta_pct", "avt_mv_um", "abeta_pct_um")


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def label(density):
    return f"{density:g}"


def kprime_figures():
    names = [f"{model}_{key}" for model in DEVICES for key in ("w", "l", "vds")]
    for model in DEVICES:
        for quantity in ("vgs", "gm", "gds", "vdsat", "cgg"):
            names += [f"{model}_{quantity}_{label(density)}" for density in DENSITIES]
    return names


def pelgrom_devices():
    lines = []
    for model, (device, nodes) in DEVICES.items():
        for size, (width, length) in enumerate(SIZES, 1):
            for index in range(1, SAMPLES + 1):
                lines.append(f"X{model}{size}_{index} {nodes} {device} w={width:g} l={length:g}")
    return "\n".join(lines)


def pelgrom_figures():
    names = [f"{model}_{key}" for model in DEVICES for key in ("vgs", "vds")]
    for model in DEVICES:
        for size in range(1, len(SIZES) + 1):
            for index in range(1, SAMPLES + 1):
                names += [f"{model}{size}_{index}_{quantity}" for quantity in ("vth", "id", "gm")]
    return names


# ---------------------------------------------------------------------------
# model card
# ---------------------------------------------------------------------------
def card(corner, device, width, length):
    """u0, toxe, epsrox and tnom of the kit bin that holds one W, L (m)."""
    includes = [line.split(None, 1)[1] for line in spice.models(corner) if line.startswith(".include ")]
    found = [Path(path) for path in includes if Path(path).name == "models_fet.spice"]
    if not found:
        raise FitError(f"section {corner.process} includes no models_fet.spice")
    text = found[0].read_text()

    # bin that holds W, L
    subcircuit = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not subcircuit:
        raise FitError(f"{found[0]} has no subcircuit {device}")

    bins = []
    for block in re.split(r"^\.model\s+", subcircuit[0], flags=re.M)[1:]:
        name = block.split()[0]
        pairs = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", block.replace("\n+", " ")))
        try:
            limits = [float(pairs[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise FitError(f"{device} bin {name} has no numeric size limits") from None
        if limits[0] <= length < limits[1] and limits[2] <= width < limits[3]:
            bins.append((name, pairs))
    if len(bins) != 1:
        raise FitError(f"{device} has {len(bins)} bins for W = {width:g} m, L = {length:g} m")

    # card values
    name, pairs = bins[0]
    values = {"bin": name}
    for key in ("u0", "toxe", "epsrox", "tnom"):
        try:
            values[key] = float(pairs[key])
        except (KeyError, ValueError):
            raise FitError(f"{device} bin {name} has no numeric {key}") from None
    # BSIM4 reads a u0 above 1 in cm2/Vs, a unit this fit does not convert.
    if values["u0"] >= 1:
        raise FitError(f"{device} bin {name} gives u0 = {values['u0']:g} in cm2/Vs")
    values["kp_hand"] = values["u0"] * values["epsrox"] * EPSILON0 / values["toxe"]
    return values


# ---------------------------------------------------------------------------
# fits
# ---------------------------------------------------------------------------
def square_law(figures, model):
    """Per-density columns of one model from the kprime figures."""
    width   = figures[f"{model}_w"] * 1e6
    length  = figures[f"{model}_l"] * 1e6
    squares = width / length
    table   = {"w_um": width, "l_um": length, "vds": figures[f"{model}_vds"]}
    columns = {name: [] for name in COLUMNS}
    for density in DENSITIES:
        at = {quantity: figures[f"{model}_{quantity}_{label(density)}"]
              for quantity in ("vgs", "gm", "gds", "vdsat", "cgg")}
        current = density * 1e-6 * squares
        columns["vgs"].append(at["vgs"])
        columns["kp_op"].append(at["gm"] ** 2 / (2 * current * squares))
        columns["vt_op"].append(at["vgs"] - 2 * current / at["gm"])
        columns["gm_id"].append(at["gm"] / current)
        columns["vdsat"].append(at["vdsat"])
        columns["gds_id"].append(at["gds"] / current)
        columns["cgg_area"].append(at["cgg"] / (width * length))
    table.update(columns)
    return table


def pelgrom(figures, model):
    """Threshold and current-factor spread of one model, per size and fitted."""
    columns = {"sigma_vt_mv": [], "sigma_current_pct": [], "gm_id": [], "sigma_beta_pct": []}
    for size, (width, length) in enumerate(SIZES, 1):
        sample = {quantity: numpy.array([figures[f"{model}{size}_{index}_{quantity}"]
                                         for index in range(1, SAMPLES + 1)])
                  for quantity in ("vth", "id", "gm")}
        shift = sample["vth"] - sample["vth"].mean()
        ratio = sample["id"] / sample["id"].mean() - 1
        if not shift.any():
            raise FitError(f"{model} W = {width:g} um, L = {length:g} um shows no threshold "
                           "spread, so the mismatch section was not applied")

        # The current spread left after a linear and a quadratic threshold
        # term is the current-factor spread. The quadratic term keeps the
        # square-law curvature of large threshold shifts out of it.
        terms = numpy.column_stack([numpy.ones(SAMPLES), shift, shift ** 2])
        coefficients = numpy.linalg.lstsq(terms, ratio, rcond=None)[0]
        residual = ratio - terms @ coefficients

        columns["sigma_vt_mv"].append(float(shift.std(ddof=1)) * 1e3)
        columns["sigma_current_pct"].append(float(ratio.std(ddof=1)) * 100)
        columns["gm_id"].append(float((sample["gm"] / sample["id"]).mean()))
        columns["sigma_beta_pct"].append(math.sqrt(float((residual ** 2).sum()) / (SAMPLES - 3)) * 100)

    # Every size has the same sample count and so the same relative error,
    # and the least-squares Pelgrom coefficient is then the mean of the
    # per-size sigma times sqrt(W L).
    roots = numpy.sqrt([width * length for width, length in SIZES])
    table = {"vgs": figures[f"{model}_vgs"], "vds": figures[f"{model}_vds"],
             "w_um": [float(width) for width, _ in SIZES], "l_um": [float(length) for _, length in SIZES]}
    table.update(columns)
    table["avt_mv_um"]    = float((numpy.array(columns["sigma_vt_mv"]) * roots).mean())
    table["abeta_pct_um"] = float((numpy.array(columns["sigma_beta_pct"]) * roots).mean())
    return table


def fit(workdir):
    """Run both decks at every corner and gather the fits."""
    known = spice.corners()
    missing = [name for name in CORNERS if name not in known]
    if missing:
        raise FitError(f"the specification names no corner {', '.join(missing)}")
    corners = [known[name] for name in CORNERS]

    kprime_body  = spice.deck("kprime", {"DENSITIES": " ".join(label(density) for density in DENSITIES)})
    pelgrom_body = spice.deck("pelgrom", {"DEVICES": pelgrom_devices(),
                                          "SIZES": " ".join(str(size) for size in range(1, len(SIZES) + 1)),
                                          "INDEXES": " ".join(str(index) for index in range(1, SAMPLES + 1))})

    # both decks at every corner
    jobs = []
    for seed, corner in enumerate(corners, 1):
        jobs.append((kprime_body, workdir / f"kprime_{corner.name}", corner,
                     {"title": "kprime deck", "figures": kprime_figures()}))
        jobs.append((pelgrom_body, workdir / f"pelgrom_{corner.name}", corner,
                     {"title": "pelgrom deck", "seed": seed, "figures": pelgrom_figures()}))
    results = spice.run_all(jobs)
    square_runs, spread_runs = results[0::2], results[1::2]

    # tables per model and corner
    fits = {"kit": "sky130", "corners": list(CORNERS), "density": [float(density) for density in DENSITIES]}
    for model, (device, _) in DEVICES.items():
        width, length = square_runs[0][f"{model}_w"], square_runs[0][f"{model}_l"]
        fits[model] = {"device": device, **card(corners[0], device, width, length)}
        for seed, (corner, square, spread) in enumerate(zip(corners, square_runs, spread_runs), 1):
            table = {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd}
            table.update(square_law(square, model))
            table["pelgrom"] = {"section": corner.process + "_mm", "seed": seed, "samples": SAMPLES}
            table["pelgrom"].update(pelgrom(spread, model))
            fits[model][corner.name] = table
    return fits


# ---------------------------------------------------------------------------
# file
# ---------------------------------------------------------------------------
UNITS = {"density": "uA per square, Id / (W/L)", "u0": "m2/Vs", "toxe": "m", "tnom": "degC",
         "kp_hand": "A/V2, u0 epsrox eps0 / toxe", "temp": "degC", "vdd": "V", "vds": "V",
         "vgs": "V", "kp_op": "A/V2, gm^2 / (2 Id W/L)", "vt_op": "V, Vgs - 2 Id / gm",
         "gm_id": "1/V", "vdsat": "V", "gds_id": "1/V", "cgg_area": "F/um2",
         "samples": "devices per size", "sigma_vt_mv": "mV", "sigma_current_pct": "%",
         "sigma_beta_pct": "%", "avt_mv_um": "mV um", "abeta_pct_um": "% um"}


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text if re.search(r"[.e]", text) else text + ".0"


def _label(name):
    """Bare label of a table: the device, a corner's square-law columns or its Pelgrom table."""
    parts = name.split(".")
    if parts[-1] == "pelgrom":
        return "Pelgrom table of the pelgrom deck under the mismatch section"
    if len(parts) == 2:
        return "square-law columns at the kprime deck's drain bias, one per density"
    return f"{DEVICES[parts[0]][0]}" + (", figures as magnitudes" if parts[0] == "p" else "")


def _table(lines, name, table):
    scalars = {key: value for key, value in table.items() if not isinstance(value, dict)}
    if name:
        lines += ["", f"# {_label(name)}", f"[{name}]"]
    width = max(len(key) for key in scalars)
    texts = {key: _value(value) for key, value in scalars.items()}
    column = max(len(text) for text in texts.values())
    for key, text in texts.items():
        line = f"{key:<{width}} = {text}"
        if key in UNITS:
            line = f"{line:<{width + 3 + column}}  # {UNITS[key]}"
        lines.append(line.rstrip())
    for key, value in table.items():
        if isinstance(value, dict):
            _table(lines, f"{name}.{key}" if name else key, value)


def dumps(fits):
    lines = ["# " + "-" * 75,
             "# kit_fit.toml: kit device fits, generated by ingle/design/fit.py",
             "# " + "-" * 75, ""]
    _table(lines, "", fits)
    return "\n".join(lines) + "\n"


def _require(table, keys, where, path):
    if not isinstance(table, dict):
        raise FitError(f"kit fit {path}: {where.rstrip('.')} is not a table")
    for key in keys:
        if key not in table:
            raise FitError(f"kit fit {path} has no {where}{key}")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _numbers(value):
    return isinstance(value, list) and all(_number(item) for item in value)


def load(path=OUT):
    """The kit fits of a generated file, checked for every key."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read kit fit {path}: {error}") from None
    try:
        fits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"kit fit {path} is garbled: {error}") from None

    # corners and densities
    _require(fits, ("kit", "corners", "density") + tuple(DEVICES), "", path)
    if not isinstance(fits["corners"], list) or not fits["corners"] \
            or not all(isinstance(name, str) for name in fits["corners"]):
        raise FitError(f"kit fit {path} has no list of corner names")
    densities = fits["density"]
    if not _numbers(densities) or len(densities) < 2 or min(densities) <= 0 \
            or any(low >= high for low, high in zip(densities, densities[1:])):
        raise FitError(f"kit fit {path} has no rising list of positive densities")

    # every model and corner
    for model in DEVICES:
        _require(fits[model], MODEL_KEYS + tuple(fits["corners"]), f"{model}.", path)
        if not _number(fits[model]["kp_hand"]):
            raise FitError(f"kit fit {path}: {model}.kp_hand is not a number")
        for corner in fits["corners"]:
            table = fits[model][corner]
            _require(table, CORNER_KEYS + ("pelgrom",), f"{model}.{corner}.", path)
            _require(table["pelgrom"], PELGROM_KEYS, f"{model}.{corner}.pelgrom.", path)
            for column in COLUMNS:
                if not _numbers(table[column]) or len(table[column]) != len(densities):
                    raise FitError(f"kit fit {path}: {model}.{corner}.{column} is not a list of "
                                   f"{len(densities)} numbers, one per density")
            for key in ("avt_mv_um", "abeta_pct_um"):
                if not _number(table["pelgrom"][key]):
                    raise FitError(f"kit fit {path}: {model}.{corner}.pelgrom.{key} is not a number")
    return fits


# ---------------------------------------------------------------------------
# lookups of the sizing
# ---------------------------------------------------------------------------
def _corner(fits, model, corner):
    if model not in DEVICES:
        raise FitError(f"no model {model}; the kit fit holds {', '.join(DEVICES)}")
    if corner not in fits["corners"]:
        raise FitError(f"no corner {corner}; the kit fit holds {', '.join(fits['corners'])}")
    return fits[model][corner]


def figure(fits, model, corner, column, density):
    """One column at a density (uA per square), linear in log density."""
    table = _corner(fits, model, corner)
    if column not in COLUMNS:
        raise FitError(f"no column {column}; the kit fit holds {', '.join(COLUMNS)}")
    densities = fits["density"]
    if not densities[0] <= density <= densities[-1]:
        raise FitError(f"density {density:g} uA per square is outside the fitted "
                       f"{densities[0]:g} to {densities[-1]:g}")
    return float(numpy.interp(math.log(density), numpy.log(densities), table[column]))


def kprime(fits, model, corner, density):
    """k' at the operating point (A/V2)."""
    return figure(fits, model, corner, "kp_op", density)


def vt(fits, model, corner, density):
    """Effective threshold Vgs - 2 Id / gm (V)."""
    return figure(fits, model, corner, "vt_op", density)


def avt(fits, model):
    """Pelgrom threshold coefficient (mV um), the largest of the corners."""
    return max(_corner(fits, model, corner)["pelgrom"]["avt_mv_um"] for corner in fits["corners"])


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def summary(fits):
    lines = []
    for model in DEVICES:
        for corner in fits["corners"]:
            table = fits[model][corner]
            spread = table["pelgrom"]
            kp = " ".join(f"{value * 1e6:6.1f}" for value in table["kp_op"])
            threshold = " ".join(f"{value:.3f}" for value in table["vt_op"])
            lines.append(f"{model} {corner:<8} kp_op uA/V2 {kp}   vt_op V {threshold}   "
                         f"avt {spread['avt_mv_um']:.3f} mV um   abeta {spread['abeta_pct_um']:.5f} % um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.fit",
                                     description="Fit the kit devices for the sizing.")
    parser.add_argument("--out", type=Path, default=OUT, help="generated fit file")
    parser.add_argument("--workdir", type=Path, default=WORKDIR, help="folder of the ngspice runs")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        fits = fit(arguments.workdir)
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(dumps(fits))
        load(arguments.out)
    except (FitError, spice.SpiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(summary(fits))
    print(f"wrote {arguments.out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
