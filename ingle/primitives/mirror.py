# ---------------------------------------------------------------------------
# mirror.py: multi-output current mirror with dummies
# ---------------------------------------------------------------------------
from .row import DUMMY, Row
from .strip import Segment

# cell: (output units from the left, reference units, finger w, l in nm)
SIZES = {
    "s": (["out1"], 1, 2000, 2000),
    "m": (["out1", "out2", "out2", "out1"], 2, 2000, 2000),
    "l": (["out1", "out2", "out3", "out2", "out1"], 1, 2000, 2000),
}

FINGERS_PER_UNIT = 2

# dummies by reference units: (drain, source), gate and body on the rail. Each
# has its reference end column, or the rail, on both of its sides, and a
# dummy wholly on the rail is left out, as LVS drops it.
DUMMIES = {1: [("in", "in")] * 2, 2: []}


def outputs(size):
    return sorted(set(SIZES[size][0]))


def units(size):
    """Units per port, reference first."""
    order, reference = SIZES[size][:2]
    return [reference] + [order.count(net) for net in outputs(size)]


def ratio(size):
    """Copy ratio per port, reference first, in lowest terms."""
    counts = units(size)
    common = counts[0]
    for count in counts[1:]:
        while count:
            common, count = count, common % count
    return [count // common for count in units(size)]


def row(tech, kind, size):
    """The mirror row: each unit is two fingers around its drain, and
    neighbouring units share a source column on the rail."""
    order, reference, w, l = SIZES[size]
    rail = "vss" if kind == "n" else "vdd"
    body = []
    for net in order:
        body += [net, rail]
    # A one-unit reference is split into the two end fingers, and a two-unit
    # reference puts one unit at each end, so that it shares the centroid of
    # the outputs placed symmetrically between them.
    if reference == 1:
        columns = ["in", "in", rail] + body + ["in", "in"]
    elif reference == 2:
        columns = [rail, rail, "in", rail] + body + ["in", rail, rail]
    else:
        raise ValueError(f"a reference of {reference} units has no row pattern")
    gates = [DUMMY] + ["gate"] * (len(columns) - 3) + [DUMMY]
    return Row(tech, f"mirror_{kind}_{size}", kind, w, l, gates, columns,
               {"gate": "in"}, ["in"] + outputs(size), rail)


def ports(kind, size):
    return ["in"] + outputs(size) + ["vss" if kind == "n" else "vdd"]


CELLS = {f"mirror_{kind}_{size}": (kind, size) for kind in "np" for size in SIZES}


# ===========================================================================
# mirrors of any size, for the cells
# ===========================================================================
def shorted(net):
    """Gate group of a dummy finger shorted to net on its gate and both columns."""
    return f"short_{net}"


def singles(w, l, drains, rail, gate="gate"):
    """Segments of one-finger mirror devices, two to a diffusion with a DUMMY
    on the rail between their sources, [a, rail, rail, b]. Each drain lies at
    an end of its diffusion, so that no dummy loads a signal net, and every
    device has the same neighbours. An odd last device is drawn as
    [a, rail, rail]. Returns the segments and the gate nets of their shorted
    dummies, of which there are none."""
    segments = []
    for i in range(0, len(drains), 2):
        pair = drains[i:i + 2]
        if len(pair) == 2:
            segments.append(Segment(w, l, [gate, DUMMY, gate], [pair[0], rail, rail, pair[1]]))
        else:
            segments.append(Segment(w, l, [gate, DUMMY], [pair[0], rail, rail]))
    return segments, {}


def _interleave(counts):
    """Labels spread in proportion to their counts, in a fixed order."""
    keyed = [((j + 0.5) / count, k, label) for k, (label, count) in enumerate(counts.items())
             for j in range(count)]
    return [label for _, _, label in sorted(keyed)]


def centroid(fingers, rows):
    """Units of a multi-output mirror on rows, two fingers around each drain.

    fingers   {drain net: finger count}
    Returns (grid, lone): grid[r][c] is the drain net of each unit or None for a
    dummy unit, and lone maps (row, 'left' or 'right') to a net with one finger
    left over, drawn at that end of the row. The grid is point-symmetric, so a
    net with an even unit count shares the array's centroid; two nets with an
    odd count share one symmetric pair of places near the middle, so their
    centroids lie equally far from it on opposite sides.
    """
    if rows < 1:
        raise ValueError(f"a mirror array needs at least one row, not {rows}")
    for net, count in fingers.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"mirror net {net} has {count!r} fingers")
    units   = {net: count // 2 for net, count in fingers.items()}
    columns = max(1, -(-sum(units.values()) // rows))
    cells   = [(r, c) for r in range(rows) for c in range(columns)]
    orbits  = []
    for r, c in cells:
        image = (rows - 1 - r, columns - 1 - c)
        if (r, c) <= image:
            orbits.append(((r, c), image))

    # leftover units pair up on the middle orbits
    odd   = [net for net in units if units[net] % 2]
    whole = {net: units[net] // 2 for net in units if units[net] // 2}
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    # a row is about twice as tall as a unit is wide
    middle = sorted(orbits, key=lambda o: (2 * abs(o[0][0] - centre[0]) + abs(o[0][1] - centre[1]), o))
    grid   = [[None] * columns for _ in range(rows)]
    used   = set()
    for i in range(0, len(odd), 2):
        if not middle:
            raise ValueError("no place left for the odd mirror units")
        orbit = middle.pop(0)
        used.add(orbit)
        (r0, c0), (r1, c1) = orbit
        grid[r0][c0] = odd[i]
        if orbit[0] != orbit[1]:
            grid[r1][c1] = odd[i + 1] if i + 1 < len(odd) else None
        elif i + 1 < len(odd):
            raise ValueError("an odd unit count is left without a place")
    free = [orbit for orbit in orbits if orbit not in used]
    labels = _interleave(whole)
    if len(labels) > len(free):
        raise ValueError(f"{len(labels)} unit pairs do not fit {len(free)} places")
    for label, ((r0, c0), (r1, c1)) in zip(labels, free):
        grid[r0][c0] = grid[r1][c1] = label

    # single fingers at opposite ends of mirrored rows
    lone  = {}
    spare = [net for net, count in fingers.items() if count % 2]
    for i, net in enumerate(spare):
        r = ((rows - 1) // 2 - i // 2) % rows
        lone[(r, "left") if i % 2 == 0 else (rows - 1 - r, "right")] = net
    if len(lone) != len(spare):
        raise ValueError(f"{len(spare)} single fingers do not fit the ends of {rows} rows")
    return grid, lone


def centroid_segments(w, l, grid, lone, rail, gate="gate"):
    """One segment per row of a centroid() grid: DUMMY fingers on the rail at
    both ends and a dummy unit as two more. A single finger takes the place
    of the end DUMMY of its row, with its drain at the end of the diffusion,
    so that the units of every row line up. Returns the segments and the gate
    nets of their shorted dummies, of which there are none."""
    segments = []
    for r, row in enumerate(grid):
        left, right = lone.get((r, "left")), lone.get((r, "right"))
        gates, columns = ([gate], [left, rail]) if left else ([DUMMY], [rail, rail])
        for net in row:
            gates += [gate, gate] if net else [DUMMY, DUMMY]
            columns += [net or rail, rail]
        gates.append(gate if right else DUMMY)
        columns.append(right or rail)
        segments.append(Segment(w, l, gates, columns))
    return segments, {}
