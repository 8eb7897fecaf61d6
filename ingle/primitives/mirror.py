# ---------------------------------------------------------------------------
# mirror.py: multi-output current mirror with dummies
# ---------------------------------------------------------------------------
# Each unit is two fingers around its drain, and neighbouring units share a
# source column on the rail. The reference unit sits at the centre and the
# outputs are placed symmetrically about it.
from .row import DUMMY, Row

# cell: (unit order from the left, finger w, l in nm)
SIZES = {
    "s": (["in", "out1"], 2000, 2000),
    "m": (["out1", "in", "out2"], 2000, 2000),
    "l": (["out1", "out2", "in", "out3", "out2", "out1"], 2000, 2000),
}


def row(tech, kind, size):
    order, w, l = SIZES[size]
    rail  = "vss" if kind == "n" else "vdd"
    gates = [DUMMY] + ["gate"] * (2 * len(order)) + [DUMMY]
    columns = [rail, rail]
    for net in order:
        columns += [net, rail]
    columns += [rail]
    outputs = sorted({net for net in order if net != "in"})
    return Row(tech, f"mirror_{kind}_{size}", kind, w, l, gates, columns,
               {"gate": "in"}, ["in"] + outputs, rail)


def ports(kind, size):
    order = SIZES[size][0]
    return ["in"] + sorted({net for net in order if net != "in"}) + ["vss" if kind == "n" else "vdd"]


CELLS = {f"mirror_{kind}_{size}": (kind, size) for kind in "np" for size in SIZES}
