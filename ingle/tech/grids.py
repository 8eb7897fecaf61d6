# ---------------------------------------------------------------------------
# grids.py: laygo2 placement and routing grids for SKY130
# ---------------------------------------------------------------------------
import numpy as np

from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from .templates import GeometryError, via1_template


def placement_grid(tech, poly_pitch, name="placement"):
    """One poly pitch per column, manufacturing grid in y."""
    gx = OneDimGrid(name=f"{name}_x", scope=[0, poly_pitch], elements=[0])
    gy = OneDimGrid(name=f"{name}_y", scope=[0, tech.grid_nm], elements=[0])
    return PlacementGrid(name=name, vgrid=gx, hgrid=gy)


def routing_m1m2(tech, column_pitch, x0, tracks, name="m1m2"):
    """Vertical met1 on a column pitch from x0, horizontal met2 on the given tracks.

    tracks are absolute y values in nm; they must be ascending.
    """
    if list(tracks) != sorted(tracks) or len(set(tracks)) != len(tracks):
        raise ValueError("met2 tracks must be distinct and ascending")
    if column_pitch % tech.grid_nm or x0 % tech.grid_nm or not 0 <= x0 < column_pitch:
        raise ValueError("met1 columns must be on the manufacturing grid, first within a pitch")
    top  = tracks[-1] + tech.pitch("track")
    gv   = OneDimGrid(name=f"{name}_v", scope=[0, column_pitch], elements=[x0])
    gh   = OneDimGrid(name=f"{name}_h", scope=[0, top], elements=list(tracks))
    wire = tech.pitch("wire")
    ext  = wire // 2
    n    = len(tracks)
    via  = via1_template(tech)
    return RoutingGrid(
        name=name, vgrid=gv, hgrid=gh,
        vwidth=CM([wire]), hwidth=CM([wire] * n),
        vextension=CM([ext]), hextension=CM([ext] * n),
        vlayer=CM([["met1", "drawing"]], dtype=object),
        hlayer=CM([["met2", "drawing"]] * n, dtype=object),
        pin_vlayer=CM([["met1", "pin"]], dtype=object),
        pin_hlayer=CM([["met2", "pin"]] * n, dtype=object),
        viamap=CMA(elements=[[via] * n], dtype=object),
        primary_grid="horizontal",
        xcolor=CM([None], dtype=object), ycolor=CM([None] * n, dtype=object),
        vextension0=CM([ext]), hextension0=CM([ext] * n))


def placement_array(tech, pitch, origin, name="array"):
    """One unit per column and row of an array; origin is the lower left
    unit's place, within one pitch of (0, 0)."""
    for step, start in zip(pitch, origin):
        if step % tech.grid_nm or start % tech.grid_nm or not 0 <= start < step:
            raise ValueError("array pitches and origin must be on the manufacturing grid, origin within a pitch")
    gx = OneDimGrid(name=f"{name}_x", scope=[0, pitch[0]], elements=[origin[0]])
    gy = OneDimGrid(name=f"{name}_y", scope=[0, pitch[1]], elements=[origin[1]])
    return PlacementGrid(name=name, vgrid=gx, hgrid=gy)


def routing_m4(tech, columns, tracks, name="m4"):
    """met4 on both axes: vertical wires on the given columns, horizontal wires
    on the given tracks, both absolute and ascending in nm.

    Both directions are one layer, so a crossing needs no via and the via map
    stays empty.
    """
    for axis in (columns, tracks):
        if list(axis) != sorted(axis) or len(set(axis)) != len(axis):
            raise ValueError("met4 columns and tracks must be distinct and ascending")
        if any(value % tech.grid_nm for value in axis):
            raise ValueError("met4 columns and tracks must be on the manufacturing grid")
    wire = tech.pitch("m4_wire")
    if wire < tech.rule("m4.1"):
        raise ValueError(f"met4 wire of {wire} nm is below the kit minimum of {tech.rule('m4.1')} nm (m4.1)")
    ext  = wire // 2
    nv, nh = len(columns), len(tracks)
    # the scopes reach past the last column and track, so that none wraps
    gv = OneDimGrid(name=f"{name}_v", scope=[0, columns[-1] + wire], elements=list(columns))
    gh = OneDimGrid(name=f"{name}_h", scope=[0, tracks[-1] + wire], elements=list(tracks))
    return RoutingGrid(
        name=name, vgrid=gv, hgrid=gh,
        vwidth=CM([wire] * nv), hwidth=CM([wire] * nh),
        vextension=CM([ext] * nv), hextension=CM([ext] * nh),
        vlayer=CM([["met4", "drawing"]] * nv, dtype=object),
        hlayer=CM([["met4", "drawing"]] * nh, dtype=object),
        pin_vlayer=CM([["met4", "pin"]] * nv, dtype=object),
        pin_hlayer=CM([["met4", "pin"]] * nh, dtype=object),
        viamap=CMA(elements=[[None] * nh] * nv, dtype=object),
        primary_grid="horizontal",
        xcolor=CM([None] * nv, dtype=object), ycolor=CM([None] * nh, dtype=object),
        vextension0=CM([ext] * nv), hextension0=CM([ext] * nh))


class CoordinateGrid:
    """met4 routing grid on a set of x and y values in nm, which routes
    between (x, y) points on it."""

    def __init__(self, tech, xs, ys, name="m4"):
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.columns = {x: i for i, x in enumerate(self.xs)}
        self.tracks  = {y: j for j, y in enumerate(self.ys)}
        self.grid    = routing_m4(tech, self.xs, self.ys, name)

    def mn(self, point):
        """Column and track index of an (x, y) point in nm."""
        x, y = point
        if x not in self.columns or y not in self.tracks:
            raise GeometryError(f"({x}, {y}) nm is not a point of the {self.grid.name} grid")
        return [self.columns[x], self.tracks[y]]

    def route(self, dsn, net, a, b):
        """A met4 wire of the net from a to b, both (x, y) in nm."""
        rect = dsn.route(grid=self.grid, mn=[self.mn(a), self.mn(b)])
        rect.netname = net
        return rect
