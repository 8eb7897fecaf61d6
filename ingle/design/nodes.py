# ---------------------------------------------------------------------------
# nodes.py: diode nodes of the DO-CDTA and their mirror transfers
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

# Nets held by the bias and the rails; every other diode node carries signal.
BIAS_NETS = {"vdd", "vss", "ibias", "pb", "vref", "nc"}
RAILS     = {"vdd": "vdd", "vss": "0"}

# node bench sweep, and the band over which each transfer is fitted
SWEEP     = (1e4, 1e10, 40)
FIT_BAND  = (2e5, 1e7)

# Junction areas and perimeters may follow the length. Dummies of an
# extracted layout and its wiring capacitors are read past, and every other
# line of the subcircuit fails.
DEVICE    = re.compile(r"^X(\S+)_(\d+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) w=(\S+) l=(\S+)"
                       r"(?: [ap][ds]=\S+)*\s*$")
DUMMY     = re.compile(r"^Xdummy\d+ (\S+) \1 \1 \S+ sky130_fd_pr__[np]fet_01v8 w=\S+ l=\S+(?: [ap][ds]=\S+)*\s*$")
CAPACITOR = re.compile(r"^C\S+ \S+ \S+ \S+\s*$")


class NodeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# topology
# ---------------------------------------------------------------------------
def line(netlist, pattern, what):
    """Text of a netlist and the match of its line pattern."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NodeError(f"cannot read {netlist}: {error}") from None
    found = re.search(pattern, text, re.M)
    if not found:
        raise NodeError(f"{netlist} holds no {what}")
    return text, found


def topology(netlist):
    """Ports and device groups of a DO-CDTA netlist: {group: d, g, s, model,
    fingers, w, l, lines}, one line per finger."""
    text, header = line(netlist, r"^\.subckt do_cdta (.+)$", "do_cdta subcircuit")
    groups, inside = {}, False
    for number, row in enumerate(text.splitlines(), 1):
        words = row.split()
        if not words or row.startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1:2] == ["do_cdta"]
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or DUMMY.match(row) or CAPACITOR.match(row):
            continue
        match = DEVICE.match(row)
        if not match:
            raise NodeError(f"{netlist}:{number}: unparsed line '{row.strip()}'")
        name, _, d, g, s, b, model, w, l = match.groups()
        name = name.lower()
        entry = groups.setdefault(name, {"d": d, "g": g, "s": s, "b": b, "model": model[14],
                                         "fingers": 0, "w": float(w), "l": float(l), "lines": []})
        if (entry["d"], entry["g"], entry["s"]) != (d, g, s):
            raise NodeError(f"{netlist}: fingers of {name} do not share their nets")
        entry["fingers"] += 1
        entry["lines"].append(row.rstrip())
    if not groups:
        raise NodeError(f"{netlist} holds no transistor")
    return {"ports": header[1].split(), "groups": groups}


def instance_map(netlist, cell_ports):
    """{DO-CDTA port: net} of the Xcdta instance of a netlist."""
    _, found = line(netlist, r"^Xcdta (.+) do_cdta\s*$", "do_cdta instance")
    nets = found[1].split()
    if len(nets) != len(cell_ports):
        raise NodeError(f"{netlist}: the do_cdta instance has {len(nets)} nets for {len(cell_ports)} ports")
    return dict(zip(cell_ports, nets))


def diode_nodes(top):
    """{node: (diode group, internal nets)} of the signal mirrors. A node is a
    diode node when a group ties gate and drain to it, or when a cascode
    carries a group's drain current back to its gate."""
    groups = top["groups"]
    found = {}
    for name, entry in groups.items():
        if entry["g"] in BIAS_NETS:
            continue
        if entry["d"] == entry["g"]:
            found[entry["g"]] = (name, ())
            continue
        for other in groups.values():
            if other["s"] == entry["d"] and other["d"] == entry["g"]:
                found[entry["g"]] = (name, (entry["d"],))
    return found


def load(top, node, internal=()):
    """Groups with a terminal on the node or its internal nets."""
    nets = {node, *internal}
    return {name: entry for name, entry in top["groups"].items()
            if nets & {entry["d"], entry["g"], entry["s"]}}


# ---------------------------------------------------------------------------
# operating-point pole
# ---------------------------------------------------------------------------
def op_pole(top, node, internal, figures, wiring=0.0):
    """(conductance, capacitance, pole in Hz) of one diode node from the
    first-finger figures of the operating point, with wiring capacitance
    to ground added to the node."""
    diode, _ = diode_nodes(top)[node]
    conductance, capacitance = 0.0, wiring
    for name, entry in load(top, node, internal).items():
        part = lambda key: abs(_figure(figures, name, key)) * entry["fingers"]
        if entry["g"] == node:
            capacitance += part("cgg")
        if entry["d"] == node:
            capacitance += part("cdd")

            # the cascode of a diode carries the diode's own current
            if entry["s"] not in internal:
                conductance += part("gds")
        if name == diode:
            conductance += part("gm")
    return conductance, capacitance, conductance / (2 * math.pi * capacitance)


def _figure(figures, name, key):
    try:
        return figures[f"op_{name}_0_{key}"]
    except KeyError:
        raise NodeError(f"the operating point lacks op_{name}_0_{key}") from None


# ---------------------------------------------------------------------------
# node bench
# ---------------------------------------------------------------------------
def bench(top, node, internal, voltages, vdd):
    """Body of a .ac bench of one diode node: every device on the node at its
    operating point, the other terminals held, and each copy's drain held by
    a source of its own, whose current is the copy's output."""
    nets = {node, *internal}
    held, sources, copies = {}, [], []
    lines = [f"* diode node {node} with its real gate and drain load"]
    for name, entry in sorted(load(top, node, internal).items()):
        mapping = {}
        for terminal in ("d", "g", "s", "b"):
            net = entry[terminal]
            if net in nets:
                mapping[net] = net
            elif net in RAILS:
                mapping[net] = RAILS[net]
            elif terminal == "d" and entry["g"] in nets:
                mapping[net] = f"d_{name}"
                copies.append(name)
            else:
                mapping[net] = held.setdefault(net, f"h_{net}")
        for line in entry["lines"]:
            words = line.split()
            words[1:5] = [mapping.get(word, word) for word in words[1:5]]
            lines.append(" ".join(words))
    if not copies:
        raise NodeError(f"node {node} has no copy")
    for net, hold in sorted(held.items()):
        sources.append(f"Vh_{net} {hold} 0 dc {_voltage(voltages, net):.9g}")
    for name in copies:
        drain = top["groups"][name]["d"]
        sources.append(f"Vd_{name} d_{name} 0 dc {_voltage(voltages, drain):.9g}")
    sources.append(f"Vdd vdd 0 dc {vdd:g}")
    sources.append(f"Iin 0 {node} dc 0 ac 1")
    start, stop, per_decade = SWEEP
    probes = " ".join(f"i(Vd_{name})" for name in copies)
    control = [".control", "op", f"ac dec {per_decade} {start:g} {stop:g}",
               f"wrdata transfer.txt {probes}", "echo \"ac_done = 1\"", ".endc"]
    return "\n".join(lines + sources + control) + "\n", copies


def _voltage(voltages, net):
    try:
        return voltages[net]
    except KeyError:
        raise NodeError(f"the operating point lacks the voltage of {net}") from None


def read_transfer(path, copies):
    """{copy: (frequency, complex current)} of one node bench."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NodeError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 * len(copies) or data.shape[0] < 10:
        raise NodeError(f"{path} does not hold {len(copies)} complex currents")
    return {name: (data[:, 3 * k], data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2])
            for k, name in enumerate(copies)}


# ---------------------------------------------------------------------------
# transfer fit
# ---------------------------------------------------------------------------
def fit_transfer(frequency, current, pole_hz):
    """(gain, k1, k2) of H(s) = gain / (1 + k1 s / wp + k2 (s / wp)^2), fitted
    over the band to the copy current per unit injected, wp = 2 pi pole_hz.
    k1 = 1 and k2 = 0 is the single pole of the operating point."""
    if pole_hz <= 0:
        raise NodeError(f"pole of {pole_hz:g} Hz")
    keep = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if keep.sum() < 5:
        raise NodeError("too few points in the fit band")
    gain = current[np.argmin(frequency)]
    if abs(gain) == 0 or abs(gain.imag) > 1e-3 * abs(gain):
        raise NodeError("the copy current at the lowest frequency is not real")
    gain = gain.real
    x = 1j * frequency[keep] / pole_hz
    inverse = gain / current[keep] - 1.0
    matrix = np.column_stack([x, x * x])
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    (k1, k2), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return float(gain), float(k1), float(k2)


def transfer(s, pole_hz, k1, k2):
    """Normalised mirror transfer at complex frequency s (rad/s)."""
    x = s / (2 * math.pi * pole_hz)
    return 1.0 / (1.0 + k1 * x + k2 * x * x)


def node_jobs(top, voltages, figures, corner, folder):
    """A node bench job for spice.run_all, per signal diode node."""
    jobs, meta = [], []
    for node, (diode, internal) in sorted(diode_nodes(top).items()):
        body, copies = bench(top, node, internal, voltages, corner.vdd)
        place = Path(folder) / node
        jobs.append((body, place, corner, {"title": f"diode node {node}", "figures": ("ac_done",)}))
        meta.append((node, internal, copies, place))
    return jobs, meta


def fit_nodes(top, figures, meta):
    """{node: {pole_hz, copies: {copy: (gain, k1, k2)}}} from finished node benches."""
    out = {}
    for node, internal, copies, place in meta:
        _, _, pole = op_pole(top, node, internal, figures)
        curves = read_transfer(place / "transfer.txt", copies)
        out[node] = {"pole_hz": pole, "copies": {name: fit_transfer(*curves[name], pole) for name in copies}}
    return out
