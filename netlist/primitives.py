# ---------------------------------------------------------------------------
# primitives.py: type out the primitive schematics from their descriptions
# ---------------------------------------------------------------------------
from ingle.primitives import cascode, diffpair, mirror
from netlist.emit import command, subckt, um

MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


def ports(name):
    """Ports of a mirror, cascoded mirror or pair cell, from its description."""
    if name.startswith("mirror_"):
        return mirror.ports(*mirror.CELLS[name])
    if name.startswith("cascode_"):
        return cascode.ports(cascode.CELLS[name])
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


def cascode_cell(name):
    """Shorted dummies are left out, because LVS drops them."""
    size  = cascode.CELLS[name]
    found = cascode.describe(size)
    count = len(found.outputs)
    title = f"cascoded mirror, {found.reference} reference, {count} output{'s' if count > 1 else ''}"
    lines = [finger(f.name, f.d, f.g, f.s, cascode.RAIL, "n", f.w, f.l) for f in cascode.fingers(size)]
    return title, cascode.ports(size), lines


def netlist(name):
    """Schematic of one cell from its description (ports, units per port, fingers
    per side, sizes and dummies), not from the layout's row pattern, so that LVS
    compares two descriptions."""
    if name.startswith("mirror_"):
        title, ports, devices = mirror_cell(name)
    elif name.startswith("cascode_"):
        title, ports, devices = cascode_cell(name)
    else:
        title, ports, devices = pair_cell(name)
    return subckt(name, title, "netlist/primitives.py", ports, devices)


def texts():
    return {name: netlist(name) for name in list(mirror.CELLS) + list(diffpair.CELLS) + list(cascode.CELLS)}


def main(argv=None):
    command("type out the primitive schematics", "netlist", texts, argv)


if __name__ == "__main__":
    main()
