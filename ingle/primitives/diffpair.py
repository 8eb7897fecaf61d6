# ---------------------------------------------------------------------------
# diffpair.py: common-centroid NMOS differential pair with dummies
# ---------------------------------------------------------------------------
from .row import DUMMY, Row

# cell: (fingers per side, finger w, l in nm)
SIZES = {
    "s": (2, 2000, 1000),
    "m": (4, 2000, 1000),
    "l": (8, 2000, 1000),
}

PORTS = ["d1", "d2", "g1", "g2", "s", "vss"]

# dummies of each size: (drain, source), gate and body on vss. At two fingers
# per side two dummies on a middle source column split d2, and each end dummy
# runs from d1 to an outer source column.
DUMMIES = {"s": [("d1", "s"), ("d2", "s"), ("d2", "s"), ("d1", "s")], "m": [("s", "s")] * 2,
           "l": [("s", "s")] * 2}

# d1 and d2 have the same neighbours on met2
TRACKS = ["g1", "d1", "d2", "g2", "s"]


# Sides A (g1, d1) and B (g2, d2) are drawn in ABBA order. With four or more
# fingers per side each unit is two fingers around its drain, and the row ends
# on the source with each end dummy shorted on it. With two fingers per side
# each unit is one finger and d1 lies at both ends, so that each drain column
# lies beside one signal gate and one dummy gate.
def pattern(per_side):
    """Gate groups and column nets of the whole row, dummies included."""
    if per_side == 2:
        return ([DUMMY, "A", "B", DUMMY, DUMMY, "B", "A", DUMMY],
                ["s", "d1", "s", "d2", "s", "d2", "s", "d1", "s"])
    if per_side % 4:
        raise ValueError(f"fingers per side must be 2 or a multiple of 4, not {per_side}")
    drains = {"A": "d1", "B": "d2"}
    gates, columns = [DUMMY], ["s", "s"]
    for unit in ["A", "B", "B", "A"] * (per_side // 4):
        gates   += [unit, unit]
        columns += [drains[unit], "s"]
    return gates + [DUMMY], columns + ["s"]


def row(tech, size):
    per_side, w, l = SIZES[size]
    gates, columns = pattern(per_side)
    return Row(tech, f"diffpair_{size}", "n", w, l, gates, columns,
               {"A": "g1", "B": "g2"}, TRACKS, "vss", sources=["s", "vss"])


def ports(size):
    return list(PORTS)


CELLS = {f"diffpair_{size}": size for size in SIZES}
