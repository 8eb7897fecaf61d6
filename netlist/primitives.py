# ---------------------------------------------------------------------------
# primitives.py: type out the primitive schematics from their descriptions
# ---------------------------------------------------------------------------
from ingle.primitives import cascode, decap, diffpair, mirror, quad
from netlist.emit import command, subckt, um

MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


def ports(name):
    """Ports of a mirror, cascoded mirror, pair, quad or decap cell, from its description."""
    if name.startswith("mirror_"):
        return mirror.ports(*mirror.CELLS[name])
    if name in cascode.CELLS:
        return cascode.ports(cascode.CELLS[name])
    if name in quad.CELLS:
        return quad.ports(quad.CELLS[name])
    if name in decap.CELLS:
        return decap.ports(decap.CELLS[name])
    return diffpair.ports(diffpair.CELLS[name])


def finger(name, d, g, s, b, kind, w, l):
    """One line per finger, so that each finger carries its own mismatch in simulation."""
    return f"X{name} {d} {g} {s} {b} {MODEL[kind]} w={um(w)} l={um(l)}"


def mirror_cell(name):
    kind, size = mirror.CELLS[name]
    _, reference, w, l = mirror.SIZES[size]
    rail = "vss" if kind == "n" else "vdd"
    title = f"{kind.upper()}MOS current mirror {':'.join(map(str, mirror.ratio(size)))}"
    lines = []
    for port, count in zip(["in"] + mirror.outputs(size), mirror.units(size)):
        for k in range(count * mirror.FINGERS_PER_UNIT):
            lines.append(finger(f"{port}_{k}", port, "in", rail, rail, kind, w, l))
    for k, (drain, source) in enumerate(mirror.DUMMIES[reference]):
        lines.append(finger(f"dummy_{k}", drain, rail, source, rail, kind, w, l))
    return title, mirror.ports(kind, size), lines


def pair_cell(name):
    size = diffpair.CELLS[name]
    per_side, w, l = diffpair.SIZES[size]
    title = f"NMOS common-centroid pair, {per_side} fingers each"
    lines = []
    for drain, gate in (("d1", "g1"), ("d2", "g2")):
        for k in range(per_side):
            lines.append(finger(f"{drain}_{k}", drain, gate, "s", "vss", "n", w, l))
    for k, (drain, source) in enumerate(diffpair.DUMMIES[size]):
        lines.append(finger(f"dummy_{k}", drain, "vss", source, "vss", "n", w, l))
    return title, diffpair.ports(size), lines


def quad_cell(name):
    """The end dummies are shorted to the tail and left out."""
    size  = quad.CELLS[name]
    found = quad.describe(size)
    title = f"NMOS common-centroid quad, {found.fingers} fingers each"
    lines = []
    for drain, gate in quad.HALVES.values():
        for k in range(found.fingers):
            lines.append(finger(f"{drain}_{k}", drain, gate, "s", "vss", "n", found.w, found.l))
    return title, quad.ports(size), lines


def decap_cell(name):
    """The end dummies lie wholly on vss and are left out."""
    size  = decap.CELLS[name]
    found = decap.describe(size)
    title = f"NMOS gate-capacitor decap, {found.fingers} fingers"
    lines = [finger(f"g_{k}", "vss", "g", "vss", "vss", "n", found.w, found.l) for k in range(found.fingers)]
    return title, decap.ports(size), lines


def cascode_cell(name):
    """Shorted dummies are left out, because LVS drops them."""
    size  = cascode.CELLS[name]
    found = cascode.describe(size)
    count = len(found.outputs)
    title = f"cascoded mirror, {found.reference} reference, {count} output{'s' if count > 1 else ''}"
    lines = [finger(f.name, f.d, f.g, f.s, cascode.RAIL, "n", f.w, f.l) for f in cascode.fingers(size)]
    return title, cascode.ports(size), lines


CELLS = {**{name: mirror_cell for name in mirror.CELLS}, **{name: pair_cell for name in diffpair.CELLS},
         **{name: cascode_cell for name in cascode.CELLS}, **{name: quad_cell for name in quad.CELLS},
         **{name: decap_cell for name in decap.CELLS}}


def netlist(name):
    """Schematic of one cell from its description (ports, units per port, fingers
    per side, sizes and dummies), not from the layout's row pattern, so that LVS
    compares two descriptions."""
    title, ports, devices = CELLS[name](name)
    return subckt(name, title, "netlist/primitives.py", ports, devices)


def texts():
    return {name: netlist(name) for name in CELLS}


def main(argv=None):
    command("type out the primitive schematics", "netlist", texts, argv)


if __name__ == "__main__":
    main()
