# ---------------------------------------------------------------------------
# node_capacitance.py: C1, C2 and node wiring of the qosc cell
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

CELL   = "qosc"
NODES  = ("node1", "node2")
MIM    = "sky130_fd_pr__cap_mim_m3_1"
MOS    = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
VALUE  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)$")
SCALE  = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CapacitanceError(ValueError):
    pass


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------
def cards(text):
    """(line number, lower-case words) of each card, continuation lines joined
    and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise CapacitanceError(f"line {number}: a continuation line opens the file")
            found[-1][1].extend(line[1:].split())
        else:
            found.append((number, line.split()))
    return found


def subcircuits(text):
    """{name: [(line number, words)]} of each subcircuit's body."""
    found, name, body = {}, None, None
    for number, words in cards(text):
        if words[0] == ".subckt":
            if name is not None:
                raise CapacitanceError(f"line {number}: subcircuit inside {name}")
            if len(words) < 2:
                raise CapacitanceError(f"line {number}: subcircuit without a name")
            name, body = words[1], []
        elif words[0] == ".ends":
            if name is None:
                raise CapacitanceError(f"line {number}: .ends outside a subcircuit")
            found[name] = body
            name = None
        elif name is not None:
            body.append((number, words))
    if name is not None:
        raise CapacitanceError(f"subcircuit {name} has no .ends")
    return found


def farads(word, number):
    hit = VALUE.match(word)
    if not hit:
        raise CapacitanceError(f"line {number}: '{word}' is not a capacitance")
    value = float(hit.group(1)) * SCALE[hit.group(2)]
    if not math.isfinite(value) or value < 0:
        raise CapacitanceError(f"line {number}: '{word}' is not a capacitance")
    return value


def instance(words, number):
    """Nets, model and parameters of an X card."""
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise CapacitanceError(f"line {number}: unparsed parameter '{word}'")
            params[key] = value
        elif params:
            raise CapacitanceError(f"line {number}: '{word}' follows the parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise CapacitanceError(f"line {number}: an instance without nets or model")
    return positional[:-1], positional[-1], params


def size(params, key, number):
    try:
        value = float(params[key])
    except KeyError:
        raise CapacitanceError(f"line {number}: MiM device without {key}") from None
    except ValueError:
        raise CapacitanceError(f"line {number}: {key}={params[key]} is not a number in um") from None
    if not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"line {number}: {key}={params[key]} is not a positive size")
    return value


def multiplier(params, number):
    """Device count of a MiM card, from m or mult."""
    word = params.get("mult", params.get("m", "1"))
    try:
        value = float(word)
    except ValueError:
        raise CapacitanceError(f"line {number}: multiplier {word} is not a number") from None
    if not value.is_integer() or value < 1:
        raise CapacitanceError(f"line {number}: multiplier {word} is not a whole count")
    return int(value)


def holds_capacitance(name, cells, seen=()):
    """Whether a subcircuit or one below it holds a C card or a MiM device."""
    if name in seen:
        raise CapacitanceError(f"subcircuit {name} instantiates itself")
    for number, words in cells[name]:
        if words[0].startswith("c"):
            return True
        if words[0].startswith("x"):
            _, model, _ = instance(words, number)
            if model == MIM or (model in cells and holds_capacitance(model, cells, seen + (name,))):
                return True
    return False


# ---------------------------------------------------------------------------
# capacitors of a cell
# ---------------------------------------------------------------------------
def survey(cells, cell, nets):
    """MiM devices on the nets as {net: {(w, l): count}} and every C card of
    the cell between two nets as [(net, net, farads)]."""
    if cell not in cells:
        raise CapacitanceError(f"no subcircuit {cell}")
    mim = {net: {} for net in nets}
    caps = []
    for number, words in cells[cell]:
        kind = words[0][0]
        touched = [net for net in nets if net in words[1:]]

        # wiring capacitors
        if kind == "c":
            if len(words) != 4:
                raise CapacitanceError(f"line {number}: unparsed capacitor '{' '.join(words)}'")
            first, second, value = words[1], words[2], farads(words[3], number)
            if first != second:
                caps.append((first, second, value))

        # devices and subcircuits
        elif kind == "x":
            terminals, model, params = instance(words, number)
            touched = [net for net in nets if net in terminals]
            if not touched or MOS.match(model):
                continue
            if model == MIM:
                if len(terminals) != 2:
                    raise CapacitanceError(f"line {number}: MiM device with {len(terminals)} terminals")
                if terminals[0] == terminals[1]:
                    continue
                units = multiplier(params, number)
                shape = (size(params, "w", number), size(params, "l", number))
                for net in touched:
                    mim[net][shape] = mim[net].get(shape, 0) + units
            elif model in cells and not holds_capacitance(model, cells):
                continue
            elif model in cells:
                raise CapacitanceError(f"line {number}: subcircuit {model} on {', '.join(touched)} holds "
                                       f"capacitors that are not counted, a flat cell is needed")
            else:
                raise CapacitanceError(f"line {number}: {model} on {', '.join(touched)} is not a MiM "
                                       f"device, a transistor or a subcircuit of the file")

        # every other card on a net could hold capacitance
        elif touched:
            raise CapacitanceError(f"line {number}: unparsed card on {', '.join(touched)}: '{' '.join(words)}'")
    return mim, caps


def wiring(caps, nets):
    """Farads of the C cards from the nets to every other net, one between
    two of the nets being inside them and left out."""
    return sum((value for first, second, value in caps if (first in nets) != (second in nets)), 0.0)


def coupling(caps, groups):
    """Farads of the C cards between two of the groups of nets."""
    owner = {net: i for i, members in enumerate(groups) for net in members}
    return sum((value for first, second, value in caps
                if first in owner and second in owner and owner[first] != owner[second]), 0.0)


# ---------------------------------------------------------------------------
# node figures
# ---------------------------------------------------------------------------
def read(path, unit, cell=CELL, nodes=NODES):
    """{node: {mim_f, units, wiring_f}} of the cell in a cells netlist, with
    the node to node coupling under coupling_f. unit(w, l) is the
    capacitance of one MiM device of w by l um, and units counts the MiM
    devices. The wiring of a node is every C card from it to another net,
    so a C card between the two nodes counts on both."""
    return in_file(path, figures, unit, cell, nodes)


def read_joined(path, cell, nodes):
    """{node: {wiring_f}} of the cell in a netlist, each node joining the
    nets given as {node: nets}, with the coupling between nodes under
    coupling_f. A C card between two nets of one node lies inside it and is
    left out. Every net must be reached by a C card."""
    return in_file(path, joined, cell, nodes)


def in_file(path, figure, *args):
    """figure(subcircuits of the file, *args), with its errors naming the file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    try:
        return figure(subcircuits(text), *args)
    except CapacitanceError as error:
        raise CapacitanceError(f"{path}: {error}") from None


def figures(cells, unit, cell, nodes):
    mim, caps = survey(cells, cell, nodes)
    found = {}
    for node in nodes:
        if not mim[node]:
            raise CapacitanceError(f"subcircuit {cell} has no MiM device on {node}")
        found[node] = {"mim_f":    sum(count * unit(w, l) for (w, l), count in mim[node].items()),
                       "units":    sum(mim[node].values()),
                       "wiring_f": wiring(caps, {node})}
    found["coupling_f"] = coupling(caps, [{node} for node in nodes])
    return found


def joined(cells, cell, nodes):
    nets = [net for members in nodes.values() for net in members]
    if not all(nodes.values()) or len(set(nets)) != len(nets):
        raise CapacitanceError(f"each node needs nets of its own, not {nodes}")
    _, caps = survey(cells, cell, nets)
    missing = [net for net in nets if not any(net in (first, second) for first, second, _ in caps)]
    if missing:
        raise CapacitanceError(f"no capacitor of subcircuit {cell} reaches {', '.join(missing)}")
    found = {node: {"wiring_f": wiring(caps, set(members))} for node, members in nodes.items()}
    found["coupling_f"] = coupling(caps, [set(members) for members in nodes.values()])
    return found
