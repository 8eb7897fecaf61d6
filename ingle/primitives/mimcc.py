# ---------------------------------------------------------------------------
# mimcc.py: common-centroid MiM capacitor pair with a dummy ring
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.tech.grids import placement_array, routing_m4
from ingle.tech.mim import MimGeometry, mim_template
from ingle.tech.templates import GeometryError

# cell: (units per capacitor, rows, columns, unit w, l in nm)
SIZES = {
    "s": (2,  2, 2, 10750, 10750),
    "m": (8,  4, 4, 10750, 10750),
    "l": (16, 4, 8, 10750, 10750),
}

PORTS = ["c1", "c2", "vss"]

NETS  = ["c1", "c2"]
DUMMY = "dummy"


@dataclass(frozen=True)
class Size:
    """One array: units per capacitor, rows, columns, unit w and l in nm."""
    units: int
    rows: int
    columns: int
    w: int
    l: int


def describe(size):
    """The checked description of one array size."""
    if size not in SIZES:
        raise GeometryError(f"no MiM array size {size!r} (known: {', '.join(SIZES)})")
    entry = SIZES[size]
    if (not isinstance(entry, tuple) or len(entry) != 5
            or any(isinstance(v, bool) or not isinstance(v, int) or v <= 0 for v in entry)):
        raise GeometryError(f"MiM array size {size}: {entry!r} is not five positive whole numbers "
                            "(units per capacitor, rows, columns, w and l in nm)")
    found = Size(*entry)
    if found.rows * found.columns != 2 * found.units:
        raise GeometryError(f"MiM array size {size}: {found.rows} by {found.columns} units "
                            f"do not hold {found.units} units per capacitor")
    return found


def pattern(size):
    """Nets of the array units, bottom row first, without the dummy ring. C1
    and C2 sit in ABBA and BAAB rows (a checkerboard at two columns), and a
    half turn of the medium and large arrays swaps C1 and C2, so both nets
    carry the same wiring."""
    found = describe(size)
    rows, columns = found.rows, found.columns
    grid = [[NETS[((c + 1) // 2 + r) % 2] for c in range(columns)] for r in range(rows)]
    places = {net: [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == net] for net in NETS}
    centres = {net: tuple(np.mean(places[net], axis=0)) for net in NETS}
    if centres["c1"] != centres["c2"]:
        raise GeometryError(f"a {rows} by {columns} MiM array gives C1 and C2 different centroids")
    return grid


def placement(size):
    """Nets of every unit, bottom row first, with the dummy ring, whose top
    plates step down to the bottom plate."""
    core = pattern(size)
    columns = len(core[0])
    edge = [DUMMY] * (columns + 2)
    return [edge] + [[DUMMY] + row + [DUMMY] for row in core] + [edge]


def tie_side(row, column, rows):
    """Outer side of a ring unit, where its tie to the bottom plate goes."""
    if row == 0:
        return "bottom"
    if row == rows - 1:
        return "top"
    return "left" if column == 0 else "right"


def ports(size):
    return list(PORTS)


class Array:
    """The layout of one MiM array cell."""

    def __init__(self, tech, name, size):
        self.tech  = tech
        self.name  = name
        self.size  = size
        self.units = placement(size)
        found = describe(size)
        self.rows, self.columns, self.w, self.l = found.rows, found.columns, found.w, found.l

        t = tech
        self.wire = t.pitch("m4_wire")
        self.gap  = t.rule("m4.5b")
        channel   = max(2 * self.gap + 2 * self.wire + t.rule("m4.2"), t.rule("capm.2a"))
        row_gap   = max(t.rule("capm.2a"), t.rule("m4.5b"))
        self.pitch = (self.w + channel, self.l + row_gap)

        tied = MimGeometry(t, self.w, self.l, "top")
        self.margin = max(tied.tie_m3, t.rule("capm.3"))
        # a bus clears the ties of the ring by the wide-metal spacing
        self.bus_offset = tied.tie_m4 + self.gap + self.wire // 2
        self.origin = (self.margin, self.bus_offset + self.wire // 2)

    # -----------------------------------------------------------------------
    def corner(self, column, row):
        """Lower left corner of the capm of a unit by its place in the ring."""
        return (self.origin[0] + column * self.pitch[0], self.origin[1] + row * self.pitch[1])

    def sheet(self):
        """The met3 bottom plate (vss) under every unit."""
        low  = self.corner(0, 0)
        high = self.corner(self.columns + 1, self.rows + 1)
        m = self.margin
        return [[low[0] - m, low[1] - m], [high[0] + self.w + m, high[1] + self.l + m]]

    def grid(self):
        """met4 routing grid: per array column its C1 trunk, plate edges and
        C2 trunk; per array row its stub track, with a bus track each end.
        With C1 left and C2 right of each column, every top plate reaches its
        trunk on a short stub and no two nets cross."""
        reach = self.gap + self.wire // 2
        columns = []
        for c in range(self.columns):
            x0 = self.corner(c + 1, 0)[0]
            columns += [x0 - reach, x0, x0 + self.w, x0 + self.w + reach]
        tracks = [self.origin[1] - self.bus_offset]
        tracks += [self.corner(0, r + 1)[1] + self.l // 2 for r in range(self.rows)]
        tracks += [self.corner(0, self.rows + 1)[1] + self.l + self.bus_offset]
        return routing_m4(self.tech, [self.tech.snap(x) for x in columns], [self.tech.snap(y) for y in tracks])

    # -----------------------------------------------------------------------
    def layout(self):
        t   = self.tech
        dsn = Design(name=self.name, libname="ingle")
        pg  = placement_array(t, self.pitch, self.origin)
        rg  = self.grid()
        template = mim_template(t)
        ring_rows = self.rows + 2

        # units and dummy ring
        for j, line in enumerate(self.units):
            for i, net in enumerate(line):
                tie = tie_side(j, i, ring_rows) if net == DUMMY else None
                unit = template.generate(name=f"u{i}_{j}", params={"w": self.w, "l": self.l, "tie": tie})
                dsn.place(unit, pg, mn=[i, j])

        # bottom plate
        dsn.append(lo.Rect(xy=np.array(self.sheet()), layer=["met3", "drawing"]))

        # stubs from each plate to the trunk of its net
        top, last = self.rows + 1, 4 * (self.columns - 1)
        for r in range(self.rows):
            for c in range(self.columns):
                if self.units[r + 1][c + 1] == "c1":
                    dsn.route(grid=rg, mn=[[4 * c + 1, r + 1], [4 * c, r + 1]])
                else:
                    dsn.route(grid=rg, mn=[[4 * c + 2, r + 1], [4 * c + 3, r + 1]])

        # trunks, C1 up to the bus above and C2 down to the bus below
        for c in range(self.columns):
            dsn.route(grid=rg, mn=[[4 * c, 1], [4 * c, top]])
            dsn.route(grid=rg, mn=[[4 * c + 3, self.rows], [4 * c + 3, 0]])
        dsn.route(grid=rg, mn=[[0, top], [last, top]])
        dsn.route(grid=rg, mn=[[3, 0], [last + 3, 0]])

        # pins: the buses, and the bottom plate at its lower left corner
        dsn.pin(name="c1", grid=rg, mn=[[0, top], [last, top]], netname="c1")
        dsn.pin(name="c2", grid=rg, mn=[[3, 0], [last + 3, 0]], netname="c2")
        low = self.sheet()[0]
        corner = [low, [low[0] + self.margin, low[1] + self.margin]]
        dsn.append(lo.Pin(xy=np.array(corner), layer=["met3", "pin"], netname="vss", name="vss"))
        return dsn


def array(tech, size):
    return Array(tech, f"mimcc_{size}", size)


CELLS = {f"mimcc_{size}": size for size in SIZES}
