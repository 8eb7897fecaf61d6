# ---------------------------------------------------------------------------
# row.py: one transistor row with tap, risers and met2 tracks
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.tech.grids import placement_grid, routing_m1m2
from ingle.tech.templates import (GeometryError, MosGeometry, mcon_template, mos_template,
                                  tap_template)

DUMMY = "dummy"


def shortest_gate(tech):
    """Least gate length at which a column riser keeps a met1 space from the
    gate contacts half a poly pitch away (nm)."""
    return 2 * (tech.pitch("wire") + tech.rule("m1.2")) - tech.pitch("sd_length")


def check_gate(tech, name, l):
    if l < shortest_gate(tech):
        raise GeometryError(f"{name}: gate length {l} nm puts the column risers within a met1 "
                            f"space of the gate contacts (at least {shortest_gate(tech)} nm)")


@dataclass
class Device:
    """One finger of the schematic: name, drain, gate, source, body, w and l in nm."""
    name: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int


class Row:
    """A transistor row.

    kind      'n' or 'p'
    gates     the group of each finger; DUMMY fingers are tied to the rail
    columns   the net of each source or drain column, one more than gates
    gate_nets net of each signal group
    tracks    met2 track nets from the bottom
    rail      body net, on the tap rail
    sources   nets that are sources in the schematic (default: the rail)
    """

    def __init__(self, tech, name, kind, w, l, gates, columns, gate_nets, tracks, rail,
                 sources=None):
        if len(columns) != len(gates) + 1:
            raise GeometryError("a row needs one more column than gates")
        check_gate(tech, name, l)
        for group in gates:
            if group != DUMMY and group not in gate_nets:
                raise GeometryError(f"gate group {group} has no net")
        for net in set(columns) | set(gate_nets.values()):
            if net != rail and net not in tracks:
                raise GeometryError(f"net {net} has no track")
        self.tech      = tech
        self.name      = name
        self.kind      = kind
        self.w         = w
        self.l         = l
        self.gates     = list(gates)
        self.columns   = list(columns)
        self.gate_nets = dict(gate_nets)
        self.tracks    = list(tracks)
        self.rail      = rail
        self.sources   = set(sources or [rail])
        sides = [("dummy", "bottom") if g == DUMMY else (g, "top") for g in self.gates]
        self.geometry = MosGeometry(tech, kind, w, l, sides)

    # -----------------------------------------------------------------------
    def devices(self):
        """Schematic fingers in drawing order."""
        out = []
        for k, group in enumerate(self.gates):
            left, right = self.columns[k], self.columns[k + 1]
            gate = self.rail if group == DUMMY else self.gate_nets[group]
            d, s = (right, left) if left in self.sources else (left, right)
            out.append(Device(f"M{k}", d, gate, s, self.rail, self.w, self.l))
        return out

    # -----------------------------------------------------------------------
    def layout(self):
        """The row, from the bottom: a tap strip whose met1 rail is the body net,
        the transistor diffusion with dummy gates tied to the rail through bottom
        contact bars, the top contact bars of the signal gates, and one met2 track
        per signal net. Sources, drains and gates reach their tracks on met1 risers."""
        t   = self.tech
        g   = self.geometry
        dsn = Design(name=self.name, libname="ingle")

        tap_h  = t.pitch("tap_height")
        diff_y = t.snap(tap_h + t.pitch("tap_to_diff"))
        top_y  = diff_y + g.bar_y("top")[1]
        first  = t.snap(top_y + t.pitch("track"))
        ytrack = [first + i * t.pitch("track") for i in range(len(self.tracks))]
        ymid   = diff_y + self.w // 2
        ybar   = diff_y + sum(g.bar_y("top")) // 2

        # placement and routing grids
        pg = placement_grid(t, g.pitch)
        rg = routing_m1m2(t, g.pitch // 2, g.sd // 2, [ymid, ybar] + ytrack)

        # tap strip and transistor
        tap = tap_template(t).generate(name="tap", params={"kind": "p" if self.kind == "n" else "n",
                                                           "length": g.width})
        dsn.place(tap, pg, mn=[0, 0])
        mos = mos_template(t).generate(name="mos", params={"kind": self.kind, "w": self.w,
                                                           "l": self.l, "gates": g.gates})
        dsn.place(mos, pg, mn=[0, diff_y // t.grid_nm])
        rail = tap.pins["rail"]

        # source and drain columns
        for j, net in enumerate(self.columns):
            pin = mos.pins[f"c{j}"]
            if net == self.rail:
                x0, x1 = pin.xy[0][0], pin.xy[1][0]
                dsn.append(lo.Rect(xy=np.array([[x0, rail.xy[0][1]], [x1, pin.xy[1][1]]]),
                                   layer=["met1", "drawing"]))
            else:
                track = 2 + self.tracks.index(net)
                dsn.route(grid=rg, mn=[[2 * j, 0], [2 * j, track]], via_tag=[False, True])

        # signal gates: mcon on the bar, riser to the track
        contact = mcon_template(t)
        for k, group in enumerate(self.gates):
            if group == DUMMY:
                continue
            track = 2 + self.tracks.index(self.gate_nets[group])
            via = contact.generate(name=f"gc{k}")
            via.xy = np.array([g.gate_x(k), ybar])
            dsn.append(via)
            dsn.route(grid=rg, mn=[[2 * k + 1, 1], [2 * k + 1, track]], via_tag=[False, True])

        # dummy gates: li1 from the bottom bar down to the tap
        tap_li = tap.native_elements["li1"]
        for group, side, first_k, last_k in g.runs():
            if group != DUMMY:
                continue
            li = np.array(g.gate_li(first_k, last_k, side)) + np.array([0, diff_y])
            dsn.append(lo.Rect(xy=np.array([[li[0][0], tap_li.xy[0][1]], [li[1][0], li[1][1]]]),
                               layer=["li1", "drawing"]))

        # met2 tracks and their pins
        last = 2 * (len(self.columns) - 1)
        for i, net in enumerate(self.tracks):
            dsn.route(grid=rg, mn=[[0, 2 + i], [last, 2 + i]])
            dsn.pin(name=net, grid=rg, mn=[[0, 2 + i], [last, 2 + i]], netname=net)
        dsn.append(lo.Pin(xy=rail.xy, layer=["met1", "pin"], netname=self.rail, name=self.rail))

        # nwell over a p row and its n tap
        if self.kind == "p":
            enc = max(t.rule("difftap.8"), t.rule("difftap.10"))
            dsn.append(lo.Rect(xy=np.array([[-enc, -enc], [g.width + enc, diff_y + self.w + enc]]),
                               layer=["nwell", "drawing"]))
        return dsn
