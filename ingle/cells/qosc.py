# ---------------------------------------------------------------------------
# qosc.py: oscillator top cell, DO-CDTA above its MiM array
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.cells import capacitors, do_cdta
from ingle.tech import load
from ingle.tech.gds import write
from ingle.tech.grids import CoordinateGrid
from ingle.tech.templates import GeometryError, via3_template

NAME  = "qosc"
PORTS = ["vdd", "vss", "ibias", "io1", "io2"]

# ===========================================================================
# connectivity, written apart from the schematic
# ===========================================================================
# DO-CDTA port: oscillator net
CDTA = {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "p": "p", "n": "n", "z1": "node1", "z2": "node2",
        "z3": "io1", "x1a": "n", "x1b": "node2", "x1c": "io1", "x2a": "p", "x2b": "io2"}

# array port: oscillator net; the array's bottom plate is vss
CAPS = {"c1": "node1", "c2": "node2"}

# channel tracks from the array upwards. node1 leaves the array under z1
# and vss drops on to the bottom plate, so neither needs a track.
TRACKS = ["node2", "vdd", "n", "p", "ibias", "io2", "io1"]

# cell edge of each port's pin
EDGES = {"vss": "left", "vdd": "left", "ibias": "right", "io2": "right", "io1": "right"}

# nets that benches probe or inject into, labelled in the top cell
LABELS = {"node1": "met3", "node2": "met4", "n": "met4", "p": "met4"}

ROUTED = ("node1", "node2")


def bare(elements):
    """Elements of a design without its pins, so that the DO-CDTA's labels
    do not name the oscillator's nets."""
    out = {}
    for key, obj in elements.items():
        if isinstance(obj, lo.Pin):
            continue
        if isinstance(obj, lo.VirtualInstance):
            obj = lo.VirtualInstance(xy=obj.xy, libname=obj.libname, cellname=obj.cellname,
                                     native_elements=bare(obj.native_elements), shape=obj.shape,
                                     pitch=obj.pitch, transform=obj.transform, unit_size=obj.unit_size,
                                     name=obj.name)
        out[key] = obj
    return out


def placed(design, name, xy):
    return lo.VirtualInstance(name=name, libname="ingle", cellname=design.name, xy=np.array(xy),
                              native_elements=bare(design.elements), unit_size=np.array([1, 1]))


def wires(elements, offset=(0, 0)):
    """(net, layer, box) of every named wire among a design's elements and
    those of its instances, boxes in nm."""
    out = []
    for obj in elements.values():
        if isinstance(obj, lo.VirtualInstance):
            if obj.transform != "R0":
                raise GeometryError(f"instance {obj.name} is turned, which wires() does not follow")
            out += wires(obj.native_elements, (offset[0] + obj.xy[0], offset[1] + obj.xy[1]))
        elif isinstance(obj, lo.Rect) and obj.netname:
            xy = np.sort(np.asarray(obj.xy), axis=0)
            xy = xy + np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]])
            xy = xy + np.array([offset, offset])
            out.append((obj.netname, obj.layer[0], tuple(map(tuple, xy.astype(int).tolist()))))
    return out


def route_lengths(design, nets=ROUTED):
    """{net: centre-line length in nm} of the met3 and met4 wires of each net.
    Every wire is drawn half its width past its ends, so its length is its
    long side less its short side."""
    found = {net: 0 for net in nets}
    for net, layer, ((x0, y0), (x1, y1)) in wires(design.elements):
        if net in found and layer in ("met3", "met4"):
            found[net] += abs((x1 - x0) - (y1 - y0))
    return found


# ===========================================================================
# cell
# ===========================================================================
class Qosc:
    """The DO-CDTA above the MiM array with a two-layer channel between
    them: a met4 track per net, met3 drops from the DO-CDTA's pins and a via3
    where they meet."""

    def __init__(self, tech, cdta, units, extension=(0, 0)):
        self.tech = tech
        self.cdta = cdta
        self.caps = capacitors.build(tech, units, nets=(CAPS["c1"], CAPS["c2"]), extension=extension)
        self.wire  = tech.pitch("m4_wire")
        self.drop  = tech.pitch("spine_wire")
        self.space = tech.rule("m4.2")

        # DO-CDTA place, z1 above the C1 exit
        (cx0, cy0), (cx1, _) = cdta.extent()
        self.pins = {pin.netname: int((pin.xy[0][0] + pin.xy[1][0]) // 2) for pin in cdta.design.pins.values()}
        missing = sorted(set(CDTA) - set(self.pins))
        if missing:
            raise GeometryError(f"{NAME}: the DO-CDTA has no pin {', '.join(missing)}")
        ports = self.caps.ports()
        exits = {CAPS[port]: xy for port, xy in ports.items()}
        straight = [p for p, net in CDTA.items() if net in exits and net not in TRACKS]
        if len(straight) != 1:
            raise GeometryError(f"{NAME}: one array net must drop straight from the DO-CDTA, not {straight}")
        self.dx = exits[CDTA[straight[0]]][0] - self.pins[straight[0]]

        # tracks and DO-CDTA height
        pitch = self.wire + self.space
        self.track_y = {net: self.caps.top + self.space + self.wire // 2 + i * pitch
                        for i, net in enumerate(TRACKS)}
        self.dy = max(self.track_y.values()) + self.wire // 2 + self.space - cy0
        self.left  = min(self.caps.sheet()[0][0], cx0 + self.dx)
        self.right = max(self.caps.sheet()[1][0], cx1 + self.dx)

    def x(self, port):
        """x of a DO-CDTA pin in the top cell."""
        return self.pins[port] + self.dx

    def edge_x(self, net):
        return self.left if EDGES[net] == "left" else self.right

    # -----------------------------------------------------------------------
    def _met3(self, dsn, net, x, y0, y1):
        half = self.drop // 2
        dsn.append(lo.Rect(xy=np.array([[x - half, min(y0, y1) - half], [x + half, max(y0, y1) + half]]),
                           layer=["met3", "drawing"], netname=net))

    def _via(self, dsn, name, xy):
        via = via3_template(self.tech).generate(name=name)
        via.xy = np.array(xy)
        dsn.append(via)

    def grid(self):
        """met4 routing grid of the channel: a column at every drop, exit and
        track end, a track per net and the array's top bus."""
        half = self.wire // 2
        xs = {self.x(port) for port in CDTA} | {x for x, _ in self.caps.ports().values()}
        xs |= {self.left + half, self.right - half}
        ys = set(self.track_y.values()) | {self.caps.c2_y}
        return CoordinateGrid(self.tech, xs, ys)

    # -----------------------------------------------------------------------
    def layout(self):
        dsn = Design(name=NAME, libname="ingle")
        dsn.append(placed(self.caps.layout(), "caps", [0, 0]))
        dsn.append(placed(self.cdta.design, "cdta", [self.dx, self.dy]))
        rg = self.grid()
        top  = self.dy + self.cdta.extent()[0][1]
        half = self.wire // 2
        exits = {CAPS[port]: xy for port, xy in self.caps.ports().items()}

        # tracks and array links
        for net in TRACKS:
            y  = self.track_y[net]
            xs = [self.x(port) for port, found in CDTA.items() if found == net]
            if net in exits:
                xs.append(exits[net][0])
            if net in EDGES:
                xs.append(self.edge_x(net) + (half if EDGES[net] == "left" else -half))
            rg.route(dsn, net, (min(xs), y), (max(xs), y))
            if net in exits:
                x, low = exits[net]
                below = TRACKS[:TRACKS.index(net)]
                if below:
                    raise GeometryError(f"{NAME}: the {net} link would cross the tracks of {', '.join(below)}")
                rg.route(dsn, net, (x, low), (x, y))

        # DO-CDTA drops
        for port, net in sorted(CDTA.items()):
            x = self.x(port)
            if net in TRACKS:
                self._via(dsn, f"v_{port}", (x, self.track_y[net]))
                self._met3(dsn, net, x, self.track_y[net], top)
            elif net in exits:
                # straight to the array's exit
                self._via(dsn, f"v_{port}", exits[net])
                self._met3(dsn, net, x, exits[net][1], top)
            elif net == "vss":
                # on to the bottom plate
                sheet = self.caps.sheet()
                if not sheet[0][0] + half <= x < self.caps.spans["c1"][0]:
                    raise GeometryError(f"{NAME}: the vss drop at x = {x} nm misses the bottom plate's free corner")
                self._met3(dsn, net, x, self.caps.sheet_top - self.wire, top)
            else:
                raise GeometryError(f"{NAME}: DO-CDTA port {port} on {net} has no way to its net")

        # edge pins
        for net, side in EDGES.items():
            edge = self.edge_x(net)
            if net in TRACKS:
                y, layer, width = self.track_y[net], "met4", self.wire
            else:
                y, layer, width = self.track_y[TRACKS[0]], "met3", self.drop
                x = self.x([port for port, found in CDTA.items() if found == net][0])
                stub = sorted((edge, x + (width // 2 if side == "left" else -width // 2)))
                dsn.append(lo.Rect(xy=np.array([[stub[0], y - width // 2], [stub[1], y + width // 2]]),
                                   layer=["met3", "drawing"], netname=net))
            inner = edge + self.wire if side == "left" else edge - self.wire
            box = [[min(edge, inner), y - width // 2], [max(edge, inner), y + width // 2]]
            dsn.append(lo.Pin(xy=np.array(box), layer=[layer, "pin"], netname=net, name=net))

        # probed nets' labels
        middle = (self.caps.top + top) // 2
        for net, layer in LABELS.items():
            if net in TRACKS:
                xs = [self.x(port) for port, found in CDTA.items() if found == net]
                xy = [(min(xs) + max(xs)) // 2, self.track_y[net]]
            else:
                xy = [self.x([port for port, found in CDTA.items() if found == net][0]), middle]
            dsn.append(lo.Text(xy=np.array(xy), layer=[layer, "label"], text=net))
        return dsn

    def outline(self):
        """((x0, y0), (x1, y1)) of the cell in nm."""
        (_, _), (_, cy1) = self.cdta.extent()
        return (self.left, self.caps.sheet()[0][1]), (self.right, cy1 + self.dy)


def extension(tech, lengths, columns, nets=ROUTED):
    """Trunk extension of each net in nm that gives the shorter net the
    length of the longer, spread over its trunks in every column."""
    missing = [net for net in nets if net not in lengths]
    if missing:
        raise GeometryError(f"{NAME}: no route length of {', '.join(missing)}")
    shorter, longer = sorted(nets, key=lambda net: lengths[net])
    step = tech.snap((lengths[longer] - lengths[shorter]) / columns)
    return tuple(step if net == shorter else 0 for net in nets)


def build(tech, sizes, units):
    """The oscillator cell, node1 and node2 matched in length by the trunks
    of the shorter one, which run on below the array's lowest row."""
    cdta, _ = do_cdta.build(tech, sizes)
    first = Qosc(tech, cdta, units)
    return Qosc(tech, cdta, units, extension(tech, route_lengths(first.layout()), first.caps.columns))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the oscillator's top cell")
    parser.add_argument("outdir", type=Path, nargs="?", default=Path("build/gds"))
    parser.add_argument("--sizes", type=Path, default=do_cdta.SIZES)
    args = parser.parse_args(argv)
    tech = load("sky130")
    try:
        cell = build(tech, do_cdta.read_sizes(args.sizes), capacitors.read_units(args.sizes))
        design = cell.layout()
    except (do_cdta.SizeError, GeometryError) as error:
        sys.exit(f"qosc: {error}")
    args.outdir.mkdir(parents=True, exist_ok=True)
    path = write(tech, [design], args.outdir / f"{NAME}.gds")
    (x0, y0), (x1, y1) = cell.outline()
    print(f"qosc: {path}, {(x1 - x0) / 1000:.3f} um by {(y1 - y0) / 1000:.3f} um")


if __name__ == "__main__":
    main()
