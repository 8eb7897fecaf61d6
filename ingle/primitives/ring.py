# ---------------------------------------------------------------------------
# ring.py: guard ring of tap around any cell
# ---------------------------------------------------------------------------
import klayout.db as kdb
import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.tech.gds import flatten
from ingle.tech.templates import GeometryError, RingGeometry, ring_template

from . import diffpair, mirror

BODY     = {"p": "vss", "n": "vdd"}
OPPOSITE = {"p": "n", "n": "p"}

# ring part, cell layer, spacing rule
SPACINGS = [
    ("tap",   "diff",  "difftap.3"),
    ("tap",   "tap",   "difftap.3"),
    ("tap",   "poly",  "poly.5"),
    ("tap",   "licon", "licon.14"),
    ("licon", "licon", "licon.2"),
    ("licon", "npc",   "licon.13"),
    ("li1",   "li1",   "li.3"),
    ("mcon",  "mcon",  "ct.2"),
    ("met1",  "met1",  "m1.2"),
]

# cell: (ring kind, wrapped cell)
CELLS = {f"ring_p_{size}": ("p", f"diffpair_{size}") for size in diffpair.SIZES}
CELLS.update({f"ring_n_{size}": ("n", f"mirror_p_{size}") for size in mirror.SIZES})


class Ring:
    """A closed tap ring of kind 'p' (substrate, p-tap) or 'n' (N-well, n-tap)
    around a laygo2 design, on the design's body net. An N-well ring's well
    covers the whole cell."""

    def __init__(self, tech, name, kind, cell, body=None):
        if kind not in BODY:
            raise GeometryError(f"ring kind must be 'n' or 'p', not {kind!r}")
        self.tech   = tech
        self.name   = name
        self.kind   = kind
        self.cell   = cell
        self.body   = body or BODY[kind]
        shapes      = flatten(cell)
        self.shapes = [(layer, box) for layer, purpose, box, _ in shapes if purpose == "drawing"]
        self.pins   = [(layer, box, text) for layer, purpose, box, text in shapes if purpose == "pin"]
        if not self.shapes:
            raise GeometryError(f"{cell.name} has no shapes to put a ring around")
        if kind == "n" and self._overlap("diff", RingGeometry.IMPLANT["n"]):
            raise GeometryError(f"{cell.name} holds n-diffusion, which an N-well ring would put in the well")

    # -----------------------------------------------------------------------
    def _boxes(self, layer):
        return [box for name, box in self.shapes if name == layer]

    def _overlap(self, first, second):
        for (a0, b0) in self._boxes(first):
            for (a1, b1) in self._boxes(second):
                if a0[0] < b1[0] and a1[0] < b0[0] and a0[1] < b1[1] and a1[1] < b0[1]:
                    return True
        return False

    def extent(self, layer):
        """Bounding box of one drawn layer of the cell, or None."""
        boxes = np.array(self._boxes(layer))
        if not len(boxes):
            return None
        return boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)

    def spacings(self):
        """(ring part, cell layer, least gap in nm) for this ring's kind."""
        t   = self.tech
        out = [(part, layer, t.rule(rule)) for part, layer, rule in SPACINGS]
        out.append(("implant", RingGeometry.IMPLANT[self.kind], t.rule("nsd.2")))
        # implants of opposite type may abut, never overlap
        out.append(("implant", RingGeometry.IMPLANT[OPPOSITE[self.kind]], 0))
        if self.kind == "p":
            out.append(("tap", "nwell", t.rule("difftap.11")))
        return out

    def hole(self):
        """Inner edge of the ring's tap, ((x0, y0), (x1, y1)) in nm, on each side
        as close to the cell's shapes as the spacing rules between the ring's
        layers and the cell's allow."""
        t      = self.tech
        insets = RingGeometry.insets(t)
        low    = np.array([np.inf, np.inf])
        high   = -low
        for part, layer, gap in self.spacings():
            extent = self.extent(layer)
            if extent is None:
                continue
            clear = gap - insets[part]
            low   = np.minimum(low, extent[0] - clear)
            high  = np.maximum(high, extent[1] + clear)
        (x0, y0), (x1, y1) = low, high
        return ((t.snap_down(x0), t.snap_down(y0)), (-t.snap_down(-x1), -t.snap_down(-y1)))

    def reach(self):
        """Distance from the cell's diffusion to the ring's inner edge: left, right, bottom, top (nm)."""
        (d0, e0), (d1, e1) = self.extent("diff")
        (x0, y0), (x1, y1) = self.hole()
        return int(d0 - x0), int(x1 - d1), int(e0 - y0), int(y1 - e1)

    # -----------------------------------------------------------------------
    def straps(self):
        """met1 from the ring's inner met1 edge to both ends of the body pin."""
        pins = [box for layer, box, text in self.pins if layer == "met1" and text == self.body]
        if not pins:
            raise GeometryError(f"{self.cell.name} has no met1 pin {self.body} to join the ring to")
        (px0, py0), (px1, py1) = pins[0]
        (x0, _), (x1, _) = self.hole()
        m1 = RingGeometry.insets(self.tech)["met1"]
        straps = [((x0 - m1, py0), (px0, py1)), ((px1, py0), (x1 + m1, py1))]

        # only met1 joined to the pin may lie within a met1 space of a strap
        met1   = kdb.Region([kdb.Box(a[0], a[1], b[0], b[1]) for a, b in self._boxes("met1")]).merged()
        others = met1.not_interacting(kdb.Region(kdb.Box(px0, py0, px1, py1)))
        space  = self.tech.rule("m1.2")
        for a, b in straps:
            near = kdb.Region(kdb.Box(a[0], a[1], b[0], b[1])).sized(space - 1)
            if not others.interacting(near).is_empty():
                raise GeometryError(f"{self.name}: met1 of {self.cell.name} blocks the strap "
                                    f"from the ring to pin {self.body}")
        return straps

    def layout(self):
        t   = self.tech
        dsn = Design(name=self.name, libname="ingle")
        (x0, y0), (x1, y1) = self.hole()

        # wrapped cell, unchanged
        boxes = np.array([box for _, box in self.shapes])
        size  = boxes[:, 1].max(axis=0) - boxes[:, 0].min(axis=0)
        dsn.append(lo.VirtualInstance(name=self.cell.name, libname="ingle", cellname=self.cell.name,
                                      xy=np.array([0, 0]), native_elements=dict(self.cell.elements),
                                      unit_size=size))

        # ring and straps
        ring = ring_template(t).generate(name="ring", params={"kind": self.kind, "width": x1 - x0,
                                                              "height": y1 - y0})
        ring.xy = np.array([x0, y0])
        dsn.append(ring)
        for a, b in self.straps():
            dsn.append(lo.Rect(xy=np.array([a, b]), layer=["met1", "drawing"], netname=self.body))
        return dsn


def wrap(tech, cell, kind, name=None, body=None):
    """Design of cell inside a ring of kind 'p' or 'n'."""
    return Ring(tech, name or f"ring_{kind}_{cell.name}", kind, cell, body).layout()
