# ---------------------------------------------------------------------------
# build.py: write every primitive cell's GDS
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from ingle.tech import load
from ingle.tech.gds import write

from . import cascode, decap, diffpair, mimcc, mirror, quad, ring


def rows(tech):
    """Every primitive row and strip, by cell name."""
    out = {}
    for name, (kind, size) in mirror.CELLS.items():
        out[name] = mirror.row(tech, kind, size)
    for name, size in diffpair.CELLS.items():
        out[name] = diffpair.row(tech, size)
    for name, size in quad.CELLS.items():
        out[name] = quad.row(tech, size)
    for name, size in decap.CELLS.items():
        out[name] = decap.row(tech, size)
    return out


def layouts(tech):
    """Every primitive cell's generator, by cell name: the rows and strips,
    the rings around them, the MiM arrays and the cascoded mirrors."""
    out = rows(tech)
    for name, (kind, inner) in ring.CELLS.items():
        out[name] = ring.Ring(tech, name, kind, out[inner].layout())
    for name, size in mimcc.CELLS.items():
        out[name] = mimcc.array(tech, size)
    for name, size in cascode.CELLS.items():
        out[name] = cascode.CascodeMirror(tech, size)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--rules", type=Path, help="rule file in place of the kit's")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    tech = load("sky130", args.rules)
    args.outdir.mkdir(parents=True, exist_ok=True)
    table = layouts(tech)
    for name in args.cells or table:
        if name not in table:
            sys.exit(f"build: no primitive named {name}")
        write(tech, [table[name].layout()], args.outdir / f"{name}.gds")
        print(f"build: {args.outdir / name}.gds")


if __name__ == "__main__":
    main()
