# ---------------------------------------------------------------------------
# nodecaps.py: node 1 and node 2 capacitance, extracted against drawn
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ingle.cells import capacitors, do_cdta, qosc
from ingle.measure import node_capacitance
from ingle.tech import load
from ingle.tech.gds import flatten
from ingle.tech.mim import KitError, combined, kit_parameter

NETS = ("node1", "node2")

# DO-CDTA nets that the oscillator joins into each node
CDTA_NETS = {"node1": ("z1",), "node2": ("z2", "x1b")}

# Magic's sky130A.tech, extract style ngspice, default variant (aF/um2, aF/um)
M4_OVER_M3   = 84.03    # defaultoverlap allm4 over allm3
M4_EDGE_M3   = 70.52    # defaultsideoverlap, a met4 edge on to met3
M4_AREA      = 8.42     # defaultareacap allm4, to the substrate
M4_EDGE      = 36.68    # defaultperimeter allm4
M3_AREA      = 12.37    # defaultareacap allm3
M3_EDGE      = 40.99    # defaultperimeter allm3
M4_SIDEWALL  = 94.0     # defaultsidewall allm4, over the spacing plus its offset
M4_OFFSET    = 0.57     # um
HALO         = 1.0      # um, the farthest met4 edge counted as a sidewall neighbour

# extracted over hand figure, both ways
TOLERANCE = 1.3


class NodeCapError(ValueError):
    pass


# ===========================================================================
# drawn
# ===========================================================================
def _region(boxes):
    region = kdb.Region()
    for (x0, y0), (x1, y1) in boxes:
        region.insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    return region.merged()


def sidewall(node, other, halo=HALO):
    """(aF, faced edges) of the sidewall coupling of a met4 region to the
    other met4 within halo um, each part of an edge counted once at its
    nearest neighbour."""
    pairs = node.separation_check(other, int(halo * 1000), False, kdb.Metrics.Projection)
    used, total = kdb.Edges(), 0.0
    for pair in sorted(pairs.each(), key=lambda p: p.distance()):
        free = kdb.Edges(pair.first) - used
        total += free.length() / 1000 * M4_SIDEWALL / (pair.distance() / 1000 + M4_OFFSET)
        used += free
    return total, used.merged()


def drawn(cell, design, nets=NETS):
    """{net: figures} of the oscillator's own shapes of each node, the
    DO-CDTA's left out: met4 area over the bottom plate and off it, met3
    area and perimeter, met4 edge length facing nothing within the halo over
    the bottom plate and off it, the sidewall coupling of the rest, and the
    (w, l) in nm of every MiM unit."""
    every = _region([box for layer, purpose, box, _ in flatten(design)
                     if layer == "met4" and purpose == "drawing"])
    sheet = _region([cell.caps.sheet()])
    named = qosc.wires(design.elements)
    plates = cell.caps.plates()
    out = {}
    for net in nets:
        m4 = _region([box for found, layer, box in named if found == net and layer == "met4"] + plates.get(net, []))
        m3 = _region([box for found, layer, box in named if found == net and layer == "met3"])
        if m4.is_empty():
            raise NodeCapError(f"the layout draws no met4 of {net}")
        coupled, faced = sidewall(m4, every - m4)
        edges = m4.edges() - faced
        out[net] = {
            "m4_sheet_um2":  (m4 & sheet).area() / 1e6,
            "m4_field_um2":  (m4 - sheet).area() / 1e6,
            "m3_um2":        m3.area() / 1e6,
            "m3_edge_um":    m3.perimeter() / 1e3,
            "edge_sheet_um": edges.inside_part(sheet).length() / 1e3,
            "edge_field_um": edges.outside_part(sheet).length() / 1e3,
            "sidewall_af":   coupled,
            "units":         [((x1 - x0), (y1 - y0)) for (x0, y0), (x1, y1) in plates.get(net, [])],
        }
    return out


def kit_mim(folder=None):
    """(F per um2, growth of w and l in um) of cap_mim_m3_1 at the nominal corner."""
    folder = Path(folder) if folder else combined()
    path = folder / "parameters_cap_nom.spice"
    return kit_parameter(path, "sw_cap_mim_ca"), kit_parameter(path, "sw_cap_mim_dw") * 1e6


def mim_farads(sizes_um, kit):
    density, grow = kit
    return sum(density * (w + grow) * (l + grow) for w, l in sizes_um)


def hand(figures, kit):
    """{net: {wiring_f, mim_f}} from the drawn figures."""
    out = {}
    for net, f in figures.items():
        attofarads = (f["m4_sheet_um2"] * M4_OVER_M3 + f["edge_sheet_um"] * M4_EDGE_M3
                      + f["m4_field_um2"] * M4_AREA + f["edge_field_um"] * M4_EDGE
                      + f["m3_um2"] * M3_AREA + f["m3_edge_um"] * M3_EDGE + f["sidewall_af"])
        units = [(w / 1000, l / 1000) for w, l in f["units"]]
        out[net] = {"wiring_f": attofarads * 1e-18, "mim_f": mim_farads(units, kit)}
    return out


# ===========================================================================
# extracted
# ===========================================================================
def extracted(qosc_netlist, cdta_netlist, kit, nets=NETS):
    """{net: {wiring_f, added_f, mim_f, units}} of the oscillator's flat
    netlist, with added_f its wiring less that of the DO-CDTA's nets that
    form the node, and the node1 to node2 coupling in both."""
    top = node_capacitance.read(qosc_netlist, lambda w, l: mim_farads([(w, l)], kit), "qosc", nets)
    inner = node_capacitance.read_joined(cdta_netlist, "do_cdta", {net: CDTA_NETS[net] for net in nets})
    out = {net: {"wiring_f": top[net]["wiring_f"], "added_f": top[net]["wiring_f"] - inner[net]["wiring_f"],
                 "mim_f": top[net]["mim_f"], "units": top[net]["units"]} for net in nets}
    out["coupling_f"], out["cdta_coupling_f"] = top["coupling_f"], inner["coupling_f"]
    return out


def agrees(measured, figure, tolerance=TOLERANCE):
    """True when the extracted figure lies within the tolerance factor of
    the hand figure, either way."""
    if figure <= 0 or measured <= 0:
        raise NodeCapError(f"a capacitance of {measured} F against {figure} F cannot be compared")
    return 1 / tolerance <= measured / figure <= tolerance


# ===========================================================================
# report
# ===========================================================================
def table(found, figures):
    """Lines of the node table in fF."""
    lines = [f"{'net':<6} {'MiM ext':>9} {'MiM hand':>9} {'wiring':>8} {'added':>8} {'hand':>8} {'ratio':>6}"]
    for net in NETS:
        e, h = found[net], figures[net]
        lines.append(f"{net:<6} {e['mim_f'] * 1e15:9.1f} {h['mim_f'] * 1e15:9.1f} {e['wiring_f'] * 1e15:8.1f} "
                     f"{e['added_f'] * 1e15:8.1f} {h['wiring_f'] * 1e15:8.1f} {e['added_f'] / h['wiring_f']:6.3f}")
    lines.append(f"node1 to node2: {found['coupling_f'] * 1e15:.2f} fF, "
                 f"{found['cdta_coupling_f'] * 1e15:.2f} fF of it in the DO-CDTA")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.nodecaps",
                                     description="node1 and node2 capacitance, extracted against drawn")
    parser.add_argument("qosc", type=Path, help="flat extracted netlist of qosc")
    parser.add_argument("do_cdta", type=Path, help="flat extracted netlist of do_cdta")
    args = parser.parse_args(argv)
    try:
        tech = load("sky130")
        cell = qosc.build(tech, do_cdta.read_sizes(), capacitors.read_units())
        kit = kit_mim()
        figures = hand(drawn(cell, cell.layout()), kit)
        found = extracted(args.qosc, args.do_cdta, kit)
    except (NodeCapError, node_capacitance.CapacitanceError, KitError, do_cdta.SizeError) as error:
        print(f"nodecaps: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(found, figures)))
    bad = [net for net in NETS if not agrees(found[net]["added_f"], figures[net]["wiring_f"])
           or not agrees(found[net]["mim_f"], figures[net]["mim_f"], 1.005)]
    if bad:
        print(f"nodecaps: {', '.join(bad)} differ from the hand figure beyond the tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
