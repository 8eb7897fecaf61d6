# ---------------------------------------------------------------------------
# do_cdta.py: DO-CDTA layout from the primitive library
# ---------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

from ingle.primitives import cascode, decap, diffpair, mirror, quad, stack
from ingle.primitives.row import DUMMY
from ingle.primitives.strip import Segment, Strip
from ingle.tech import load
from ingle.tech.gds import write
from ingle.tech.templates import GeometryError

ROOT  = Path(__file__).resolve().parents[2]
SIZES = ROOT / "design" / "do_cdta.toml"
NAME  = "do_cdta"
PORTS = ["vdd", "vss", "ibias", "p", "n", "z1", "z2", "z3", "x1a", "x1b", "x1c", "x2a", "x2b"]

# ===========================================================================
# connectivity, written apart from the schematic template
# ===========================================================================
# NMOS bias: gate net, rail, rows, {drain: device role}, one array over all rows
NBIAS = ("ibias", "vss", 4, {"ibias": "nbias_diode", "pb": "nbias_copy", "t1": "tail1", "t2": "tail2"})

# PMOS reference and sources: gate net, rail, one row per matched set of
# {drain: device role}, so that each fold node runs on one row only
PBIAS = ("pb", "vdd", [
    {"n": "input_source", "p": "input_source"},
    {"fa1": "fold1_source", "fb1": "fold1_source"},
    {"fa2": "fold2_source", "pb": "pbias_diode", "vref": "pbias_copy", "fb2": "fold2_source"},
    {"fa3": "fold3_source", "nc": "pbias_copy", "fb3": "fold3_source"},
])

# one-finger mirrors: gate net, [(drain, device role)], diode first
NMIRRORS = [
    ("fa1",  [("fa1", "fold1_diode"), ("pi1a", "fold1_copy"), ("x1a", "fold1_copy")]),
    ("fb1",  [("fb1", "fold1_diode"), ("pi1b", "fold1_copy"), ("c1b", "fold1_copy"), ("c1c", "fold1_copy")]),
    ("fa2",  [("fa2", "fold2_diode"), ("x2a", "fold2_copy")]),
    ("fb2",  [("fb2", "fold2_diode"), ("pi2b", "fold2_copy")]),
    ("fa3",  [("fa3", "fold3_diode")]),
    ("fa3",  [("c2b", "fold3_out")]),
    ("fb3",  [("fb3", "fold3_diode"), ("pi3b", "fold3_copy")]),
    ("p",    [("p", "input_diode"), ("pp", "input_copy")]),
    ("n",    [("cn", "input_diode"), ("cz1", "input_copy"), ("cz2", "input_copy"), ("cz3", "input_copy")]),
    ("vref", [("vref", "vref_diode")]),
    ("nc",   [("nc", "cascode_diode")]),
]
PMIRRORS = [
    ("pi1a", [("pi1a", "inv1_diode"), ("x1b", "inv1_copy"), ("x1c", "inv1_copy")]),
    ("pi1b", [("pi1b", "inv1_diode"), ("x1a", "inv1_copy")]),
    ("pi2b", [("pi2b", "inv2_diode"), ("x2a", "inv2_copy")]),
    ("pi3b", [("pi3b", "inv3_diode")]),
    ("pi3b", [("x2b", "inv3_copy")]),
    ("pp",   [("pp", "pinv_diode"), ("z1", "pinv_copy"), ("z2", "pinv_copy"), ("z3", "pinv_copy")]),
]

# cascodes on nc: (drain, source)
CASCODES = [("x1b", "c1b"), ("x1c", "c1c"), ("x2b", "c2b"), ("n", "cn"), ("z1", "cz1"), ("z2", "cz2"),
            ("z3", "cz3")]

# pair 1 and the quad of transconductor 2
PAIR1 = {"role": "pair1", "d1": "fa1", "d2": "fb1", "g1": "z1", "g2": "vref", "s": "t1"}
QUAD  = {"roles": {"A": "pair2", "B": "pair2", "C": "pair2_out", "D": "pair2_out"},
         "nets": {"d1": "fa2", "d2": "fb2", "d3": "fa3", "d4": "fb3", "g1": "z2", "g2": "vref", "s": "t2"}}

DECAP = ("vref", "vref_decap", 2)

# node 1 and node 2 spines are kept from being neighbours
APART = [("z1", "z2")]

# bias nets, quiet at the oscillation frequency, go between signal tracks
QUIET = ["pb", "vref", "nc", "ibias", "t1", "t2"]


class SizeError(ValueError):
    pass


def read_table(path, name):
    """The [name] table of a sizes file such as design/do_cdta.toml."""
    try:
        tables = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError as error:
        raise SizeError(f"{path} is not UTF-8: {error.reason} at byte {error.start}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} is garbled: {error}") from None
    found = tables.get(name)
    if not isinstance(found, dict):
        raise SizeError(f"{path} has no [{name}] table")
    return found


def read_sizes(path=SIZES):
    """The device table of design/do_cdta.toml, sizes in nm."""
    devices = read_table(path, "device")
    out = {}
    for role, dev in devices.items():
        try:
            w, l, fingers, model = dev["w"], dev["l"], dev["fingers"], dev["model"]
        except (KeyError, TypeError):
            raise SizeError(f"{path}: device {role} lacks w, l, fingers or model") from None
        if model not in ("n", "p") or isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"{path}: device {role} has model {model!r} and {fingers!r} fingers")
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0 for v in (w, l)):
            raise SizeError(f"{path}: device {role} has w {w!r} and l {l!r}")
        out[role] = {"model": model, "w": round(w * 1000), "l": round(l * 1000), "fingers": fingers}
    return out


def _role(sizes, role, model):
    if role not in sizes:
        raise SizeError(f"the sizes have no device {role}")
    if sizes[role]["model"] != model:
        raise SizeError(f"device {role} is {sizes[role]['model']}MOS, the layout draws it as {model}MOS")
    return sizes[role]


def _common(sizes, roles, model):
    """w and l shared by the roles of one matched group."""
    found = {(_role(sizes, r, model)["w"], sizes[r]["l"]) for r in roles}
    if len(found) != 1:
        raise SizeError(f"devices {', '.join(sorted(set(roles)))} of one group differ in size: {sorted(found)}")
    return found.pop()


# ===========================================================================
# strips
# ===========================================================================
def bias_strips(tech, sizes, gate, rail, drains, rows, kind, name, span):
    """A multi-output mirror array on rows, common-centroid."""
    w, l = _common(sizes, drains.values(), kind)
    fingers = {net: sizes[role]["fingers"] for net, role in drains.items()}
    grid, lone = mirror.centroid(fingers, rows)
    segments, nets = mirror.centroid_segments(w, l, grid, lone, rail)
    nets["gate"] = gate
    out = []
    for r, segment in enumerate(segments):
        used = _spread([net for net in dict.fromkeys(segment.columns + [gate]) if net != rail])
        out.append(Strip(tech, f"{name}{r}", kind, [segment], nets, used, rail, span=span))
    return out


def nbias_strips(tech, sizes, span):
    gate, rail, rows, drains = NBIAS
    return bias_strips(tech, sizes, gate, rail, drains, rows, "n", "nbias", span)


def pbias_strips(tech, sizes, span):
    """One strip per matched set, every set of the one PMOS reference's size."""
    gate, rail, rows = PBIAS
    _common(sizes, [role for row in rows for role in row.values()], "p")
    return [strip for r, row in enumerate(rows)
            for strip in bias_strips(tech, sizes, gate, rail, row, 1, "p", f"pbias{r}_", span)]


def single_segments(sizes, groups, kind, rail):
    """Segments of the one-finger mirrors, with their gate nets."""
    segments, nets = [], {}
    for gate, devices in groups:
        w, l = _common(sizes, [role for _, role in devices], kind)
        drains = [net for net, role in devices for _ in range(sizes[role]["fingers"])]
        group = f"gate_{gate}"
        found, shorts = mirror.singles(w, l, drains, rail, group)
        segments += found
        nets.update(shorts)
        nets[group] = gate
    return segments, nets


def packed(tech, name, kind, segments, nets, rail, width, span, sources=None):
    """Segments in order on strips no wider than width."""
    groups, current = [], []
    for segment in segments:
        trial = Strip(tech, "trial", kind, current + [segment], nets, _nets(current + [segment], nets, rail),
                      rail, sources=sources)
        if current and trial.width > width:
            groups.append(current)
            current = []
        current.append(segment)
    groups.append(current)
    return [Strip(tech, f"{name}{i}", kind, group, nets, _nets(group, nets, rail), rail, sources=sources,
                  span=span) for i, group in enumerate(groups)]


def _nets(segments, nets, rail):
    found = []
    for segment in segments:
        found += segment.columns + [nets[g] for g in segment.gates if g != DUMMY]
    return _spread([net for net in dict.fromkeys(found) if net != rail])


def _spread(tracks):
    """Tracks in order with a quiet net between signal nets where one is left."""
    quiet   = [net for net in tracks if net in QUIET]
    signals = [net for net in tracks if net not in QUIET]
    out = []
    while signals or quiet:
        if signals:
            out.append(signals.pop(0))
        if quiet:
            out.append(quiet.pop(0))
    return out


def pair1_strip(tech, sizes, span):
    w, l = _common(sizes, [PAIR1["role"]], "n")
    gates, columns = diffpair.pattern(sizes[PAIR1["role"]]["fingers"])
    tail  = PAIR1["s"]
    names = {"s": tail, "d1": PAIR1["d1"], "d2": PAIR1["d2"]}
    gates = [mirror.shorted(tail) if g == DUMMY else g for g in gates]
    nets  = {"A": PAIR1["g1"], "B": PAIR1["g2"], mirror.shorted(tail): tail}
    tracks = [PAIR1["g1"], PAIR1["d1"], PAIR1["d2"], PAIR1["g2"], tail]
    return Strip(tech, "pair1", "n", [Segment(w, l, gates, [names[c] for c in columns])], nets, tracks, "vss",
                 sources=[tail], span=span)


def quad_strip(tech, sizes, span):
    roles = QUAD["roles"]
    w, l = _common(sizes, roles.values(), "n")
    fingers = {half: sizes[role]["fingers"] for half, role in roles.items()}
    return quad.strip(tech, "quad", fingers, w, l, QUAD["nets"], span=span)


def decap_strips(tech, sizes, span):
    gate, role, rows = DECAP
    dev = _role(sizes, role, "n")
    per_row = -(-dev["fingers"] // rows)
    out, left = [], dev["fingers"]
    for r in range(rows):
        count = min(per_row, left)
        left -= count
        out.append(decap.strip(tech, f"decap{r}", count, dev["w"], dev["l"], gate=gate, rail="vss", span=span))
    return out


# ===========================================================================
# floorplan
# ===========================================================================
def strips(tech, sizes):
    """Every strip of the cell by block, bottom to top."""
    width = max(s.width for s in nbias_strips(tech, sizes, None))
    span  = (0, width)
    nbias = nbias_strips(tech, sizes, span)
    pbias = pbias_strips(tech, sizes, span)
    segments, nets = single_segments(sizes, NMIRRORS, "n", "vss")
    nmirrors = packed(tech, "nmirror", "n", segments, nets, "vss", width, span)
    dev = _role(sizes, "cascode", "n")
    segments, nets = cascode.segments(dev["w"], dev["l"], CASCODES, "cascode")
    nets["cascode"] = "nc"
    cascodes = packed(tech, "cascode", "n", segments, nets, "vss", width, span,
                      sources=[s for _, s in CASCODES])
    segments, nets = single_segments(sizes, PMIRRORS, "p", "vdd")
    pmirrors = packed(tech, "pmirror", "p", segments, nets, "vdd", width, span)
    every = nbias + pbias + nmirrors + cascodes + pmirrors
    if max(s.width for s in every) > width:
        raise GeometryError(f"{NAME}: a strip is wider than the bias strips' {width} nm")
    return {"nbias": nbias, "decap": decap_strips(tech, sizes, span), "pair1": [pair1_strip(tech, sizes, span)],
            "quad": [quad_strip(tech, sizes, span)], "nmirror": nmirrors, "cascode": cascodes,
            "pmirror": pmirrors, "pbias": pbias}


# Blocks bottom to top, the PMOS blocks in one N-well ring. Node 1 and node 2
# reach the MiM array below through the bottom edge, so the blocks that hold
# them come first.
ORDER = ["pmos", "cascode", "pair1", "quad", "nmirror", "decap", "nbias"]
PMOS  = ["pmirror", "pbias"]
RINGS = {"pair1": "p", "quad": "p"}

# strips that the ring check judges, each in a P-substrate ring of its own
PAIRS = ("pair1", "quad")


def build(tech, sizes, order=ORDER, pmos=PMOS):
    """The joined cell and its strips by block."""
    found  = strips(tech, sizes)
    blocks = []
    for name in order:
        if name == "pmos":
            column = stack.column(tech, "pmos", [stack.block(s) for group in pmos for s in found[group]])
            blocks.append(stack.ringed(tech, "pmos_ring", column, "n"))
        elif name in RINGS:
            blocks.append(stack.ringed(tech, f"{name}_ring", stack.block(found[name][0]), RINGS[name]))
        else:
            blocks += [stack.block(s) for s in found[name]]
    body = stack.column(tech, "body", blocks)
    return stack.join(tech, NAME, body, PORTS, apart=APART), found


def regions(cell, names=PAIRS):
    """{block: box in um} around the diffusions of each ringed pair, for the ring check."""
    out = {}
    for strip, (dx, dy) in cell.strips:
        if strip.name in names:
            boxes = strip.diffusions()
            x0 = min(a[0] for a, _ in boxes) + dx
            y0 = min(a[1] for a, _ in boxes) + dy
            x1 = max(b[0] for _, b in boxes) + dx
            y1 = max(b[1] for _, b in boxes) + dy
            out[strip.name] = (x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)
    missing = [name for name in names if name not in out]
    if missing:
        raise GeometryError(f"{NAME}: no strip named {', '.join(missing)}")
    return out


def devices(found):
    """Schematic fingers of every strip."""
    return [d for group in found.values() for s in group for d in s.devices()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the DO-CDTA layout")
    parser.add_argument("outdir", type=Path, nargs="?", default=Path("build/gds"))
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--ring-regions", action="store_true",
                        help="print the ring check's --region options of the ringed pairs, write nothing")
    args = parser.parse_args(argv)
    tech = load("sky130")
    try:
        cell, _ = build(tech, read_sizes(args.sizes))
        if args.ring_regions:
            found = regions(cell)
    except (SizeError, GeometryError) as error:
        sys.exit(f"do_cdta: {error}")
    if args.ring_regions:
        print(" ".join(f"--region={name}=" + ",".join(f"{v:.3f}" for v in box) for name, box in found.items()))
        return
    args.outdir.mkdir(parents=True, exist_ok=True)
    path = write(tech, [cell.design], args.outdir / f"{NAME}.gds")
    print(f"do_cdta: {path}")


if __name__ == "__main__":
    main()
