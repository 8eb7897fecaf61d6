# ---------------------------------------------------------------------------
# rings.py: type out the guard ring schematics
# ---------------------------------------------------------------------------
from ingle.primitives import ring
from netlist.emit import command, subckt
from netlist.primitives import ports

TITLE = {
    "p": "P-substrate guard ring around {inner}",
    "n": "N-well guard ring around {inner}",
}


def netlist(name):
    """A ring adds no device, so each ring cell holds one instance of the
    primitive it wraps, with the ring on that primitive's body net."""
    kind, inner = ring.CELLS[name]
    pins = ports(inner)
    return subckt(name, TITLE[kind].format(inner=inner), "netlist/rings.py", pins,
                  [f"X0 {' '.join(pins)} {inner}"])


def texts():
    return {name: netlist(name) for name in ring.CELLS}


def main(argv=None):
    command("type out the guard ring schematics", "rings", texts, argv)


if __name__ == "__main__":
    main()
