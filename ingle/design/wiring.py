# ---------------------------------------------------------------------------
# wiring.py: extracted node capacitances and the loop model with them
# ---------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from ingle.measure import parasitics
from netlist import cells

from . import eigen, fit, loop, model, nodes, sizing, spice

EXTRACTED  = loop.ROOT / "build" / "extracted" / "do_cdta.spice"
WORKDIR    = loop.ROOT / "build" / "wiring"

# conditions of the rerun, all at the nominal bias, and that of the node table
CONDITIONS = ("tt_nominal", "tt_1v62_nominal", "ss_cold_nominal", "ff_hot_nominal", "ff_hot_1v62_nominal")
TABLE_AT   = "tt_nominal"

# the schematic, with the extracted wiring, with the junctions as well, and
# with the dummies tied to signal nets as well
VARIANTS   = ("schematic", "wiring", "junctions", "dummies")

# ground nets of the wiring, and the condition and step of the sensitivities
GROUND     = parasitics.GROUND
SENSE_AT   = "ss_cold_nominal"
SENSE_STEP = 1e-15


class WiringError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# netlists with the extraction
# ---------------------------------------------------------------------------
def schematic_nets(top):
    """Every net of a DO-CDTA topology: its ports and device terminals."""
    found = set(top["ports"])
    for entry in top["groups"].values():
        found |= {entry[key] for key in ("d", "g", "s", "b")}
    return found


def wiring_lines(parsed, top):
    """The extracted capacitor lines, each between two nets of the schematic."""
    nets = schematic_nets(top)
    if parsed["ports"] != top["ports"]:
        raise WiringError(f"the extracted ports {' '.join(parsed['ports'])} are not the schematic's "
                          f"{' '.join(top['ports'])}")
    if not parsed["capacitors"]:
        raise WiringError("the extracted netlist holds no wiring capacitor")
    lines, names = [], set()
    for name, first, second, value in parsed["capacitors"]:
        stray = [net for net in (first, second) if net not in nets]
        if stray:
            raise WiringError(f"capacitor {name} reaches {', '.join(stray)}, which the schematic does not hold")
        if name in names:
            raise WiringError(f"the extracted netlist names two capacitors {name}")
        names.add(name)
        lines.append(f"{name} {first} {second} {value!r}")
    return lines


def junction_words(top, parsed):
    """{instance: ad, pd, as and ps words} of every schematic finger. The
    extracted area and perimeter of each net, of each device kind, is shared
    equally between the fingers' drains and sources on that net. Rails take
    none, because each kind's body is tied to its rail."""
    extracted = parasitics.junctions(parsed)
    terminals = {}
    for entry in top["groups"].values():
        for terminal in ("d", "s"):
            net = entry[terminal]
            if net not in GROUND:
                key = (net, entry["model"])
                terminals[key] = terminals.get(key, 0) + entry["fingers"]

    # every extracted junction needs a schematic terminal, and every terminal a junction
    for (net, kind), (area, perimeter) in sorted(extracted.items()):
        if net not in GROUND and (area or perimeter) and (net, kind) not in terminals:
            raise WiringError(f"the extracted {kind} junction on {net} has no schematic terminal")
    for key in sorted(terminals):
        if not extracted.get(key, (0.0, 0.0))[0]:
            raise WiringError(f"the schematic's {key[1]} terminals on {key[0]} have no extracted junction")

    # Magic's perimeter leaves out the gate edge, and the kit's models
    # (permod = 1) subtract the width from it, so the width is added back.
    words = {}
    for name, entry in top["groups"].items():
        parts = []
        for terminal, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
            key = (entry[terminal], entry["model"])
            if key in terminals:
                area, perimeter = extracted[key]
                share = terminals[key]
                parts.append(f"{area_key}={area / share:.6g} {perimeter_key}={perimeter / share + entry['w']:.6g}")
        for line in entry["lines"]:
            words[line.split()[0]] = " ".join(parts)
    return words


def dummy_lines(parsed, top):
    """Device lines of the extracted dummies whose drain, gate and source
    share one signal net. Their diffusion area and perimeter are already in
    the junctions of that net, so they carry none. They are named without a
    finger number, so that the model's topology leaves them out as it
    leaves out the capacitors."""
    nets = schematic_nets(top)
    lines = []
    for device in parsed["devices"]:
        net = device["d"]
        if device["g"] == net == device["s"] and net not in GROUND:
            if net not in nets:
                raise WiringError(f"dummy {device['name']} sits on {net}, which the schematic does not hold")
            size = device["params"]
            if "w" not in size or "l" not in size:
                raise WiringError(f"dummy {device['name']} has no w or l")
            lines.append(f"Xdummy{len(lines)} {net} {net} {net} {device['b']} {device['model']} "
                         f"w={size['w']!r} l={size['l']!r} ad=0 pd=0 as=0 ps=0")
    return lines


def extracted_netlist(schematic, parsed, junctions=False, dummies=False):
    """Text of a DO-CDTA schematic with the extracted wiring capacitors
    added inside its subcircuit, with the extracted junctions on its
    device lines and with the dummies on signal nets if asked."""
    top = nodes.topology(schematic)
    capacitors = wiring_lines(parsed, top)
    words = junction_words(top, parsed) if junctions else {}
    extra = dummy_lines(parsed, top) if dummies else []
    out, closed = [], False
    for line in Path(schematic).read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.lower() == ".ends":
            out += ["", "* wiring capacitors of the extracted layout"] + capacitors
            if extra:
                out += ["", "* dummies of the extracted layout on signal nets"] + extra
            closed = True
        if words.get(name):
            line = f"{line.rstrip()} {words[name]}"
        out.append(line)
    if not closed:
        raise WiringError(f"{schematic} holds no .ends line")
    return "\n".join(out) + "\n"


def netlists(sizes, parsed, folder):
    """{variant: {DO_CDTA, QOSC}} of the schematic and its extracted variants."""
    folder = Path(folder)
    base = model.render(sizes, folder / "schematic")
    found = {"schematic": base}
    for variant in VARIANTS[1:]:
        path = folder / variant / "do_cdta.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(extracted_netlist(base["DO_CDTA"], parsed, junctions=variant in ("junctions", "dummies"),
                                          dummies=variant == "dummies"))
        found[variant] = {"DO_CDTA": path, "QOSC": base["QOSC"]}
    return found


# ---------------------------------------------------------------------------
# wiring table of the model
# ---------------------------------------------------------------------------
def merge_map(nets):
    """{DO-CDTA port: oscillator net} of the oscillator schematic."""
    top = nodes.topology(nets["DO_CDTA"])
    return nodes.instance_map(nets["QOSC"], top["ports"])


def wiring_table(parsed, merge):
    """({net: wiring capacitance to every other net}, node1 to node2
    coupling), nets named as in the oscillator."""
    table = {}
    for pair, value in parasitics.wiring(parsed, merge).items():
        for net in pair:
            table[net] = table.get(net, 0.0) + value
    return table, parasitics.coupling(parsed, "node1", "node2", merge)


def variant_graph(variant, nets, figures, shapes, parsed):
    """The model's Graph of one variant: the wiring variants take the wiring table."""
    top = model.connected(nets)
    if variant == "schematic":
        return model.Graph(top, figures, shapes)
    table, coupling = wiring_table(parsed, merge_map(nets))
    return model.Graph(top, figures, shapes, wiring=table, coupling=coupling)


def capacitors(figures, sizes):
    unit = figures["c_unit"]
    return tuple(unit * sizes["capacitor"][key] for key in ("c1_units", "c2_units"))


def model_figures(graph, figures, sizes):
    """Frequency, eps_eq and io1 - io2 phase minus 90 degrees of the model."""
    c1, c2 = capacitors(figures, sizes)
    pair = model.solve(graph, c1, c2)
    phase = model.output_phase(graph, c1, c2, pair["freq_hz"]) - 90.0
    return {"freq_hz": pair["freq_hz"], "eps_eq": pair["eps_eq"], "phase_dev_deg": phase}


def ac_phase(folder, frequency):
    """io1 - io2 phase minus 90 degrees of the loop run's .ac at a frequency, node 1 driven."""
    found, io1, io2 = loop.read_injection(Path(folder) / "outputs1.txt")
    if not found[0] <= frequency <= found[-1]:
        raise WiringError(f"{frequency:g} Hz lies outside the .ac band of {folder}")
    phase = np.unwrap(np.angle(io1 / io2))
    return math.degrees(float(np.interp(frequency, found, phase))) - 90.0


def sensitivities(graph, figures, sizes):
    """d eps_eq per fF of wiring to ground on node 1 and node 2 and of their coupling."""
    c1, c2 = capacitors(figures, sizes)
    base = model.solve(graph, c1, c2)["eps_eq"]
    table, coupling = dict(graph.wiring), graph.coupling
    found = {}

    # a coupling step adds to the wiring of both nodes as well
    for label, net, cross in (("node1", "node1", 0.0), ("node2", "node2", 0.0),
                              ("coupling", None, SENSE_STEP)):
        graph.wiring = dict(table)
        for each in ((net,) if net else ("node1", "node2")):
            graph.wiring[each] = table.get(each, 0.0) + SENSE_STEP
        graph.coupling = coupling + cross
        try:
            found[label] = (model.solve(graph, c1, c2)["eps_eq"] - base) / (SENSE_STEP * 1e15)
        finally:
            graph.wiring, graph.coupling = table, coupling
    return found


def shares(nets, figures, shapes, parsed, sizes):
    """{part: model figures} with the wiring of one part of the nets alone:
    node 1 and node 2 with their coupling, the diode nodes, and the tails."""
    top = model.connected(nets)
    table, coupling = wiring_table(parsed, merge_map(nets))
    probe = model.Graph(top, figures, shapes)
    parts = {"capacitor nodes": ({"node1", "node2"}, coupling), "diode nodes": (set(probe.diodes), 0.0),
             "tails": (set(probe.tails), 0.0)}
    found = {}
    for part, (members, cross) in parts.items():
        chosen = {net: value for net, value in table.items() if net in members}
        found[part] = model_figures(model.Graph(top, figures, shapes, wiring=chosen, coupling=cross), figures, sizes)
    return found


# ---------------------------------------------------------------------------
# node table
# ---------------------------------------------------------------------------
def node_rows(top, merge):
    """(oscillator net, DO-CDTA nets, kind) of node 1, node 2, every diode
    node and every internal net behind a diode, kind capacitor, diode or internal."""
    inverse = {}
    for port, net in merge.items():
        inverse.setdefault(net, []).append(port)
    rows = [("node1", inverse["node1"], "capacitor"), ("node2", inverse["node2"], "capacitor")]
    diodes = nodes.diode_nodes(top)
    for node in sorted(diodes):
        rows.append((node, inverse.get(node, [node]), "diode"))
    for node in sorted(diodes):
        for internal in diodes[node][1]:
            rows.append((internal, inverse.get(internal, [internal]), "internal"))
    return rows


def largest_neighbour(caps, net):
    """(net, farads) of the signal net with the most wiring to a net, ties
    going to the later name, or None."""
    neighbours = {pair[1] if pair[0] == net else pair[0]: value for pair, value in caps.items()
                  if net in pair and not set(pair) & set(GROUND)}
    return max(neighbours.items(), key=lambda item: (item[1], item[0])) if neighbours else None


def terminal_capacitance(top, figures, net):
    """Drain and source capacitance of every device on a net at the operating point."""
    total = 0.0
    for name, entry in top["groups"].items():
        for terminal, key in (("d", "cdd"), ("s", "css")):
            if entry[terminal] == net:
                total += abs(nodes._figure(figures, name, key)) * entry["fingers"]
    return total


def node_table(parsed, nets, figures, junction_figures, shapes):
    """Rows of extracted figures per node beside the schematic estimate of the model."""
    merge = merge_map(nets)
    top = model.connected(nets)
    schematic = model.Graph(top, figures, shapes)
    measured = parasitics.node_figures(parsed, [row[0] for row in node_rows(top, merge)], merge)
    caps = parasitics.wiring(parsed, merge)
    rows = []
    for net, ports, kind in node_rows(top, merge):
        entry = dict(measured[net], net=net, ports=ports, kind=kind)
        entry["largest"] = largest_neighbour(caps, net)
        entry["junction_f"] = (terminal_capacitance(top, junction_figures, net)
                               - terminal_capacitance(top, figures, net))
        if kind == "capacitor":
            entry["model_f"] = schematic.node_load(net)[1]
        elif kind == "diode":
            entry["model_f"] = schematic.poles[net][1]
        else:
            entry["model_f"] = None
        rows.append(entry)
    return rows, parasitics.coupling(parsed, "node1", "node2", merge)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def study(parsed, fits, sizes, corners, workdir=WORKDIR):
    """Node table at TABLE_AT and the model and schematic figures of every
    variant at every condition."""
    workdir = Path(workdir)
    nets = netlists(sizes, parsed, workdir / "netlist")
    chosen = {name: (corner, ibias) for name, corner, ibias, variant in model.conditions(corners, sizes)
              if variant == "whole" and name in CONDITIONS}
    missing = [name for name in CONDITIONS if name not in chosen]
    if missing:
        raise WiringError(f"the loop model has no condition {', '.join(missing)}")

    # loop admittance and matrix dumps
    jobs, meta = [], []
    for variant in VARIANTS:
        for name in CONDITIONS:
            corner, ibias = chosen[name]
            expected = model.expected_frequency(fits, sizes, corner, ibias)
            folder = workdir / variant / name
            jobs.append(loop.loop_job(folder / "loop", corner, ibias, expected, nets[variant], sizes["capacitor"]))
            jobs.append(eigen.job(folder / "eigen", corner, ibias, nets[variant]))
            meta.append((variant, name, corner, ibias, expected, folder))
    done = spice.run_all(jobs)

    runs = {variant: {} for variant in VARIANTS}
    for k, (variant, name, corner, ibias, expected, folder) in enumerate(meta):
        figures = loop.loop_result(folder / "loop", done[2 * k], expected)
        figures.update({"corner": corner.name, "vdd": corner.vdd, "ibias": ibias})
        runs[variant][name] = figures

    # mirror shapes, fitted once on the schematic as the model does
    shapes, _ = model.run_shapes(runs["schematic"], nets["schematic"], corners, workdir / "shapes",
                                 condition=TABLE_AT)

    # The model has no figures of the dummies, so that variant's .ac phase is
    # read at its own pole pair frequency instead of the model's.
    result, extra = {variant: {} for variant in VARIANTS}, {}
    for variant, name, corner, ibias, expected, folder in meta:
        figures = runs[variant][name]
        if variant == "dummies":
            found = None
            near = result["junctions"][name]["model"]["freq_hz"]
        else:
            graph = variant_graph(variant, nets[variant], figures, shapes, parsed)
            found = model_figures(graph, figures, sizes)
            near = found["freq_hz"]
        pole_f, pole_eps = eigen.dominant(eigen.poles(folder / "eigen", 1e6, 3e6), near)
        result[variant][name] = {
            "model": found,
            "ac": {"freq_hz": figures["pole_f_hz"], "eps_eq": figures["eps_eq"],
                   "phase_dev_deg": ac_phase(folder / "loop", found["freq_hz"] if found else pole_f)},
            "eigen": {"freq_hz": pole_f, "eps_eq": pole_eps}}
        if variant == "wiring" and name == SENSE_AT:
            extra["sensitivity"] = sensitivities(graph, figures, sizes)
        if variant == "wiring" and name == TABLE_AT:
            extra["shares"] = shares(nets[variant], figures, shapes, parsed, sizes)

    rows, coupling = node_table(parsed, nets["schematic"], runs["schematic"][TABLE_AT],
                                runs["junctions"][TABLE_AT], shapes)
    return {"nodes": rows, "coupling_f": coupling, "runs": result, **extra}


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def femto(value):
    return f"{value * 1e15:8.2f}" if value is not None else f"{'-':>8}"


def node_lines(result):
    """Lines of the node table; added is the wiring and junction capacitance
    over the model's own."""
    lines = [f"{'net':<8}{'cell nets':<12}{'to vss':>8}{'to vdd':>8}{'to nets':>8}{'largest':>16}"
             f"{'area':>8}{'perim':>8}{'dummy':>8}{'junct':>8}{'model':>8}{'added':>8}",
             f"{'':<8}{'':<12}{'fF':>8}{'fF':>8}{'fF':>8}{'fF':>16}{'um2':>8}{'um':>8}{'um2':>8}"
             f"{'fF':>8}{'fF':>8}{'%':>8}"]
    for entry in result["nodes"]:
        largest = f"{entry['largest'][0]} {entry['largest'][1] * 1e15:.2f}" if entry["largest"] else "-"
        added = entry["to_vss_f"] + entry["to_vdd_f"] + entry["to_nets_f"] + entry["junction_f"]
        share = f"{added / entry['model_f'] * 100:8.0f}" if entry["model_f"] else f"{'-':>8}"
        lines.append(f"{entry['net']:<8}{','.join(entry['ports']):<12}{femto(entry['to_vss_f'])}"
                     f"{femto(entry['to_vdd_f'])}{femto(entry['to_nets_f'])}{largest:>16}"
                     f"{entry['area_um2']:8.2f}{entry['perimeter_um']:8.1f}{entry['dummy_um2']:8.2f}"
                     f"{femto(entry['junction_f'])}{femto(entry['model_f'])}{share}")
    lines.append(f"node1 to node2 coupling {result['coupling_f'] * 1e15:.3f} fF")
    return lines


def run_lines(result):
    """Lines of the model and schematic figures of every variant."""
    lines = [f"{'condition':<22}{'netlist':<11}{'f model':>9}{'f ac':>9}{'f eigen':>9}{'eps':>9}{'ac eps':>9}"
             f"{'eig eps':>9}{'phase':>8}{'ac ph':>8}"]
    for name in CONDITIONS:
        for variant in VARIANTS:
            entry = result["runs"][variant][name]
            found = entry["model"]
            if found:
                own = (f"{found['freq_hz'] / 1e6:9.4f}", f"{found['eps_eq']:+9.4f}", f"{found['phase_dev_deg']:+8.3f}")
            else:
                own = (f"{'-':>9}", f"{'-':>9}", f"{'-':>8}")
            lines.append(f"{name:<22}{variant:<11}{own[0]}"
                         f"{entry['ac']['freq_hz'] / 1e6:9.4f}{entry['eigen']['freq_hz'] / 1e6:9.4f}"
                         f"{own[1]}{entry['ac']['eps_eq']:+9.4f}"
                         f"{entry['eigen']['eps_eq']:+9.4f}{own[2]}"
                         f"{entry['ac']['phase_dev_deg']:+8.3f}")
    base = result["runs"]["schematic"][TABLE_AT]["model"]
    for part, found in result["shares"].items():
        lines.append(f"wiring of the {part} alone at {TABLE_AT} (model): "
                     f"eps_eq {found['eps_eq'] - base['eps_eq']:+.4f}, "
                     f"frequency {found['freq_hz'] / base['freq_hz'] - 1:+.2%}, "
                     f"phase {found['phase_dev_deg'] - base['phase_dev_deg']:+.3f} deg")
    sense = result["sensitivity"]
    lines.append(f"d eps_eq per fF at {SENSE_AT} (model): node1 {sense['node1']:+.2e}, "
                 f"node2 {sense['node2']:+.2e}, coupling {sense['coupling']:+.2e}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.wiring",
                                     description="extracted node capacitances and the loop model with them")
    parser.add_argument("extracted", type=Path, nargs="?", default=EXTRACTED)
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    arguments = parser.parse_args(argv)
    try:
        parsed = parasitics.parse(arguments.extracted)
        result = study(parsed, fit.load(fit.OUT), cells.load(sizing.SIZES), spice.corners(), arguments.workdir)
    except (WiringError, parasitics.ParasiticError, model.ModelError, nodes.NodeError, loop.LoopError,
            spice.SpiceError, fit.FitError, cells.SizeError, sizing.SizingError, eigen.EigenError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    arguments.workdir.mkdir(parents=True, exist_ok=True)
    (arguments.workdir / "wiring.json").write_text(json.dumps(model.plain(result), indent=1))
    print("\n".join(node_lines(result)))
    print()
    print("\n".join(run_lines(result)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
