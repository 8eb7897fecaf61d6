# ---------------------------------------------------------------------------
# diffpair.py: common-centroid NMOS differential pair with dummies
# ---------------------------------------------------------------------------
# Sides A (g1, d1) and B (g2, d2) are drawn in ABBA order. With two fingers
# per side each unit is one finger and the row ends on d1; with more, each
# unit is two fingers around its drain and the row ends on the source.
from .row import DUMMY, Row

# cell: (fingers per side, finger w, l in nm)
SIZES = {
    "s": (2, 2000, 1000),
    "m": (4, 2000, 1000),
    "l": (8, 2000, 1000),
}

PORTS = ["d1", "d2", "g1", "g2", "s", "vss"]


def _pattern(per_side):
    """Gate groups and column nets of the signal fingers, ABBA order."""
    if per_side == 2:
        return ["A", "B", "B", "A"], ["d1", "s", "d2", "s", "d1"]
    if per_side % 4:
        raise ValueError(f"fingers per side must be 2 or a multiple of 4, not {per_side}")
    units  = ["A", "B", "B", "A"] * (per_side // 4)
    drains = {"A": "d1", "B": "d2"}
    gates, columns = [], ["s"]
    for unit in units:
        gates   += [unit, unit]
        columns += [drains[unit], "s"]
    return gates, columns


def row(tech, size):
    per_side, w, l = SIZES[size]
    gates, columns = _pattern(per_side)
    # dummies share the end column, so each is shorted
    gates   = [DUMMY] + gates + [DUMMY]
    columns = [columns[0]] + columns + [columns[-1]]
    return Row(tech, f"diffpair_{size}", "n", w, l, gates, columns,
               {"A": "g1", "B": "g2"}, ["g1", "g2", "s", "d1", "d2"], "vss", sources=["s", "vss"])


def ports(size):
    return list(PORTS)


CELLS = {f"diffpair_{size}": size for size in SIZES}
