# ---------------------------------------------------------------------------
# mirror.py: multi-output current mirror with dummies
# ---------------------------------------------------------------------------
from .row import DUMMY, Row

# cell: (output units from the left, reference units, finger w, l in nm)
SIZES = {
    "s": (["out1"], 1, 2000, 2000),
    "m": (["out1", "out2", "out2", "out1"], 2, 2000, 2000),
    "l": (["out1", "out2", "out3", "out2", "out1"], 1, 2000, 2000),
}

FINGERS_PER_UNIT = 2

# dummies by reference units: (drain, source), gate and body on the rail. Each
# has its reference end column, or the rail, on both of its sides, and a
# dummy wholly on the rail is left out, as LVS drops it.
DUMMIES = {1: [("in", "in")] * 2, 2: []}


def outputs(size):
    return sorted(set(SIZES[size][0]))


def units(size):
    """Units per port, reference first."""
    order, reference = SIZES[size][:2]
    return [reference] + [order.count(net) for net in outputs(size)]


def ratio(size):
    """Copy ratio per port, reference first, in lowest terms."""
    counts = units(size)
    common = counts[0]
    for count in counts[1:]:
        while count:
            common, count = count, common % count
    return [count // common for count in units(size)]


def row(tech, kind, size):
    """The mirror row: each unit is two fingers around its drain, and
    neighbouring units share a source column on the rail."""
    order, reference, w, l = SIZES[size]
    rail = "vss" if kind == "n" else "vdd"
    body = []
    for net in order:
        body += [net, rail]
    # A one-unit reference is split into the two end fingers, and a two-unit
    # reference puts one unit at each end, so that it shares the centroid of
    # the outputs placed symmetrically between them.
    if reference == 1:
        columns = ["in", "in", rail] + body + ["in", "in"]
    elif reference == 2:
        columns = [rail, rail, "in", rail] + body + ["in", rail, rail]
    else:
        raise ValueError(f"a reference of {reference} units has no row pattern")
    gates = [DUMMY] + ["gate"] * (len(columns) - 3) + [DUMMY]
    return Row(tech, f"mirror_{kind}_{size}", kind, w, l, gates, columns,
               {"gate": "in"}, ["in"] + outputs(size), rail)


def ports(kind, size):
    return ["in"] + outputs(size) + ["vss" if kind == "n" else "vdd"]


CELLS = {f"mirror_{kind}_{size}": (kind, size) for kind in "np" for size in SIZES}
