# ---------------------------------------------------------------------------
# mimcc.py: type out the MiM array schematics from their description
# ---------------------------------------------------------------------------
from ingle.primitives import mimcc
from netlist.emit import command, subckt, um

MODEL = "sky130_fd_pr__cap_mim_m3_1"


def netlist(name):
    """One line per unit, so that each unit carries its own mismatch in
    simulation. The dummy ring is shorted to vss in the layout and is left out."""
    size = mimcc.describe(mimcc.CELLS[name])
    body = [f"X{net}_{k} {net} vss {MODEL} w={um(size.w)} l={um(size.l)}"
            for net in mimcc.NETS for k in range(size.units)]
    return subckt(name, f"common-centroid MiM pair, {size.units} units each", "netlist/mimcc.py",
                  mimcc.ports(mimcc.CELLS[name]), body)


def texts():
    return {name: netlist(name) for name in mimcc.CELLS}


def main(argv=None):
    command("type out the MiM array schematics", "netlist.mimcc", texts, argv)


if __name__ == "__main__":
    main()
