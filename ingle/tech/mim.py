# ---------------------------------------------------------------------------
# mim.py: laygo2 template of a MiM unit, kit mismatch figures
# ---------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

from laygo2.object.template import UserDefinedTemplate

from .templates import GeometryError, _column, _pin, _rect, _virtual

# sides of a unit, as (axis, end): axis 0 is x, end 1 is the far edge
SIDES = {"left": (0, 0), "right": (0, 1), "bottom": (1, 0), "top": (1, 1)}


# ===========================================================================
# unit
# ===========================================================================
class MimGeometry:
    """One sky130_fd_pr__cap_mim_m3_1 unit: capm of w by l on a met3 bottom
    plate, a via3 array to a met4 plate of the same size. Coordinates are
    integer nanometres from the lower left corner of the capm top plate.

    tie names the side on which the met4 plate steps down to the met3 bottom
    plate through a row of via3 outside the capm (a shorted dummy), or None.
    """

    # length of the via3 row of a tie
    TIE_ROW = 2000

    def __init__(self, tech, w, l, tie=None):
        if tie is not None and tie not in SIDES:
            raise GeometryError(f"a MiM tie side must be one of {', '.join(SIDES)}, not {tie!r}")
        minimum = tech.rule("capm.1")
        if min(w, l) < minimum:
            raise GeometryError(f"MiM unit {w} by {l} nm is below the kit minimum of {minimum} nm (capm.1)")
        if w % tech.grid_nm or l % tech.grid_nm:
            raise GeometryError(f"MiM unit width and length must be on the {tech.grid_nm} nm grid")
        self.tech = tech
        self.w    = w
        self.l    = l
        self.tie  = tie
        self.cut  = tech.rule("via3.1")
        # the reach of a tie beyond the capm edge, on met3 and on met4
        self.tie_m3 = tech.rule("capm.5") + self.cut + tech.rule("via3.5")
        self.tie_m4 = tech.rule("capm.5") + self.cut + tech.rule("m4.3")

    def plate(self):
        return [[0, 0], [self.w, self.l]]

    def bottom(self):
        """met3 under the capm, grown on the tie side to hold its via3 row."""
        enc  = self.tech.rule("capm.3")
        grow = [[enc, enc], [enc, enc]]
        if self.tie is not None:
            axis, end = SIDES[self.tie]
            grow[end][axis] = max(enc, self.tie_m3)
        return [[-grow[0][0], -grow[0][1]], [self.w + grow[1][0], self.l + grow[1][1]]]

    def bbox(self):
        return np.array(self.bottom())

    def cuts(self):
        """via3 array inside the capm."""
        t = self.tech
        xs = _column(t, (0, self.w), self.cut, t.rule("via3.2"), t.rule("capm.4"))
        ys = _column(t, (0, self.l), self.cut, t.rule("via3.2"), t.rule("capm.4"))
        return [[[x, y], [x + self.cut, y + self.cut]] for y in ys for x in xs]

    def tie_cuts(self):
        """via3 row on the met3 bottom plate beside the capm, centred on the tie side."""
        t = self.tech
        axis, end = SIDES[self.tie]
        length = (self.w, self.l)[axis ^ 1]
        middle = length // 2
        span   = (max(0, middle - self.TIE_ROW // 2), min(length, middle + self.TIE_ROW // 2))
        along  = _column(t, span, self.cut, t.rule("via3.2"), t.rule("m4.3"))
        edge   = (self.w, self.l)[axis]
        across = edge + t.rule("capm.5") if end else -t.rule("capm.5") - self.cut
        boxes = []
        for a in along:
            low = [across, a] if axis == 0 else [a, across]
            boxes.append([low, [low[0] + self.cut, low[1] + self.cut]])
        return boxes

    def tie_plate(self):
        """met4 from inside the capm out over the tie's via3 row."""
        t = self.tech
        axis, end = SIDES[self.tie]
        boxes = np.array(self.tie_cuts())
        low   = boxes[:, 0, :].min(axis=0) - t.rule("m4.3")
        high  = boxes[:, 1, :].max(axis=0) + t.rule("m4.3")
        edge  = (self.w, self.l)[axis]
        # the strip overlaps the plate by its own reach
        if end:
            low[axis] = edge - self.tie_m4
        else:
            high[axis] = self.tie_m4
        return [low.tolist(), high.tolist()]

    def elements(self):
        el = {
            "bottom": _rect(self.bottom(), "met3"),
            "capm":   _rect(self.plate(), "capm"),
            "top":    _rect(self.plate(), "met4"),
        }
        for i, box in enumerate(self.cuts()):
            el[f"via{i}"] = _rect(box, "via3")
        if self.tie is not None:
            el["tie"] = _rect(self.tie_plate(), "met4")
            for i, box in enumerate(self.tie_cuts()):
                el[f"tie{i}"] = _rect(box, "via3")
        return el

    def pins(self):
        return {"top":    _pin(self.plate(), "met4", "top"),
                "bottom": _pin(self.bottom(), "met3", "bottom")}


def mim_template(tech):
    """laygo2 template of a MiM unit; params w, l (nm) and tie (a side or None)."""

    def geometry(params):
        return MimGeometry(tech, params["w"], params["l"], params.get("tie"))

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        g = geometry(params)
        return _virtual(name, "mim" if g.tie is None else "mim_tied", g.elements(), g.pins(), g.bbox(),
                        shape, pitch, transform)

    return UserDefinedTemplate(name="mim", bbox_func=lambda p: geometry(p).bbox(),
                               pins_func=lambda p: geometry(p).pins(), generate_func=generate)


# ===========================================================================
# kit mismatch
# ===========================================================================
class KitError(LookupError):
    pass


def combined():
    """The folder of the kit's combined ngspice models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root, "sky130A", "libs.tech", "combined", "continuous")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_parameter(path, name):
    """A parameter of a kit model file, written as a number or as
    {nominal+corner_factor*step}; the kit's sections set corner_factor to 1."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read kit model file {path}: {error}") from None
    card = re.search(rf"^[.+]\s*(?:param\s+)?{re.escape(name)}\s*=\s*(.*)$", text, re.M)
    if not card:
        raise KitError(f"kit model file {path} sets no {name}")
    value = card[1].strip()
    stepped = re.match(rf"\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}", value)
    if stepped:
        return float(stepped[1]) + float(stepped[2])
    plain = re.match(rf"({NUMBER})(?:\s|;|$)", value)
    if not plain:
        raise KitError(f"kit model file {path} sets {name} to {value!r}, not a number")
    return float(plain[1])


def unit_sigma(w, l, cap="nom", folder=None):
    """Relative 1-sigma mismatch of one cap_mim_m3_1 unit of w by l um, as the
    kit's model draws it: sw_mm_cmim / sqrt(wc lc), with wc and lc the drawn
    sizes grown by sw_cap_mim_dw of the capacitor corner (nom, high or low)."""
    folder = Path(folder) if folder else combined()
    coefficient = kit_parameter(folder / "models_global.spice", "sw_mm_cmim")
    grow = kit_parameter(folder / f"parameters_cap_{cap}.spice", "sw_cap_mim_dw")
    wc, lc = w + grow * 1e6, l + grow * 1e6
    return coefficient / math.sqrt(wc * lc)


def ratio_sigma_pct(units, w, l, cap="nom", folder=None):
    """1-sigma of C1 / C2 - 1 in percent for two capacitors of units each."""
    return 100 * unit_sigma(w, l, cap, folder) * math.sqrt(2 / units)
