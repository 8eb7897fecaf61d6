# ---------------------------------------------------------------------------
# mirror.py: multi-output current mirror with dummies
# ---------------------------------------------------------------------------
# Each output unit is two fingers around its drain, and neighbouring units
# share a source column on the rail. The reference is split into the two end
# fingers, so that it shares the centroid of the outputs placed symmetrically
# between them. Each dummy shares the reference's end column on both sides.
from .row import DUMMY, Row

# cell: (output units from the left, finger w, l in nm)
SIZES = {
    "s": (["out1"], 2000, 2000),
    "m": (["out1", "out2"], 2000, 2000),
    "l": (["out1", "out2", "out3", "out2", "out1"], 2000, 2000),
}


def outputs(size):
    return sorted(set(SIZES[size][0]))


def ratio(size):
    """Units per port, reference first."""
    order = SIZES[size][0]
    return [1] + [order.count(net) for net in outputs(size)]


def row(tech, kind, size):
    order, w, l = SIZES[size]
    rail  = "vss" if kind == "n" else "vdd"
    gates = [DUMMY] + ["gate"] * (2 * len(order) + 2) + [DUMMY]
    columns = ["in", "in", rail]
    for net in order:
        columns += [net, rail]
    columns += ["in", "in"]
    return Row(tech, f"mirror_{kind}_{size}", kind, w, l, gates, columns,
               {"gate": "in"}, ["in"] + outputs(size), rail)


def ports(kind, size):
    return ["in"] + outputs(size) + ["vss" if kind == "n" else "vdd"]


CELLS = {f"mirror_{kind}_{size}": (kind, size) for kind in "np" for size in SIZES}
