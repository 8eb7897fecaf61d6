# ---------------------------------------------------------------------------
# cascode.py: cascoded current mirror, mirror strip under cascode strip
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import laygo2.object as lo

from ingle.tech.templates import GeometryError

from . import stack
from .mirror import shorted, singles
from .strip import Segment, Strip

# cell: (reference, each output, bottom finger (w, l), cascode finger (w, l) in nm)
SIZES = {
    "s": ("diode",    ("cascoded",),                        (2850, 1850), (2700, 500)),
    "m": ("diode",    ("plain", "cascoded", "cascoded"),    (2850, 1850), (2700, 500)),
    "l": ("cascoded", ("cascoded", "cascoded", "cascoded"), (2850, 1850), (2700, 500)),
}

REFERENCES = ("diode", "cascoded")
OUTPUTS    = ("plain", "cascoded")

RAIL = "vss"
BIAS = "casc"

# transistor channel width (difftap.2)
NARROWEST = 420


@dataclass(frozen=True)
class Size:
    """One cell: the reference's and each output's kind, and the bottom and
    cascode finger (w, l) in nm."""
    reference: str
    outputs: tuple
    bottom: tuple
    cascode: tuple


@dataclass(frozen=True)
class Finger:
    """One schematic finger: name, drain, gate, source, w and l in nm."""
    name: str
    d: str
    g: str
    s: str
    w: int
    l: int


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int) and value > 0


def describe(size):
    """The checked description of one cell size."""
    if size not in SIZES:
        raise GeometryError(f"no cascoded mirror size {size!r} (known: {', '.join(SIZES)})")
    entry = SIZES[size]
    shape = ("a reference kind, a tuple of output kinds and the bottom and cascode "
             "fingers as (w, l) in nm")
    if not isinstance(entry, tuple) or len(entry) != 4:
        raise GeometryError(f"cascoded mirror size {size}: {entry!r} is not {shape}")
    reference, outputs, bottom, cascode = entry
    if reference not in REFERENCES:
        raise GeometryError(f"cascoded mirror size {size}: reference {reference!r} is not one of "
                            f"{', '.join(REFERENCES)}")
    if not isinstance(outputs, tuple) or not outputs:
        raise GeometryError(f"cascoded mirror size {size}: outputs {outputs!r} are not a tuple of "
                            "one output kind or more")
    for kind in outputs:
        if kind not in OUTPUTS:
            raise GeometryError(f"cascoded mirror size {size}: output {kind!r} is not one of "
                                f"{', '.join(OUTPUTS)}")
    if reference != "cascoded" and "cascoded" not in outputs:
        raise GeometryError(f"cascoded mirror size {size}: no branch is cascoded")
    for role, finger in (("bottom", bottom), ("cascode", cascode)):
        if not isinstance(finger, tuple) or len(finger) != 2 or not all(map(_whole, finger)):
            raise GeometryError(f"cascoded mirror size {size}: {role} finger {finger!r} is not "
                                "(w, l) in positive whole nm")
        if finger[0] < NARROWEST:
            raise GeometryError(f"cascoded mirror size {size}: {role} finger width {finger[0]} nm "
                                f"is under {NARROWEST} nm")
    return Size(reference, outputs, bottom, cascode)


# ===========================================================================
# description
# ===========================================================================
def outputs(size):
    return [f"out{k + 1}" for k in range(len(describe(size).outputs))]


def ports(size):
    return ["in"] + outputs(size) + [BIAS, RAIL]


def inner(port):
    """Node between a branch's bottom device and its cascode."""
    return f"{port}_mid"


def branches(size):
    """(port, cascoded) of the reference and every output."""
    found = describe(size)
    kinds = [found.reference] + list(found.outputs)
    return [(port, kind == "cascoded") for port, kind in zip(["in"] + outputs(size), kinds)]


def fingers(size):
    """Schematic fingers, reference first, each branch's bottom device before
    its cascode. Every bottom gate is on the net in, so a cascoded reference
    is a diode across both of its devices."""
    found = describe(size)
    out = []
    for port, cascoded in branches(size):
        drain = inner(port) if cascoded else port
        out.append(Finger(f"{port}_bottom", drain, "in", RAIL, *found.bottom))
        if cascoded:
            out.append(Finger(f"{port}_cascode", port, BIAS, drain, *found.cascode))
    return out


# ===========================================================================
# layout
# ===========================================================================
def segments(w, l, devices, gate="cascode"):
    """One diffusion per cascode device, given as (drain, source): [s, s, d],
    with a dummy shorted to the inner source node and the drain at the end of
    the diffusion, so that no dummy loads the output. Returns the segments
    and the gate nets of their shorted dummies."""
    out, nets = [], {}
    for drain, source in devices:
        nets[shorted(source)] = source
        out.append(Segment(w, l, [shorted(source), gate], [source, source, drain]))
    return out, nets


def order(size):
    """Branches in drawing order from the left: the reference sits between the
    first half of the outputs and the rest, near the middle of the strips."""
    found = branches(size)
    half  = (len(found) - 1) // 2
    return found[1:1 + half] + found[:1] + found[1 + half:]


def strips(tech, size, span=None):
    """The bottom strip of one-finger mirror devices, two to a diffusion, and
    the cascode strip above it, one diffusion per cascode. Both tap rails are
    vss, and every net of a strip has a track above it."""
    found  = describe(size)
    placed = order(size)
    drains = [inner(port) if cascoded else port for port, cascoded in placed]
    pieces, nets = singles(*found.bottom, drains, RAIL)
    bottom = Strip(tech, f"cascode_{size}_bottom", "n", pieces, {"gate": "in", **nets},
                   above=["in"] + [net for net in drains if net != "in"], rail=RAIL, span=span)

    devices = [(port, inner(port)) for port, cascoded in placed if cascoded]
    pieces, nets = segments(*found.cascode, devices)
    top = Strip(tech, f"cascode_{size}_top", "n", pieces, {"cascode": BIAS, **nets},
                above=[BIAS] + [source for _, source in devices] + [drain for drain, _ in devices],
                rail=RAIL, sources=[source for _, source in devices], span=span)
    return [bottom, top]


def widest(items):
    """Track span (0, x1) that covers the widest of the strips."""
    return (0, max(strip.width for strip in items))


def unlabelled(strip):
    """Block of one strip without its pins."""
    found = stack.block(strip)
    for name in [name for name, obj in found.design.items() if isinstance(obj, lo.Pin)]:
        del found.design.elements[name]
        del found.design.pins[name]
    return found


class CascodeMirror:
    """A cascoded mirror cell: the bottom and cascode strips stacked, with
    tracks over the widest strip's width so that a spine can land anywhere,
    and joined by met3 spines that carry the ports to the bottom edge."""

    def __init__(self, tech, size):
        self.tech   = tech
        self.size   = size
        self.name   = f"cascode_{size}"
        self.strips = strips(tech, size, widest(strips(tech, size)))

    def block(self):
        # Pins of the strips are dropped, because the cell's only labels are
        # its ports, which join puts on the met3 spines.
        body = stack.column(self.tech, f"{self.name}_strips", [unlabelled(s) for s in self.strips])
        return stack.join(self.tech, self.name, body, ports(self.size))

    def layout(self):
        return self.block().design


CELLS = {f"cascode_{size}": size for size in SIZES}
