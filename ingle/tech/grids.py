# ---------------------------------------------------------------------------
# grids.py: laygo2 placement and routing grids for SKY130
# ---------------------------------------------------------------------------
import numpy as np

from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from .templates import via1_template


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
