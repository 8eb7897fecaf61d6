# ---------------------------------------------------------------------------
# bench.py: figures of the oscillator benches from their run folders
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

from . import envelope, waves

FIT_CYCLES = 20
TAIL_SHARE = 0.25
PARAM      = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
COLUMNS    = {"startup": ("v1", "v2", "io1", "io2", "ibias"),
              "tran":    ("v1", "v2", "io1", "io2", "ibias", "idd")}

# The injection node at t = 0 must lie in REST_WINDOW, because a floating
# node reads 0 V there, and within OFFSET_WINDOW of node 2, which sits at the
# same Vref. On the schematic's nominal sample node 1 lies within 59 mV of
# node 2 at the three corners, both tuning ends and 1.62 to 1.98 V, the
# widest gap at the high tuning end at 1.62 V, and mismatch after extraction
# spreads the gap with a sigma of 18 mV at most (Bench report, section 2).
# The window is 59 mV plus 4.5 sigma. Every biased node of the DO-CDTA but
# Vref lies more than 0.16 V from node 2 in the nominal sample of some run of
# each bench, and so fails the check there. Vref lies within 21 mV of node 2
# everywhere, so tests/test_injection.py holds the node that each bench
# injects into.
REST_WINDOW   = (0.4, 1.5)
OFFSET_WINDOW = 0.14


def read_figures(path, pattern=PARAM, blank_lines=True):
    """{name: number} of a record of 'name = number' lines, the one reader of
    bench parameter records and of post logs. A line that the pattern
    misses (a blank line too, unless blank_lines), a value that is not a
    finite number or a name given twice is an error."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise waves.MeasureError(f"{path}: no such file, cannot read it") from None
    except OSError as error:
        raise waves.MeasureError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise waves.MeasureError(f"{path}: not UTF-8 at byte {error.start}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if blank_lines and not line.strip():
            continue
        hit = pattern.match(line)
        if not hit:
            raise waves.MeasureError(f"{path}:{number}: unparsed line '{line.strip()}'")
        name, word = hit.groups()
        try:
            value = float(word)
        except ValueError:
            raise waves.MeasureError(f"{path}:{number}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise waves.MeasureError(f"{path}:{number}: {name} is {word}, not finite")
        if name in found:
            raise waves.MeasureError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    return found


def read_params(path, names):
    """{name: number} of a bench's parameter record; every name must be there."""
    found = read_figures(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise waves.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def injection_at_rest(path, t, v, v2):
    """The injection node v must sit at its operating point at t = 0: inside
    REST_WINDOW and within OFFSET_WINDOW of node 2 (v2)."""
    low, high = REST_WINDOW
    if t[0] != 0:
        raise waves.MeasureError(f"{path}: the trace starts at {t[0]:g} s, not at the operating point")
    if not low <= v[0] <= high:
        raise waves.MeasureError(f"{path}: the injection node reads {v[0]:.4g} V at t = 0, outside "
                                 f"{low:g} to {high:g} V of its operating point, so the noise may be "
                                 f"injected at a floating node")
    if not abs(v[0] - v2[0]) <= OFFSET_WINDOW:
        raise waves.MeasureError(f"{path}: the injection node reads {v[0]:.4g} V at t = 0, "
                                 f"{(v[0] - v2[0]) * 1e3:+.0f} mV from node 2, beyond {OFFSET_WINDOW * 1e3:.0f} mV, "
                                 f"so the noise may be injected at a node other than node 1")


def quadrature_figures(t, data, suffix=""):
    """Frequency and phase deviation of the output pair, named freq_mhz and
    phase_dev_deg, or f_END_mhz and phase_dev_END_deg at a tuning end."""
    quad = waves.quadrature(t, data["io1"], data["io2"], FIT_CYCLES)
    frequency = f"f{suffix}_mhz" if suffix else "freq_mhz"
    return quad, [(frequency, quad.freq / 1e6), (f"phase_dev{suffix}_deg", quad.phase_deg - 90.0)]


def startup(folder):
    """Figures of the start-up bench: started, the tail rms, whether the
    envelope test found an oscillation, the growth and share of io1 where it
    did, and the phase."""
    params = read_params(folder / "startup.params", ("stop_s", "expected_a"))
    t, data = waves.read_wrdata(folder / "startup.txt", COLUMNS["startup"])
    injection_at_rest(folder / "startup.txt", t, data["v1"], data["v2"])
    start = envelope.started(t, data["io1"], data["io2"], params["expected_a"], params["stop_s"])
    oscillating = math.isfinite(start.freq)
    lines = [("started", int(start.started)), ("tail_rms_ua", tail_rms(t, data["io1"]) * 1e6),
             ("oscillating", int(oscillating))]
    if oscillating:
        lines += growth(start, params["expected_a"])
    if start.started:
        lines += quadrature_figures(t, data)[1][1:]
    return lines


def growth(start, expected):
    """growth_ratio, the io1 amplitude of the last cycles of the started test
    over the cycles before, and amp_share, that amplitude over expected."""
    last, previous = start.last[0], start.previous[0]
    if not previous > 0:
        raise waves.MeasureError(f"the io1 amplitude before the last {envelope.CYCLES} cycles is {previous:g}")
    return [("growth_ratio", last / previous), ("amp_share", last / expected)]


def tail_rms(t, x, share=TAIL_SHARE):
    """rms about its mean of x over the last share of the trace, an analog
    figure beside the started count that also shows a run that did not start."""
    t, x = waves.waveform(t, x)
    inside = x[t >= t[-1] - share * (t[-1] - t[0])]
    if inside.size < 2:
        raise waves.MeasureError(f"fewer than 2 samples in the last {share:g} of the trace")
    return float(inside.std())


def tran(folder, corner, vdd, hand):
    """Figures of the tran bench; hand(vdd, ibias) gives the hand frequency
    that the typical corner is compared with, and figures printed beside it."""
    params = read_params(folder / "tran.params", ("stop_s", "expected_a"))
    t, data = waves.read_wrdata(folder / "tran.txt", COLUMNS["tran"])
    injection_at_rest(folder / "tran.txt", t, data["v1"], data["v2"])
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
        frequency, extra = hand(vdd, ibias)
        lines.append(("freq_hand_err_pct", (quad.freq / frequency - 1) * 100))
        lines += extra
    return lines


def tune(folder):
    """Figures of the tune bench at its low and high end."""
    params = read_params(folder / "tune.params", ("low_stop_s", "low_expected_a", "high_stop_s", "high_expected_a"))
    lines = []
    for end in ("low", "high"):
        t, data = waves.read_wrdata(folder / f"tune_{end}.txt", COLUMNS["tran"])
        injection_at_rest(folder / f"tune_{end}.txt", t, data["v1"], data["v2"])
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
    """Figures of the noise bench. The injected level is the one-sided density
    of a Gaussian source of rms_a held for step_s, rms_a sqrt(2 step_s)."""
    # scipy.signal takes near half a second to load, so only this bench loads it
    from . import noise

    params = read_params(folder / "noise.params", ("settle_s", "rms_a", "step_s"))
    ac = noise.read_noise(folder / "noise_ac.txt")
    t, data = waves.read_wrdata(folder / "noise_tran.txt", ("v1", "v2"))
    injection_at_rest(folder / "noise_tran.txt", t, data["v1"], data["v2"])
    ratio, centre = noise.match(ac, (t, data["v1"]), params["settle_s"], params["step_s"])
    level = params["rms_a"] * math.sqrt(2 * params["step_s"])
    return [("noise_match_db", ratio), ("noise_peak_mhz", centre / 1e6),
            ("noise_input_pa", noise.density_at(ac[0], ac[1], centre) * 1e12),
            ("noise_level_pa", level * 1e12)]
