# ---------------------------------------------------------------------------
# rings.py: differential pairs in tap rings of their own
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ingle.tech.layers import LAYERS

# A hole may reach at most this far past its pair on any side, so that a ring
# around a whole block does not count. The generator's pair rings reach
# 3.015 um at most, and a second ring around the first reaches 4.055 um.
REACH_UM = 3.5

SIDES = ("left", "right", "bottom", "top")


class CheckError(Exception):
    pass


@dataclass
class Verdict:
    name:       str
    passed:     bool
    text:       str
    diffusions: tuple = ()
    others:     tuple = ()


# ===========================================================================
# reading
# ===========================================================================
def read(path):
    """Layout and its one top cell; a file that cannot be judged raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    """Merged shapes of one drawn layer, flattened."""
    index = layout.find_layer(*LAYERS[name]["drawing"])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def gated(layout, top):
    """Every NMOS diffusion (diff outside nwell) that holds gates, and the gates."""
    nmos  = region(layout, top, "diff") - region(layout, top, "nwell")
    gates = nmos & region(layout, top, "poly")
    return nmos.interacting(gates), gates


def clipped(held, gates, box, dbu, kind):
    """The gated diffusions inside one box in um, each clipped to it."""
    inside = (held & kdb.Region(kdb.DBox(*box).to_itype(dbu))).overlapping(gates)
    if inside.is_empty():
        raise CheckError(f"undecided: {kind} ({_um(box)}) holds no NMOS gates")
    return [kdb.Region(polygon) for polygon in inside.each()]


def pairs(layout, top, boxes=None, groups=()):
    """Gated NMOS diffusions and [(name, members)] in order of position.
    A pair is one gated diffusion, or the part of one inside a region of
    boxes, and a group holds every gated part inside its box."""
    held, gates = gated(layout, top)
    dbu         = layout.dbu

    # declared groups, each diffusion in one at most
    found = {}
    taken = kdb.Region()
    for box in groups:
        members = clipped(held, gates, box, dbu, "group")
        whole   = held.overlapping(_union(members))
        if not (whole & taken).is_empty():
            raise CheckError(f"undecided: group ({_um(box)}) shares a diffusion with another group")
        taken += whole
        found[f"{_label(box, 'group')} " + " + ".join(_boxes(members, dbu))] = members

    # single pairs outside every group
    if boxes is None:
        singles = [("pair", kdb.Region(polygon)) for polygon in held.each()]
    else:
        singles = [(_label(box, "pair"), member) for box in boxes
                   for member in clipped(held, gates, box, dbu, "region")]
    for label, member in singles:
        if member.overlapping(taken).is_empty():
            found[f"{label} " + _boxes([member], dbu)[0]] = [member]
    return held, sorted(found.items(), key=lambda item: _edges(_union(item[1])))


def _label(box, default):
    return getattr(box, "name", None) or default


def _union(members):
    return sum(members, kdb.Region()).merged()


def _edges(diffusion):
    box = diffusion.bbox()
    return box.left, box.bottom, box.right, box.top


def _boxes(regions, dbu):
    """Names of diffusions by their boxes in um, in order of position."""
    out = []
    for box in sorted(_edges(r) for r in regions):
        b = kdb.Box(*box).to_dtype(dbu)
        out.append(f"({b.left:.3f}, {b.bottom:.3f}; {b.right:.3f}, {b.top:.3f})")
    return out


def _um(values):
    return ", ".join(f"{v:.3f}" for v in values)


# ===========================================================================
# judging
# ===========================================================================
def holes(tap):
    """Each hole of each merged tap polygon, as a polygon."""
    return [kdb.Polygon(list(polygon.each_point_hole(i)))
            for polygon in tap.each() for i in range(polygon.holes())]


def reach(diffusion, hole):
    """How far a hole reaches beyond the diffusion on each side (dbu)."""
    d, h = diffusion.bbox(), hole.bbox()
    return (d.left - h.left, h.right - d.right, d.bottom - h.bottom, h.top - d.top)


def judge(name, members, held, tap, limit, dbu):
    """Verdict on one pair or group: limit in dbu."""
    union  = _union(members)
    found  = tuple(_boxes(members, dbu))
    target = "the group" if len(members) > 1 else "the diffusion"

    # holes that hold the whole pair or group
    rings = []
    split = False
    for hole in holes(tap):
        inside = kdb.Region(hole)
        for member in members:
            if not (member & inside).is_empty() and not (member - inside).is_empty():
                return Verdict(name, False, f"undecided: a tap ring crosses diffusion "
                                            f"{_boxes([member], dbu)[0]}", found)
        if (union - inside).is_empty():
            rings.append((reach(union, hole), inside))
        elif not (union & inside).is_empty():
            split = True

    # nearest ring, its reach and whatever else it holds
    if rings:
        nearest, inside = min(rings, key=lambda ring: max(ring[0]))
        sides  = " ".join(f"{side} {value * dbu:.3f}" for side, value in zip(SIDES, nearest))
        others = tuple(_boxes(held.overlapping(inside).not_overlapping(union).each(), dbu))
        if max(nearest) <= limit and not others:
            return Verdict(name, True, f"ring of its own, inner edge {sides} um from {target}", found)
        faults = []
        if others:
            faults.append(f"the nearest ring also holds {', '.join(others)}")
        if max(nearest) > limit:
            faults.append(f"the nearest ring's inner edge lies {sides} um from {target}, "
                          f"over {limit * dbu:.3f} um")
        return Verdict(name, False, "no ring of its own: " + " and ".join(faults), found, others)

    # no hole holds it
    if split:
        return Verdict(name, False, "no ring of its own: no one ring holds the whole group", found)
    box = union.bbox()
    if any(box.inside(polygon.bbox()) for polygon in tap.each()):
        return Verdict(name, False, "the tap around the pair has a gap, no closed ring holds it", found)
    return Verdict(name, False, "no tap ring around the pair", found)


def check(path, limit_um=REACH_UM, boxes=None, groups=None):
    """Verdicts of every pair and group in one GDS file; CheckError if it cannot be judged."""
    layout, top = read(path)
    held, found = pairs(layout, top, boxes, groups or ())
    if not found:
        raise CheckError(f"undecided: {path} holds no NMOS gates, so no pair was found")
    tap   = region(layout, top, "tap")
    limit = round(limit_um / layout.dbu)
    return [judge(name, members, held, tap, limit, layout.dbu) for name, members in found]


# ===========================================================================
# command line
# ===========================================================================
class Named(list):
    """Box corners in um with the name that verdicts give it."""

    def __init__(self, values, name=None):
        super().__init__(values)
        self.name = name


def box_um(text):
    name, _, numbers = text.rpartition("=")
    if name and not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise argparse.ArgumentTypeError(f"{name!r} is not a name of letters, digits and underscores")
    try:
        values = [float(v) for v in numbers.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not four numbers") from None
    if (len(values) != 4 or not all(math.isfinite(v) for v in values)
            or values[0] >= values[2] or values[1] >= values[3]):
        raise argparse.ArgumentTypeError(f"{text!r} is not x0,y0,x1,y1 with x0 < x1, y0 < y1")
    return Named(values, name or None)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="every differential pair inside a tap ring of its own",
        epilog="Boxes are in um, and one with a negative first value is written as --region=X0,Y0,X1,Y1 "
               "or --group=X0,Y0,X1,Y1. A box may carry a name that the verdict gives, as "
               "--region=pair1=X0,Y0,X1,Y1. A ring that also holds another gated NMOS diffusion, judged "
               "or not, is not a ring of its own.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--reach", type=float, default=REACH_UM,
                        help=f"largest ring to diffusion distance on any side, um (default {REACH_UM})")
    parser.add_argument("--region", type=box_um, action="append", dest="boxes", metavar="[NAME=]X0,Y0,X1,Y1",
                        help="judge only the gated NMOS diffusions in this box, each clipped to it as a "
                             "pair of its own (default every gated NMOS diffusion), repeatable")
    parser.add_argument("--group", type=box_um, action="append", dest="groups", metavar="[NAME=]X0,Y0,X1,Y1",
                        help="the gated NMOS diffusions in this box are one matched group that needs one "
                             "ring of its own, judged whether or not a region holds it, repeatable")
    args = parser.parse_args(argv)
    if args.reach <= 0:
        parser.error("--reach must be positive")

    failed = total = 0
    for path in args.gds:
        try:
            verdicts = check(path, args.reach, args.boxes, args.groups)
        except CheckError as error:
            print(f"{path}: FAIL {error}")
            failed += 1
            total  += 1
            continue
        for verdict in verdicts:
            print(f"{path}: {verdict.name}: {'pass' if verdict.passed else 'FAIL'} {verdict.text}")
            failed += not verdict.passed
            total  += 1
    if failed:
        print(f"rings: FAIL, {failed} of {total} items failed")
        return 1
    print(f"rings: PASS, pairs and groups checked: {total}, each in a ring of its own within {args.reach:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
