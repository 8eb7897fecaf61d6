# ---------------------------------------------------------------------------
# post.py: post scripts of the oscillator benches
# ---------------------------------------------------------------------------
import argparse
import functools
import os
import sys
from pathlib import Path

from ingle.measure import bench
from ingle.measure.waves import MeasureError


def hand_frequency(run_cells, vdd, ibias):
    """The eq. (20) frequency at tt, with C1, C2 and the wiring of node 1
    and node 2 taken from the qosc cell of the run and the device terminal
    capacitances from the sizing code, and the node capacitances it used."""
    # Only the tran bench at tt needs the sizing, which adds half a second to
    # the load of each of some 250 post script runs, so it is loaded here.
    from ingle.design import fit, paper, sizing
    from ingle.measure import node_capacitance
    from netlist import cells

    try:
        fits, sizes = fit.load(fit.OUT), cells.load(sizing.SIZES)
        found = node_capacitance.read(run_cells, sizing.mim_capacitance)
    except (fit.FitError, cells.SizeError, node_capacitance.CapacitanceError) as error:
        raise MeasureError(str(error)) from None
    hand = sizing.corner_figures(fits, sizes, "tt", vdd, ibias)
    c1, c2 = found["node1"]["mim_f"], found["node2"]["mim_f"]
    cz1 = hand["cz1"] + found["node1"]["wiring_f"]
    cz2 = hand["cz2"] + found["node2"]["wiring_f"]
    frequency = paper.f_osc_parasitic(hand["gm1"], hand["gm2"], c1, c2, cz1, cz2, hand["cx1"])
    return frequency, [("c1t_ff", (c1 + cz1) * 1e15), ("c2t_ff", (c2 + cz2 + hand["cx1"]) * 1e15),
                       ("node1_wiring_ff", found["node1"]["wiring_f"] * 1e15),
                       ("node2_wiring_ff", found["node2"]["wiring_f"] * 1e15)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.post",
                                     description="Figures of an oscillator bench run, from $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=("startup", "tran", "tune", "noise"))
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    # run folder, corner and supply
    folder = arguments.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    vdd = arguments.vdd or (float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None)
    if folder is None:
        print("post: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    if arguments.bench == "tran" and (not corner or vdd is None):
        print("post: no corner or supply (--corner and --vdd, or $SIGNOFF_CORNER and $SIGNOFF_VDD)",
              file=sys.stderr)
        return 1

    # figures
    try:
        if arguments.bench == "startup":
            lines = bench.startup(folder)
        elif arguments.bench == "tran":
            lines = bench.tran(folder, corner, vdd, functools.partial(hand_frequency, folder / "cells.spice"))
        elif arguments.bench == "tune":
            lines = bench.tune(folder)
        else:
            lines = bench.noise_match(folder)
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
