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


def ringed(core):
    """Nets of every unit, bottom row first: the core inside a ring of
    dummies, whose top plates step down to the bottom plate."""
    columns = len(core[0])
    edge = [DUMMY] * (columns + 2)
    return [edge] + [[DUMMY] + row + [DUMMY] for row in core] + [edge]


def placement(size):
    return ringed(pattern(size))


def tie_side(row, column, rows):
    """Outer side of a ring unit, where its tie to the bottom plate goes."""
    if row == 0:
        return "bottom"
    if row == rows - 1:
        return "top"
    return "left" if column == 0 else "right"


def ports(size):
    return list(PORTS)


class Units:
    """MiM units of w by l nm on one pitch, a core of nets inside a ring of
    dummies, on one met3 bottom plate (vss). channel and row_gap are the
    spaces between unit columns and rows, the kit's least by default, and
    bottom the height of the lowest capm above the cell's origin, by default
    the bottom plate's margin."""

    def __init__(self, tech, name, core, w, l, channel, bottom=None, row_gap=0):
        self.tech  = tech
        self.name  = name
        self.units = ringed(core)
        self.rows, self.columns, self.w, self.l = len(core), len(core[0]), w, l

        t = tech
        self.wire = t.pitch("m4_wire")
        self.gap  = t.rule("m4.5b")
        row_gap   = max(t.rule("capm.2a"), t.rule("m4.5b"), row_gap)
        self.pitch = (self.w + max(channel, t.rule("capm.2a")), self.l + row_gap)

        tied = MimGeometry(t, self.w, self.l, "top")
        self.tie_m4 = tied.tie_m4
        self.margin = max(tied.tie_m3, t.rule("capm.3"))
        self.origin = (self.margin, self.margin if bottom is None else bottom)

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

    def place_units(self, dsn):
        """Every unit, the ring's tied to the bottom plate, and the plate."""
        pg = placement_array(self.tech, self.pitch, self.origin)
        template = mim_template(self.tech)
        ring_rows = self.rows + 2
        for j, line in enumerate(self.units):
            for i, net in enumerate(line):
                tie = tie_side(j, i, ring_rows) if net == DUMMY else None
                unit = template.generate(name=f"u{i}_{j}", params={"w": self.w, "l": self.l, "tie": tie})
                dsn.place(unit, pg, mn=[i, j])
        dsn.append(lo.Rect(xy=np.array(self.sheet()), layer=["met3", "drawing"], netname="vss"))


class Array(Units):
    """The layout of one MiM array cell."""

    def __init__(self, tech, name, size):
        self.size = size
        found = describe(size)
        wire, gap = tech.pitch("m4_wire"), tech.rule("m4.5b")
        channel = 2 * gap + 2 * wire + tech.rule("m4.2")
        # a bus clears the ties of the ring by the wide-metal spacing
        bus_offset = MimGeometry(tech, found.w, found.l, "top").tie_m4 + gap + wire // 2
        super().__init__(tech, name, pattern(size), found.w, found.l, channel, bus_offset + wire // 2)
        self.bus_offset = bus_offset

    # -----------------------------------------------------------------------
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
        dsn = Design(name=self.name, libname="ingle")
        rg  = self.grid()

        # units, dummy ring and bottom plate
        self.place_units(dsn)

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
