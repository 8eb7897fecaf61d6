# ---------------------------------------------------------------------------
# model.py: small-signal loop model of the oscillator with mirror poles
# ---------------------------------------------------------------------------
import argparse
import cmath
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from netlist import cells
from netlist.emit import emit

from . import eigen, fit, loop, nodes, sizing, spice

# secant root search
ROOT_STEP   = 1e-7
ROOT_TOL    = 1e-12
ROOT_ITER   = 60

# Signal inputs of the graph: the two capacitor nodes and the all-pass input.
INPUTS      = ("node1", "node2", "in")

# Devices gated by these nets carry no signal current of their own.
QUIET       = {"pb", "ibias", "nc", "vdd", "vss"}


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# two-node loop
# ---------------------------------------------------------------------------
class Loop:
    """det M(s) = 0 of the two capacitor nodes. y1 and y2 are the node
    admittances and alpha(s) the 2 x 2 matrix of currents that the DO-CDTA
    drives into node i per volt at node j, all callables of s in rad/s."""

    def __init__(self, y1, y2, alpha):
        self.y1, self.y2, self.alpha = y1, y2, alpha

    def matrix(self, s):
        a = self.alpha(s)
        return ((self.y1(s) - a[0][0], -a[0][1]), (-a[1][0], self.y2(s) - a[1][1]))

    def det(self, s):
        (m11, m12), (m21, m22) = self.matrix(s)
        return m11 * m22 - m12 * m21

    def root(self, guess):
        """The root of det M near a guess, by the secant method. The second
        start point and the stop are relative to the guess."""
        start = complex(guess)
        scale = abs(start)
        if not 0 < scale < math.inf:
            raise ModelError(f"the root search cannot start from {guess}")
        root, result = optimize.newton(self.det, start, x1=start * (1 + ROOT_STEP), tol=ROOT_TOL * scale,
                                       maxiter=ROOT_ITER, full_output=True, disp=False)
        if not result.converged:
            raise ModelError(f"no root of the loop determinant near {start:.4g} "
                             f"after {result.iterations} steps")
        return complex(root)


def pair_figures(root):
    """(frequency in Hz, eps_eq) of a root in the upper half plane."""
    if root.imag <= 0:
        raise ModelError(f"root {root:.4g} is not in the upper half plane")
    return root.imag / (2 * math.pi), 2 * root.real / root.imag


def ideal_guess(c1, c2, gm1, gm2):
    """Upper root of eq. (3): s^2 C1 C2 + s (gm1 C2 - gm2 C1) + gm1 gm2 = 0."""
    b = gm1 * c2 - gm2 * c1
    return (-b + cmath.sqrt(b * b - 4 * c1 * c2 * gm1 * gm2)) / (2 * c1 * c2)


# ---------------------------------------------------------------------------
# signal graph of the DO-CDTA at an operating point
# ---------------------------------------------------------------------------
def connect(top, mapping):
    """The topology with its ports renamed to the nets of a connection."""
    groups = {}
    for name, entry in top["groups"].items():
        renamed = dict(entry)
        for terminal in ("d", "g", "s", "b"):
            renamed[terminal] = mapping.get(entry[terminal], entry[terminal])
        renamed["lines"] = [_rename(line, mapping) for line in entry["lines"]]
        groups[name] = renamed
    return {"ports": [mapping.get(port, port) for port in top["ports"]], "groups": groups}


def _rename(line, mapping):
    words = line.split()
    words[1:5] = [mapping.get(word, word) for word in words[1:5]]
    return " ".join(words)


class Graph:
    """Currents of every device of the connected DO-CDTA, linear in the
    voltages of node1 and node2 and the current into the input net. wiring
    holds the wiring capacitance of nets to ground, taken on node 1, node 2,
    the diode nodes and the tails, and coupling that between node1 and node2,
    which is also part of their wiring."""

    def __init__(self, top, figures, shapes=None, inputs=None, wiring=None, coupling=0.0):
        self.top      = top
        self.figures  = figures
        self.shapes   = shapes or {}
        self.inputs   = inputs or {}
        self.wiring   = wiring or {}
        self.coupling = coupling
        self.groups   = top["groups"]
        self.trim     = {}

        # diode nodes and their poles
        self.diodes = nodes.diode_nodes(top)
        self.poles = {node: nodes.op_pole(top, node, internal, figures, self.wiring.get(node, 0.0))
                      for node, (_, internal) in self.diodes.items()}

        # tail nodes of the pairs
        self.tails = {entry["s"] for entry in self.groups.values()
                      if entry["g"] not in self.diodes and entry["g"] not in nodes.BIAS_NETS
                      and entry["s"] not in ("vdd", "vss")}

        # low-frequency copy gains
        self.gain = {}
        for node in self.diodes:
            conductance = self.poles[node][0]
            for name in self.copies(node):
                self.gain[name] = self.total(name, "gm") / conductance

    def total(self, name, key):
        return abs(nodes._figure(self.figures, name, key)) * self.groups[name]["fingers"]

    def copies(self, node):
        diode, _ = self.diodes[node]
        return [name for name, entry in self.groups.items() if entry["g"] == node and name != diode]

    def transfer(self, name, node, s):
        pole = self.poles[node][2]
        k1, k2 = self.shapes.get(name, (1.0, 0.0))
        return self.gain[name] * self.trim.get(name, 1.0) * nodes.transfer(s, pole, k1, k2)

    def currents(self, s):
        """{group: drain current vector} and {net: current vector into the net
        from the DO-CDTA}, vectors over INPUTS."""
        drain = {}
        zero = [0j, 0j, 0j]
        unit = {net: [1.0 if k == i else 0.0 for k in range(3)] for i, net in enumerate(INPUTS)}

        # tail node voltages
        for tail in self.tails:
            members = [name for name, entry in self.groups.items() if entry["s"] == tail]
            load = sum(self.total(name, "gm") + self.total(name, "gmbs") + self.total(name, "gds")
                       + s * self.total(name, "css") for name in members)
            feeds = [name for name, entry in self.groups.items() if entry["d"] == tail]
            load += sum(self.total(name, "gds") + s * self.total(name, "cdd") for name in feeds)
            load += s * self.wiring.get(tail, 0.0)
            drive = [sum(self.total(name, "gm") * unit.get(self.groups[name]["g"], zero)[k] for name in members)
                     for k in range(3)]
            source = [value / load for value in drive]

            # member drain currents
            for name in members:
                gm, gmbs, gds = (self.total(name, key) for key in ("gm", "gmbs", "gds"))
                gate = unit.get(self.groups[name]["g"], zero)
                scale = self.trim.get(name, 1.0)
                # cdg is the drain charge's gate term, so it lags the drain current
                forward = gm - s * self.total(name, "cdg")
                drain[name] = [scale * (forward * gate[k] - (gm + gmbs + gds) * source[k]) for k in range(3)]

        # mirrors in feed order
        pending = dict(self.diodes)
        while pending:
            for node in list(pending):
                diode, _ = pending[node]
                feeds = [name for name, entry in self.groups.items()
                         if entry["g"] not in QUIET and name != diode and self._reaches(name) == node]
                if any(name not in drain for name in feeds):
                    continue

                # current into the diode node
                injection = [-sum(drain[name][k] for name in feeds) for k in range(3)]

                # a copy whose drain swings with a capacitor node feeds it back through cgd
                for name in self.copies(node):
                    swing = unit.get(self.groups[name]["d"])
                    if swing:
                        coupling = s * self.total(name, "cgd")
                        injection = [injection[k] + coupling * swing[k] for k in range(3)]

                # signal input
                if node in self.inputs:
                    injection = [injection[k] + unit[self.inputs[node]][k] for k in range(3)]

                # copy currents
                for name in self.copies(node):
                    h = self.transfer(name, node, s)
                    drain[name] = [h * value for value in injection]
                del pending[node]
                break
            else:
                raise ModelError(f"the signal graph does not resolve at {', '.join(sorted(pending))}")

        # currents into the nets
        into = {}
        for name, value in drain.items():
            net = self._reaches(name)
            into.setdefault(net, [0j, 0j, 0j])
            into[net] = [into[net][k] - value[k] for k in range(3)]
        return drain, into

    def _reaches(self, name):
        """The net that a group's drain current enters, through cascodes."""
        net = self.groups[name]["d"]
        for _ in range(4):
            if net in self.diodes or not any(entry["s"] == net for entry in self.groups.values()):
                return net
            net = next(entry["d"] for entry in self.groups.values() if entry["s"] == net)
        raise ModelError(f"the drain of {name} does not end on a net")

    # node loads
    def node_load(self, net):
        """(conductance, capacitance) of the DO-CDTA on a capacitor node."""
        conductance = capacitance = 0.0
        for name, entry in self.groups.items():
            # gate side
            if entry["g"] == net:
                capacitance += self.total(name, "cgg")
                if entry["s"] in self.tails:
                    capacitance -= self.total(name, "cgs") * self.follow(entry["s"], net)

            # drain side
            if entry["d"] == net:
                capacitance += self.total(name, "cdd")
                bottom = next((other for other, part in self.groups.items() if part["d"] == entry["s"]), None)
                if bottom and entry["s"] not in ("vdd", "vss"):
                    conductance += loop.stack_conductance(_scaled(self, bottom), _scaled(self, name))
                else:
                    conductance += self.total(name, "gds")
        return conductance, capacitance + self.wiring.get(net, 0.0)

    def follow(self, tail, net):
        """Low-frequency share of a net's voltage that the tail node follows."""
        members = [name for name, entry in self.groups.items() if entry["s"] == tail]
        load = sum(self.total(name, key) for name in members for key in ("gm", "gmbs", "gds"))
        return sum(self.total(name, "gm") for name in members if self.groups[name]["g"] == net) / load

    def gm(self, net):
        """Transconductance of the pair side whose gate is on the net."""
        return sum(self.total(name, "gm") for name, entry in self.groups.items()
                   if entry["g"] == net and entry["s"] in self.tails)


def _scaled(graph, name):
    return {key: graph.total(name, key) for key in ("gm", "gds", "gmbs")}


# ---------------------------------------------------------------------------
# oscillator and all-pass figures
# ---------------------------------------------------------------------------
def oscillator(graph, c1, c2):
    """The Loop of the oscillator with capacitors c1 and c2 on nodes 1 and 2."""
    g1, cz1 = graph.node_load("node1")
    g2, cz2 = graph.node_load("node2")

    # The coupling to the other node is part of each node's wiring, so only
    # its cross term is added here.
    def alpha(s):
        _, into = graph.currents(s)
        first, second = into.get("node1"), into.get("node2")
        if first is None or second is None:
            raise ModelError("the DO-CDTA drives no current into node 1 or node 2")
        cross = s * graph.coupling
        return ((first[0], first[1] + cross), (second[0] + cross, second[1]))

    return Loop(lambda s: s * (c1 + cz1) + g1, lambda s: s * (c2 + cz2) + g2, alpha), (c1 + cz1, c2 + cz2)


def solve(graph, c1, c2):
    """Dominant pole pair of the oscillator: frequency (Hz), eps_eq and root."""
    system, (c1t, c2t) = oscillator(graph, c1, c2)
    guess = ideal_guess(c1t, c2t, graph.gm("node1"), graph.gm("node2"))
    if guess.imag <= 0:
        guess = complex(0.0, math.sqrt(graph.gm("node1") * graph.gm("node2") / (c1t * c2t)))
    root = system.root(guess)
    frequency, eps = pair_figures(root)
    return {"freq_hz": frequency, "eps_eq": eps, "root": root, "c1t": c1t, "c2t": c2t}


def output_phase(graph, c1, c2, frequency):
    """io1 - io2 phase in degrees at a frequency, node 1 driven and node 2
    free, as in the .ac of a damped case."""
    system, _ = oscillator(graph, c1, c2)
    s = 2j * math.pi * frequency
    (_, _), (m21, m22) = system.matrix(s)
    v1, v2 = 1.0, -m21 / m22
    _, into = graph.currents(s)
    io1 = [-value for value in into["io1"]]
    io2 = [-value for value in into["io2"]]
    first = io1[0] * v1 + io1[1] * v2
    second = io2[0] * v1 + io2[1] * v2
    return math.degrees(cmath.phase(first / second))


def allpass_phase(graph, c1):
    """All-pass output phase (degrees) at its pole gm1 / C1t, with the input
    current into p and the output the io1 pin."""
    g1, cz1 = graph.node_load("node1")
    c1t = c1 + cz1
    pole = graph.gm("node1") / c1t
    s = 1j * pole
    _, into = graph.currents(s)
    first = into["node1"]
    v1 = first[2] / (s * c1t + g1 - first[0])
    out = into["io1"]
    response = out[0] * v1 + out[2]
    return math.degrees(cmath.phase(response)) % 360.0, pole / (2 * math.pi)


def sensitivities(graph, c1, c2, step=0.01):
    """{group: d eps_eq / d gain} of every copy and pair group in the loop."""
    base = solve(graph, c1, c2)["eps_eq"]
    out = {}
    for name in sorted(graph.gain) + sorted(n for n, e in graph.groups.items() if e["s"] in graph.tails):
        graph.trim = {name: 1.0 + step}
        try:
            value = (solve(graph, c1, c2)["eps_eq"] - base) / step
        finally:
            graph.trim = {}
        if abs(value) > 1e-4:
            out[name] = value
    return out


# ---------------------------------------------------------------------------
# mismatch
# ---------------------------------------------------------------------------
def spread(graph, fits, name):
    """(sigma of the drain current, gm/Id) of a device group from its
    threshold mismatch at its operating gm/Id."""
    entry = graph.groups[name]
    gm_id = abs(nodes._figure(graph.figures, name, "gm") / nodes._figure(graph.figures, name, "id"))
    area = entry["fingers"] * entry["w"] * entry["l"]
    return gm_id * sizing.avt(fits, entry["model"], entry["w"]) * 1e-3 / math.sqrt(area), gm_id


def exponent(fits, corner, density):
    """d ln gm / d ln Id of an nfet_01v8 at a current density (uA per square)."""
    low = fit.figure(fits, "n", corner, "gm_id", density / 1.05)
    high = fit.figure(fits, "n", corner, "gm_id", density * 1.05)
    return 1.0 + math.log(high / low) / math.log(1.05 ** 2)


def sigma_eps(graph, c1, c2, fits, corner):
    """(sigma of eps_eq, {term: share}) from the threshold mismatch of every
    copy and diode of a signal node and of every pair and tail device."""
    found = sensitivities(graph, c1, c2)
    terms = {}

    # mirrors: a diode error moves all its copies the other way
    for node, (diode, _) in graph.diodes.items():
        total = sum(found.get(name, 0.0) for name in graph.copies(node))
        for name in graph.copies(node):
            if found.get(name):
                terms[name] = found[name] * spread(graph, fits, name)[0]
        if total:
            terms[diode] = -total * spread(graph, fits, diode)[0]

    # pairs and tails: a current error moves gm by the exponent alpha
    current = lambda name: abs(nodes._figure(graph.figures, name, "id")) * graph.groups[name]["fingers"]
    for tail in sorted(graph.tails):
        members = [name for name, entry in graph.groups.items() if entry["s"] == tail]
        feeds = [name for name, entry in graph.groups.items() if entry["d"] == tail]
        whole = sum(current(name) for name in members)
        entry = graph.groups[members[0]]
        density = current(members[0]) / (entry["fingers"] * entry["w"] / entry["l"]) * 1e6
        alpha = exponent(fits, corner, density)

        # a threshold error of one member moves tail current to the others
        for name in members:
            share = current(name) / whole
            swing = found.get(name, 0.0) * (1 - share) - share * sum(
                found.get(other, 0.0) for other in members if other != name)
            if swing:
                terms[name] = alpha * swing * spread(graph, fits, name)[0]
        swing = sum(found.get(name, 0.0) for name in members)
        if swing and feeds:
            tail_sigma = math.sqrt(sum(spread(graph, fits, name)[0] ** 2 for name in feeds))
            terms[f"tail {tail}"] = swing * alpha * tail_sigma
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


# ---------------------------------------------------------------------------
# runs at every corner and tuning end
# ---------------------------------------------------------------------------
# (label, corner, supply) of the model table; each runs at the nominal bias
# and at both tuning ends, whole and with the gm2 pair halved
SUPPLIES = (("tt", "tt", 1.8), ("tt_1v62", "tt", 1.62), ("ss_cold", "ss_cold", 1.62),
            ("ff_hot", "ff_hot", 1.98), ("ff_hot_1v62", "ff_hot", 1.62))
LEVELS   = (("nominal", "ibias_ua"), ("low", "ibias_low_ua"), ("high", "ibias_high_ua"))

# supply rows at 1.8 V, and the damped static cases of the .ac comparison
EXTRA    = (("ss_cold_1v8", "ss_cold", 1.8), ("ff_hot_1v8", "ff_hot", 1.8))
DAMPED   = (("tt_damped", "tt", 1.8), ("ss_cold_damped", "ss_cold", 1.62))

# share of the gm2 tail fingers in the damped case
DAMPED_TAIL  = 0.6

# all-pass connection: node 2 and the transconductor 2 outputs are held
ALLPASS_NETS = {"z2": "hold2", "x1b": "hold2", "x2a": "hold_x2a", "x2b": "io2"}

# The halved and damped cases run near 0.9 of the whole design's frequency.
SLOWER       = 0.9

# The linear pole pair of the schematic sat at 0.82 of the hand eq. (20)
# figure at tt, so the admittance band is centred there.
LINEAR_SHARE = 0.82

WORKDIR      = loop.ROOT / "build" / "loop"


def conditions(corners, sizes):
    """(name, corner at its supply, ibias, variant) of every loop run."""
    bias = sizes["bias"]
    found = []
    for variant in ("whole", "half"):
        for label, corner, vdd in SUPPLIES:
            for level, key in LEVELS:
                suffix = "" if variant == "whole" else "_half"
                found.append((f"{label}_{level}{suffix}", corners[corner].at(vdd), bias[key] * 1e-6, variant))
    for name, corner, vdd in EXTRA:
        found.append((name, corners[corner].at(vdd), bias["ibias_ua"] * 1e-6, "whole"))
    for name, corner, vdd in DAMPED:
        found.append((name, corners[corner].at(vdd), bias["ibias_ua"] * 1e-6, "damped"))
    return found


def variants(sizes):
    """The sizes of each variant: whole, gm2 pair halved, gm2 tail reduced."""
    half = copy.deepcopy(sizes)
    half["device"]["pair2"]["fingers"] //= 2
    damped = copy.deepcopy(sizes)
    damped["device"]["tail2"]["fingers"] = max(1, round(DAMPED_TAIL * sizes["device"]["tail2"]["fingers"]))
    return {"whole": sizes, "half": half, "damped": damped}


def render(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    emit(cells.render(sizes), folder, False, "model")
    return loop.netlists(folder)


def fit_corner(corner):
    """The kit-fit corner of a simulation corner."""
    return {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}[corner.process]


def expected_frequency(fits, sizes, corner, ibias):
    """Centre of the admittance band: the hand large-signal frequency over
    the centring ratio, at the share that the linear pole pair takes of it."""
    return sizing.large_frequency(fits, sizes, fit_corner(corner), ibias) / sizing.CENTRING * LINEAR_SHARE


def run_loops(fits, sizes, corners, workdir):
    """{condition: loop.sp figures with the .ac pole pair} and the netlists."""
    table = variants(sizes)
    nets = {variant: render(entry, Path(workdir) / "netlist" / variant) for variant, entry in table.items()}

    # loop runs
    jobs, meta = [], []
    for name, corner, ibias, variant in conditions(corners, sizes):
        expected = expected_frequency(fits, sizes, corner, ibias) * (1.0 if variant == "whole" else SLOWER)
        jobs.append(loop.loop_job(Path(workdir) / "loop" / name, corner, ibias, expected, nets[variant],
                                  sizes["capacitor"]))
        meta.append((name, corner, ibias, variant, expected))

    # pole pairs
    found = {}
    for (name, corner, ibias, variant, expected), figures in zip(meta, spice.run_all(jobs)):
        # An undecided pole pair is kept as a failed condition, never dropped.
        try:
            result = loop.loop_result(Path(workdir) / "loop" / name, figures, expected)
        except loop.LoopError as error:
            result = {**figures, "error": str(error)}
        result.update({"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "ibias": ibias,
                       "variant": variant, "half": variant == "half"})
        found[name] = result
    return found, nets


def connected(nets, allpass=False):
    top = nodes.topology(nets["DO_CDTA"])
    mapping = nodes.instance_map(nets["QOSC"], top["ports"])
    if allpass:
        mapping.update(ALLPASS_NETS)
    return connect(top, mapping)


def voltages(figures):
    found = {name[4:]: value for name, value in figures.items() if name.startswith("opv_")}
    found["vss"] = 0.0
    return found


def run_shapes(loops, nets, corners, workdir, condition="tt_nominal"):
    """Mirror transfer shapes {copy: (k1, k2)} fitted once from the node
    benches at one condition, with the benches' own figures."""
    top = connected(nets)
    figures = loops[condition]
    corner = corners[figures["corner"]].at(figures["vdd"])
    jobs, meta = nodes.node_jobs(top, voltages(figures), figures, corner, Path(workdir) / "nodes" / condition)
    spice.run_all(jobs)
    fitted = nodes.fit_nodes(top, figures, meta)
    shapes = {name: (value[1], value[2]) for entry in fitted.values() for name, value in entry["copies"].items()}
    return shapes, fitted


def evaluate(figures, corner, nets, shapes, sizes, fits, allpass_units):
    """Model figures of one condition at its corner."""
    unit = figures["c_unit"]
    c1, c2 = (unit * sizes["capacitor"][key] for key in ("c1_units", "c2_units"))

    # oscillator
    graph = Graph(connected(nets), figures, shapes)
    pair = solve(graph, c1, c2)
    out = {"freq_hz": pair["freq_hz"], "eps_eq": pair["eps_eq"], "c1t": pair["c1t"], "c2t": pair["c2t"],
           "ac_freq_hz": figures.get("pole_f_hz"), "ac_eps_eq": figures.get("eps_eq")}
    out["phase_dev_deg"] = output_phase(graph, c1, c2, pair["freq_hz"]) - 90.0
    out["sigma_eps"], out["sigma_terms"] = sigma_eps(graph, c1, c2, fits, fit_corner(corner))

    # all-pass connection
    gap = Graph(connected(nets, allpass=True), figures, shapes, inputs={"p": "in"})
    out["allpass_deg"], out["allpass_pole_hz"] = allpass_phase(gap, allpass_units * unit)
    out["poles_mhz"] = {node: pole[2] / 1e6 for node, pole in graph.poles.items()}
    return out


# ---------------------------------------------------------------------------
# second simulations
# ---------------------------------------------------------------------------
# bounds of the comparisons with the schematic
AGREE_FREQ     = 0.05
AGREE_EPS      = 0.03
AGREE_PHASE    = 0.5
AGREE_ALLPASS  = 1.0
AGREE_MIRROR   = 0.2

EIGEN_CASES    = ("tt_nominal", "ss_cold_nominal", "tt_nominal_half", "ss_cold_nominal_half")
ALLPASS_CASES  = ("ss_cold_nominal", "ff_hot_nominal")
MIRROR_CASE    = ("ss_cold_nominal", "pp", "mz2_p")


def run_eigen(loops, nets, corners, workdir):
    """{condition: (frequency, eps_eq)} of the dominant pair from all poles
    of the linearised schematic (ngspice mdump matrices)."""
    jobs, meta = [], []
    for name in EIGEN_CASES:
        entry = loops[name]
        corner = corners[entry["corner"]].at(entry["vdd"])
        folder = Path(workdir) / "eigen" / name
        jobs.append(eigen.job(folder, corner, entry["ibias"], nets[entry["variant"]]))
        meta.append((name, folder))
    spice.run_all(jobs)
    found = {}
    for name, folder in meta:
        frequency, eps = eigen.dominant(eigen.poles(folder, 1e6, 3e6), loops[name]["model"]["freq_hz"])
        found[name] = {"freq_hz": frequency, "eps_eq": eps}
    return found


def damped_phase(loops, workdir):
    """{condition: io1 - io2 phase of the schematic .ac} at the model's
    frequency, node 1 driven."""
    found = {}
    for name, _, _ in DAMPED:
        try:
            frequency, io1, io2 = loop.read_injection(Path(workdir) / "loop" / name / "outputs1.txt")
        except loop.LoopError as error:
            raise ModelError(str(error)) from None
        target = loops[name]["model"]["freq_hz"]
        if not frequency[0] <= target <= frequency[-1]:
            raise ModelError(f"the model frequency of {name} lies outside its .ac band")
        phase = np.unwrap(np.angle(io1 / io2))
        found[name] = math.degrees(float(np.interp(target, frequency, phase))) - 90.0
    return found


def run_allpass(loops, nets, corners, sizes, shapes, workdir):
    """{condition: (schematic phase, model phase, pole in Hz)} of the
    all-pass connection at its pole gm1 / C1t."""
    fets = loop.groups(nets["whole"]["DO_CDTA"])
    unit = sizes["capacitor"]
    units = sizes["allpass"]["c1_units"]
    c1 = "\n".join(f"Xc1_{i} node1 vss sky130_fd_pr__cap_mim_m3_1 w={unit['w']} l={unit['l']}"
                   for i in range(units))

    # all-pass runs
    jobs, meta = [], []
    for name in ALLPASS_CASES:
        entry = loops[name]
        corner = corners[entry["corner"]].at(entry["vdd"])
        body = spice.deck("allpass", {"DO_CDTA": nets["whole"]["DO_CDTA"], "IBIAS": f"{entry['ibias']:.6g}",
                                      "VHOLD": f"{entry['v_node2']:.6g}", "C1": c1,
                                      "NFETS": " ".join(fets["n"]), "PFETS": " ".join(fets["p"])})
        folder = Path(workdir) / "allpass" / name
        jobs.append((body, folder, corner, {"title": "all-pass connection", "figures": ("ac_done",)}))
        meta.append((name, folder))

    # model and schematic phases
    found = {}
    for (name, folder), figures in zip(meta, spice.run_all(jobs)):
        graph = Graph(connected(nets["whole"], allpass=True), figures, shapes, inputs={"p": "in"})
        model_phase, pole = allpass_phase(graph, units * loops[name]["c_unit"])
        data = np.loadtxt(folder / "allpass.txt", ndmin=2)
        if data.shape[1] != 3:
            raise ModelError(f"{folder / 'allpass.txt'} does not hold one complex current")
        phase = np.degrees(np.unwrap(np.angle(data[:, 1] + 1j * data[:, 2])))
        found[name] = {"schematic_deg": float(np.interp(pole, data[:, 0], phase)) % 360.0,
                       "model_deg": model_phase, "pole_hz": pole}
    return found


def run_mirror(loops, nets, corners, shapes, workdir):
    """(bench phase, fitted phase) in degrees of one copy at another
    condition than the fit, at that condition's model frequency."""
    name, node, copy_name = MIRROR_CASE
    entry = loops[name]
    top = connected(nets["whole"])
    corner = corners[entry["corner"]].at(entry["vdd"])

    # node bench
    jobs, meta = nodes.node_jobs(top, voltages(entry), entry, corner, Path(workdir) / "nodes" / name)
    keep = [k for k, item in enumerate(meta) if item[0] == node]
    spice.run_all([jobs[k] for k in keep])

    # bench phase
    _, internal, copies, place = meta[keep[0]]
    frequency, current = nodes.read_transfer(place / "transfer.txt", copies)[copy_name]
    target = entry["model"]["freq_hz"]
    bench = current / current[np.argmin(frequency)]
    measured = math.degrees(float(np.interp(target, frequency, np.unwrap(np.angle(bench)))))

    # fitted phase
    _, _, pole = nodes.op_pole(top, node, internal, entry)
    k1, k2 = shapes[copy_name]
    fitted = math.degrees(cmath.phase(nodes.transfer(2j * math.pi * target, pole, k1, k2)))
    return {"condition": name, "node": node, "copy": copy_name, "bench_deg": measured, "fitted_deg": fitted}


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def study(fits, sizes, corners, workdir=WORKDIR):
    """Every run of the loop model, its figures and its comparisons."""
    loops, nets = run_loops(fits, sizes, corners, workdir)
    shapes, fitted = run_shapes(loops, nets["whole"], corners, workdir)
    units = sizes["allpass"]["c1_units"]

    # model of every condition
    for name, entry in loops.items():
        if "error" in entry:
            entry["model"] = {"error": entry["error"]}
            continue
        try:
            corner = corners[entry["corner"]].at(entry["vdd"])
            entry["model"] = evaluate(entry, corner, nets[entry["variant"]], shapes, sizes, fits, units)
        except (ModelError, nodes.NodeError, fit.FitError) as error:
            entry["model"] = {"error": str(error)}

    # second simulations
    for name in EIGEN_CASES + tuple(case for case, _, _ in DAMPED) + ALLPASS_CASES + (MIRROR_CASE[0],):
        if "error" in loops[name]["model"]:
            raise ModelError(f"the comparison condition {name} failed: {loops[name]['model']['error']}")
    return {"loops": loops, "shapes": {name: list(value) for name, value in shapes.items()},
            "nodes": fitted, "eigen": run_eigen(loops, nets, corners, workdir),
            "damped": damped_phase(loops, workdir),
            "allpass": run_allpass(loops, nets, corners, sizes, shapes, workdir),
            "mirror": run_mirror(loops, nets, corners, shapes, workdir)}


def comparisons(result):
    """Rows {kind, condition, model, schematic, bound, share, agrees} of the
    second simulations; share is the difference over its bound."""
    rows = []

    def add(kind, name, value, other, bound, relative=False):
        difference = abs(value / other - 1) if relative else abs(value - other)
        text = f"{bound:.0%}" if relative else f"{bound:g}"
        rows.append({"kind": kind, "condition": name, "model": value, "schematic": other, "bound": text,
                     "share": difference / bound, "agrees": difference <= bound})

    for name, pair in result["eigen"].items():
        figures = result["loops"][name]["model"]
        add("pole pair frequency (Hz)", name, figures["freq_hz"], pair["freq_hz"], AGREE_FREQ, relative=True)
        add("pole pair eps_eq", name, figures["eps_eq"], pair["eps_eq"], AGREE_EPS)
    for name, phase in result["damped"].items():
        add("io1 - io2 phase minus 90 (deg)", name, result["loops"][name]["model"]["phase_dev_deg"], phase,
            AGREE_PHASE)
    for name, entry in result["allpass"].items():
        add("all-pass phase at its pole (deg)", name, entry["model_deg"], entry["schematic_deg"], AGREE_ALLPASS)
    mirror = result["mirror"]
    add(f"{mirror['copy']} transfer phase (deg)", mirror["condition"], mirror["fitted_deg"], mirror["bench_deg"],
        AGREE_MIRROR)
    return rows


def table(result):
    """Lines of the loop model table."""
    lines = [f"{'condition':<26}{'f MHz':>8}{'eps_eq':>9}{'ac eps':>9}{'phase':>8}{'halved':>9}"
             f"{'sigma':>8}{'all-pass':>10}"]
    loops = result["loops"]
    for name, entry in loops.items():
        if entry["variant"] != "whole":
            continue
        figures = entry["model"]
        half = loops.get(name + "_half", {}).get("model", {})
        if "error" in figures:
            lines.append(f"{name:<26}failed: {figures['error']}")
            continue
        halved = f"{half['eps_eq']:+9.3f}" if "eps_eq" in half else f"{'failed' if half else '-':>9}"
        ac = f"{entry['eps_eq']:+9.3f}" if "eps_eq" in entry else f"{'-':>9}"
        lines.append(f"{name:<26}{figures['freq_hz'] / 1e6:8.3f}{figures['eps_eq']:+9.3f}{ac}"
                     f"{figures['phase_dev_deg']:+8.2f}{halved}{figures['sigma_eps'] * 100:7.2f}%"
                     f"{figures['allpass_deg']:10.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.model", description="loop model table")
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    parser.add_argument("--out", type=Path, default=WORKDIR / "model.json")
    arguments = parser.parse_args(argv)
    try:
        result = study(fit.load(fit.OUT), cells.load(sizing.SIZES), spice.corners(), arguments.workdir)
        rows = comparisons(result)
    except (ModelError, nodes.NodeError, loop.LoopError, spice.SpiceError, fit.FitError,
            cells.SizeError, sizing.SizingError, eigen.EigenError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(plain(result), indent=1))
    print("\n".join(table(result)))
    print()
    for entry in rows:
        print(f"{'agrees ' if entry['agrees'] else 'DIFFERS'} {entry['kind']:<34} {entry['condition']:<22} "
              f"model {entry['model']:.5g} schematic {entry['schematic']:.5g} (within {entry['bound']})")
    return 0


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, complex):
        return [value.real, value.imag]
    if hasattr(value, "item"):
        return value.item()
    return value


if __name__ == "__main__":
    raise SystemExit(main())
