# ---------------------------------------------------------------------------
# loop.py: oscillator schematic runs at the sizing's corners
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import nodes, spice

ROOT    = spice.ROOT
NETLIST = ROOT / "netlist"

# admittance band around the expected frequency
BAND    = (0.4, 2.5)
POINTS  = 161

# The pole pair is fitted twice, with these polynomial degrees, and the two
# fits must agree, because a fit that moves with its degree decides nothing.
DEGREES    = (4, 6)
AGREE_FREQ = 0.005
AGREE_EPS  = 0.005


class LoopError(RuntimeError):
    pass


def groups(netlist):
    """First finger of every device group of a DO-CDTA netlist, by model."""
    try:
        top = nodes.topology(netlist)
    except nodes.NodeError as error:
        raise LoopError(str(error)) from None
    found = {"n": [], "p": []}
    for name, entry in top["groups"].items():
        found[entry["model"]].append(f"{name}_0")
    if not found["n"] or not found["p"]:
        raise LoopError(f"{netlist} holds no nfet_01v8 and pfet_01v8 groups")
    return found


def netlists(folder=NETLIST):
    folder = Path(folder)
    return {"DO_CDTA": folder / "do_cdta.spice", "QOSC": folder / "qosc.spice"}


# ---------------------------------------------------------------------------
# pole pair
# ---------------------------------------------------------------------------
def read_injection(path):
    """Frequencies and complex node 1 and node 2 voltages of one wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 6 or data.shape[0] < 8:
        raise LoopError(f"{path} does not hold two complex node voltages")
    frequency = data[:, 0]
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def determinant(first, second):
    """det Y(jw) of the loop admittance, Y the inverse of the impedance matrix
    whose column j is the node response to an injection at node j."""
    z11, z21 = first
    z12, z22 = second
    return 1.0 / (z11 * z22 - z12 * z21)


def _roots(frequency, value, degree, reference):
    x = 2j * math.pi * frequency / reference
    columns = [x ** k for k in range(degree + 1)]
    matrix = np.column_stack(columns)
    scale = np.max(np.abs(value))
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([value.real, value.imag]) / scale
    coefficients, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return np.roots(coefficients[::-1]) * reference


def pole_pair(frequency, value, expected):
    """(frequency in Hz, eps_eq) of the root of det Y nearest the expected
    frequency. eps_eq = 2 sigma / w, so the amplitude grows by exp(pi eps_eq)
    per cycle."""
    if expected <= 0 or not frequency[0] < expected < frequency[-1]:
        raise LoopError(f"expected frequency {expected:g} Hz lies outside the band")
    found = []
    for degree in DEGREES:
        roots = [root for root in _roots(frequency, value, degree, 2 * math.pi * expected) if root.imag > 0]
        if not roots:
            raise LoopError(f"no complex root of degree {degree}")
        root = min(roots, key=lambda r: abs(r.imag - 2 * math.pi * expected))
        if not frequency[0] < root.imag / (2 * math.pi) < frequency[-1]:
            raise LoopError(f"the nearest root of degree {degree} lies outside the band")
        found.append((root.imag / (2 * math.pi), 2 * root.real / root.imag))
    (f_low, eps_low), (f_high, eps_high) = found
    if abs(f_low - f_high) > AGREE_FREQ * f_high or abs(eps_low - eps_high) > AGREE_EPS:
        raise LoopError(f"the pole pair is undecided: {f_low:.4g} Hz, {eps_low:.4f} "
                        f"against {f_high:.4g} Hz, {eps_high:.4f}")
    return found[-1]


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def voltage_lines(nets):
    """ngspice lines that print the voltage of every DO-CDTA net as
    opv_<net>, named as in the oscillator."""
    top = nodes.topology(nets["DO_CDTA"])
    mapping = nodes.instance_map(nets["QOSC"], top["ports"])
    pins = qosc_pins(nets["QOSC"])
    inner = set()
    for entry in top["groups"].values():
        inner |= {entry[key] for key in ("d", "g", "s")}
    lines = []
    for net in sorted(inner):
        if net in mapping:
            outer = mapping[net]
            probe = outer if outer in pins else f"xq.{outer}"
            name = outer
        else:
            probe, name = f"xq.xcdta.{net}", net
        if name in ("vss", "0"):
            continue
        lines += [f"let v_ = v({probe})", f'echo "opv_{name} = $&v_"']
    return "\n".join(lines)


def qosc_pins(netlist):
    """{pin: top-level net} of the qosc subcircuit in the benches."""
    try:
        _, found = nodes.line(netlist, r"^\.subckt qosc (.+)$", "qosc subcircuit")
    except nodes.NodeError as error:
        raise LoopError(str(error)) from None
    return set(found[1].split())


def loop_job(folder, corner, ibias, expected, nets, capacitor):
    """A loop.sp job for spice.run_all."""
    fets = groups(nets["DO_CDTA"])
    body = spice.deck("loop", {**nets, "CW": capacitor["w"], "CL": capacitor["l"], "VOLTAGES": voltage_lines(nets),
                         "IBIAS": f"{ibias:.6g}", "NFETS": " ".join(fets["n"]),
                         "PFETS": " ".join(fets["p"]), "POINTS": POINTS,
                         "FSTART": f"{BAND[0] * expected:.6g}", "FSTOP": f"{BAND[1] * expected:.6g}"})
    return body, folder, corner, {"title": "loop admittance", "figures": ("idd_ua", "c_unit", "ac_done")}


def loop_result(folder, figures, expected):
    """The run's figures with the pole pair added."""
    folder = Path(folder)
    frequency, *first = read_injection(folder / "inject1.txt")
    again, *second = read_injection(folder / "inject2.txt")
    if not np.allclose(frequency, again):
        raise LoopError(f"the two injections in {folder} do not share their frequencies")
    value = determinant(first, second)
    f0, eps = pole_pair(frequency, value, expected)
    return {**figures, "pole_f_hz": f0, "eps_eq": eps}


def device(figures, name):
    """Operating-point figures of one device group."""
    keys = ("id", "gm", "gds", "gmbs", "vds", "vgs", "vdsat", "cgg", "cdd")
    try:
        return {key: figures[f"op_{name}_{key}"] for key in keys}
    except KeyError as error:
        raise LoopError(f"the operating point lacks {error.args[0]}") from None


def stack_conductance(bottom, cascode):
    """Output conductance of a cascoded copy."""
    return bottom["gds"] * cascode["gds"] / (cascode["gm"] + cascode["gmbs"] + cascode["gds"] + bottom["gds"])
