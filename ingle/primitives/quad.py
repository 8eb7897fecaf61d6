# ---------------------------------------------------------------------------
# quad.py: common-centroid NMOS quad on one tail
# ---------------------------------------------------------------------------
from ingle.tech.templates import GeometryError

from .strip import Segment, Strip
from .strip import describe as strip_size

# cell: (fingers per half, finger w, l in nm)
SIZES = {
    "s": (2, 420, 2000),
    "m": (4, 420, 2000),
    "l": (8, 420, 2000),
}

FINGERS_PER_UNIT = 2

# half: (drain, gate)
HALVES = {
    "A": ("d1", "g1"),
    "B": ("d2", "g2"),
    "C": ("d3", "g1"),
    "D": ("d4", "g2"),
}

NETS  = ["d1", "d2", "d3", "d4", "g1", "g2", "s"]
PORTS = NETS + ["vss"]

# The loop drains d1 and d2 each lie between the tail and an output drain, and
# the output drains d3 and d4 each between a loop drain and the edge.
ABOVE = ["d3", "d1", "s", "d2", "d4"]
BELOW = ["g1", "g2"]

# gate group of the end dummies, shorted to the tail
TAIL = "T"


def describe(size):
    """The checked description of one quad size."""
    found = strip_size(SIZES, size, "quad", "fingers per half")
    if found.fingers % FINGERS_PER_UNIT:
        raise GeometryError(f"quad size {size}: {found.fingers} fingers per half are odd, "
                            "and a unit is two fingers")
    return found


def units(fingers):
    """Halves of the units from the left. Whole pairs of units of each half
    are placed as a palindrome, and the odd units go to the middle with the
    loop halves A and B innermost."""
    if not isinstance(fingers, dict) or sorted(fingers) != sorted(HALVES):
        raise GeometryError(f"quad fingers {fingers!r} must give a count for each of A, B, C and D")
    counts = {}
    for half in HALVES:
        count = fingers[half]
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise GeometryError(f"quad half {half}: {count!r} fingers is not a positive whole number")
        if count % FINGERS_PER_UNIT:
            raise GeometryError(f"quad half {half}: {count} fingers are odd, and a unit is two fingers")
        counts[half] = count // FINGERS_PER_UNIT

    # whole pairs, taken in turn
    pairs = {half: count // 2 for half, count in counts.items()}
    left  = []
    while any(pairs.values()):
        for half in HALVES:
            if pairs[half]:
                left.append(half)
                pairs[half] -= 1

    # odd units, from the middle outwards
    middle = []
    for k, half in enumerate(h for h in HALVES if counts[h] % 2):
        if k % 2:
            middle.append(half)
        else:
            middle.insert(0, half)
    return left + middle + left[::-1]


def strip(tech, name, fingers, w, l, nets, rail="vss", span=None):
    """fingers: {"A": n, "B": n, "C": n, "D": n} finger counts; nets: {"d1", "d2", "d3", "d4", "g1", "g2", "s"} -> net names.
    A has drain d1 and gate g1, B drain d2 gate g2, C drain d3 gate g1, D drain d4 gate g2; all sources on s.
    span is the Strip's. Returns a Strip."""
    if not isinstance(nets, dict) or any(key not in nets for key in NETS):
        raise GeometryError(f"{name}: quad nets must name each of {', '.join(NETS)}")
    order = units(fingers)
    tail  = nets["s"]

    # a shorted dummy at each end, units of two fingers around their drain
    gates, columns = [TAIL], [tail, tail]
    for half in order:
        gates   += [half] * FINGERS_PER_UNIT
        columns += [nets[HALVES[half][0]], tail]
    gates   += [TAIL]
    columns += [tail]

    gate_nets = {half: nets[gate] for half, (_, gate) in HALVES.items()}
    gate_nets[TAIL] = tail
    return Strip(tech, name, "n", [Segment(w, l, gates, columns)], gate_nets,
                 above=[nets[key] for key in ABOVE], rail=rail, below=[nets[key] for key in BELOW],
                 sources=[tail], span=span)


def row(tech, size):
    found = describe(size)
    fingers = {half: found.fingers for half in HALVES}
    return strip(tech, f"quad_{size}", fingers, found.w, found.l, {net: net for net in NETS})


def ports(size):
    return list(PORTS)


CELLS = {f"quad_{size}": size for size in SIZES}
