# ---------------------------------------------------------------------------
# cells.py: render the DO-CDTA and oscillator schematics from the sizes
# ---------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

from netlist.emit import emit

HERE   = Path(__file__).resolve().parent
ROOT   = HERE.parent
SIZES  = ROOT / "design" / "do_cdta.toml"
CELLS  = ("do_cdta", "qosc")
MODEL  = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# Every finger is at least the smallest width that the kit models.
MIN_W  = 0.42


class SizeError(ValueError):
    pass


def load(path=SIZES):
    try:
        sizes = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} is garbled: {error}") from None
    for key in ("device", "capacitor", "allpass"):
        if key not in sizes:
            raise SizeError(f"{path} has no [{key}] table")
    for role, dev in sizes["device"].items():
        if dev.get("model") not in MODEL:
            raise SizeError(f"{path}: device {role} has model {dev.get('model')!r}, not n or p")
        fingers = dev.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"{path}: device {role} has {fingers!r} fingers")
        if not isinstance(dev.get("w"), (int, float)) or dev["w"] < MIN_W:
            raise SizeError(f"{path}: device {role} finger width {dev.get('w')!r} is under {MIN_W} um")
        if not isinstance(dev.get("l"), (int, float)) or dev["l"] < 0.15:
            raise SizeError(f"{path}: device {role} length {dev.get('l')!r} is under 0.15 um")
    return sizes


def environment(folder):
    """jinja2 templates of a folder: undefined names are errors, lines kept as typed."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(sizes):
    """{cell: netlist text}."""
    templates = environment(HERE / "templates")
    out = {}
    for cell in CELLS:
        try:
            text = templates.get_template(f"{cell}.spice.j2").render(model=MODEL, **sizes)
        except jinja2.UndefinedError as error:
            raise SizeError(f"{cell}: the sizes lack {error.message}") from None
        out[cell] = text.rstrip("\n") + "\n"
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the DO-CDTA and oscillator schematics")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--outdir", type=Path, default=HERE)
    parser.add_argument("--check", action="store_true", help="compare with the files, write nothing")
    args = parser.parse_args(argv)
    try:
        texts = render(load(args.sizes))
    except SizeError as error:
        sys.exit(f"cells: {error}")
    emit(texts, args.outdir, args.check, "cells")


if __name__ == "__main__":
    main()
