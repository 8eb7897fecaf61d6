# ---------------------------------------------------------------------------
# templates.py: laygo2 templates for transistors, taps, rings and vias
# ---------------------------------------------------------------------------
import numpy as np

import laygo2.object as lo
from laygo2.object.template import UserDefinedTemplate


class GeometryError(ValueError):
    pass


def _rect(xy, layer, purpose="drawing", netname=None):
    """Rectangle at integer nanometre coordinates."""
    return lo.Rect(xy=np.array(xy, dtype=int), layer=[layer, purpose], netname=netname)


def _pin(xy, layer, netname):
    return lo.Pin(xy=np.array(xy, dtype=int), layer=[layer, "pin"], netname=netname)


def _column(tech, span, size, space, margin):
    """Positions of cuts of one size along a span, centred, at least one."""
    low, high = span
    count = (high - low - 2 * margin - size) // (size + space) + 1
    if count < 1:
        raise GeometryError(f"no room for a {size} nm cut in {high - low} nm")
    length = count * size + (count - 1) * space
    start = tech.snap_down(low + (high - low - length) / 2)
    return [start + i * (size + space) for i in range(count)]


def _virtual(name, cellname, elements, pins, bbox, shape, pitch, transform):
    return lo.VirtualInstance(
        name=name, libname="ingle", cellname=cellname, xy=np.array([0, 0]),
        native_elements=elements, shape=shape, pitch=pitch, transform=transform,
        unit_size=bbox[1] - bbox[0], pins=pins)


# ===========================================================================
# transistor
# ===========================================================================
class MosGeometry:
    """Geometry of one transistor row: nf gates over one diffusion, origin at
    the diffusion's lower left corner.

    gates holds one entry per finger, (group, side), where side is "top",
    "bottom" or None. Neighbouring fingers of one group and side share one
    contact bar.
    """

    def __init__(self, tech, kind, w, l, gates):
        if kind not in ("n", "p"):
            raise GeometryError(f"transistor kind must be 'n' or 'p', not {kind!r}")
        if w < tech.rule("difftap.2"):
            raise GeometryError(
                f"finger width {w} nm is below the kit minimum of "
                f"{tech.rule('difftap.2')} nm (difftap.2)")
        if l < tech.rule("poly.1a"):
            raise GeometryError(
                f"gate length {l} nm is below the kit minimum of "
                f"{tech.rule('poly.1a')} nm (poly.1a)")
        if not gates:
            raise GeometryError("a transistor row needs at least one gate")
        if w % tech.grid_nm or l % tech.grid_nm:
            raise GeometryError(f"finger width and length must be on the {tech.grid_nm} nm grid")
        self.tech  = tech
        self.kind  = kind
        self.w     = w
        self.l     = l
        self.gates = list(gates)
        self.nf    = len(self.gates)
        self.sd    = tech.pitch("sd_length")
        self.pitch = l + self.sd
        if self.pitch % (2 * tech.grid_nm):
            raise GeometryError(f"gate length {l} nm puts the half pitch off the grid")
        self.width = self.nf * self.pitch + self.sd
        self.bar_gap    = tech.pitch("bar_gap")
        self.bar_height = tech.pitch("bar_height")

    # x of column j (source or drain) and of gate k
    def column_x(self, j):
        return self.sd // 2 + j * self.pitch

    def gate_x(self, k):
        return self.sd + k * self.pitch + self.l // 2

    def bar_y(self, side):
        if side == "top":
            return (self.w + self.bar_gap, self.w + self.bar_gap + self.bar_height)
        return (-self.bar_gap - self.bar_height, -self.bar_gap)

    def runs(self):
        """Maximal runs of fingers that share a contact bar: (group, side, first, last)."""
        runs = []
        for k, (group, side) in enumerate(self.gates):
            if side is None:
                continue
            if runs and runs[-1][0] == group and runs[-1][1] == side and runs[-1][3] == k - 1:
                runs[-1][3] = k
            else:
                runs.append([group, side, k, k])
        return [tuple(run) for run in runs]

    def ybounds(self):
        t = self.tech
        sides = {side for _, side in self.gates}
        low  = self.bar_y("bottom")[0] if "bottom" in sides else -t.rule("poly.8")
        high = self.bar_y("top")[1] if "top" in sides else self.w + t.rule("poly.8")
        return low, high

    def bbox(self):
        low, high = self.ybounds()
        return np.array([[0, low], [self.width, high]])

    # -----------------------------------------------------------------------
    def contact_column(self):
        """licon, li1, mcon and met1 of a source or drain column at x = 0."""
        t    = self.tech
        cut  = t.rule("licon.1")
        half = cut // 2
        licons = _column(t, (0, self.w), cut, t.rule("licon.2"), t.rule("licon.5c"))
        li_low  = licons[0] - t.rule("li.5")
        li_high = licons[-1] + cut + t.rule("li.5")
        li_min  = -(-t.area("li.6") // cut) + 2 * t.grid_nm
        if li_high - li_low < li_min:
            grow = t.snap((li_min - (li_high - li_low)) / 2 + t.grid_nm)
            li_low, li_high = li_low - grow, li_high + grow
        mcons = _column(t, (li_low, li_high), t.rule("ct.1"), t.rule("ct.2"), 0)
        m1_low  = min(li_low, mcons[0] - t.rule("m1.5"))
        m1_high = max(li_high, mcons[-1] + t.rule("ct.1") + t.rule("m1.5"))
        m1_half = t.pitch("wire") // 2
        return {
            "licon": [((-half, y), (half, y + cut)) for y in licons],
            "li1":   ((-half, li_low), (half, li_high)),
            "mcon":  [((-t.rule("ct.1") // 2, y), (t.rule("ct.1") // 2, y + t.rule("ct.1"))) for y in mcons],
            "met1":  ((-m1_half, m1_low), (m1_half, m1_high)),
        }

    def elements(self):
        t  = self.tech
        el = {}
        n  = 0

        def add(obj):
            nonlocal n
            el[f"e{n}"] = obj
            n += 1

        # diffusion and implant
        add(_rect([[0, 0], [self.width, self.w]], "diff"))
        ext = t.rule("nsd.5a")
        add(_rect([[-ext, -ext], [self.width + ext, self.w + ext]],
                  "nsdm" if self.kind == "n" else "psdm"))

        # gates
        endcap = t.rule("poly.8")
        for k, (group, side) in enumerate(self.gates):
            x0 = self.gate_x(k) - self.l // 2
            y0 = self.bar_y("bottom")[0] if side == "bottom" else -endcap
            y1 = self.bar_y("top")[1] if side == "top" else self.w + endcap
            add(_rect([[x0, y0], [x0 + self.l, y1]], "poly"))

        # contact bars, one licon over each gate
        cut = t.rule("licon.1")
        for group, side, first, last in self.runs():
            y0, y1 = self.bar_y(side)
            x0 = self.gate_x(first) - self.l // 2
            x1 = self.gate_x(last) + self.l // 2
            add(_rect([[x0, y0], [x1, y1]], "poly"))
            cy = (y0 + y1) // 2
            for k in range(first, last + 1):
                gx = self.gate_x(k)
                add(_rect([[gx - cut // 2, cy - cut // 2], [gx + cut // 2, cy + cut // 2]], "licon"))
            li = self.gate_li(first, last, side)
            add(_rect(li, "li1"))

        # nitride cut over every poly licon of a side
        for side in ("top", "bottom"):
            runs = [run for run in self.runs() if run[1] == side]
            if not runs:
                continue
            y0, y1 = self.bar_y(side)
            cy  = (y0 + y1) // 2
            enc = t.rule("licon.15")
            x0  = self.gate_x(runs[0][2]) - cut // 2 - enc
            x1  = self.gate_x(runs[-1][3]) + cut // 2 + enc
            add(_rect([[x0, cy - cut // 2 - enc], [x1, cy + cut // 2 + enc]], "npc"))

        # source and drain columns
        column = self.contact_column()
        for j in range(self.nf + 1):
            cx = self.column_x(j)
            for (a, b) in column["licon"]:
                add(_rect([[cx + a[0], a[1]], [cx + b[0], b[1]]], "licon"))
            (a, b) = column["li1"]
            add(_rect([[cx + a[0], a[1]], [cx + b[0], b[1]]], "li1"))
            for (a, b) in column["mcon"]:
                add(_rect([[cx + a[0], a[1]], [cx + b[0], b[1]]], "mcon"))
            (a, b) = column["met1"]
            add(_rect([[cx + a[0], a[1]], [cx + b[0], b[1]]], "met1"))
        return el

    def gate_li(self, first, last, side):
        """li1 over the licons of one contact bar."""
        t   = self.tech
        cut = t.rule("licon.1")
        y0, y1 = self.bar_y(side)
        cy  = (y0 + y1) // 2
        x0  = self.gate_x(first) - cut // 2 - t.rule("li.5")
        x1  = self.gate_x(last) + cut // 2 + t.rule("li.5")
        # a one-gate bar is short, so its li1 is made tall enough for li.6
        hh  = t.snap(max(cut, t.area("li.6") / (x1 - x0)) / 2 + 2 * t.grid_nm)
        return [[x0, cy - hh], [x1, cy + hh]]

    def pins(self):
        pins = {}
        m1 = self.contact_column()["met1"]
        for j in range(self.nf + 1):
            cx = self.column_x(j)
            pins[f"c{j}"] = _pin([[cx + m1[0][0], m1[0][1]], [cx + m1[1][0], m1[1][1]]], "met1", f"c{j}")
        for group, side, first, last in self.runs():
            y0, y1 = self.bar_y(side)
            cy = (y0 + y1) // 2
            half = self.tech.rule("licon.1") // 2
            for k in range(first, last + 1):
                gx = self.gate_x(k)
                pins[f"g{k}"] = _pin([[gx - half, cy - half], [gx + half, cy + half]], "li1", f"g{k}")
        return pins


def mos_template(tech):
    """laygo2 template of a transistor row; params kind, w, l, gates (nm)."""

    def geometry(params):
        return MosGeometry(tech, params["kind"], params["w"], params["l"], params["gates"])

    def bbox(params):
        return geometry(params).bbox()

    def pins(params):
        return geometry(params).pins()

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        g = geometry(params)
        return _virtual(name, f"{params['kind']}mos", g.elements(), g.pins(), g.bbox(),
                        shape, pitch, transform)

    return UserDefinedTemplate(name="mos", bbox_func=bbox, pins_func=pins, generate_func=generate)


# ===========================================================================
# tap strip
# ===========================================================================
class TapGeometry:
    """Horizontal tap strip with a met1 rail; kind 'p' (substrate) or 'n' (nwell)."""

    def __init__(self, tech, kind, length):
        if kind not in ("n", "p"):
            raise GeometryError(f"tap kind must be 'n' or 'p', not {kind!r}")
        self.tech   = tech
        self.kind   = kind
        self.height = tech.pitch("tap_height")
        minimum = 2 * tech.rule("licon.7") + tech.rule("licon.1")
        if length < minimum:
            raise GeometryError(f"tap strip of {length} nm is shorter than {minimum} nm")
        self.length = tech.snap(length)

    def bbox(self):
        return np.array([[0, 0], [self.length, self.height]])

    def rail(self):
        cy = self.height // 2
        hh = self.tech.pitch("wire") // 2
        return [[0, cy - hh], [self.length, cy + hh]]

    def li(self):
        t   = self.tech
        cut = t.rule("licon.1")
        xs  = self.licon_x()
        cy  = self.height // 2
        return [[xs[0] - t.rule("li.5"), cy - cut // 2], [xs[-1] + cut + t.rule("li.5"), cy + cut // 2]]

    def licon_x(self):
        t = self.tech
        return _column(t, (0, self.length), t.rule("licon.1"), t.rule("licon.2"), t.rule("licon.7"))

    def elements(self):
        t   = self.tech
        el  = {}
        cut = t.rule("licon.1")
        cy  = self.height // 2
        el["tap"] = _rect([[0, 0], [self.length, self.height]], "tap")
        ext = t.rule("nsd.5a")
        el["implant"] = _rect([[-ext, -ext], [self.length + ext, self.height + ext]],
                              "psdm" if self.kind == "p" else "nsdm")
        for i, x in enumerate(self.licon_x()):
            el[f"licon{i}"] = _rect([[x, cy - cut // 2], [x + cut, cy + cut // 2]], "licon")
        li = self.li()
        el["li1"] = _rect(li, "li1")
        mc = t.rule("ct.1")
        for i, x in enumerate(_column(t, (li[0][0], li[1][0]), mc, t.rule("ct.2"), t.rule("m1.5"))):
            el[f"mcon{i}"] = _rect([[x, cy - mc // 2], [x + mc, cy + mc // 2]], "mcon")
        el["met1"] = _rect(self.rail(), "met1")
        return el

    def pins(self):
        return {"rail": _pin(self.rail(), "met1", "rail")}


def tap_template(tech):
    """laygo2 template of a tap strip; params kind, length (nm)."""

    def geometry(params):
        return TapGeometry(tech, params["kind"], params["length"])

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        g = geometry(params)
        return _virtual(name, f"{params['kind']}tap", g.elements(), g.pins(), g.bbox(),
                        shape, pitch, transform)

    return UserDefinedTemplate(name="tap", bbox_func=lambda p: geometry(p).bbox(),
                               pins_func=lambda p: geometry(p).pins(), generate_func=generate)


# ===========================================================================
# guard ring
# ===========================================================================
class RingGeometry:
    """Closed tap ring around a hole of width by height, origin at the hole's
    lower left corner; kind 'p' (substrate) or 'n' (nwell).

    Each side is a tap strip with one licon row under a li1 band and a met1
    band. Insets are measured outwards from the hole's edge.
    """

    IMPLANT = {"p": "psdm", "n": "nsdm"}

    def __init__(self, tech, kind, width, height):
        if kind not in self.IMPLANT:
            raise GeometryError(f"ring kind must be 'n' or 'p', not {kind!r}")
        cut = tech.rule("licon.1")
        if tech.pitch("ring_width") < cut + 2 * tech.rule("licon.7"):
            raise GeometryError(f"ring width {tech.pitch('ring_width')} nm holds no licon (licon.7)")
        if min(width, height) < 2 * tech.rule("licon.2") + cut:
            raise GeometryError(f"ring hole of {width} by {height} nm is too small for its licons")
        if width % tech.grid_nm or height % tech.grid_nm:
            raise GeometryError(f"ring hole must be on the {tech.grid_nm} nm grid")
        self.tech    = tech
        self.kind    = kind
        self.ring    = tech.pitch("ring_width")
        self.width   = width
        self.height  = height
        self.implant = self.IMPLANT[kind]

    @staticmethod
    def insets(tech):
        """Distance from the hole's edge out to the inner edge of each ring part (nm)."""
        ring = tech.pitch("ring_width")
        return {
            "tap":     0,
            "implant": -tech.rule("nsd.5b"),
            "licon":   (ring - tech.rule("licon.1")) // 2,
            "li1":     (ring - tech.rule("licon.1")) // 2,
            "mcon":    (ring - tech.rule("ct.1")) // 2,
            "met1":    (ring - tech.pitch("wire")) // 2,
        }

    def inset(self, part):
        return self.insets(self.tech)[part]

    def band(self, inner, outer):
        """Four sides of an annulus from inset inner to inset outer."""
        w, h = self.width, self.height
        return [
            [[-outer, -outer], [w + outer, -inner]],
            [[-outer, h + inner], [w + outer, h + outer]],
            [[-outer, -inner], [-inner, h + inner]],
            [[w + inner, -inner], [w + outer, h + inner]],
        ]

    def bbox(self):
        grow = self.ring + self.tech.rule("nsd.5b")
        if self.kind == "n":
            grow = max(grow, self.ring + self.tech.rule("difftap.10"))
        return np.array([[-grow, -grow], [self.width + grow, self.height + grow]])

    def cuts(self, part, size, space, corner_margin):
        """Cut boxes of one part: full rows along the bottom and top, and
        side rows between them that keep space from the corner cuts."""
        t    = self.tech
        w, h = self.width, self.height
        low  = -self.inset(part) - size
        out  = []
        for x in _column(t, (-self.ring, w + self.ring), size, space, corner_margin):
            out.append([[x, low], [x + size, low + size]])
            out.append([[x, h - low - size], [x + size, h - low]])
        for y in _column(t, (0, h), size, space, space):
            out.append([[low, y], [low + size, y + size]])
            out.append([[w - low - size, y], [w - low, y + size]])
        return out

    def elements(self):
        t    = self.tech
        el   = {}
        cut  = t.rule("licon.1")
        ring = self.ring

        def add(kind, boxes, layer):
            for i, xy in enumerate(boxes):
                el[f"{kind}{i}"] = _rect(xy, layer)

        add("tap", self.band(0, ring), "tap")
        enc = t.rule("nsd.5b")
        add("implant", self.band(-enc, ring + enc), self.implant)
        if self.kind == "n":
            well = ring + t.rule("difftap.10")
            el["nwell"] = _rect([[-well, -well], [self.width + well, self.height + well]], "nwell")
        li = self.inset("li1")
        add("li1_", self.band(li, li + cut), "li1")
        m1 = self.inset("met1")
        add("met1_", self.band(m1, m1 + t.pitch("wire")), "met1")

        # licon rows: a corner licon keeps li.5 of li1 along its row
        licon_margin = self.inset("licon") + t.rule("li.5")
        add("licon", self.cuts("licon", cut, t.rule("licon.2"), licon_margin), "licon")

        # mcon rows: a corner mcon keeps m1.5 of met1 along its row
        mcon_margin = m1 + t.rule("m1.5")
        add("mcon", self.cuts("mcon", t.rule("ct.1"), t.rule("ct.2"), mcon_margin), "mcon")
        return el


def ring_template(tech):
    """laygo2 template of a guard ring; params kind, width, height of the hole (nm)."""

    def geometry(params):
        return RingGeometry(tech, params["kind"], params["width"], params["height"])

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        g = geometry(params)
        return _virtual(name, f"ring_{params['kind']}", g.elements(), {}, g.bbox(),
                        shape, pitch, transform)

    return UserDefinedTemplate(name="ring", bbox_func=lambda p: geometry(p).bbox(),
                               pins_func=lambda p: {}, generate_func=generate)


# ===========================================================================
# vias
# ===========================================================================
def via1_template(tech):
    """met1 to met2 via centred on the origin, with landing pads on both metals."""
    cut = tech.rule("via.1a")
    lo1 = tech.rule("via.4a")
    hi1 = tech.rule("via.5a")
    lo2 = tech.rule("m2.4")
    hi2 = tech.rule("m2.5")

    def box(ex, ey):
        return [[-cut // 2 - ex, -cut // 2 - ey], [cut // 2 + ex, cut // 2 + ey]]

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        el = {
            "via":  _rect(box(0, 0), "via1"),
            "met1": _rect(box(lo1, hi1), "met1"),
            "met2": _rect(box(hi2, lo2), "met2"),
        }
        return _virtual(name, "via1", el, {}, np.array(box(hi2, hi1)), shape, pitch, transform)

    return UserDefinedTemplate(name="via1", bbox_func=lambda p: np.array(box(hi2, hi1)),
                               pins_func=lambda p: {}, generate_func=generate)


def mcon_template(tech):
    """li1 to met1 contact centred on the origin."""
    cut = tech.rule("ct.1")
    enc = tech.rule("m1.5")

    h  = cut // 2
    w  = tech.pitch("wire") // 2
    # the met1 pad alone meets m1.6, so a riser may end on it
    m1 = tech.snap(max(h + enc, tech.area("m1.6") / (4 * w)) + tech.grid_nm)
    bbox = np.array([[-w, -m1], [w, m1]])

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        el = {
            "mcon": _rect([[-h, -h], [h, h]], "mcon"),
            "li1":  _rect([[-h, -h - enc], [h, h + enc]], "li1"),
            "met1": _rect([[-w, -m1], [w, m1]], "met1"),
        }
        return _virtual(name, "mcon", el, {}, bbox, shape, pitch, transform)

    return UserDefinedTemplate(name="mcon", bbox_func=lambda p: bbox,
                               pins_func=lambda p: {}, generate_func=generate)


def via2_template(tech):
    """met2 to met3 via centred on the origin, with landing pads on both metals."""
    cut = tech.rule("via2.1a")
    lo2 = tech.rule("via2.4")
    hi2 = tech.rule("via2.4a")
    enc = tech.rule("via2.5")

    def box(ex, ey):
        return [[-cut // 2 - ex, -cut // 2 - ey], [cut // 2 + ex, cut // 2 + ey]]

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        el = {
            "via":  _rect(box(0, 0), "via2"),
            "met2": _rect(box(hi2, lo2), "met2"),
            "met3": _rect(box(enc, enc), "met3"),
        }
        return _virtual(name, "via2", el, {}, np.array(box(hi2, enc)), shape, pitch, transform)

    return UserDefinedTemplate(name="via2", bbox_func=lambda p: np.array(box(hi2, enc)),
                               pins_func=lambda p: {}, generate_func=generate)


def rail_via_template(tech):
    """met1 to met3 stack of via1 and via2 centred on the origin, for a tap rail."""
    cut1 = tech.rule("via.1a")
    cut2 = tech.rule("via2.1a")
    m2x  = max(cut1 // 2 + tech.rule("m2.5"), cut2 // 2 + tech.rule("via2.4a"))
    m2y  = max(cut1 // 2 + tech.rule("m2.4"), cut2 // 2 + tech.rule("via2.4"))
    m1x  = cut1 // 2 + tech.rule("via.5a")
    m1y  = cut1 // 2 + tech.rule("via.4a")
    m3   = cut2 // 2 + tech.rule("via2.5")
    bbox = np.array([[-m2x, -m2y], [m2x, m2y]])

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        el = {
            "via1": _rect([[-cut1 // 2, -cut1 // 2], [cut1 // 2, cut1 // 2]], "via1"),
            "met1": _rect([[-m1x, -m1y], [m1x, m1y]], "met1"),
            "met2": _rect([[-m2x, -m2y], [m2x, m2y]], "met2"),
            "via2": _rect([[-cut2 // 2, -cut2 // 2], [cut2 // 2, cut2 // 2]], "via2"),
            "met3": _rect([[-m3, -m3], [m3, m3]], "met3"),
        }
        return _virtual(name, "rail_via", el, {}, bbox, shape, pitch, transform)

    return UserDefinedTemplate(name="rail_via", bbox_func=lambda p: bbox,
                               pins_func=lambda p: {}, generate_func=generate)


def via3_template(tech):
    """met3 to met4 via centred on the origin, with landing pads on both metals."""
    cut = tech.rule("via3.1")
    m3  = cut // 2 + tech.rule("via3.5")
    m4  = cut // 2 + tech.rule("m4.3")
    bbox = np.array([[-m3, -m3], [m3, m3]])

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        el = {
            "via":  _rect([[-cut // 2, -cut // 2], [cut // 2, cut // 2]], "via3"),
            "met3": _rect([[-m3, -m3], [m3, m3]], "met3"),
            "met4": _rect([[-m4, -m4], [m4, m4]], "met4"),
        }
        return _virtual(name, "via3", el, {}, bbox, shape, pitch, transform)

    return UserDefinedTemplate(name="via3", bbox_func=lambda p: bbox,
                               pins_func=lambda p: {}, generate_func=generate)
