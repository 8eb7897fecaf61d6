# ---------------------------------------------------------------------------
# injection_op.py: study of the injection guard, every node of the
# oscillator's schematic against node 2 at the operating point
# ---------------------------------------------------------------------------
import argparse
import itertools
import re
import sys
from pathlib import Path

from ingle.measure import bench
from netlist import cells

from . import spice

WORKDIR  = spice.ROOT / "build" / "study" / "injection_op"
SUPPLIES = (1.62, 1.8, 1.98)
ENDS     = ("low", "nominal", "high")

# the conditions at which each bench runs in the sign-off, nominal sample:
# (corner, supply, tuning end)
BENCHES = {
    "startup": [(corner, 1.62, "nominal") for corner in ("tt", "ss_cold", "ff_hot")],
    "tran":    [(corner, vdd, "nominal") for corner in ("tt", "ss_cold", "ff_hot") for vdd in (1.62, 1.8)]
               + [("ff_hot", 1.98, "nominal")],
    "tune":    [("tt", 1.8, "low"), ("tt", 1.8, "high")],
}

NODE = re.compile(r"^(xq\.\S+|ibias)\s*=\s*(\S+)\s*$", re.M)


class StudyError(RuntimeError):
    pass


def bias_currents(sizes):
    bias = sizes["bias"]
    return {"low": bias["ibias_low_ua"] * 1e-6, "nominal": bias["ibias_ua"] * 1e-6, "high": bias["ibias_high_ua"] * 1e-6}


def op_deck(deck, ibias):
    """The start-up bench with its bias set and its control block replaced
    by an operating point that prints every node."""
    deck, count = re.subn(r"^Ibias\s+vdd\s+bias_in\s+dc\s+\S+$", f"Ibias  vdd     bias_in dc {ibias:g}", deck, flags=re.M)
    if count != 1:
        raise StudyError("the start-up bench has not one Ibias line")
    deck, count = re.subn(r"^\.control$.*?^\.endc$", ".control\nop\nprint all\n.endc", deck, flags=re.M | re.S)
    if count != 1:
        raise StudyError("the start-up bench has not one control block")
    return deck


def read_nodes(text, where="run"):
    """{node: volts} of the qosc nodes and ibias in ngspice's print all;
    node1 and node2 must be there."""
    found = {}
    for name, word in NODE.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            raise StudyError(f"{where}: '{name} = {word}' is not a number") from None
    missing = [name for name in ("xq.node1", "xq.node2") if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)} in the operating point")
    return found


def farthest(runs, conditions):
    """{node: (greatest |V - V(node2)|, condition)} over the conditions,
    node1 and node2 left out."""
    out = {}
    for condition in conditions:
        volts = runs[condition]
        for node, value in volts.items():
            if node in ("xq.node1", "xq.node2"):
                continue
            distance = abs(value - volts["xq.node2"])
            if node not in out or distance > out[node][0]:
                out[node] = (distance, condition)
    return out


def table(runs, window=bench.OFFSET_WINDOW):
    """Lines of the study: node 1's widest gap from node 2, and each node's
    farthest point from node 2 in each bench and over every condition, with
    the benches that would not catch noise moved to it (within the window in
    every run)."""
    gaps = sorted(((runs[c]["xq.node1"] - runs[c]["xq.node2"], c) for c in runs), key=lambda g: abs(g[0]))
    gap, where = gaps[-1]
    lines = [f"node1 - node2 widest: {gap * 1e3:+.1f} mV at {'_'.join(map(str, where))}, window {window * 1e3:.0f} mV",
             f"{'node':<16}" + "".join(f"{name:>26}" for name in BENCHES) + f"{'all':>26}  not caught by"]
    per_bench = {name: farthest(runs, conditions) for name, conditions in BENCHES.items()}
    every = farthest(runs, list(runs))
    for node in sorted(per_bench["startup"]):
        cells_ = [per_bench[name][node] for name in BENCHES]
        missed = [name for name, (distance, _) in zip(BENCHES, cells_) if distance <= window]
        cells_.append(every[node])
        lines.append(f"{node:<16}" + "".join(f"{d:7.3f} {'_'.join(map(str, c)):>18}" for d, c in cells_)
                     + f"  {', '.join(missed) or '-'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.injection_op",
                                     description="every node of the oscillator against node 2 at the operating point")
    parser.parse_args(argv)
    try:
        sizes = cells.load(cells.SIZES)
        deck = (spice.ROOT / "benches" / "startup.sp").read_text()
        currents = bias_currents(sizes)
        netlists = [spice.ROOT / "netlist" / "do_cdta.spice", spice.ROOT / "netlist" / "qosc.spice"]
        conditions = list(itertools.product(("tt", "ss_cold", "ff_hot"), SUPPLIES, ENDS))
        jobs = [(spice.bench_body(op_deck(deck, currents[end]), netlists), WORKDIR / f"{corner}_{vdd:g}_{end}",
                 spice.corners()[corner].at(vdd), {"title": "operating point of the start-up bench"})
                for corner, vdd, end in conditions]
        spice.run_all(jobs)
        runs = {c: read_nodes((job[1] / "run.out").read_text(), job[1]) for c, job in zip(conditions, jobs)}
    except (StudyError, spice.SpiceError, cells.SizeError, OSError) as error:
        print(f"injection_op: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
