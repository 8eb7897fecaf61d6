# ---------------------------------------------------------------------------
# decap.py: MOS gate-capacitor decap between dummy end fingers
# ---------------------------------------------------------------------------
from ingle.tech.templates import GeometryError

from .row import DUMMY
from .strip import Segment, Strip
from .strip import describe as strip_size

# cell: (fingers, finger w, l in nm)
SIZES = {
    "s": (2,  5000, 5000),
    "m": (6,  5000, 5000),
    "l": (12, 5000, 5000),
}

PORTS = ["g", "vss"]

GATE = "G"


def describe(size):
    """The checked description of one decap size."""
    return strip_size(SIZES, size, "decap")


def strip(tech, name, fingers, w, l, gate="g", rail="vss", kind="n", span=None):
    """One Strip of `fingers` gate capacitors on net `gate` between DUMMY end fingers; every column on the rail.
    span is the Strip's."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
        raise GeometryError(f"{name}: {fingers!r} decap fingers is not a positive whole number")
    gates   = [DUMMY] + [GATE] * fingers + [DUMMY]
    columns = [rail] * (len(gates) + 1)
    return Strip(tech, name, kind, [Segment(w, l, gates, columns)], {GATE: gate}, above=[gate], rail=rail,
                 span=span)


def row(tech, size):
    found = describe(size)
    return strip(tech, f"decap_{size}", found.fingers, found.w, found.l)


def ports(size):
    return list(PORTS)


CELLS = {f"decap_{size}": size for size in SIZES}
