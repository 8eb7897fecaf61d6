# ---------------------------------------------------------------------------
# parasitics.py: drain junction and wiring capacitance of extracted pairs
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

NETS   = ("d1", "d2")
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(.*)$")
CAP    = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PARAM  = re.compile(r"(\w+)=(\S+)")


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


def read(path, nets=NETS):
    """{net: {area_um2, perimeter_um, wiring_f}} of an extracted netlist: the
    drain and source area and perimeter of every device on the net, and the
    sum of its wiring capacitors to all other nets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParasiticError(f"{path}: cannot read: {error.strerror}") from None
    found = {net: {"area_um2": 0.0, "perimeter_um": 0.0, "wiring_f": 0.0} for net in nets}
    devices = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(("*", ".subckt", ".ends")):
            continue
        if line.startswith("X"):
            hit = DEVICE.match(line)
            if not hit:
                raise ParasiticError(f"{path}:{line_number}: unparsed device line")
            drain, _, source, _, rest = hit.groups()
            params = {key: number(value, path, line_number) for key, value in PARAM.findall(rest)}
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal in found:
                    if area not in params or perimeter not in params:
                        raise ParasiticError(f"{path}:{line_number}: no {area} or {perimeter}")
                    found[terminal]["area_um2"] += params[area]
                    found[terminal]["perimeter_um"] += params[perimeter]
            devices += 1
        elif line.startswith("C"):
            hit = CAP.match(line)
            if not hit:
                raise ParasiticError(f"{path}:{line_number}: unparsed capacitor line")
            first, second, value = hit.groups()
            for net in (first, second):
                if net in found:
                    found[net]["wiring_f"] += number(value, path, line_number)
        else:
            raise ParasiticError(f"{path}:{line_number}: unparsed line")
    if devices == 0:
        raise ParasiticError(f"{path}: no device")
    missing = [net for net in nets if found[net]["area_um2"] == 0]
    if missing:
        raise ParasiticError(f"{path}: no device drain or source on {', '.join(missing)}")
    return found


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
