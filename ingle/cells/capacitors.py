# ---------------------------------------------------------------------------
# capacitors.py: C1 and C2 as one shielded MiM array
# ---------------------------------------------------------------------------
import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.cells.do_cdta import SIZES, SizeError, read_table
from ingle.primitives.mimcc import Units
from ingle.tech.grids import CoordinateGrid
from ingle.tech.templates import GeometryError, via3_template

NAME  = "qosc_caps"
NETS  = ("c1", "c2")
PORTS = ["c1", "c2", "vss"]


def read_units(path=SIZES):
    """Unit counts of C1 and C2 and the unit's w and l in nm, from the
    [capacitor] table of design/do_cdta.toml."""
    found = read_table(path, "capacitor")
    try:
        c1, c2, w, l = found["c1_units"], found["c2_units"], found["w"], found["l"]
    except KeyError as error:
        raise SizeError(f"{path}: [capacitor] lacks {error.args[0]}") from None
    for key, value in (("c1_units", c1), ("c2_units", c2)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizeError(f"{path}: {key} = {value!r} is not a count of units")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizeError(f"{path}: unit {key} = {value!r} is not a size in um")
    return {"c1": c1, "c2": c2, "w": round(w * 1000), "l": round(l * 1000)}


def pattern(c1_units, c2_units):
    """Nets of the array units, bottom row first: a checkerboard on the
    squarest grid that holds both counts with C1 and C2 on one centroid.
    Counts that no checkerboard holds so are refused."""
    for count in (c1_units, c2_units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise GeometryError(f"a MiM array needs whole unit counts of one or more, not {count!r}")
    total = c1_units + c2_units
    for rows in range(int(total ** 0.5), 0, -1):
        if total % rows:
            continue
        columns = total // rows
        for first in NETS:
            second = NETS[1] if first == NETS[0] else NETS[0]
            grid = [[first if (r + c) % 2 == 0 else second for c in range(columns)] for r in range(rows)]
            places = {net: [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == net]
                      for net in NETS}
            if (len(places["c1"]), len(places["c2"])) != (c1_units, c2_units):
                continue
            # Centroids are compared as whole-number sums to keep the test exact.
            sums = {net: np.sum(places[net], axis=0) for net in NETS}
            if all(sums["c1"] * c2_units == sums["c2"] * c1_units):
                return grid
    raise GeometryError(f"no checkerboard of {c1_units} C1 and {c2_units} C2 units "
                        "gives them one centroid")


class Caps(Units):
    """C1 and C2 in a checkerboard inside a dummy ring. Each unit column has
    its C1 trunk on the left and its C2 trunk on the right, and a vss shield
    runs between a column's C2 trunk and the next column's C1 trunk. Both
    nets leave at the top: C1 trunks end on the C1 bus, C2 trunks pass under
    it and the shield bus on met3 jumpers to the C2 bus above, and the first
    C1 trunk rises on past both as the C1 exit. extension lengthens the
    trunks of each net below the lowest row (nm).

    In a checkerboard every trunk also passes the plates of the other net
    in its own column, so a vss guard lies between the trunk and each such
    plate, and the trunk's own stubs cross the guard line in the gaps. The
    plates of a column alternate too, so a vss shield lies in every gap
    between two rows of the core."""

    def __init__(self, tech, name, units, nets=NETS, extension=(0, 0)):
        t = tech
        wire, gap, space = t.pitch("m4_wire"), t.rule("m4.5b"), t.rule("m4.2")
        channel = 2 * gap + 5 * wire + 4 * space
        super().__init__(t, name, pattern(units["c1"], units["c2"]), units["w"], units["l"], channel,
                         row_gap=2 * gap + wire)
        self.space = space
        self.nets  = dict(zip(NETS, nets))

        # columns of each channel
        reach  = gap + wire // 2
        pitch  = wire + space
        last   = self.columns - 1
        self.x = {}
        for c in range(self.columns):
            x0 = self.corner(c + 1, 0)[0]
            self.x[("guard1", c)] = x0 - reach
            self.x[("c1", c)] = x0 - reach - pitch
            self.x[("edge1", c)] = x0
            self.x[("edge2", c)] = x0 + self.w
            self.x[("guard2", c)] = x0 + self.w + reach
            self.x[("c2", c)] = x0 + self.w + reach + pitch
        for k in range(1, self.columns):
            self.x[("shield", k)] = self.x[("c2", k - 1)] + wire + space

        # rows, jumpers and buses
        self.row_y = [self.corner(0, r + 1)[1] + self.l // 2 for r in range(self.rows)]
        top = self.corner(0, self.rows + 1)[1] + self.l
        self.sheet_top = top + self.margin
        self.jump_y  = max(self.sheet_top + t.rule("m3.2"), top + t.rule("capm.11")) + wire // 2
        self.c1_y    = max(self.jump_y + wire + space, top + self.tie_m4 + gap + wire // 2)
        self.shield_y = self.c1_y + wire + space
        self.c2_y    = self.shield_y + wire + space
        self.top     = self.c2_y + wire // 2

        # trunk ends
        self.extension = dict(zip(NETS, extension))
        floor = self.corner(0, 0)[1] + wire // 2
        self.bottom = {}
        for net in NETS:
            length = self.extension[net]
            if isinstance(length, bool) or not isinstance(length, int) or length < 0 or length % t.grid_nm:
                raise GeometryError(f"{name}: trunk extension {length!r} of {net} is not a length on the grid")
            self.bottom[net] = self.row_y[0] - length
            if self.bottom[net] < floor:
                raise GeometryError(f"{name}: a {length} nm extension of the {net} trunks leaves the array")
        self.spans = {"c1": (self.x[("c1", 0)], self.x[("c1", last)]),
                      "shield": (self.x[("c1", 0)] + wire + space, self.x[("c2", last)]),
                      "c2": (self.x[("c2", 0)], self.x[("c2", last)])}

    # -----------------------------------------------------------------------
    def ports(self):
        """{port: (x, y)} where the qosc channel meets the array: the C1 exit's
        top and the C2 bus's left end."""
        return {"c1": (self.x[("c1", 0)], self.c2_y), "c2": (self.x[("c2", 0)], self.c2_y)}

    def plates(self):
        """{net: [box]} of the met4 top plates in nm, the ring's under vss."""
        out = {}
        for j, line in enumerate(self.units):
            for i, net in enumerate(line):
                x, y = self.corner(i, j)
                out.setdefault(self.nets.get(net, "vss"), []).append(((x, y), (x + self.w, y + self.l)))
        return out

    def grid(self):
        xs = set(self.x.values()) | {x for span in self.spans.values() for x in span}
        half_row = (self.pitch[1] - self.l) // 2
        ends = [self.corner(0, r + 1)[1] + end for r in range(self.rows)
                for end in (self.wire // 2 - half_row, self.l + half_row - self.wire // 2)]
        gaps = [self.corner(0, r + 1)[1] + self.l + half_row for r in range(self.rows - 1)]
        ys = (self.row_y + ends + gaps + list(self.bottom.values())
              + [self.jump_y, self.c1_y, self.shield_y, self.c2_y])
        return CoordinateGrid(self.tech, xs, ys)

    def _via(self, dsn, name, xy):
        via = via3_template(self.tech).generate(name=name)
        via.xy = np.array(xy)
        dsn.append(via)

    def _met3(self, dsn, net, x, y0, y1):
        """A vertical met3 wire from y0 to y1, drawn as the met4 wires are,
        half its width past each end, which covers a via's pad."""
        half = self.wire // 2
        dsn.append(lo.Rect(xy=np.array([[x - half, y0 - half], [x + half, y1 + half]]),
                           layer=["met3", "drawing"], netname=net))

    # -----------------------------------------------------------------------
    def layout(self):
        dsn = Design(name=self.name, libname="ingle")
        rg  = self.grid()
        c1, c2 = self.nets["c1"], self.nets["c2"]

        # units, dummy ring and bottom plate
        self.place_units(dsn)

        # plate stubs
        for r, y in enumerate(self.row_y):
            for c in range(self.columns):
                if self.units[r + 1][c + 1] == "c1":
                    rg.route(dsn, c1, (self.x[("edge1", c)], y), (self.x[("c1", c)], y))
                else:
                    rg.route(dsn, c2, (self.x[("edge2", c)], y), (self.x[("c2", c)], y))

        # trunks and the C1 exit
        for c in range(self.columns):
            x1, x2 = self.x[("c1", c)], self.x[("c2", c)]
            rg.route(dsn, c1, (x1, self.bottom["c1"]), (x1, self.c2_y if c == 0 else self.c1_y))
            rg.route(dsn, c2, (x2, self.bottom["c2"]), (x2, self.jump_y))

        # C2 jumpers
        for c in range(self.columns):
            x = self.x[("c2", c)]
            self._via(dsn, f"v_c2_low{c}", (x, self.jump_y))
            self._met3(dsn, c2, x, self.jump_y, self.c2_y)
            self._via(dsn, f"v_c2_high{c}", (x, self.c2_y))

        # guards beside other-net plates
        half_row = (self.pitch[1] - self.l) // 2
        for r, y in enumerate(self.row_y):
            low, high = self.corner(0, r + 1)[1] - half_row, self.corner(0, r + 1)[1] + self.l + half_row
            for c in range(self.columns):
                side = "guard1" if self.units[r + 1][c + 1] == "c2" else "guard2"
                x = self.x[(side, c)]
                rg.route(dsn, "vss", (x, low + self.wire // 2), (x, high - self.wire // 2))
                self._via(dsn, f"v_{side}_{c}_{r}", (x, y))

        # row shields
        for r in range(self.rows - 1):
            y = self.corner(0, r + 1)[1] + self.l + half_row
            for c in range(self.columns):
                rg.route(dsn, "vss", (self.x[("guard1", c)], y), (self.x[("guard2", c)], y))
                self._via(dsn, f"v_row{c}_{r}", ((self.x[("edge1", c)] + self.x[("edge2", c)]) // 2, y))

        # trunk shields
        low = min(self.bottom.values())
        for k in range(1, self.columns):
            x = self.x[("shield", k)]
            rg.route(dsn, "vss", (x, low), (x, self.jump_y))
            for r, y in enumerate(self.row_y):
                self._via(dsn, f"v_shield{k}_{r}", (x, y))

            # The shield bus is tied through a met3 tongue of the bottom
            # plate, because the C1 bus lies between it and the array.
            self._met3(dsn, "vss", x, self.sheet_top - self.wire, self.shield_y)
            self._via(dsn, f"v_tongue{k}", (x, self.shield_y))

        # buses
        for net, y in (("c1", self.c1_y), ("shield", self.shield_y), ("c2", self.c2_y)):
            x0, x1 = self.spans[net]
            rg.route(dsn, self.nets.get(net, "vss"), (x0, y), (x1, y))

        # pins
        half = self.wire // 2
        for net, (x, y) in self.ports().items():
            dsn.append(lo.Pin(xy=np.array([[x - half, y - half], [x + half, y + half]]), layer=["met4", "pin"],
                              netname=self.nets[net], name=self.nets[net]))
        low = self.sheet()[0]
        corner = [low, [low[0] + self.margin, low[1] + self.margin]]
        dsn.append(lo.Pin(xy=np.array(corner), layer=["met3", "pin"], netname="vss", name="vss"))
        return dsn


def build(tech, units, nets=NETS, extension=(0, 0)):
    return Caps(tech, NAME, units, nets, extension)
