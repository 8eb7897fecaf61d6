# ---------------------------------------------------------------------------
# render.py: oscillator benches rendered from the sizes and noise level
# ---------------------------------------------------------------------------
import argparse
import math
import sys
import tomllib
from pathlib import Path

import jinja2

from ingle.design import sizing
from netlist import cells
from netlist.emit import emit

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parent
NOISE   = ROOT / "design" / "noise.toml"
BENCHES = ("startup", "tran", "tune", "noise")

# bench lengths in cycles of the lowest expected frequency
STARTUP_CYCLES = 60
TRAN_CYCLES    = 60
TUNE_CYCLES    = 60

# Lengths are counted at this share of the frequencies that the sizing
# centres the design on, because the transients at ss_cold ran near 0.93 of them.
LENGTH_SHARE   = 0.8

# time steps of the tran and tune benches per period
POINTS_CYCLE   = 200

# damped static case of the noise bench: C2 raised, swept band and length
DAMPED_C2      = 1.5
NOISE_POINTS   = 81
NOISE_BAND     = (0.4, 1.6)
NOISE_SETTLE   = 20e-6
NOISE_STOP     = 420e-6


class RenderError(ValueError):
    pass


def load_noise(path=NOISE):
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise RenderError(f"cannot read the noise level {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RenderError(f"the noise level {path} is garbled: {error}") from None
    level = table.get("level", {})
    for key in ("density_a_rthz", "step_s"):
        value = level.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise RenderError(f"{path}: [level] {key} is {value!r}, not a positive number")
    return level


def rms(density, step):
    """Gaussian amplitude, held for one step, whose one-sided density is density."""
    return density / math.sqrt(2 * step)


def gain(device, reference):
    """Current ratio of two devices of one length from their W times fingers."""
    if device["l"] != reference["l"]:
        raise RenderError("a current ratio is taken between devices of unequal length")
    return device["w"] * device["fingers"] / (reference["w"] * reference["fingers"])


def expected_amplitude(sizes, ibias):
    """Output amplitude at which the output pair takes all of its tail share."""
    device = sizes["device"]
    tail = ibias * gain(device["tail2"], device["nbias_diode"])
    share = device["pair2_out"]["fingers"] / (device["pair2"]["fingers"] + device["pair2_out"]["fingers"])
    return tail * share * gain(device["fold3_copy"], device["fold3_diode"])


def fields(sizes, noise):
    bias = sizes["bias"]
    nominal = bias["ibias_ua"] * 1e-6
    density, step = noise["density_a_rthz"], noise["step_s"]
    f_nominal = LENGTH_SHARE * sizing.F_TARGET
    ends = {}
    for end, target in (("low", sizing.F_LOW), ("high", sizing.F_HIGH)):
        ibias = bias[f"ibias_{end}_ua"] * 1e-6
        frequency = LENGTH_SHARE * target
        ends[end] = {"ibias_a": ibias, "freq_hz": frequency, "stop_s": TUNE_CYCLES / frequency,
                     "tmax_s": 1 / (POINTS_CYCLE * frequency), "expected_a": expected_amplitude(sizes, ibias)}
    tune_step = 1 / (20 * sizing.F_HIGH)
    c2_units = math.ceil(DAMPED_C2 * sizes["capacitor"]["c2_units"])
    return {
        **sizes,
        "bias": {"nominal_a": nominal},
        "noise": {"rms_a": rms(density, step), "step_s": step},
        "startup": {"cycles": STARTUP_CYCLES, "freq_hz": f_nominal, "stop_s": STARTUP_CYCLES / f_nominal,
                    "expected_a": expected_amplitude(sizes, nominal)},
        "tran": {"cycles": TRAN_CYCLES, "freq_hz": f_nominal, "stop_s": TRAN_CYCLES / f_nominal,
                 "tmax_s": 1 / (POINTS_CYCLE * f_nominal), "expected_a": expected_amplitude(sizes, nominal)},
        "tune": {"cycles": TUNE_CYCLES, "noise_step_s": tune_step, "noise_rms_a": rms(density, tune_step), **ends},
        "noise_bench": {"c2_units": c2_units, "points": NOISE_POINTS,
                        "start_hz": NOISE_BAND[0] * sizing.F_TARGET, "stop_hz": NOISE_BAND[1] * sizing.F_TARGET,
                        "settle_s": NOISE_SETTLE, "stop_s": NOISE_STOP},
    }


def render(sizes, noise):
    """{bench: deck text}."""
    templates = cells.environment(HERE / "templates")
    values = fields(sizes, noise)
    out = {}
    for bench in BENCHES:
        try:
            text = templates.get_template(f"{bench}.sp.j2").render(**values)
        except jinja2.UndefinedError as error:
            raise RenderError(f"{bench}: the sizes lack {error.message}") from None
        out[bench] = text.rstrip("\n") + "\n"
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the oscillator benches")
    parser.add_argument("--sizes", type=Path, default=cells.SIZES)
    parser.add_argument("--noise", type=Path, default=NOISE)
    parser.add_argument("--outdir", type=Path, default=HERE)
    parser.add_argument("--check", action="store_true", help="compare with the files, write nothing")
    args = parser.parse_args(argv)
    try:
        texts = render(cells.load(args.sizes), load_noise(args.noise))
    except (cells.SizeError, RenderError) as error:
        sys.exit(f"render: {error}")
    emit(texts, args.outdir, args.check, "render", suffix=".sp")


if __name__ == "__main__":
    main()
