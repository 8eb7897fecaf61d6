# ---------------------------------------------------------------------------
# parasitics.py: junction and wiring capacitance of extracted netlists
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

NETS   = ("d1", "d2")
GROUND = ("vss", "vdd")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
CAP    = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PARAM  = re.compile(r"(\w+)=(\S+)")
KINDS  = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


class ParasiticError(ValueError):
    pass


def number(word, path, line):
    """A size or capacitance: a finite number, not below zero."""
    try:
        value = float(word)
    except ValueError:
        raise ParasiticError(f"{path}:{line}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ParasiticError(f"{path}:{line}: '{word}' is not finite")
    if value < 0:
        raise ParasiticError(f"{path}:{line}: '{word}' is negative")
    return value


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------
def parse(path):
    """{ports, devices, capacitors} of an extracted netlist. A device is
    {name, d, g, s, b, model, params} with its drain and source area and
    perimeter in params, and a capacitor is (name, net, net, farads)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    ports, devices, capacitors = None, [], []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*") or line.startswith(".ends"):
            continue
        if line.startswith(".subckt"):
            if ports is not None:
                raise ParasiticError(f"{path}:{line_number}: a second subcircuit")
            ports = line.split()[2:]
        elif line.startswith("X"):
            hit = DEVICE.match(line)
            if not hit:
                raise ParasiticError(f"{path}:{line_number}: unparsed device line")
            name, d, g, s, b, model, rest = hit.groups()
            params = {key: number(value, path, line_number) for key, value in PARAM.findall(rest)}
            missing = [key for key in ("ad", "pd", "as", "ps") if key not in params]
            if missing:
                raise ParasiticError(f"{path}:{line_number}: no {' or '.join(missing)}")
            devices.append({"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params})
        elif line.startswith("C"):
            hit = CAP.match(line)
            if not hit:
                raise ParasiticError(f"{path}:{line_number}: unparsed capacitor line")
            name, first, second, value = hit.groups()
            if first == second:
                raise ParasiticError(f"{path}:{line_number}: capacitor {name} joins {first} to itself")
            capacitors.append((name, first, second, number(value, path, line_number)))
        else:
            raise ParasiticError(f"{path}:{line_number}: unparsed line")
    if not devices:
        raise ParasiticError(f"{path}: no device")
    return {"ports": ports or [], "devices": devices, "capacitors": capacitors}


def read(path, nets=NETS):
    """{net: {area_um2, perimeter_um, wiring_f}} of an extracted netlist: the
    drain and source area and perimeter of every device on the net, and the
    sum of its wiring capacitors to all other nets."""
    parsed = parse(path)
    found = {net: {"area_um2": 0.0, "perimeter_um": 0.0, "wiring_f": 0.0} for net in nets}
    for device in parsed["devices"]:
        for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            if device[terminal] in found:
                found[device[terminal]]["area_um2"] += device["params"][area]
                found[device[terminal]]["perimeter_um"] += device["params"][perimeter]
    for _, first, second, value in parsed["capacitors"]:
        for net in (first, second):
            if net in found:
                found[net]["wiring_f"] += value
    missing = [net for net in nets if found[net]["area_um2"] == 0]
    if missing:
        raise ParasiticError(f"{path}: no device drain or source on {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# nets of a connected cell
# ---------------------------------------------------------------------------
def kind(device):
    """n or p, the well type of a device's junctions."""
    try:
        return KINDS[device["model"]]
    except KeyError:
        raise ParasiticError(f"device {device['name']} has the unknown model {device['model']}") from None


def wiring(parsed, merge=None):
    """{(net, net): farads} of the wiring capacitors, each pair of nets in
    sorted order, with the cell's nets renamed by merge. A capacitor whose
    two nets merge into one is left out, because it is shorted."""
    merge = merge or {}
    found = {}
    for _, first, second, value in parsed["capacitors"]:
        first, second = merge.get(first, first), merge.get(second, second)
        if first != second:
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + value
    return found


def junctions(parsed, merge=None):
    """{(net, kind): (area in um2, perimeter in um)} of every drain and
    source, kind n or p, nets renamed by merge."""
    merge = merge or {}
    found = {}
    for device in parsed["devices"]:
        for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            key = (merge.get(device[terminal], device[terminal]), kind(device))
            before = found.get(key, (0.0, 0.0))
            found[key] = (before[0] + device["params"][area], before[1] + device["params"][perimeter])
    return found


def dummies(parsed, merge=None):
    """{net: gate area in um2} of the devices whose four terminals but the
    body sit on one net, the dummies tied to that net. A dummy without its
    w or l is an error."""
    merge = merge or {}
    found = {}
    for device in parsed["devices"]:
        if device["d"] == device["g"] == device["s"]:
            params = device["params"]
            if "w" not in params or "l" not in params:
                raise ParasiticError(f"dummy on {device['d']} has no w or l")
            net = merge.get(device["d"], device["d"])
            found[net] = found.get(net, 0.0) + params["w"] * params["l"]
    return found


def node_figures(parsed, names, merge=None, ground=GROUND):
    """{net: {to_vss_f, to_vdd_f, to_nets_f, area_um2, perimeter_um, dummy_um2}}
    of the named nets: wiring to each ground net, wiring to every other net,
    and the drain and source area and perimeter of both kinds. A named net
    that no device or capacitor reaches is an error."""
    caps = wiring(parsed, merge)
    sides = junctions(parsed, merge)
    gates = dummies(parsed, merge)
    found = {}
    for net in names:
        entry = {f"to_{rail}_f": 0.0 for rail in ground}
        entry.update({"to_nets_f": 0.0, "area_um2": 0.0, "perimeter_um": 0.0, "dummy_um2": gates.get(net, 0.0)})
        reached = False
        for pair, value in caps.items():
            if net in pair:
                reached = True
                other = pair[1] if pair[0] == net else pair[0]
                entry[f"to_{other}_f" if other in ground else "to_nets_f"] += value
        for (side, _), (area, perimeter) in sides.items():
            if side == net:
                reached = True
                entry["area_um2"] += area
                entry["perimeter_um"] += perimeter
        if not reached:
            raise ParasiticError(f"no device or capacitor reaches the net {net}")
        found[net] = entry
    return found


def coupling(parsed, first, second, merge=None):
    """Wiring capacitance between two nets."""
    return wiring(parsed, merge).get(tuple(sorted((first, second))), 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.measure.parasitics",
                                     description="d1 and d2 capacitance of extracted pairs")
    parser.add_argument("netlists", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.netlists:
            found = read(path)
            cells = "  ".join(f"{net}: {entry['area_um2']:.3f} um2, {entry['perimeter_um']:.2f} um, "
                              f"{entry['wiring_f'] * 1e15:.3f} fF" for net, entry in found.items())
            print(f"{path.stem}: {cells}")
    except ParasiticError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
