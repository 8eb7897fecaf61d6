# ---------------------------------------------------------------------------
# sizing.py: DO-CDTA sizes from the paper's equations and kit fits
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy
from scipy import optimize

from . import fit, paper

ROOT  = Path(__file__).resolve().parents[2]
SIZES = ROOT / "design" / "do_cdta.toml"

# ---------------------------------------------------------------------------
# choices
# ---------------------------------------------------------------------------
# Currents are in units of I0, the current of one side of the gm2 pair at the
# nominal bias, which is also the ibias pin current.
I0          = 2.0e-6
F_TARGET    = 1.0e6
F_LOW       = 0.42e6
F_HIGH      = 2.1e6

# The transient at tt and 1.8 V runs near two thirds of the hand eq. (20)
# figure (sizing report, section 6), because pair compression sets the
# amplitude and the hand gm runs high. C1 and C2 are centred on that
# large-signal frequency, with the ratio taken from the extracted transient.
CENTRING    = 0.695

# unit fingers of the bias mirrors: (model, w, l, current in I0)
NMOS_UNIT   = ("n", 1.0, 4.0, 1 / 8)
PMOS_UNIT   = ("p", 1.0, 2.0, 1 / 4)

# The three pairs are equal: pair 1, and the loop and output halves of
# transconductor 2, which share one tail of twice the current. The gm
# excess comes from C1 over C2, which holds over corners and inversion
# levels, and halving the loop half also moves tail current to the output
# half. Four fingers of 0.84 um a side keep the pairs near moderate
# inversion, so that the high tuning end needs about 6.4 uA of bias; every
# Vgs and Vdsat of the mirrors at the high end at 1.62 V follows that current.
# Pair 1's tail of 18 units against the gm2 tail's 32 (9 and 8 units a side)
# trims the excess that the mirror lags add, so eps_eq at tt and 1.8 V stays
# near 0.23 and the pair compression that sets the phase error stays small.
PAIR_FINGER   = (0.84, 2.0)
PAIR_FINGERS  = 4
TAIL1_UNITS   = 18
TAIL2_UNITS   = 32

# Fold diode currents at rest, in I0: transconductor 1, the loop half of
# transconductor 2 (faster nodes for x2a) and its output half (io2 only).
# The folds of transconductor 2 swing by the pair's peak, near 0.85 I0, and
# rest at 1.25 I0, so that they keep near a third of their rest at the peak
# (sizing report, fold currents). Each fold source is rounded up to whole
# PMOS units over its pair's side current; fold 1's 1.3 I0 keeps its
# source at 10 units over pair 1's side current of 1.125 I0.
FOLD_REST   = (1.3, 1.25, 1.25)

# Ib0 covers 1.45 times the expected peak input current, which the transient
# puts near 85 % of the loop half's share of the gm2 tail. It is 10 PMOS
# units, one fewer than a margin of 1.5 would give, because each unit of Ib0
# is repeated in every input and output copy of the supply.
PEAK_SHARE  = 0.85
IB0_MARGIN  = 1.45

# mirror targets at tt: (model, copy sigma, gm/Id). The copies of node 1's
# path (fold 1, inversion 1, the p input diode and its inversion) are drawn
# at twice the area of the loop half's, for the phase over mismatch, and the
# io2 output copies at half the area, for a faster io2 path (sizing report,
# phase split). The gm/Id targets, 14 for the NMOS folds and input diodes
# and 13 for the PMOS inversion diodes, leave each PMOS inversion diode's
# NMOS feed in saturation at the high tuning end at 1.62 V (sizing report,
# headroom).
MIRRORS = {
    "fold":   ("n", 0.0212, 14.0),
    "fold2":  ("n", 0.030, 14.0),
    "inv":    ("p", 0.0212, 13.0),
    "inv2":   ("p", 0.030, 13.0),
    "output": ("n", 0.0636, 14.0),
    "outinv": ("p", 0.0636, 13.0),
    "input":  ("n", 0.0177, 14.0),
    "pinv":   ("p", 0.0177, 13.0),
}
CASCODE     = ("n", 17.0, 0.5)

# io2 is the output half's current through fold 3 and inversion 3, and io1
# is node 2's charging current. Pair compression at node 2's swing leaves
# io2 near 0.9 dB under io1 with 1:1 copies, so both x2b copies (the NMOS
# copy of fold 3 and the PMOS copy of inversion 3) are drawn at 9/8 of their
# diodes' width, which lifts io2 by about 1 dB and keeps the two halves' rest
# currents equal. The diode width is a multiple of 8 grid steps, so that the
# copy's is exact.
OUTPUT_GAIN = (9, 8)

# The Vref and cascode-gate diodes are narrow and long, in strong inversion,
# and set by the headroom of the op at 1.62 V: Vref by the tails at the low
# tuning end, the cascode gate by the cascoded copies at the low end and by
# its PMOS feed mpc at the high end. Vref holds the gates of both pairs'
# reference sides, whose tails couple into it, so it carries an nfet_01v8
# gate capacitor.
VREF_DIODE    = ("n", 0.5, 3.0)
CASCODE_DIODE = ("n", 0.42, 3.5)
VREF_DECAP    = ("n", 5.0, 5.0, 24)

# capacitor units of C1 and C2, and the MiM density of the kit's typical card
C1_UNITS    = 13
C2_UNITS    = 12

# The all-pass C1, in the same units, puts its pole where the mirror lags
# of the p path are small (loop model table of the sizing report).
ALLPASS_UNITS = 32
MIM_DENSITY = 2.0e-15
MIM_DW      = 0.15

# Extraction adds the wiring of the MiM array (trunks, buses and shields)
# and of the DO-CDTA to C1 and C2. The unit is shrunk by that share, so that
# the frequency and the tuning ends hold after extraction (design review
# R16), and the hand figures count it as part of C1 and C2. The share is the
# geometric mean of 10.2 % on node 1 and 11.2 % on node 2 (316.1 fF on
# 3089.1 fF and 318.3 fF on 2851.4 fF) of the qosc layout of commit b78d7c7
# with 10.75 um units (signoff extract, then python -m ingle.measure.nodecaps).
# The layout of commit 2bd63e9, with 10.2 um units, gives 10.6 % and 11.7 %
# (geometric mean 11.1 %, 4.1 % above the constant), and make wiring-share,
# run by CI after the sign-off, fails when the mean of the extraction that
# the sign-off has just made is more than 10 % from it.
WIRING_SHARE = 0.107

GRID        = 0.05
MIN_W       = 0.42

# A mirror device wider than this is split into equal fingers, so that no
# diffusion edge lies over 15 um from its strip's tap row (LU.2, LU.3).
FINGER_MAX  = 14.0

# The hand drain capacitance per um of width (junction and overlap) is an
# estimate; the operating-point report gives the simulated one.
DRAIN_PER_UM = 1.0e-15

# tuning search: ibias range in I0, stop in A, relative stop (the tightest
# that brentq accepts) and steps
TUNE_RANGE  = (0.2, 6.0)
TUNE_XTOL   = 1e-24
TUNE_RTOL   = 4 * numpy.finfo(float).eps
TUNE_ITER   = 100

# mirror width fixed point: relative stop and steps
WIDTH_TOL   = 1e-14
WIDTH_ITER  = 20


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# kit lookups
# ---------------------------------------------------------------------------
def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 3)


def density_for(fits, model, corner, gm_id):
    """Current density (uA per square) at which gm/Id has a given value."""
    densities = numpy.array(fits["density"], float)
    column = numpy.array(fits[model][corner]["gm_id"], float)
    if not column[-1] <= gm_id <= column[0]:
        raise SizingError(f"gm/Id {gm_id:g} of {model} at {corner} is outside the fitted {column[-1]:.3g} to {column[0]:.3g}")
    return float(math.exp(numpy.interp(gm_id, column[::-1], numpy.log(densities)[::-1])))


def pelgrom_coefficients(fits, model, corner):
    """(A, B) of sigma(Vt) sqrt(W L) = A + B / W in mV um, fitted to the
    per-size table; the nfet card scales its mismatch with 1 / W."""
    table = fits[model][corner]["pelgrom"]
    width = numpy.array(table["w_um"], float)
    spread = numpy.array(table["sigma_vt_mv"], float) * numpy.sqrt(width * numpy.array(table["l_um"], float))
    matrix = numpy.column_stack([numpy.ones_like(width), 1.0 / width])
    (a, b), *_ = numpy.linalg.lstsq(matrix, spread, rcond=None)
    return float(a), float(b)


def avt(fits, model, width):
    """Threshold coefficient (mV um) at one width, the largest of the corners."""
    values = []
    for corner in fits["corners"]:
        a, b = pelgrom_coefficients(fits, model, corner)
        values.append(a + b / width)
    return max(values)


def copy_sigma(fits, model, w, l, gm_id):
    """Relative sigma of a 1:1 copy against its diode, both of area W L."""
    return gm_id * avt(fits, model, w) * 1e-3 * math.sqrt(2.0 / (w * l))


def gain_share(fits, model, corner, density):
    """d ln gm / d ln Id at a density (uA per square), over one octave of
    the fit: the share of a copy's current error that reaches its
    small-signal gain, 1 in weak inversion and 1/2 in strong inversion."""
    below = max(density / math.sqrt(2.0), fits["density"][0])
    above = min(density * math.sqrt(2.0), fits["density"][-1])
    if not below < above:
        raise SizingError(f"density {density:g} uA per square is outside the fitted range")
    ratio = fit.figure(fits, model, corner, "gm_id", above) / fit.figure(fits, model, corner, "gm_id", below)
    return 1.0 + math.log(ratio) / math.log(above / below)


class Device:
    """Hand figures of one device from the square-law fits at its density."""

    def __init__(self, fits, model, corner, w, l, current, length_ref=2.0):
        self.model   = model
        self.w       = w
        self.l       = l
        self.current = current
        self.density = current / (w / l) * 1e6
        look = lambda column: fit.figure(fits, model, corner, column, self.density)
        self.gm_id   = look("gm_id")
        self.gm      = self.gm_id * current
        self.vgs     = look("vgs")
        self.vdsat   = look("vdsat")
        self.kp      = look("kp_op")
        # output conductance fitted at L = 2 um, scaled as 1 / L
        self.gds     = look("gds_id") * current * length_ref / l
        self.cgg     = look("cgg_area") * w * l


def strong_vgs(fits, model, corner, w, l, current):
    """Square-law Vgs of a narrow diode above the fitted densities, from k'
    and Vt at the densest fitted point."""
    top = fits["density"][-1]
    kp = fit.kprime(fits, model, corner, top)
    vt = fit.vt(fits, model, corner, top)
    return vt + math.sqrt(2 * current / (kp * w / l))


# ---------------------------------------------------------------------------
# sizes
# ---------------------------------------------------------------------------
def currents():
    """Branch currents of every device group at the nominal bias, in I0."""
    tail1 = TAIL1_UNITS * NMOS_UNIT[3]
    tail2 = TAIL2_UNITS * NMOS_UNIT[3]
    side, side2 = tail1 / 2, tail2 / 4
    unit = PMOS_UNIT[3]
    source = lambda side, rest: math.ceil((side + rest) / unit) * unit
    ib0 = math.ceil(IB0_MARGIN * PEAK_SHARE * tail2 / 2 / unit) * unit
    fold1, fold2, fold3 = source(side, FOLD_REST[0]), source(side2, FOLD_REST[1]), source(side2, FOLD_REST[2])
    return {"tail1": tail1, "tail2": tail2, "pair": side, "pair2": side2,
            "fold1_source": fold1, "fold2_source": fold2, "fold3_source": fold3,
            "fold1": fold1 - side, "fold2": fold2 - side2, "fold3": fold3 - side2, "ib0": ib0}


def mirror_geometry(fits, key, current):
    """(w, l) of a mirror family from its sigma and gm/Id targets at tt."""
    model, _, gm_id = MIRRORS[key]
    ratio = current / (density_for(fits, model, "tt", gm_id) * 1e-6)
    w = mirror_width(fits, key, ratio)
    return max(snap(w), MIN_W), snap(w / ratio)


def mirror_width(fits, key, ratio):
    """Width (um) at which a mirror of W / L = ratio meets its copy sigma
    target. It is a fixed point, because the Pelgrom coefficient of the
    nfet_01v8 card depends on the width."""
    model, sigma, gm_id = MIRRORS[key]

    def width(w):
        w = float(w)
        if not 0 < w < math.inf:
            raise SizingError(f"the width search of the {key} mirror reached {w:g} um")
        area = 2.0 * (gm_id * avt(fits, model, w) * 1e-3 / sigma) ** 2
        return math.sqrt(area * ratio)

    try:
        return float(optimize.fixed_point(width, math.sqrt(ratio), xtol=WIDTH_TOL, maxiter=WIDTH_ITER))
    except RuntimeError:
        raise SizingError(f"the width of the {key} mirror does not settle in {WIDTH_ITER} steps") from None


def size(fits):
    """The design table written to design/do_cdta.toml."""
    flow = currents()
    i0 = I0
    device = {}

    def put(role, model, w, l, fingers):
        if fingers < 1 or w < MIN_W:
            raise SizingError(f"{role}: {fingers} fingers of {w} um")
        device[role] = {"model": model, "w": w, "l": l, "fingers": int(fingers)}

    # bias mirrors in unit fingers
    n_model, n_w, n_l, n_share = NMOS_UNIT
    p_model, p_w, p_l, p_share = PMOS_UNIT
    put("nbias_diode", n_model, n_w, n_l, round(1 / n_share))
    put("nbias_copy", n_model, n_w, n_l, round(1 / n_share))
    put("pbias_diode", p_model, p_w, p_l, round(1 / p_share))
    put("pbias_copy", p_model, p_w, p_l, round(1 / p_share))
    put("vref_diode", VREF_DIODE[0], VREF_DIODE[1], VREF_DIODE[2], 1)
    put("vref_decap", *VREF_DECAP)
    put("cascode_diode", CASCODE_DIODE[0], CASCODE_DIODE[1], CASCODE_DIODE[2], 1)
    put("tail1", n_model, n_w, n_l, TAIL1_UNITS)
    put("tail2", n_model, n_w, n_l, TAIL2_UNITS)
    for role in ("fold1_source", "fold2_source", "fold3_source"):
        put(role, p_model, p_w, p_l, round(flow[role] / p_share))
    put("input_source", p_model, p_w, p_l, round(flow["ib0"] / p_share))

    # equal pairs of eq. (2), in moderate inversion
    for role in ("pair1", "pair2", "pair2_out"):
        put(role, "n", PAIR_FINGER[0], PAIR_FINGER[1], PAIR_FINGERS)

    # signal mirrors from their sigma and gm/Id or length targets
    for role, key, current in (("fold1_diode", "fold", flow["fold1"]), ("fold2_diode", "fold2", flow["fold2"]),
                               ("fold3_diode", "output", flow["fold3"]),
                               ("inv1_diode", "inv", flow["fold1"]), ("inv2_diode", "inv2", flow["fold2"]),
                               ("inv3_diode", "outinv", flow["fold3"]),
                               ("input_diode", "input", flow["ib0"]), ("pinv_diode", "pinv", flow["ib0"])):
        w, l = mirror_geometry(fits, key, current * i0)
        fingers = math.ceil(w / FINGER_MAX)
        w = max(snap(w / fingers), MIN_W)
        put(role, MIRRORS[key][0], w, l, fingers)
        put(role.replace("_diode", "_copy"), MIRRORS[key][0], w, l, fingers)
    output_copies(device)
    density = density_for(fits, CASCODE[0], "tt", CASCODE[1])
    put("cascode", CASCODE[0], snap(flow["ib0"] * i0 / (density * 1e-6) * CASCODE[2]), CASCODE[2], 1)

    # C1 and C2 from eqs. (7) and (20) at the large-signal frequency
    hand = corner_figures(fits, {"device": device}, "tt", 1.8, i0)
    target = 2 * math.pi * F_TARGET / CENTRING
    total = math.sqrt(hand["gm1"] * hand["gm2"]) / target
    capacitance = total - (hand["cz1"] + hand["cz2"] + hand["cx1"]) / 2
    unit = capacitance / (1 + WIRING_SHARE) / math.sqrt(C1_UNITS * C2_UNITS)
    side = math.sqrt(unit / MIM_DENSITY * 1e-12) * 1e6 - MIM_DW
    capacitor = {"c1_units": C1_UNITS, "c2_units": C2_UNITS, "w": snap(side), "l": snap(side)}

    sizes = {"bias": {"ibias_ua": round(i0 * 1e6, 4)}, "capacitor": capacitor,
             "allpass": {"c1_units": ALLPASS_UNITS}, "device": device}
    sizes["bias"]["ibias_low_ua"] = round(tuning_bias(fits, sizes, F_LOW) * 1e6, 3)
    sizes["bias"]["ibias_high_ua"] = round(tuning_bias(fits, sizes, F_HIGH) * 1e6, 3)
    return sizes


def output_copies(device):
    """The x2b copies at OUTPUT_GAIN of their diodes: fold3_out, the NMOS copy
    of fold 3, and inv3_copy; fold3_copy, the feed of inversion 3, stays 1:1."""
    num, den = OUTPUT_GAIN
    step = den * GRID
    for diode, copy, feed in (("fold3_diode", "fold3_out", "fold3_copy"), ("inv3_diode", "inv3_copy", None)):
        entry = device[diode]
        w = round(max(round(entry["w"] / step), math.ceil(MIN_W / step)) * step, 3)
        entry["w"] = w
        if feed:
            device[feed]["w"] = w
        device[copy] = {**entry, "w": round(w * num / den, 3)}


def mim_capacitance(w, l):
    """One MiM device of w by l um on the kit's typical card."""
    return MIM_DENSITY * (w + MIM_DW) * (l + MIM_DW)


def capacitance(sizes):
    """Hand values of C1 and C2 from the kit's typical MiM card."""
    cap = sizes["capacitor"]
    unit = mim_capacitance(cap["w"], cap["l"])
    return cap["c1_units"] * unit, cap["c2_units"] * unit


def wired(sizes):
    """C1 and C2 with the wiring that extraction adds to each."""
    return tuple(c * (1 + WIRING_SHARE) for c in capacitance(sizes))


def large_frequency(fits, sizes, corner, ibias):
    """Hand large-signal frequency from the pairs alone; the terminal
    capacitances are those of the nominal bias."""
    flow = currents()
    gm = []
    for role, side in (("pair1", flow["pair"]), ("pair2", flow["pair2"])):
        entry = sizes["device"][role]
        gm.append(Device(fits, "n", corner, entry["w"] * entry["fingers"], entry["l"], side * ibias).gm)
    nominal = corner_figures(fits, sizes, corner, 1.8, I0)
    c1, c2 = wired(sizes)
    return paper.f_osc_parasitic(gm[0], gm[1], c1, c2, nominal["cz1"], nominal["cz2"], nominal["cx1"]) * CENTRING


def tuning_bias(fits, sizes, frequency):
    """ibias that puts the hand large-signal frequency at tt on a target."""
    low, high = (share * I0 for share in TUNE_RANGE)
    offset = lambda ibias: large_frequency(fits, sizes, "tt", ibias) - frequency

    # the target must lie between the ends of the range
    ends = offset(low), offset(high)
    if not all(math.isfinite(end) for end in ends) or ends[0] * ends[1] > 0:
        raise SizingError(f"no ibias from {low * 1e6:g} uA to {high * 1e6:g} uA puts the hand "
                          f"frequency at {frequency / 1e6:g} MHz")

    ibias, result = optimize.brentq(offset, low, high, xtol=TUNE_XTOL, rtol=TUNE_RTOL, maxiter=TUNE_ITER,
                                    full_output=True, disp=False)
    if not result.converged:
        raise SizingError(f"the ibias for {frequency / 1e6:g} MHz does not settle in {TUNE_ITER} steps")
    return ibias


# ---------------------------------------------------------------------------
# hand figures
# ---------------------------------------------------------------------------
def corner_figures(fits, sizes, corner, vdd, ibias):
    """Hand figures of the sizing at one corner, supply and bias."""
    flow = currents()
    scale = ibias / I0
    table = sizes["device"]

    def dev(role, current):
        entry = table[role]
        return Device(fits, entry["model"], corner, entry["w"] * entry["fingers"], entry["l"], current * I0 * scale)

    pair1 = dev("pair1", flow["pair"])
    pair2 = dev("pair2", flow["pair2"])
    pair2_out = dev("pair2_out", flow["pair2"])
    fold1 = dev("fold1_copy", flow["fold1"])
    inv1 = dev("inv1_copy", flow["fold1"])
    input_copy = dev("input_copy", flow["ib0"])
    pinv = dev("pinv_copy", flow["ib0"])
    cascode_z = dev("cascode", flow["ib0"])
    cascode_x = dev("cascode", flow["fold1"])
    tail1 = dev("tail1", flow["tail1"])
    source = dev("input_source", flow["ib0"])
    out = {}

    # eq. (2) transconductances and the node conductances
    out["gm1"] = pair1.gm
    out["gm2"] = pair2.gm
    out["g1"] = pinv.gds + input_copy.gds * cascode_z.gds / cascode_z.gm
    out["g2"] = out["g1"] + inv1.gds + fold1.gds * cascode_x.gds / cascode_x.gm

    # terminal capacitances of eqs. (18) to (20)
    drain = lambda *devices: sum(part.w for part in devices) * DRAIN_PER_UM
    out["cz1"] = drain(pinv, cascode_z) + pair1.cgg / 2
    out["cz2"] = drain(pinv, cascode_z) + (pair2.cgg + pair2_out.cgg) / 2
    out["cx1"] = drain(inv1, cascode_x)
    if "capacitor" in sizes:
        c1, c2 = wired(sizes)
        c1t, c2t = c1 + out["cz1"], c2 + out["cz2"] + out["cx1"]
        out["c1t"], out["c2t"] = c1t, c2t
        out["eps"] = (out["gm2"] - out["gm1"] - out["g1"] - out["g2"] - out["gm1"] * (c2t - c1t) / c1t) / out["gm1"]
        out["f_eq9_hz"] = paper.f_osc(out["gm1"], out["gm2"], c1, c2)
        out["f_eq20_hz"] = paper.f_osc_parasitic(out["gm1"], out["gm2"], c1, c2, out["cz1"], out["cz2"], out["cx1"])

        # the schematic, which holds the drawn MiM units without their wiring
        drawn = capacitance(sizes)
        out["c1t_drawn"], out["c2t_drawn"] = drawn[0] + out["cz1"], drawn[1] + out["cz2"] + out["cx1"]
        out["f_drawn_hz"] = paper.f_osc_parasitic(out["gm1"], out["gm2"], *drawn, out["cz1"], out["cz2"], out["cx1"])
        out["f_large_hz"] = out["f_eq20_hz"] * CENTRING
        out["g2_over_wc2"] = out["g2"] / (2 * math.pi * out["f_eq20_hz"] * c2t)

    # supply: bias branches, both transconductors, the differencing unit
    branches = (4 + 2 * flow["fold1_source"] + 5 * flow["fold1"] + 2 * flow["fold2_source"] + 2 * flow["fold2"]
                + 2 * flow["fold3_source"] + 2 * flow["fold3"] + 6 * flow["ib0"])
    out["idd_ua"] = branches * ibias * 1e6

    # Ib0 against the expected peak input current
    out["ib0_ua"] = flow["ib0"] * ibias * 1e6
    out["peak_input_ua"] = PEAK_SHARE * flow["tail2"] / 2 * ibias * 1e6

    # headroom of the stacked branches
    out["headroom_pinv_v"] = vdd - dev("pinv_diode", flow["ib0"]).vgs - input_copy.vdsat
    out["headroom_inv_v"] = vdd - dev("inv1_diode", flow["fold1"]).vgs - fold1.vdsat
    out["headroom_tail_v"] = (strong_vgs(fits, "n", corner, VREF_DIODE[1], VREF_DIODE[2], ibias)
                              - pair1.vgs - tail1.vdsat)
    out["headroom_source_v"] = vdd - dev("fold1_diode", flow["fold1"]).vgs - source.vdsat
    return out


def loop_sigmas(fits, sizes):
    """Hand sigma of each loop copy and of eps (Ingle architecture, section 3.2)."""
    table = sizes["device"]
    flow = currents()

    def sigma(role, current):
        entry = table[role]
        part = Device(fits, entry["model"], "tt", entry["w"] * entry["fingers"], entry["l"], current * I0)
        return copy_sigma(fits, entry["model"], entry["w"], entry["l"], part.gm_id) / math.sqrt(entry["fingers"])

    # An x output averages its NMOS half (one fold copy) and its PMOS half
    # (a fold copy, then an inversion copy).
    def output(fold, inversion, current):
        return math.sqrt(2 * sigma(fold, current) ** 2 + sigma(inversion, current) ** 2) / 2

    tail = Device(fits, "n", "tt", NMOS_UNIT[1], NMOS_UNIT[2], NMOS_UNIT[3] * I0)
    area = NMOS_UNIT[1] * NMOS_UNIT[2]
    tail_sigma = tail.gm_id * avt(fits, "n", NMOS_UNIT[1]) * 1e-3 * math.sqrt(
        1 / (TAIL1_UNITS * area) + 1 / (TAIL2_UNITS * area))

    # gm follows the tail current as I^0.75 in moderate inversion
    terms = {"z2_pmos": sigma("pinv_copy", flow["ib0"]), "p_inversion": sigma("input_copy", flow["ib0"]),
             "z1_nmos": sigma("input_copy", flow["ib0"]),
             "x1a": output("fold1_copy", "inv1_copy", flow["fold1"]),
             "x2a": output("fold2_copy", "inv2_copy", flow["fold2"]), "tails": 0.75 * tail_sigma}
    return terms, math.sqrt(sum(value ** 2 for value in terms.values()))


# ---------------------------------------------------------------------------
# output
# ---------------------------------------------------------------------------
def dumps(sizes):
    lines = ["# " + "-" * 75,
             "# do_cdta.toml: DO-CDTA sizes, generated by ingle/design/sizing.py",
             "# " + "-" * 75, "",
             "# currents in uA, lengths in um",
             "[bias]"]
    for key, value in sizes["bias"].items():
        lines.append(f"{key:<13} = {value}")
    lines += ["", "[capacitor]"]
    for key, value in sizes["capacitor"].items():
        lines.append(f"{key:<8} = {value}")
    lines += ["", "[allpass]", f"c1_units = {sizes['allpass']['c1_units']}"]
    for role, entry in sizes["device"].items():
        lines += ["", f"[device.{role}]"]
        lines += [f'model   = "{entry["model"]}"', f"w       = {entry['w']}",
                  f"l       = {entry['l']}", f"fingers = {entry['fingers']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.sizing", description="size the DO-CDTA")
    parser.add_argument("--fits", type=Path, default=fit.OUT)
    parser.add_argument("--out", type=Path, default=SIZES)
    arguments = parser.parse_args(argv)
    try:
        fits = fit.load(arguments.fits)
        sizes = size(fits)
    except (fit.FitError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(dumps(sizes))
    terms, total = loop_sigmas(fits, sizes)
    print(f"wrote {arguments.out}; sigma(eps) = {total * 100:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
