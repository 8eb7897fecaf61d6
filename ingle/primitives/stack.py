# ---------------------------------------------------------------------------
# stack.py: strips stacked bottom to top, joined by met3 spines
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

import laygo2.object as lo
from laygo2.object.database import Design

from ingle.tech.gds import flatten
from ingle.tech.templates import GeometryError, rail_via_template, via2_template

from .ring import Ring


@dataclass
class Block:
    """A laygo2 design and the strips in it, each with its offset (nm)."""
    design: Design
    strips: list = field(default_factory=list)

    def extent(self):
        """Bounding box of the drawn shapes, ((x0, y0), (x1, y1)) in nm."""
        boxes = np.array([box for _, purpose, box, _ in flatten(self.design) if purpose == "drawing"])
        if not len(boxes):
            raise GeometryError(f"{self.design.name} has no shapes")
        return tuple(boxes[:, 0].min(axis=0)), tuple(boxes[:, 1].max(axis=0))


def block(strip):
    return Block(strip.layout(), [(strip, (0, 0))])


def _placed(design, name, xy):
    return lo.VirtualInstance(name=name, libname="ingle", cellname=design.name, xy=np.array(xy),
                              native_elements=dict(design.elements), unit_size=np.array([1, 1]))


def column(tech, name, blocks, gap=None):
    """Blocks bottom to top with gap between their shapes, x origins kept."""
    gap = tech.pitch("block_gap") if gap is None else gap
    dsn = Design(name=name, libname="ingle")
    strips, y = [], 0
    for i, item in enumerate(blocks):
        (_, y0), (_, y1) = item.extent()
        dy = y - y0
        dsn.append(_placed(item.design, f"{name}_{i}", [0, dy]))
        strips += [(strip, (dx, sy + dy)) for strip, (dx, sy) in item.strips]
        y = dy + y1 + gap
    return Block(dsn, strips)


def ringed(tech, name, item, kind, body=None):
    """A block inside a guard ring of kind 'p' or 'n'."""
    return Block(Ring(tech, name, kind, item.design, body).layout(), list(item.strips))


# ===========================================================================
# spines
# ===========================================================================
@dataclass
class Use:
    """One track or tap rail of a net: kind 'track' or 'rail', its y, the span
    where a spine may meet it and the x range drawn (nm)."""
    kind: str
    y: int
    span: tuple
    drawn: tuple


def uses(item):
    """{net: [Use]} of every track and tap rail of the block's strips."""
    out = {}
    for strip, (dx, dy) in item.strips:
        _, above, below = strip.heights()
        span = (strip.span[0] + dx, strip.span[1] + dx)
        for net, y in list(above.items()) + list(below.items()):
            x0, x1 = strip.extent(net)
            out.setdefault(net, []).append(Use("track", y + dy, span, (x0 + dx, x1 + dx)))
        rail = (dx, dx + strip.width)
        out.setdefault(strip.rail, []).append(Use("rail", strip.rail_y() + dy, rail, rail))
    return out


def spines(tech, item, ports, start=0, apart=()):
    """{net: x} of one met3 spine for every port and every net used in two
    places or more. Nets with the narrowest common span take slots first, each
    the free slot nearest the middle of its tracks; the nets of each pair in
    apart get slots that are not neighbours."""
    pitch  = tech.pitch("spine_wire") + tech.rule("m3.2")
    margin = tech.rule("via2.1a") // 2 + tech.rule("via2.4a")
    table  = uses(item)
    for net in ports:
        if net not in table:
            raise GeometryError(f"{item.design.name}: port {net} has no track or rail")
    wanted = [net for net in table if net in ports or len(table[net]) > 1]
    spans  = {net: (max(u.span[0] for u in table[net]) + margin, min(u.span[1] for u in table[net]) - margin)
              for net in wanted}
    taken, out = {}, {}
    for net in sorted(wanted, key=lambda n: (spans[n][1] - spans[n][0], n)):
        low, high = spans[net]
        centres = sorted((u.drawn[0] + u.drawn[1]) / 2 for u in table[net] if u.kind == "track")
        target  = centres[len(centres) // 2] if centres else low
        first, last = -(-(low - start) // pitch), (high - start) // pitch
        banned = {taken[b] + step for a, b in apart if a == net and b in taken for step in (-1, 1)}
        banned |= {taken[a] + step for a, b in apart if b == net and a in taken for step in (-1, 1)}
        free = [slot for slot in range(max(first, 0), last + 1) if slot not in taken.values()
                and slot not in banned]
        if not free:
            raise GeometryError(f"{item.design.name}: no spine slot left for net {net} "
                                f"between x = {low} and {high} nm")
        taken[net] = min(free, key=lambda slot: (abs(start + slot * pitch - target), slot))
        out[net] = start + taken[net] * pitch
    return out


def join(tech, name, item, ports, start=0, apart=()):
    """The block with a met3 spine per shared net, a via on each of its tracks
    and rails, and each port's spine run down to the block's bottom edge,
    where it carries the port's pin. A track that ends short of its spine is
    drawn on to it."""
    dsn = Design(name=name, libname="ingle")
    dsn.append(_placed(item.design, f"{name}_body", [0, 0]))
    (_, bottom), _ = item.extent()
    table = uses(item)
    xs    = spines(tech, item, ports, start, apart)
    half  = tech.pitch("spine_wire") // 2
    wire  = tech.pitch("wire") // 2
    reach = tech.rule("via2.1a") // 2 + tech.rule("via2.5")
    track_via, rail_via = via2_template(tech), rail_via_template(tech)
    for net, x in sorted(xs.items()):
        ys = []
        for i, use in enumerate(table[net]):
            via = (track_via if use.kind == "track" else rail_via).generate(name=f"v_{net}_{i}")
            via.xy = np.array([x, use.y])
            dsn.append(via)
            ys.append(use.y)
            if use.kind == "track" and not use.drawn[0] <= x <= use.drawn[1]:
                x0, x1 = min(x, use.drawn[0]), max(x, use.drawn[1])
                dsn.append(lo.Rect(xy=np.array([[x0 - wire, use.y - wire], [x1 + wire, use.y + wire]]),
                                   layer=["met2", "drawing"], netname=net))
        low, high = min(ys) - reach, max(ys) + reach
        if net in ports:
            low = bottom
            pin = np.array([[x - half, bottom], [x + half, bottom + 2 * half]])
            dsn.append(lo.Pin(xy=pin, layer=["met3", "pin"], netname=net, name=net))
        dsn.append(lo.Rect(xy=np.array([[x - half, low], [x + half, high]]), layer=["met3", "drawing"],
                           netname=net))
    return Block(dsn, list(item.strips))
