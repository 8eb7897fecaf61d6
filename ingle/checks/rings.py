# ---------------------------------------------------------------------------
# rings.py: differential pairs in tap rings of their own
# ---------------------------------------------------------------------------
# A pair is an NMOS diffusion (diff outside nwell) that holds gates. Its ring
# is a merged tap polygon with a hole that holds the whole diffusion, and the
# hole may reach at most the limit beyond the diffusion on each side, so that
# a ring around a whole block does not count.
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ingle.tech.layers import LAYERS

# The generator's pair rings reach 3.015 um past the diffusion at most, on
# the side of the met2 tracks. A second ring around the first reaches 4.055 um.
REACH_UM = 3.5

SIDES = ("left", "right", "bottom", "top")


class CheckError(Exception):
    pass


@dataclass
class Verdict:
    name:   str
    passed: bool
    text:   str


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


def pairs(layout, top, boxes=None):
    """{name: diffusion region} of each pair: every NMOS diffusion that holds
    gates, or the gate-holding NMOS diffusion inside each given box (um)."""
    nmos  = region(layout, top, "diff") - region(layout, top, "nwell")
    gates = nmos & region(layout, top, "poly")
    held  = nmos.interacting(gates)
    out   = {}
    if boxes is None:
        for polygon in held.each():
            out[_name(polygon.bbox(), layout.dbu)] = kdb.Region(polygon)
        return out
    for box in boxes:
        inside = held & kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
        if (inside & gates).is_empty():
            raise CheckError(f"region ({_um(box)}) holds no NMOS gates")
        out[_name(inside.bbox(), layout.dbu)] = inside
    return out


def _um(values):
    return ", ".join(f"{v:.3f}" for v in values)


def _name(box, dbu):
    b = box.to_dtype(dbu)
    return f"pair ({b.left:.3f}, {b.bottom:.3f}; {b.right:.3f}, {b.top:.3f})"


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


def judge(name, diffusion, tap, limit, dbu):
    """Verdict on one pair: limit in dbu."""
    rings = []
    for hole in holes(tap):
        inside = kdb.Region(hole)
        if (diffusion - inside).is_empty():
            rings.append(reach(diffusion, hole))
        elif not (diffusion & inside).is_empty():
            return Verdict(name, False, "undecided: a tap ring crosses the pair's diffusion")
    if rings:
        nearest = min(rings, key=max)
        sides   = " ".join(f"{side} {value * dbu:.3f}" for side, value in zip(SIDES, nearest))
        if max(nearest) <= limit:
            return Verdict(name, True, f"ring of its own, inner edge {sides} um from the diffusion")
        return Verdict(name, False, f"no ring of its own: the nearest ring's inner edge lies "
                                    f"{sides} um from the diffusion, over {limit * dbu:.3f} um")
    box = diffusion.bbox()
    if any(box.inside(polygon.bbox()) for polygon in tap.each()):
        return Verdict(name, False, "the tap around the pair has a gap, no closed ring holds it")
    return Verdict(name, False, "no tap ring around the pair")


def check(path, limit_um=REACH_UM, boxes=None):
    """Verdicts of every pair in one GDS file; CheckError if it cannot be judged."""
    layout, top = read(path)
    found = pairs(layout, top, boxes)
    if not found:
        raise CheckError(f"undecided: {path} holds no NMOS gates, so no pair was found")
    tap   = region(layout, top, "tap")
    limit = round(limit_um / layout.dbu)
    return [judge(name, diffusion, tap, limit, layout.dbu) for name, diffusion in found.items()]


# ===========================================================================
# command line
# ===========================================================================
def box_um(text):
    try:
        values = [float(v) for v in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"region {text!r} is not four numbers") from None
    if len(values) != 4 or values[0] >= values[2] or values[1] >= values[3]:
        raise argparse.ArgumentTypeError(f"region {text!r} is not x0,y0,x1,y1 with x0 < x1, y0 < y1")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="every differential pair inside a tap ring of its own")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--reach", type=float, default=REACH_UM,
                        help=f"largest ring to diffusion distance on any side, um (default {REACH_UM})")
    parser.add_argument("--region", type=box_um, action="append", dest="boxes", metavar="X0,Y0,X1,Y1",
                        help="a pair's region in um, in place of every NMOS diffusion with gates")
    args = parser.parse_args(argv)
    if args.reach <= 0:
        parser.error("--reach must be positive")

    failed = total = 0
    for path in args.gds:
        try:
            verdicts = check(path, args.reach, args.boxes)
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
    print(f"rings: PASS, pairs checked: {total}, each in a ring of its own within {args.reach:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
