# ---------------------------------------------------------------------------
# bench.py: post scripts of the oscillator benches, name = value lines
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import envelope, noise, waves

FIT_CYCLES = 20
TAIL_SHARE = 0.25
PARAM      = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
COLUMNS    = {"startup": ("v1", "v2", "io1", "io2", "ibias"),
              "tran":    ("v1", "v2", "io1", "io2", "ibias", "idd")}


def read_params(path, names):
    """{name: number} of a bench's parameter record; every name must be there."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise waves.MeasureError(f"{path}: cannot read: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        hit = PARAM.match(line)
        if not hit:
            raise waves.MeasureError(f"{path}:{number}: unparsed line '{line.strip()}'")
        try:
            value = float(hit.group(2))
        except ValueError:
            raise waves.MeasureError(f"{path}:{number}: '{hit.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise waves.MeasureError(f"{path}:{number}: value is not finite")
        found[hit.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise waves.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def quadrature_figures(t, data, suffix=""):
    quad = waves.quadrature(t, data["io1"], data["io2"], FIT_CYCLES)
    return quad, [(f"freq{suffix}_mhz" if not suffix else f"f{suffix}_mhz", quad.freq / 1e6), (f"phase_dev{suffix}_deg", quad.phase_deg - 90.0)]


def startup(folder):
    params = read_params(folder / "startup.params", ("stop_s", "expected_a"))
    t, data = waves.read_wrdata(folder / "startup.txt", COLUMNS["startup"])
    start = envelope.started(t, data["io1"], data["io2"], params["expected_a"], params["stop_s"])
    lines = [("started", int(start.started)), ("tail_rms_ua", tail_rms(t, data["io1"]) * 1e6)]
    if start.started:
        lines += quadrature_figures(t, data)[1][1:]
    return lines


def tail_rms(t, x, share=TAIL_SHARE):
    """rms about its mean of x over the last share of the trace, an analog
    figure beside the started count that also shows a run that did not start."""
    t, x = waves.waveform(t, x)
    inside = x[t >= t[-1] - share * (t[-1] - t[0])]
    if inside.size < 2:
        raise waves.MeasureError(f"fewer than 2 samples in the last {share:g} of the trace")
    return float(inside.std())


def hand_frequency(vdd, ibias):
    """The eq. (20) frequency of the sizing code at tt for the committed sizes."""
    from ingle.design import fit, sizing
    from netlist import cells

    try:
        fits, sizes = fit.load(fit.OUT), cells.load(sizing.SIZES)
    except (fit.FitError, cells.SizeError) as error:
        raise waves.MeasureError(str(error)) from None
    return sizing.corner_figures(fits, sizes, "tt", vdd, ibias)["f_eq20_hz"]


def tran(folder, corner, vdd, hand=hand_frequency):
    params = read_params(folder / "tran.params", ("stop_s", "expected_a"))
    t, data = waves.read_wrdata(folder / "tran.txt", COLUMNS["tran"])
    start = envelope.started(t, data["io1"], data["io2"], params["expected_a"], params["stop_s"])
    if not start.started:
        return [("started", 0)]
    quad, lines = quadrature_figures(t, data)
    lines += [("amp_ratio_db", quad.amp_ratio_db),
              ("idd_ua", waves.fit_fundamental(t, data["idd"], quad.freq, FIT_CYCLES, refine=False).offset * 1e6),
              ("thd_io1_pct", quad.thd_a_pct), ("thd_io2_pct", quad.thd_b_pct),
              ("phase_zc_dev_deg", quad.phase_zc_deg - 90.0)]
    for node in ("v1", "v2"):
        low, high = waves.peaks(t, data[node], FIT_CYCLES)
        rest = waves.fit_fundamental(t, data[node], quad.freq, FIT_CYCLES, refine=False).offset
        lines.append((f"{node}_peak_v", max(rest - low, high - rest)))
    if corner == "tt":
        ibias = waves.mean(t, data["ibias"])
        lines.append(("freq_hand_err_pct", (quad.freq / hand(vdd, ibias) - 1) * 100))
    return lines


def tune(folder):
    params = read_params(folder / "tune.params", ("low_stop_s", "low_expected_a", "high_stop_s", "high_expected_a"))
    lines = []
    for end in ("low", "high"):
        t, data = waves.read_wrdata(folder / f"tune_{end}.txt", COLUMNS["tran"])
        start = envelope.started(t, data["io1"], data["io2"], params[f"{end}_expected_a"], params[f"{end}_stop_s"])
        lines.append((f"started_{end}", int(start.started)))
        if start.started:
            quad, found = quadrature_figures(t, data, f"_{end}")
            lines += found
            rest = waves.fit_fundamental(t, data["idd"], quad.freq, FIT_CYCLES, refine=False).offset
        else:
            rest = waves.mean(t[t >= t[-1] / 2], data["idd"][t >= t[-1] / 2])
        lines.append((f"idd_{end}_ua", rest * 1e6))
    return lines


def noise_match(folder):
    params = read_params(folder / "noise.params", ("settle_s", "rms_a", "step_s"))
    ac = noise.read_noise(folder / "noise_ac.txt")
    t, data = waves.read_wrdata(folder / "noise_tran.txt", ("v1",))
    ratio, centre = noise.match(ac, (t, data["v1"]), params["settle_s"], params["step_s"])
    level = params["rms_a"] * math.sqrt(2 * params["step_s"])
    return [("noise_match_db", ratio), ("noise_peak_mhz", centre / 1e6),
            ("noise_input_pa", noise.density_at(ac[0], ac[1], centre) * 1e12),
            ("noise_level_pa", level * 1e12)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.bench",
                                     description="Figures of an oscillator bench run, from $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=("startup", "tran", "tune", "noise"))
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    vdd = arguments.vdd or (float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None)
    if folder is None:
        print("bench: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    if arguments.bench == "tran" and (not corner or vdd is None):
        print("bench: no corner or supply (--corner and --vdd, or $SIGNOFF_CORNER and $SIGNOFF_VDD)",
              file=sys.stderr)
        return 1
    try:
        if arguments.bench == "startup":
            lines = startup(folder)
        elif arguments.bench == "tran":
            lines = tran(folder, corner, vdd)
        elif arguments.bench == "tune":
            lines = tune(folder)
        else:
            lines = noise_match(folder)
    except waves.MeasureError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
