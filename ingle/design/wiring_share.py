# ---------------------------------------------------------------------------
# wiring_share.py: the wiring share of the extracted oscillator against the
# sizing's WIRING_SHARE
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from ingle.measure import node_capacitance

from . import sizing

NODES     = ("node1", "node2")

# The sizing shrinks the unit by WIRING_SHARE, so a share that drifts from it
# moves the frequency by half the drift. Beyond 10 % the sizing is remade.
TOLERANCE = 0.10


class ShareError(ValueError):
    pass


def shares(path, cell="qosc"):
    """{node: wiring over MiM} of node 1 and node 2 of the extracted cell,
    and their geometric mean under 'mean', the figure that WIRING_SHARE
    stands for, because C1 and C2 enter the frequency as sqrt(C1 C2)."""
    found = node_capacitance.read(path, sizing.mim_capacitance, cell, NODES)
    out = {}
    for node in NODES:
        if found[node]["wiring_f"] <= 0:
            raise ShareError(f"{path}: {node} has no wiring capacitance")
        out[node] = found[node]["wiring_f"] / found[node]["mim_f"]
    out["mean"] = math.sqrt(out["node1"] * out["node2"])
    return out


def drift(share, constant=sizing.WIRING_SHARE):
    """Relative drift of a share from the constant."""
    if not constant > 0 or not math.isfinite(share):
        raise ShareError(f"a share of {share} against {constant} cannot be compared")
    return share / constant - 1


def within(share, constant=sizing.WIRING_SHARE, tolerance=TOLERANCE):
    return abs(drift(share, constant)) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.wiring_share",
                                     description="wiring share of the extracted oscillator against the sizing's")
    parser.add_argument("netlist", type=Path, help="flat extracted netlist of qosc, as signoff run leaves it")
    args = parser.parse_args(argv)
    try:
        found = shares(args.netlist)
        moved = drift(found["mean"])
    except (ShareError, node_capacitance.CapacitanceError) as error:
        print(f"wiring-share: {error}", file=sys.stderr)
        return 1
    print(f"wiring-share: node1 {found['node1'] * 100:.2f} %, node2 {found['node2'] * 100:.2f} %, "
          f"geometric mean {found['mean'] * 100:.2f} % against WIRING_SHARE {sizing.WIRING_SHARE * 100:.2f} % "
          f"({moved * 100:+.1f} %, at most {TOLERANCE * 100:.0f} %), from {args.netlist}")
    if not within(found["mean"]):
        print(f"wiring-share: FAIL, the share has moved by {moved * 100:+.1f} % from the sizing's; remake the "
              f"sizing (make sizing) with the new share", file=sys.stderr)
        return 1
    print("wiring-share: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
