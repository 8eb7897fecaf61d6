# ---------------------------------------------------------------------------
# strip.py: transistor diffusions side by side over one tap
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.tech.grids import routing_m1m2
from ingle.tech.templates import GeometryError, MosGeometry, mcon_template, mos_template, tap_template

from .row import DUMMY, Device, check_gate


# least finger width, the kit's difftap.2
MIN_WIDTH = 420


@dataclass(frozen=True)
class Size:
    """One size of a strip cell: fingers, finger w and l in nm."""
    fingers: int
    w: int
    l: int


def describe(table, size, cell, fingers="fingers"):
    """The checked Size of one entry of a cell's size table; a garbled entry
    raises GeometryError naming it."""
    if size not in table:
        raise GeometryError(f"no {cell} size {size!r} (known: {', '.join(table)})")
    entry = table[size]
    if (not isinstance(entry, tuple) or len(entry) != 3
            or any(isinstance(v, bool) or not isinstance(v, int) or v <= 0 for v in entry)):
        raise GeometryError(f"{cell} size {size}: {entry!r} is not three positive whole numbers "
                            f"({fingers}, w and l in nm)")
    found = Size(*entry)
    if found.w < MIN_WIDTH:
        raise GeometryError(f"{cell} size {size}: finger width {found.w} nm is below {MIN_WIDTH} nm")
    return found


@dataclass
class Segment:
    """One diffusion: finger w and l in nm, the gate group of each finger and
    the net of each source or drain column, one more than gates."""
    w: int
    l: int
    gates: list
    columns: list


class Strip:
    """Diffusions of one kind side by side over one tap strip.

    kind      'n' or 'p'
    segments  Segment list, drawn from the left with an implant space between
    gate_nets net of each signal gate group
    above     met2 track nets above the diffusions, from the bottom up
    below     met2 track nets below the diffusions, from the top down; gates
              on these nets get bottom contact bars
    rail      body net, on the tap rail; DUMMY fingers are tied to it
    sources   nets that are sources in the schematic (default: the rail)
    span      (x0, x1) in nm where spines may meet the tracks (default the
              strip's width); a track is drawn over its risers only

    A finger whose gate net equals both its columns is a shorted dummy, which
    LVS leaves out like a DUMMY on the rail.
    """

    def __init__(self, tech, name, kind, segments, gate_nets, above, rail, below=(), sources=None,
                 span=None):
        if not segments:
            raise GeometryError(f"{name}: a strip needs at least one segment")
        tracks = list(above) + list(below)
        if len(set(tracks)) != len(tracks):
            raise GeometryError(f"{name}: a net has two tracks")
        if rail in tracks:
            raise GeometryError(f"{name}: the rail {rail} has no track")
        for segment in segments:
            check_gate(tech, name, segment.l)
            if len(segment.columns) != len(segment.gates) + 1:
                raise GeometryError(f"{name}: a segment needs one more column than gates")
            for group in segment.gates:
                if group != DUMMY and group not in gate_nets:
                    raise GeometryError(f"{name}: gate group {group} has no net")
                if group != DUMMY and gate_nets[group] == rail:
                    raise GeometryError(f"{name}: gate group {group} is on the rail, which a DUMMY draws")
            for net in set(segment.columns) | {gate_nets[g] for g in segment.gates if g != DUMMY}:
                if net != rail and net not in tracks:
                    raise GeometryError(f"{name}: net {net} has no track")
        self.tech      = tech
        self.name      = name
        self.kind      = kind
        self.segments  = list(segments)
        self.gate_nets = dict(gate_nets)
        self.above     = list(above)
        self.below     = list(below)
        self.rail      = rail
        self.sources   = set(sources or [rail])
        self.geometries = [MosGeometry(tech, kind, s.w, s.l, [self._side(g) for g in s.gates])
                           for s in self.segments]

        # diffusions from the left, an implant space apart
        gap = tech.rule("nsd.2") + 2 * tech.rule("nsd.5a")
        self.xs, x = [], 0
        for g in self.geometries:
            self.xs.append(x)
            x = tech.snap(x + g.width + gap)
        self.width = self.xs[-1] + self.geometries[-1].width
        self.span  = tuple(span) if span else (0, self.width)
        for net in tracks:
            self.extent(net)
        if self.span[0] > 0 or self.span[1] < self.width:
            raise GeometryError(f"{name}: a span of {self.span} does not cover the strip's {self.width} nm")

    def _side(self, group):
        if group == DUMMY:
            return (DUMMY, "bottom")
        return (group, "bottom" if self.gate_nets[group] in self.below else "top")

    # -----------------------------------------------------------------------
    def devices(self):
        """Schematic fingers in drawing order, without dummies."""
        out = []
        for i, segment in enumerate(self.segments):
            for k, group in enumerate(segment.gates):
                left, right = segment.columns[k], segment.columns[k + 1]
                if group == DUMMY:
                    continue
                gate = self.gate_nets[group]
                if left == right == gate:
                    continue
                d, s = (right, left) if left in self.sources else (left, right)
                out.append(Device(f"M{i}_{k}", d, gate, s, self.rail, segment.w, segment.l))
        return out

    def dummies(self):
        """Count of dummy fingers, on the rail or shorted."""
        count = 0
        for segment in self.segments:
            for k, group in enumerate(segment.gates):
                left, right = segment.columns[k], segment.columns[k + 1]
                if group == DUMMY or left == right == self.gate_nets[group]:
                    count += 1
        return count

    # -----------------------------------------------------------------------
    def heights(self):
        """y of the diffusions' bottom edge, of each track and the strip's top (nm)."""
        t     = self.tech
        track = t.pitch("track")
        bar   = t.pitch("bar_gap") + t.pitch("bar_height")
        # the lowest track below keeps a met1 space from the tap rail's via pads
        rail_top = t.pitch("tap_height") // 2 + t.pitch("wire") // 2
        lowest   = rail_top + t.rule("m1.2") + t.rule("via.1a") // 2 + t.rule("via.5a")
        diff_y = t.pitch("tap_height") + t.pitch("tap_to_diff")
        if self.below:
            diff_y = max(diff_y, lowest + bar - t.pitch("bar_height") // 2 + track * len(self.below))
        center = diff_y - bar + t.pitch("bar_height") // 2
        below  = {net: center - track * (j + 1) for j, net in enumerate(self.below)}
        top    = max(diff_y + g.bar_y("top")[1] for g in self.geometries)
        first  = t.snap(top + track)
        above  = {net: first + i * track for i, net in enumerate(self.above)}
        return diff_y, above, below

    def layout(self):
        """The strip, from the bottom: a tap strip whose met1 rail is the body
        net, the tracks below, the diffusions with their contact bars, and the
        tracks above. Sources, drains and gates reach their tracks on met1
        risers, DUMMY gates reach the tap on li1."""
        t   = self.tech
        dsn = Design(name=self.name, libname="ingle")
        diff_y, above, below = self.heights()
        ys = dict(above)
        ys.update(below)

        tap = tap_template(t).generate(name="tap", params={"kind": "p" if self.kind == "n" else "n",
                                                           "length": self.width})
        tap.xy = np.array([0, 0])
        dsn.append(tap)
        rail   = tap.pins["rail"]
        tap_li = tap.native_elements["li1"]
        contact = mcon_template(t)

        for i, (segment, g) in enumerate(zip(self.segments, self.geometries)):
            x0 = self.xs[i]
            mos = mos_template(t).generate(name=f"mos{i}", params={"kind": self.kind, "w": segment.w,
                                                                   "l": segment.l, "gates": g.gates})
            mos.xy = np.array([x0, diff_y])
            dsn.append(mos)

            # routing grid of this segment: rows below, bars and middle, rows above
            half  = g.pitch // 2
            start = (x0 + g.sd // 2) % half
            ybar  = {"bottom": diff_y + sum(g.bar_y("bottom")) // 2,
                     "top":    diff_y + sum(g.bar_y("top")) // 2}
            ymid  = diff_y + segment.w // 2
            rows  = sorted(below.values()) + [ybar["bottom"], ymid, ybar["top"]] + sorted(above.values())
            grid  = routing_m1m2(t, half, start, rows, name=f"{self.name}_{i}")
            row_of = {y: n for n, y in enumerate(rows)}
            base   = (x0 + g.sd // 2 - start) // half

            # source and drain columns
            for j, net in enumerate(segment.columns):
                pin = mos.pins[f"c{j}"]
                if net == self.rail:
                    a, b = pin.xy
                    dsn.append(lo.Rect(xy=np.array([[a[0], rail.xy[0][1]], [b[0], b[1]]]),
                                       layer=["met1", "drawing"]))
                else:
                    column = base + 2 * j
                    dsn.route(grid=grid, mn=[[column, row_of[ymid]], [column, row_of[ys[net]]]],
                              via_tag=[False, True])

            # signal gates: mcon on the bar, riser to the track
            for k, (group, side) in enumerate(g.gates):
                if group == DUMMY:
                    continue
                via = contact.generate(name=f"gc{i}_{k}")
                via.xy = np.array([x0 + g.gate_x(k), ybar[side]])
                dsn.append(via)
                column = base + 2 * k + 1
                dsn.route(grid=grid, mn=[[column, row_of[ybar[side]]],
                                         [column, row_of[ys[self.gate_nets[group]]]]],
                          via_tag=[False, True])

            # dummy gates: li1 from the bottom bar down to the tap
            for group, side, first, last in g.runs():
                if group != DUMMY:
                    continue
                li = np.array(g.gate_li(first, last, side)) + np.array([x0, diff_y])
                dsn.append(lo.Rect(xy=np.array([[li[0][0], tap_li.xy[0][1]], [li[1][0], li[1][1]]]),
                                   layer=["li1", "drawing"]))

        # met2 tracks over their risers, and their pins
        half = t.pitch("wire") // 2
        for net, y in ys.items():
            x0, x1 = self.extent(net)
            box = np.array([[x0 - half, y - half], [x1 + half, y + half]])
            dsn.append(lo.Rect(xy=box, layer=["met2", "drawing"], netname=net))
            dsn.append(lo.Pin(xy=box, layer=["met2", "pin"], netname=net, name=net))
        dsn.append(lo.Pin(xy=rail.xy, layer=["met1", "pin"], netname=self.rail, name=self.rail))

        # nwell over a p strip and its n tap
        if self.kind == "p":
            enc  = max(t.rule("difftap.8"), t.rule("difftap.10"))
            high = max(diff_y + s.w for s in self.segments)
            dsn.append(lo.Rect(xy=np.array([[-enc, -enc], [self.width + enc, high + enc]]),
                               layer=["nwell", "drawing"]))
        return dsn

    def risers(self):
        """{net: [x]} of the met1 risers that land on each track (nm)."""
        out = {}
        for i, (segment, g) in enumerate(zip(self.segments, self.geometries)):
            x0 = self.xs[i]
            for j, net in enumerate(segment.columns):
                if net != self.rail:
                    out.setdefault(net, []).append(x0 + g.column_x(j))
            for k, group in enumerate(segment.gates):
                if group != DUMMY:
                    out.setdefault(self.gate_nets[group], []).append(x0 + g.gate_x(k))
        return out

    def extent(self, net):
        """x of the first and last riser on a net's track (nm)."""
        found = self.risers().get(net)
        if not found:
            raise GeometryError(f"{self.name}: track {net} has no riser")
        return min(found), max(found)

    def diffusions(self):
        """Box of each segment's diffusion, ((x0, y0), (x1, y1)) in nm."""
        diff_y = self.heights()[0]
        return [((x, diff_y), (x + g.width, diff_y + s.w))
                for x, g, s in zip(self.xs, self.geometries, self.segments)]

    def rail_y(self):
        """Centre of the tap rail (nm)."""
        return self.tech.pitch("tap_height") // 2
