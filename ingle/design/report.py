# ---------------------------------------------------------------------------
# report.py: sizing report from the ngspice check results
# ---------------------------------------------------------------------------
import argparse
import fractions
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import jinja2

from . import check, fit, model, paper, sizing

ROOT      = sizing.ROOT
RESULTS   = ROOT / "build" / "sizing" / "results.json"
OUT       = ROOT / "doc" / "sizing.rst"
TEMPLATES = Path(__file__).resolve().parent / "templates"

KEYS      = ("sizes", "loops", "transients", "step", "pz", "hand", "rows", "sigma_terms", "provenance",
             "agreement", "nodes", "eigen", "allpass", "mirror", "damped", "folds", "phase")
CORNERS   = ("tt", "ss_cold", "ff_hot")
LEVELS    = {"nominal": "nominal bias", "low": "low tuning end", "high": "high tuning end"}
EXTRA     = ("tt_1v62_nominal", "ff_hot_1v62_nominal", "ss_cold_1v8", "ff_hot_1v8",
             "tt_nominal_half", "ss_cold_nominal_half", "ff_hot_nominal_half", "tt_damped", "ss_cold_damped")
MODELS    = {"n": "nfet_01v8", "p": "pfet_01v8"}
CAPACITOR = "cap_mim_m3_1"
WIDTH     = 79
GLUED     = re.compile(r"(?<=\d) (?=[%a-zA-Z])| (?==)|(?<==) ")
NBSP      = "\N{NO-BREAK SPACE}"
ATTEMPTS  = ROOT / "design" / "attempts.toml"

# section 1 paragraphs, filled from facts()
DESIGN_TEXT = [
    "The DO-CDTA has the ports of Ingle architecture, section 3.1, and holds nfet_01v8 and pfet_01v8 "
    "devices only. Each transconductor is an NMOS pair whose drains fold into nfet_01v8 diodes fed by fixed "
    "PMOS sources. An x output is an NMOS copy of one fold diode, which sinks, and a PMOS copy of the other "
    "fold current, inverted once, which sources. Transconductor 1 has two inversions (x1a positive, x1b and "
    "x1c negative). Transconductor 2 holds two equal pairs on one tail of twice the current: the loop half "
    "drives x2a through its own fold and inversion, and the output half drives x2b (io2) through a fold and "
    "inversion that carry no other copy, so that io2 is copied from diode nodes of its own (Ingle "
    "architecture, section 3.5, rule 2). The copies into node 2, io1 and io2 are cascoded.",
    "The current differencing unit takes p and n into nfet_01v8 diodes fed by PMOS sources of Ib0. The p "
    "current is inverted once into a PMOS diode whose copies source into z1, z2 and z3, and the n current is "
    "copied by cascoded NMOS sinks, so each z node receives Ip - In (design review R1). The n diode is "
    "cascoded like its copies so that their drain voltages match. Vref and the cascode gate are set by narrow "
    "nfet_01v8 diodes fed from the PMOS reference. Ingle architecture, section 3.1, makes Vref with a replica "
    "of the pair and tail, but a replica tail in series with a current-source feed has no defined drain "
    "voltage, so a narrow diode stands in. Vref holds the reference gates of all three pairs, whose tails "
    "swing with nodes 1 and 2 and couple into it through their gate-source capacitance. An nfet_01v8 gate "
    "capacitor of {decap_area} therefore holds Vref (section 5 gives its effect).",
    "The folded outputs were chosen over the PMOS diode loads of Ingle architecture, section 3.1, because of "
    "headroom. At ss_cold the kit fit gives a pfet_01v8 Vsg of {vsg_ss_1} at 1 uA per square and {vsg_ss_2} at "
    "2 uA per square (gm/Id of {gmid_ss_1} and {gmid_ss_2}). Such a load would leave {drain_low} to "
    "{drain_high} at the pair drains at 1.62 V, against a pair gate near {vref_ss}. The fold holds the pair "
    "drains one nfet_01v8 Vgs above ground instead.",
    "The three pairs are equal in size, so gm2 tracks gm1 over every corner and inversion level. The "
    "start-up excess comes from C1 over C2 ({c1_units} and {c2_units} MiM units of {unit_w} um by {unit_l} um, "
    "{capacitance_1} and {capacitance_2} at tt) and from the mirror lags, and pair 1's tail of {tail1} units "
    "against the gm2 tail's {tail2} (a side current of {side1} against {side2} units) trims it. Halving the "
    "fingers of the loop half (the start-up fault) both halves its W and moves tail current to the output "
    "half. The mirrors are sized from a copy sigma and a gm/Id target each, with the Pelgrom width fit of "
    "section 3, and the two x2b copies of the io2 output are drawn at {output_gain} of their diodes' width.",
    "At the nominal ibias of {ibias} the oscillator draws {supply} at tt and {vdd} and runs at {f_tt} in the "
    "transient. The tuning ends of {ibias_low} and {ibias_high} give {f_tt_low} and {f_tt_high} at tt and "
    "1.8 V in the transient.",
    "Two start-up figures are reported. eps is the conductance form of Ingle architecture, section 3.2, from "
    "device gm and gds at the operating point. eps_eq is the growth rate 2 sigma / w of the dominant pole "
    "pair with every mirror pole, from the loop model of section 5 and, as a second simulation, from the "
    "loop admittance of the schematic (the inverse of the impedance matrix of an ngspice .ac with a current "
    "injected at node 1 and then at node 2). At tt and 1.8 V eps is {eps_tt} and the model eps_eq is "
    "{eps_eq_tt}, so the mirror lags and copy gains add {lag_tt}.",
]

# reasons of missed rows, filled from facts()
MISS_REASONS = {
    "eps_eq_floor": "The floor is 0.04 plus 1.65 times the sigma(eps) of the same condition. At the nominal "
                    "bias eps_eq runs from {eps_ss} (ss_cold) to {eps_ff} (ff_hot) and holds its floor. At the "
                    "low tuning end the copies enter weak inversion and sigma(eps) rises to {sigma_low}, so the "
                    "floor is missed there.",
    "eps_eq_ceiling": "eps_eq exceeds 0.2 at tt and ff_hot at the nominal bias and the high end ({eps_eq_tt} at "
                      "tt and 1.8 V, {eps_ff} at ff_hot and 1.98 V). At the high tuning end at ff_hot the model "
                      "gives {eps_ff_high} against {eps_ff_high_ac} from the loop admittance of the schematic.",
    "eps_eq_halved": "At the nominal bias and the low end eps_eq with the loop half halved lies between "
                     "{half_low} and {half_high}.",
    "phase_nominal": "The model phase error stays within 1.1 degrees at the nominal bias and the low end.",
    "phase_transient": "The 1.5 degree target of the sizing is tighter than the specification's 3 degrees, which "
                       "the transient meets at every corner.",
    "allpass_phase": "The phase at the pole gm1 / C1t saturates near {allpass_best} as C1 grows, because it "
                     "is set by the gains of x1a, x1c and the p path (0.93 to 0.99 of unity) and not by "
                     "their lags. A copy gain g moves the phase by about the difference of atan(g) from 45 "
                     "degrees.",
    "copy_sigma": "The copy lands over 3 % because its gm/Id at the operating point exceeds the sizing's target "
                  "at tt.",
    "copy_length": "The PMOS copies at nodes 1, 2 and io1 are neither 2 um long nor cascoded, because a longer "
                   "PMOS diode raises the Vsg that its NMOS feed must leave at ss_cold and 1.62 V. G1 and G2 "
                   "reach {g1_ff} and {g2_ff} at ff_hot and 1.62 V, under the 0.5 uS that the rule protects.",
    "headroom_low": "At the low tuning end the Vgs of the cascode-gate diode falls with the bias, and the "
                    "cascoded NMOS copies of the n input keep {cascode_low} above vdsat; the Vref diode leaves "
                    "the tail 1 device {tail_low}.",
    "headroom_high": "The cascode-gate diode is narrow, so its Vgs rises with the square root of the bias and "
                     "leaves its PMOS feed (mpc) {mpc_high} from vdsat at the high end. The loop still "
                     "oscillates there (model eps_eq {eps_tt_high}).",
    "headroom_high_ss": "At the high end at 1.62 V the PMOS inversion diodes need the most Vsg, and their NMOS "
                        "feeds and the cascode-gate feed mpc the most headroom.",
    "headroom_high_ff": "The cascode-gate diode's Vgs rises with the square root of the bias, and at ff_hot it "
                        "leaves its PMOS feed mpc {mpc_ff} from vdsat at the high end; the cascodes keep their "
                        "margins and the loop oscillates there (model eps_eq {eps_ff_1v62_high}).",
}

PREFIXES = {9: "G", 6: "M", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f"}


class ReportError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# numbers
# ---------------------------------------------------------------------------
def exponent(value, digits):
    """Decimal exponent of a value after rounding to its significant figures."""
    return int(f"{value:.{digits - 1}e}".split("e")[1])


def significant(value, digits=3, sign=False):
    plus = "+" if sign else ""
    if value == 0 or not math.isfinite(value):
        return f"{value:{plus}g}"
    decimals = max(digits - 1 - exponent(value, digits), 0)
    return f"{value:{plus}.{decimals}f}"


def engineering(value, unit, digits=3):
    """A value with the SI prefix that leaves 1 to 999 before it."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    group = min(max(exponent(value, digits) // 3 * 3, min(PREFIXES)), max(PREFIXES))
    rounded = float(f"{value:.{digits - 1}e}")
    return f"{significant(rounded / 10 ** group, digits)} {PREFIXES[group]}{unit}"


def percent(value):
    return f"{significant(value * 100)} %"


def degrees(value):
    return f"{significant(value, sign=True)} degrees"


def decibels(value):
    return f"{significant(value, sign=True)} dB"


def volts(value):
    return f"{value:.3f} V"


def microamps(value):
    return engineering(value * 1e-6, "A")


def millivolts(value):
    return engineering(value * 1e-3, "V")


def microns(value):
    return f"{value:g} um"


def supply(value):
    return f"{value:g} V"


# ---------------------------------------------------------------------------
# rows of the targets
# ---------------------------------------------------------------------------
def ranked(values, direction):
    """(condition, value) of a row from the worst value to the best."""
    measure = abs if direction == "magnitude" else (lambda value: value)
    return sorted(values.items(), key=lambda item: measure(item[1]), reverse=direction != "low")


# name, worse direction, format
TARGETS = {
    "eps_eq_floor":   ("eps_eq over its floor at every corner and tuning end", "low", significant),
    "eps_eq_ceiling": ("eps_eq at every corner and tuning end (ceiling)", "high", significant),
    "eps_eq_halved":  ("eps_eq with the gm2 pair halved, over -1.65 sigma", "high", significant),
    "phase_nominal":  ("Nominal phase error", "magnitude", degrees),
    "copy_sigma":     ("Sigma of one loop copy", "high", percent),
    "sigma_eps":      ("sigma(eps)", "high", percent),
    "g2_over_wc2":    ("G2 / (w C2)", "high", significant),
    "copy_length":    ("Copy length at nodes 1, 2 and io1", "low", microns),
    "ib0_peak":       ("Ib0 over the peak p and n current", "low", significant),
    "supply":         ("Supply current", "high", microamps),
    "step_rise":      ("Node 1 rise for a 1 uA step into p", "low", millivolts),
    "phase_transient": ("Phase error of the transient at 1.62 V", "magnitude", degrees),
    "allpass_phase":  ("All-pass phase at its pole (model)", "low", lambda value: f"{significant(value)} degrees"),
    "model_agreement": ("Loop model against the schematic", "high", significant),
    "headroom":       ("Saturation margin, ss_cold, nominal", "low", lambda value: engineering(value, "V")),
    "headroom_low":   ("Saturation margin, ss_cold, low end", "low", lambda value: engineering(value, "V")),
    "headroom_high":  ("Saturation margin, tt, high end", "low", lambda value: engineering(value, "V")),
    "headroom_high_ss": ("Saturation margin, ss_cold, high end", "low", lambda value: engineering(value, "V")),
    "headroom_high_tt": ("Saturation margin, tt, 1.62 V, high end", "low", lambda value: engineering(value, "V")),
    "headroom_high_ff": ("Saturation margin, ff_hot, 1.62 V, high end", "low",
                         lambda value: engineering(value, "V")),
}

# hand figures by row
HAND_FIGURES = {
    "g2_over_wc2": lambda hand: hand["g2_over_wc2"],
    "supply":      lambda hand: hand["idd_ua"],
    "ib0_peak":    lambda hand: hand["ib0_ua"] / hand["peak_input_ua"],
    "step_rise":   lambda hand: step_hand(hand) * 1e3,
}


def step_hand(hand):
    """Node 1 rise in volts of the step current over C1t."""
    return check.STEP_CURRENT * check.STEP_TIME / hand["c1t"]


def row_hand(row, where, hand_table):
    if isinstance(row["hand"], dict):
        return row["hand"].get(where, row["hand"].get(where.rsplit("_", 1)[0]))
    if row["key"] in HAND_FIGURES and where in hand_table:
        return HAND_FIGURES[row["key"]](hand_table[where])
    return None


def targets(results):
    table, misses = [], []
    for row in results["rows"]:
        name, direction, show = TARGETS.get(row["key"], (row["key"], "high", significant))
        order = ranked(row["values"], direction)
        where, value = order[0]
        hand = row_hand(row, where, results["hand"])
        table.append([name, row["target"], "" if hand is None else show(hand), show(value), where,
                      "met" if row["passed"] else "miss"])
        if not row["passed"]:
            text = f"*{name}* misses at {show(value)} ({where})."
            if row["note"]:
                text += f" The row also fails because {row['note']}."
            if row["key"] in MISS_REASONS:
                text += " " + MISS_REASONS[row["key"]].format(**facts(results))
            misses.append(text)
    return table, misses


# ---------------------------------------------------------------------------
# sections
# ---------------------------------------------------------------------------
def facts(results, fits=None):
    """Named figures of the prose, formatted."""
    sizes, loops, trans = results["sizes"], results["loops"], results["transients"]
    bias, unit, nominal = sizes["bias"], sizes["capacitor"], loops["tt_nominal"]
    rows = {row["key"]: row for row in results["rows"]}
    siemens = lambda value: engineering(value, "S")
    hertz = lambda value: engineering(value, "Hz")
    model_figure = lambda name, key: loops[name]["model"].get(key, float("nan"))
    decap = sizes["device"]["vref_decap"]
    halves = [model_figure(f"{label}_{level}_half", "eps_eq") for label in ("tt", "tt_1v62", "ss_cold", "ff_hot",
                                                                              "ff_hot_1v62")
              for level in ("nominal", "low")]
    allpass = [loops[name]["model"]["allpass_deg"] for name in loops if "allpass_deg" in loops[name]["model"]]
    out = {"c1_units": unit["c1_units"], "c2_units": unit["c2_units"], "unit_w": f"{unit['w']:g}",
           "unit_l": f"{unit['l']:g}", "capacitance_1": engineering(nominal["c1"], "F"),
           "capacitance_2": engineering(nominal["c2"], "F"), "ibias": microamps(bias["ibias_ua"]),
           "decap_area": f"{decap['fingers'] * decap['w'] * decap['l']:g} um2",
           "supply": microamps(nominal["idd_ua"]), "vdd": supply(nominal["vdd"]),
           "ibias_low": microamps(bias["ibias_low_ua"]), "ibias_high": microamps(bias["ibias_high_ua"]),
           "f_tt": hertz(trans["tt_nominal"]["freq_hz"]), "f_tt_low": hertz(trans["tt_low"]["freq_hz"]),
           "f_tt_high": hertz(trans["tt_high"]["freq_hz"]), "vref_ss": volts(loops["ss_cold_nominal"]["v_vref"]),
           "eps_tt": significant(nominal["eps"]), "eps_eq_tt": significant(model_figure("tt_nominal", "eps_eq")),
           "lag_tt": significant(model_figure("tt_nominal", "eps_eq") - nominal["eps"]),
           "eps_ss": significant(model_figure("ss_cold_nominal", "eps_eq")),
           "eps_ff": significant(model_figure("ff_hot_nominal", "eps_eq")),
           "eps_ff_high": significant(model_figure("ff_hot_high", "eps_eq")),
           "eps_ff_high_ac": significant(loops["ff_hot_high"].get("eps_eq", float("nan"))),
           "sigma_low": percent(model_figure("ss_cold_low", "sigma_eps")),
           "half_low": significant(min(halves)), "half_high": significant(max(halves)),
           "allpass_best": f"{significant(max(allpass))} degrees" if allpass else "",
           "g1_ff": siemens(loops["ff_hot_1v62_nominal"]["g1"]), "g2_ff": siemens(loops["ff_hot_1v62_nominal"]["g2"]),
           "tail_low": engineering(rows["headroom_low"]["values"].get("mt1_0", float("nan")), "V"),
           "mpc_high": engineering(rows["headroom_high"]["values"].get("mpc_0", float("nan")), "V"),
           "eps_tt_high": significant(model_figure("tt_high", "eps_eq")),
           "mpc_ff": engineering(rows["headroom_high_ff"]["values"].get("mpc_0", float("nan")), "V"),
           "eps_ff_1v62_high": significant(model_figure("ff_hot_1v62_high", "eps_eq")),
           "cascode_low": engineering(rows["headroom_low"]["values"].get("mz1_n_0", float("nan")), "V"),
           "tail1": sizes["device"]["tail1"]["fingers"], "tail2": sizes["device"]["tail2"]["fingers"],
           "side1": f"{sizes['device']['tail1']['fingers'] / 2:g}",
           "side2": f"{sizes['device']['tail2']['fingers'] / 4:g}",
           "output_gain": output_gain(sizes)}
    if fits is not None:
        vsg = {density: fit.figure(fits, "p", "ss_cold", "vgs", density) for density in (1, 2)}
        for density, value in vsg.items():
            out[f"vsg_ss_{density}"] = volts(value)
            out[f"gmid_ss_{density}"] = significant(fit.figure(fits, "p", "ss_cold", "gm_id", density))
        out["drain_low"] = volts(1.62 - vsg[2])
        out["drain_high"] = volts(1.62 - vsg[1])
    return out


def output_gain(sizes):
    """The x2b copies' width over their diodes', as a fraction."""
    device = sizes["device"]
    ratio = fractions.Fraction(device["fold3_out"]["w"] / device["fold3_diode"]["w"]).limit_denominator(16)
    return f"{ratio.numerator}/{ratio.denominator}"


def design(results, fits):
    values = facts(results, fits)
    return [text.format(**values) for text in DESIGN_TEXT]


def reference(figures):
    kprime = lambda name: engineering(figures[name] * 1e-6, "A/V2")
    megahertz = lambda name, digits=3: engineering(figures[name] * 1e6, "Hz", digits)
    femtofarads = lambda name: engineering(figures[name] * 1e-15, "F")
    span = lambda show, low, high: f"{show(low)} to {show(high)}"
    values = {"capacitance": engineering(paper.CAPACITANCE, "F"), "bias": engineering(paper.BIAS_CURRENT, "A"),
              "w_over_l": f"{paper.PAIR_W_OVER_L:g}", "gap": f"{significant(figures['paper_gap_pct'])} %",
              "explained": f"{significant(figures['paper_gap_explained_pct'])} %"}
    rows = [["k' implied by the hand frequency", kprime("paper_kprime_ua_v2")],
            ["k' implied by the simulated frequency", kprime("paper_kprime_simulated_ua_v2")],
            ["k' of a generic 0.35 um NMOS", span(kprime, "typical_kprime_low_ua_v2", "typical_kprime_high_ua_v2")],
            ["Eq. (9) frequency from the implied k'", megahertz("paper_f_eq9_mhz", 6)],
            ["Eq. (9) frequency from the generic k'",
             span(megahertz, "typical_f_eq9_low_mhz", "typical_f_eq9_high_mhz")],
            ["Estimated Cz1", femtofarads("estimate_cz1_ff")],
            ["Estimated Cz2", femtofarads("estimate_cz2_ff")],
            ["Estimated Cx1", femtofarads("estimate_cx1_ff")],
            ["Eq. (20) frequency with the estimates", megahertz("paper_f_eq20_mhz", 6)],
            ["Eq. (18) excess with the estimates", f"{significant(figures['paper_excess_eq18_ppm'])} ppm"],
            ["Simulated frequency of the paper", engineering(paper.F_SIMULATED, "Hz", 6)],
            ["Gap of eq. (9) above the simulated frequency", values["gap"]],
            ["Share of the gap explained by eq. (20)", values["explained"]]]
    return {"rows": rows, **values}


def pair_kprime(fits, results):
    """k' of pair 1 at its operating density at tt, against the hand u0 Cox."""
    pair = results["sizes"]["device"]["pair1"]
    side = sizing.currents()["pair"] * results["sizes"]["bias"]["ibias_ua"]
    density = side / (pair["fingers"] * pair["w"] / pair["l"])
    kp = fit.kprime(fits, "n", "tt", density)
    hand = fits["n"]["kp_hand"]
    return {"density": significant(density), "kp": engineering(kp, "A/V2"), "share": significant(kp / hand),
            "gm_high": f"{significant((math.sqrt(hand / kp) - 1) * 100)} %"}


def device_fits(fits, results):
    columns = [(kind, corner) for kind in MODELS for corner in CORNERS]
    kprime = [[f"{density:g}"] + [significant(fits[kind][corner]["kp_op"][index] * 1e6)
                                  for kind, corner in columns]
              for index, density in enumerate(fits["density"])]
    kprime.append(["kp_hand"] + [significant(fits[kind]["kp_hand"] * 1e6) for kind, _ in columns])
    pelgrom = []
    for kind in MODELS:
        for corner in CORNERS:
            a, b = sizing.pelgrom_coefficients(fits, kind, corner)
            table = fits[kind][corner]["pelgrom"]
            pelgrom.append([MODELS[kind], corner, table["section"], significant(table["avt_mv_um"]),
                            significant(a), significant(b)])
    sample = fits["n"]["tt"]["pelgrom"]
    return {"header": ["Density (uA per square)"] + [f"{MODELS[kind]} {corner}" for kind, corner in columns],
            "kprime": kprime, "pelgrom": pelgrom, "samples": sample["samples"], "pair": pair_kprime(fits, results),
            "sizes": ", ".join(f"{w:g} by {l:g}" for w, l in zip(sample["w_um"], sample["l_um"]))}


def operating_points(results):
    loops, hand = results["loops"], results["hand"]
    siemens = lambda value: engineering(value, "S")
    hertz = lambda value: engineering(value, "Hz")
    figures = [("gm1", "gm1", "gm1", siemens), ("gm2", "gm2", "gm2", siemens),
               ("G1", "g1", "g1", siemens), ("G2", "g2", "g2", siemens),
               ("eps, conductance form", "eps", "eps", significant),
               ("eps_eq, pole pair", None, "eps_eq", significant),
               ("Frequency (hand eq. (20), pole pair)", "f_eq20_hz", "pole_f_hz", hertz),
               ("Supply current", "idd_ua", "idd_ua", microamps),
               ("G2 / (w C2)", "g2_over_wc2", "g2_over_wc2", significant),
               ("V1, node 1", None, "v_node1", volts), ("V2, node 2", None, "v_node2", volts),
               ("Vref", None, "v_vref", volts)]
    tables = []
    for level, label in LEVELS.items():
        names = [f"{corner}_{level}" for corner in CORNERS]
        rows = []
        for title, hand_key, loop_key, show in figures:
            cells = []
            for name in names:
                cells.append(show(hand[name][hand_key]) if hand_key and name in hand else "")
                cells.append(show(loops[name][loop_key]) if loop_key in loops[name] else "undecided")
            rows.append([title] + cells)
        header = ["Figure"]
        for corner, name in zip(CORNERS, names):
            header += [f"{corner} hand", f"{corner}, {supply(loops[name]['vdd'])}"]
        tables.append({"label": label, "ibias": engineering(loops[names[0]]["ibias"], "A"),
                       "header": header, "rows": rows})
    extra = [[name, loops[name]["corner"], supply(loops[name]["vdd"]), loops[name]["variant"],
              significant(loops[name]["eps_eq"]), hertz(loops[name]["pole_f_hz"])] for name in EXTRA]
    return {"tables": tables, "extra": extra}


def transients(results):
    runs = results["transients"]
    figures = [("Corner", lambda run: run["corner"]), ("Supply voltage", lambda run: supply(run["vdd"])),
               ("ibias", lambda run: engineering(run["ibias"], "A")),
               ("Frequency", lambda run: engineering(run["freq_hz"], "Hz")),
               ("Phase minus 90 degrees, fit", lambda run: degrees(run["phase_dev_deg"])),
               ("Phase minus 90 degrees, zero crossings", lambda run: degrees(run["phase_zc_deg"] - 90)),
               ("Amplitude ratio io1 / io2", lambda run: decibels(run["amp_ratio_db"])),
               ("THD of io1", lambda run: f"{significant(run['thd_io1_pct'])} %"),
               ("THD of io2", lambda run: f"{significant(run['thd_io2_pct'])} %"),
               ("V1 amplitude", lambda run: engineering(run["v1_amp_v"], "V")),
               ("V2 amplitude", lambda run: engineering(run["v2_amp_v"], "V")),
               ("p current at rest", lambda run: microamps(run["ip_rest_ua"])),
               ("p current peak", lambda run: microamps(run["ip_peak_ua"])),
               ("Ib0 margin at p", lambda run: significant(run["ip_margin"])),
               ("n current at rest", lambda run: microamps(run["in_rest_ua"])),
               ("n current peak", lambda run: microamps(run["in_peak_ua"])),
               ("Ib0 margin at n", lambda run: significant(run["in_margin"])),
               ("Supply current", lambda run: microamps(run["idd_ua"]))]
    return {"header": ["Figure"] + list(runs),
            "rows": [[title] + [show(run) for run in runs.values()] for title, show in figures]}


# loop copy names
COPIES = {
    "z1_nmos":     "z1 NMOS copy of the n input",
    "z2_pmos":     "z2 PMOS copy of the p inversion",
    "p_inversion": "p input inversion",
    "x1a":         "x1a output, combined",
    "x1a_nmos":    "x1a NMOS fold copy",
    "x1a_pmos":    "x1a PMOS inversion copy",
    "x2a":         "x2a output, combined",
    "x2a_nmos":    "x2a NMOS fold copy",
    "x2a_pmos":    "x2a PMOS inversion copy",
    "tails":       "gm2 over gm1 from the tails",
}


def mismatch(results):
    terms = results["sigma_terms"]
    rows = {row["key"]: row for row in results["rows"]}
    copies = rows["copy_sigma"]["values"]
    names = []
    for name in terms:
        names += [name] + [copy for copy in copies if copy.startswith(name + "_") and copy not in terms]
    names += [copy for copy in copies if copy not in names]
    table = [[COPIES.get(name, name), percent(terms[name]) if name in terms else "",
              percent(copies[name]) if name in copies else ""] for name in names]
    table.append(["sigma(eps)", percent(rows["sigma_eps"]["values"]["tt_nominal"]), ""])
    return {"rows": table, "target": rows["copy_sigma"]["target"]}


def headroom(results):
    blocks = []
    for row in results["rows"]:
        if row["key"].startswith("headroom"):
            where = row["target"].split(" at ", 1)[-1]
            blocks.append({"where": where, "rows": [[device, engineering(value, "V")]
                                                     for device, value in row["values"].items()]})
    return blocks


def listing(words):
    """Words joined as a list in a sentence."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def condition(entry):
    return f"{entry['corner']} ({supply(entry['vdd'])})"


# share of its rest current that a fold holding steady keeps over the sweep
STEADY = 0.99


def fold_currents(results):
    """Table and sentences of the fold sweep."""
    data = results["folds"]
    cases = data["cases"]
    rows, groups = [], {}
    for case in cases.values():
        for fold, entry in case["folds"].items():
            rows.append([case["corner"], supply(case["vdd"]), fold, significant(entry["rest_ua"]),
                         significant(entry["least_ua"]), significant(entry["full_ua"]),
                         "starved" if fold in case["starved"] else "held"])
        groups.setdefault(tuple(case["starved"]), []).append(condition(case))
    findings = []
    for folds, where in groups.items():
        place = "every condition of the table" if len(groups) == 1 else listing(where)
        if folds:
            verb = "is" if len(folds) == 1 else "are"
            findings.append(f"{listing(folds)} {verb} starved at {place}.")
        else:
            findings.append(f"No fold is starved at {place}.")
    case = min(cases.values(), key=lambda entry: entry["folds"][entry["weakest"]]["least_ua"])
    least = case["folds"][case["weakest"]]
    findings.append(f"The least current within the swing is {microamps(least['least_ua'])}, that of "
                    f"{case['weakest']} at {case['corner']} and {supply(case['vdd'])}, against "
                    f"{microamps(least['rest_ua'])} at rest.")
    steady = [fold for fold in next(iter(cases.values()))["folds"]
              if all(case["folds"][fold]["full_ua"] >= STEADY * case["folds"][fold]["rest_ua"]
                     for case in cases.values())]
    if steady:
        verb, their = ("stays", "its") if len(steady) == 1 else ("stay", "their")
        findings.append(f"{listing(steady)} {verb} within {round((1 - STEADY) * 100):g} % of {their} rest current "
                        f"over the whole sweep, because node 1, which {their} pair senses, is held.")
    return {"rows": rows, "findings": " ".join(findings), "swing": engineering(data["swing_v"], "V"),
            "sweep": engineering(data["sweep_v"], "V"), "share": f"{data['share']:g}", "run": data["swing_run"]}


# copy pairs of the phase split
PAIRS = {"z_pmos": "z2 and z3, PMOS", "z_nmos": "z2 and z3, NMOS", "x_nmos": "x1b and x1c, NMOS",
         "x_pmos": "x1b and x1c, PMOS"}


def phase_split(results):
    """Tables and figures of the phase split and its hand estimate."""
    runs = results["phase"]
    rows, pairs = [], []
    for entry in runs.values():
        rows.append([entry["corner"], supply(entry["vdd"]), engineering(entry["freq_hz"], "Hz"),
                     significant(entry["nominal_deg"], sign=True), significant(entry["nominal_db"], sign=True),
                     significant(entry["mean_deg"], sign=True), significant(entry["sigma_deg"]),
                     significant(entry["estimate_deg"]), significant(entry["ratio"])])
        for label, pair in entry["pairs"].items():
            pairs.append([entry["corner"], f"{PAIRS.get(label, label)} ({', '.join(pair['devices'])})", pair["gate"],
                          significant(pair["gm_id"]), percent(pair["copy_sigma"]), significant(pair["gain_share"]),
                          percent(pair["gain_sigma"]), f"{pair['weight']:g}"])
    shares = [pair["gain_share"] for entry in runs.values() for pair in entry["pairs"].values()]
    plain = [entry["estimate_plain_deg"] / entry["sigma_deg"] for entry in runs.values()]
    ratios = [entry["ratio"] for entry in runs.values()]
    apart = [condition(entry) for entry in runs.values() if not entry["agrees"]]
    bounds = check.PHASE_AGREEMENT
    if apart:
        verdict = (f"The estimate lies outside {bounds[0]:g} to {bounds[1]:g} times the .ac sigma at "
                   f"{listing(apart)}.")
    else:
        verdict = (f"The estimate lies within {bounds[0]:g} to {bounds[1]:g} times the .ac sigma at every corner "
                   f"({significant(min(ratios))} to {significant(max(ratios))}).")
    return {"rows": rows, "pairs": pairs, "samples": len(next(iter(runs.values()))["samples"]),
            "current": engineering(check.PHASE_CURRENT, "A"), "share_low": significant(min(shares)),
            "share_high": significant(max(shares)), "plain_low": significant(min(plain)),
            "plain_high": significant(max(plain)), "verdict": verdict}


def schematic(results):
    step, pz = results["step"], results["pz"]
    hand = step_hand(results["hand"]["tt_nominal"])
    rows = [["V1 before the step", volts(step["v_before"])],
            [f"V1 {engineering(check.STEP_TIME, 's', 2)} after the step", volts(step["v_after"])],
            ["Rise, simulated", millivolts(step["step_rise_mv"])],
            ["Rise, hand (step current times time over C1t)", engineering(hand, "V")]]
    return {"rows": rows, "converged": bool(pz["converged"]), "reason": pz["reason"], "poles": len(pz["poles"])}


def size_table(results):
    table = results["sizes"]
    rows = [[role, MODELS[entry["model"]], f"{entry['w']:g}", f"{entry['l']:g}", str(entry["fingers"])]
            for role, entry in table["device"].items()]
    unit = table["capacitor"]
    rows.append(["C1, C2 and all-pass C1 unit", CAPACITOR, f"{unit['w']:g}", f"{unit['l']:g}",
                 f"{unit['c1_units']}, {unit['c2_units']} and {table['allpass']['c1_units']}"])
    return rows


def loop_model(results):
    """Tables of the loop model section."""
    loops = results["loops"]
    rows = []
    for label, _, _ in model.SUPPLIES:
        for level in LEVELS:
            name = f"{label}_{level}"
            entry, half = loops[name], loops[name + "_half"]
            figures = entry["model"]
            if "eps_eq" not in figures:
                rows.append([name, "failed", "", "", "", "", "", ""])
                continue
            ac = significant(entry["eps_eq"], sign=True) if "eps_eq" in entry else "undecided"
            halved = significant(half["model"]["eps_eq"], sign=True) if "eps_eq" in half["model"] else "failed"
            rows.append([name, engineering(figures["freq_hz"], "Hz"), significant(figures["eps_eq"], sign=True), ac,
                         halved, percent(figures["sigma_eps"]), significant(figures["phase_dev_deg"], sign=True),
                         significant(figures["allpass_deg"])])
    agreement = [[entry["kind"], entry["condition"], significant(entry["model"], 4),
                  significant(entry["schematic"], 4), entry["bound"], "agrees" if entry["agrees"] else "differs"]
                 for entry in results["agreement"]]
    node_rows = []
    for node, entry in sorted(results["nodes"].items(), key=lambda item: item[1]["pole_hz"]):
        for copy_name, (gain, k1, k2) in entry["copies"].items():
            node_rows.append([node, copy_name, engineering(entry["pole_hz"], "Hz"), significant(abs(gain)),
                              significant(k1), significant(k2)])
    terms = loops["tt_nominal"]["model"]["sigma_terms"]
    largest = sorted(terms.items(), key=lambda item: -abs(item[1]))[:8]
    sigma_rows = [[name, percent(abs(value))] for name, value in largest]
    mirror = results["mirror"]
    return {"rows": rows, "agreement": agreement, "nodes": node_rows, "sigma": sigma_rows,
            "mirror": {"node": mirror["node"], "copy": mirror["copy"], "condition": mirror["condition"]},
            "attempts": attempts(), "allpass_units": results["sizes"]["allpass"]["c1_units"]}


def attempts():
    """Rows of the recorded sizing attempts at ss_cold and 1.62 V."""
    try:
        table = tomllib.loads(ATTEMPTS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {ATTEMPTS}: {error}") from None
    rows = []
    for entry in table.get("attempt", []):
        rows.append([str(entry["number"]), entry["choice"], significant(entry["eps_eq_model"], sign=True),
                     significant(entry["eps_eq_schematic"], sign=True), significant(entry["eps_eq_halved"], sign=True),
                     f"{significant(entry['sigma_eps_pct'])} %", significant(entry["phase_dev_deg"], sign=True),
                     microamps(entry["supply_ua_1v8_worst"]), entry["outcome"]])
    if not rows:
        raise ReportError(f"{ATTEMPTS} records no attempt")
    return {"rows": rows, "run": table["run"], "population": population(table)}


def population(table):
    """Rows of the recorded population attempts after extraction."""
    rows = []
    for entry in table.get("population", []):
        supply = microamps(entry["supply_ua"]) if "supply_ua" in entry else "not run"
        if "supply_mean_ua" in entry:
            supply += f" (mean {microamps(entry['supply_mean_ua'])}, sigma {microamps(entry['supply_sigma_ua'])})"
        rows.append([str(entry["number"]), entry["choice"],
                     " / ".join(significant(entry[f"phase_{corner}_deg"], sign=True)
                                for corner in ("tt", "ss_cold", "ff_hot")),
                     entry.get("started", "not run"),
                     significant(entry["phase_mean_deg"], sign=True) if "phase_mean_deg" in entry else "not run",
                     significant(entry["phase_sigma_deg"]) if "phase_sigma_deg" in entry else "not run",
                     supply, entry["outcome"]])
    if not rows:
        raise ReportError(f"{ATTEMPTS} records no population attempt")
    return {"rows": rows, "run": table["population_run"]}


# ---------------------------------------------------------------------------
# rendering
# ---------------------------------------------------------------------------
def load(path):
    try:
        results = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ReportError(f"{path} is garbled: {error}") from None
    if not isinstance(results, dict):
        raise ReportError(f"{path} is garbled: it holds no table of results")
    for key in KEYS:
        if key not in results:
            raise ReportError(f"{path} has no key {key!r}")
    return results


def paragraph(text):
    """Text filled to the page width, each number on the line of its unit."""
    glued = GLUED.sub(NBSP, text)
    return textwrap.fill(glued, WIDTH, break_long_words=False, break_on_hyphens=False).replace(NBSP, " ")


def render(results, fits, figures, origin, name):
    table, misses = targets(results)
    context = {"name": name, "design_text": design(results, fits), "provenance": origin,
               "paper": reference(figures), "fits": device_fits(fits, results), "targets": table, "misses": misses,
               "operating": operating_points(results), "transients": transients(results),
               "mismatch": mismatch(results), "headroom": headroom(results), "folds": fold_currents(results),
               "phase": phase_split(results), "schematic": schematic(results),
               "sizes": size_table(results), "model": loop_model(results)}
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["paragraph"] = paragraph
    environment.filters["literal"] = lambda text: f"``{text}``"
    return environment.get_template("sizing.rst.j2").render(**context).rstrip("\n") + "\n"


def report(results_path=RESULTS, out=OUT, fits_path=fit.OUT):
    results = load(results_path)
    fits = fit.load(fits_path)
    try:
        text = render(results, fits, paper.reproduce(), results["provenance"], Path(out).name)
    except KeyError as error:
        raise ReportError(f"{results_path} has no key {error}") from None
    except (TypeError, AttributeError, ValueError) as error:
        raise ReportError(f"{results_path} is garbled: {error}") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.report", description="write the sizing report")
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    try:
        report(arguments.results, arguments.out)
    except (ReportError, fit.FitError, jinja2.TemplateError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
