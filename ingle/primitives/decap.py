# ---------------------------------------------------------------------------
# decap.py: MOS gate-capacitor decap between dummy end fingers
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from ingle.tech.templates import GeometryError

from .row import DUMMY
from .strip import Segment, Strip

# cell: (fingers, finger w, l in nm)
SIZES = {
    "s": (2,  5000, 5000),
    "m": (6,  5000, 5000),
    "l": (12, 5000, 5000),
}

# least finger width, the kit's difftap.2
MIN_WIDTH = 420

PORTS = ["g", "vss"]

GATE = "G"


@dataclass(frozen=True)
class Size:
    """One decap: fingers, finger w and l in nm."""
    fingers: int
    w: int
    l: int


def describe(size):
    """The checked description of one decap size."""
    if size not in SIZES:
        raise GeometryError(f"no decap size {size!r} (known: {', '.join(SIZES)})")
    entry = SIZES[size]
    if (not isinstance(entry, tuple) or len(entry) != 3
            or any(isinstance(v, bool) or not isinstance(v, int) or v <= 0 for v in entry)):
        raise GeometryError(f"decap size {size}: {entry!r} is not three positive whole numbers "
                            "(fingers, w and l in nm)")
    found = Size(*entry)
    if found.w < MIN_WIDTH:
        raise GeometryError(f"decap size {size}: finger width {found.w} nm is below {MIN_WIDTH} nm")
    return found


def strip(tech, name, fingers, w, l, gate="g", rail="vss", kind="n"):
    """One Strip of `fingers` gate capacitors on net `gate` between DUMMY end fingers; every column on the rail."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
        raise GeometryError(f"{name}: {fingers!r} decap fingers is not a positive whole number")
    gates   = [DUMMY] + [GATE] * fingers + [DUMMY]
    columns = [rail] * (len(gates) + 1)
    return Strip(tech, name, kind, [Segment(w, l, gates, columns)], {GATE: gate}, above=[gate], rail=rail)


def row(tech, size):
    found = describe(size)
    return strip(tech, f"decap_{size}", found.fingers, found.w, found.l)


def ports(size):
    return list(PORTS)


CELLS = {f"decap_{size}": size for size in SIZES}
