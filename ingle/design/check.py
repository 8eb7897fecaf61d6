# ---------------------------------------------------------------------------
# check.py: sizing targets against ngspice at every corner
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from netlist import cells

from ingle.measure import waves

from . import eigen, fit, loop, model, nodes, sizing, spice

ROOT    = spice.ROOT
WORKDIR = ROOT / "build" / "sizing"

# Nodes 1 and 2 must leave every device that is meant to saturate this much
# above its vdsat at ss_cold and 1.62 V.
SATURATION_MARGIN = 0.05

# transient length in cycles of the expected frequency, and the cycles fitted
TRAN_CYCLES  = 60
FIT_CYCLES   = 20
POINTS_CYCLE = 200
KICK         = 0.1e-6

# Devices that need not saturate: diodes, and the bias mirror copies
# whose drains sit on a diode.
DIODES = re.compile(r"^(mb|mpb|mr|md|mc|mk\w+|mq\w+|mdp|mdn|mqp)_0$")

# sizing targets
EPS_FLOOR      = 0.04
EPS_SIGMAS     = 1.65
EPS_CEILING    = 0.20
PHASE_NOMINAL  = 1.5
ALLPASS_PHASE  = 88.0
COPY_SIGMA     = (0.015, 0.030)
G2_WC2         = 0.02
COPY_LENGTH    = 2.0
IB0_PEAK       = 1.5
SUPPLY         = 100.0
SUPPLY_GOAL    = 75.0

# the differencing unit's step: 1 uA into p, read 0.4 us later
STEP_CURRENT   = 1e-6
STEP_TIME      = 0.4e-6


# fold sweep of node 2 about its rest, at these loop conditions; a fold
# under FOLD_SHARE of its rest current within the swing is starved
FOLD_CASES   = ("tt_nominal", "ss_cold_nominal", "ff_hot_nominal", "ff_hot_1v62_nominal")
FOLD_DIODES  = re.compile(r"^mk\w+_0$")
FOLD_SWEEP   = 0.35
FOLD_STEP    = 5e-3
FOLD_SHARE   = 0.5
FOLD_FIGURES = ("rest_ua", "least_ua", "full_ua")

# Node 2 peaked 0.199 to 0.307 V from its rest on the extracted oscillator
# (tran bench, nominal sample, 1.62 V to 1.98 V) in signoff run
# signoff/qosc.toml on the sizes of population attempt 13, and the largest
# peak is taken at every corner.
NODE2_SWING     = 0.31
NODE2_SWING_RUN = "the extracted oscillator of signoff run signoff/qosc.toml on the sizes of population attempt 13"

# phase split at 1.62 V: (transient, loop condition), current into node 1,
# mismatch seeds and the bounds of the estimate over the .ac sigma
PHASE_CASES     = (("tt_1v62", "tt_1v62_nominal"), ("ss_cold_1v62", "ss_cold_nominal"),
                   ("ff_hot_1v62", "ff_hot_1v62_nominal"))
PHASE_CURRENT   = 1e-9
PHASE_SEEDS     = tuple(range(1, 41))
PHASE_AGREEMENT = (0.6, 1.6)

# Copy pairs that io1 repeats from node 2, with the weight of each pair's
# gain sigma on the phase sigma. Ip is in phase with V2 and weighs 1. In and
# the x1b current carry gm1 V1, which lies 45 degrees from V2, and weigh
# 1/2, and each half of an x output carries half of gm1 V1.
COPY_PAIRS = {"z_pmos": ("mz2_p", "mz3_p", 1.0), "z_nmos": ("mz2_n", "mz3_n", 0.5),
              "x_nmos": ("mx1b_n", "mx1c_n", 0.25), "x_pmos": ("mx1b_p", "mx1c_p", 0.25)}


# run and source paths named in the report
COMMAND = "make sizing"
STEPS   = ("python -m ingle.design.sizing", "python -m netlist.cells", "python -m benches.render",
           "python -m ingle.design.check", "python -m ingle.design.report")
SOURCES = ("ingle", "design", "netlist", "benches", "signoff")


class CheckError(RuntimeError):
    pass


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckError(f"git {' '.join(arguments)} failed: {error}") from None
    return done.stdout


def provenance():
    """The commit of the run, and the source paths that differ from it."""
    status = git("status", "--porcelain", "--", *SOURCES).splitlines()
    changed = [line[3:].split(" -> ")[-1] for line in status if line]
    return {"command": COMMAND, "steps": STEPS, "commit": git("rev-parse", "--short", "HEAD").strip(),
            "changed": changed}


# ---------------------------------------------------------------------------
# conditions
# ---------------------------------------------------------------------------
def transients(corners, sizes):
    bias = sizes["bias"]
    found = [(f"{name}_1v62", corners[name].at(1.62), bias["ibias_ua"] * 1e-6) for name in ("tt", "ss_cold", "ff_hot")]
    for level, key in (("nominal", "ibias_ua"), ("low", "ibias_low_ua"), ("high", "ibias_high_ua")):
        found.append((f"tt_{level}", corners["tt"], bias[key] * 1e-6))
    return found


def table_names(variant="whole"):
    """Conditions of the model table, whole or with the gm2 pair halved."""
    suffix = "" if variant == "whole" else "_half"
    return [f"{label}_{level}{suffix}" for label, _, _ in model.SUPPLIES for level, _ in model.LEVELS]


# ---------------------------------------------------------------------------
# operating-point figures
# ---------------------------------------------------------------------------
def op_figures(figures, sizes, unit_capacitance):
    """eps, G1, G2 and the terminal capacitances from one operating point."""
    dev = lambda name: loop.device(figures, name)
    table = sizes["device"]
    pair = lambda first, second, role: table[role]["fingers"] * (dev(first)["gm"] + dev(second)["gm"]) / 2
    gm1 = pair("m1a_0", "m1b_0", "pair1")
    gm2 = pair("m2a_0", "m2b_0", "pair2")
    # a PMOS copy of several fingers counts each finger; the NMOS copies are
    # one finger under their cascode
    fingers = lambda role: table[role]["fingers"]
    g1 = fingers("pinv_copy") * abs(dev("mz1_p_0")["gds"]) + loop.stack_conductance(dev("mz1_n_0"), dev("mz1_c_0"))
    g2 = (fingers("pinv_copy") * abs(dev("mz2_p_0")["gds"]) + loop.stack_conductance(dev("mz2_n_0"), dev("mz2_c_0"))
          + fingers("inv1_copy") * abs(dev("mx1b_p_0")["gds"])
          + loop.stack_conductance(dev("mx1b_n_0"), dev("mx1b_c_0")))
    c1 = unit_capacitance * sizes["capacitor"]["c1_units"]
    c2 = unit_capacitance * sizes["capacitor"]["c2_units"]
    cz1 = (fingers("pinv_copy") * dev("mz1_p_0")["cdd"] + dev("mz1_c_0")["cdd"]
           + table["pair1"]["fingers"] * dev("m1a_0")["cgg"] / 2)
    cz2 = (fingers("pinv_copy") * dev("mz2_p_0")["cdd"] + dev("mz2_c_0")["cdd"]
           + table["pair2"]["fingers"] * dev("m2a_0")["cgg"] / 2
           + table["pair2_out"]["fingers"] * dev("m3a_0")["cgg"] / 2)
    cx1 = fingers("inv1_copy") * dev("mx1b_p_0")["cdd"] + dev("mx1b_c_0")["cdd"]
    c1t, c2t = c1 + cz1, c2 + cz2 + cx1
    eps = (gm2 - gm1 - g1 - g2 - gm1 * (c2t - c1t) / c1t) / gm1
    out = {"gm1": gm1, "gm2": gm2, "g1": g1, "g2": g2, "c": c1, "c1": c1, "c2": c2, "cz1": cz1, "cz2": cz2,
           "cx1": cx1, "c1t": c1t, "eps": eps}
    if "pole_f_hz" in figures:
        out["g2_over_wc2"] = g2 / (2 * math.pi * figures["pole_f_hz"] * c2t)
    return out


def saturation(figures, fets):
    """{device: |vds| - |vdsat|} of the devices that must saturate."""
    margins = {}
    for name in fets["n"] + fets["p"]:
        if DIODES.match(name):
            continue
        part = loop.device(figures, name)
        margins[name] = abs(part["vds"]) - abs(part["vdsat"])
    return margins


def copy_sigmas(fits, sizes, figures):
    """Sigma of each loop copy from its operating gm/Id and the Pelgrom fit."""
    table = sizes["device"]
    out = {}
    for label, name, role in (("z1_nmos", "mz1_n_0", "input_copy"), ("z2_pmos", "mz2_p_0", "pinv_copy"),
                              ("p_inversion", "mip_0", "input_copy"), ("x1a_nmos", "mx1a_n_0", "fold1_copy"),
                              ("x1a_pmos", "mx1a_p_0", "inv1_copy"), ("x2a_nmos", "mx2a_n_0", "fold2_copy"),
                              ("x2a_pmos", "mx2a_p_0", "inv2_copy")):
        part = loop.device(figures, name)
        entry = table[role]
        out[label] = (sizing.copy_sigma(fits, entry["model"], entry["w"], entry["l"], part["gm"] / abs(part["id"]))
                      / math.sqrt(entry["fingers"]))
    return out


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def run_transients(fits, sizes, corners, workdir, nets):
    jobs, meta = [], []
    for name, corner, ibias in transients(corners, sizes):
        expected = sizing.large_frequency(fits, sizes, model.fit_corner(corner), ibias)
        period = 1 / expected
        body = spice.deck("tran", {**nets, "IBIAS": f"{ibias:.6g}", "KICK": f"{KICK:g}",
                                  "TSTEP": f"{period / POINTS_CYCLE:.4g}", "TSTOP": f"{TRAN_CYCLES * period:.4g}",
                                  "TMAX": f"{period / POINTS_CYCLE:.4g}"})
        folder = Path(workdir) / "tran" / name
        jobs.append((body, folder, corner, {"title": "transient", "figures": ("tran_done",)}))
        meta.append((name, corner, ibias, folder))
    found = {}
    for (name, corner, ibias, folder), _ in zip(meta, spice.run_all(jobs)):
        t, data = waves.read_wrdata(folder / "wave.txt", ("v1", "v2", "io1", "io2", "idd", "ip", "in"))
        quad = waves.quadrature(t, data["io1"], data["io2"], FIT_CYCLES)
        entry = {"corner": corner.name, "vdd": corner.vdd, "ibias": ibias, "freq_hz": quad.freq,
                 "phase_deg": quad.phase_deg, "phase_dev_deg": quad.phase_deg - 90.0,
                 "phase_zc_deg": quad.phase_zc_deg, "amp_ratio_db": quad.amp_ratio_db,
                 "thd_io1_pct": quad.thd_a_pct, "thd_io2_pct": quad.thd_b_pct}
        for node in ("v1", "v2"):
            fitted = waves.fit_fundamental(t, data[node], quad.freq, FIT_CYCLES, refine=False)
            entry[f"{node}_amp_v"] = fitted.amplitude
        for pin in ("ip", "in"):
            low, high = waves.peaks(t, data[pin], FIT_CYCLES)
            rest = waves.fit_fundamental(t, data[pin], quad.freq, FIT_CYCLES, refine=False).offset
            entry[f"{pin}_rest_ua"] = rest * 1e6
            entry[f"{pin}_peak_ua"] = max(rest - low, high - rest) * 1e6
            entry[f"{pin}_margin"] = rest / max(rest - low, high - rest)
        entry["idd_ua"] = waves.fit_fundamental(t, data["idd"], quad.freq, FIT_CYCLES, refine=False).offset * 1e6
        found[name] = entry
    return found


def run_step(sizes, corners, workdir, nets):
    corner = corners["tt"]
    unit = sizes["capacitor"]
    c1 = "\n".join(f"Xc1_{i} z1 0 sky130_fd_pr__cap_mim_m3_1 w={unit['w']} l={unit['l']}"
                   for i in range(unit["c1_units"]))
    body = spice.deck("step", {"DO_CDTA": nets["DO_CDTA"], "IBIAS": f"{sizes['bias']['ibias_ua'] * 1e-6:.6g}",
                              "VHOLD": f"{corner.vdd / 2:g}", "C1": c1})
    return spice.run(body, Path(workdir) / "step", corner, title="differencing sign", figures=("step_rise_mv",))


def run_pz(sizes, corners, workdir, nets):
    """ngspice .pz of the oscillator: its poles, and whether it converged."""
    corner = corners["tt"]
    folder = Path(workdir) / "pz"
    body = spice.deck("pz", {**nets, "IBIAS": f"{sizes['bias']['ibias_ua'] * 1e-6:.6g}"})
    try:
        spice.run(body, folder, corner, title="pole-zero")
    except spice.SpiceError as error:
        return {"converged": False, "reason": str(error), "poles": []}
    log = (folder / "run.out").read_text()
    poles = [complex(float(real), float(imag)) for real, imag in
             re.findall(r"^pole\(\d+\) = (\S+?),\s*(\S+)", log, re.M)]
    stalled = "iteration limit reached" in log
    return {"converged": bool(poles) and not stalled,
            "reason": "ngspice reached its pole-zero iteration limit" if stalled else "",
            "poles": [[pole.real, pole.imag] for pole in poles]}


def unit_capacitance(figures):
    try:
        return figures["c_unit"]
    except KeyError:
        raise CheckError("the loop run printed no capacitor unit value") from None


# ---------------------------------------------------------------------------
# fold currents against the node 2 voltage
# ---------------------------------------------------------------------------
def fold_figures(printed, folds):
    """{fold: {rest_ua, least_ua, full_ua}} of the fold bench's figures."""
    found = {}
    for fold in folds:
        missing = [key for key in FOLD_FIGURES if f"{fold}_{key}" not in printed]
        if missing:
            raise CheckError(f"the fold bench printed no {', '.join(f'{fold}_{key}' for key in missing)}")
        found[fold.removesuffix("_0")] = {key: printed[f"{fold}_{key}"] for key in FOLD_FIGURES}
    return found


def starved(folds, share=FOLD_SHARE):
    """Folds whose least current within the swing falls under a share of
    their rest current."""
    return [name for name, entry in folds.items() if entry["least_ua"] < share * entry["rest_ua"]]


def weakest(folds):
    """The fold with the least current within the swing."""
    if not folds:
        raise CheckError("the fold bench holds no fold")
    return min(folds, key=lambda name: folds[name]["least_ua"])


def run_folds(loops, corners, workdir, nets):
    """Fold currents of the DO-CDTA alone, node 2 swept about its rest."""
    top = nodes.topology(nets["DO_CDTA"])
    pins = nodes.instance_map(nets["QOSC"], top["ports"])
    if (pins["z1"], pins["z2"]) != ("node1", "node2"):
        raise CheckError(f"the oscillator puts z1 and z2 on {pins['z1']} and {pins['z2']}, not node1 and node2")
    folds = [name for name in loop.groups(nets["DO_CDTA"])["n"] if FOLD_DIODES.match(name)]
    jobs, meta = [], []
    for name in FOLD_CASES:
        entry = loops[name]
        corner = corners[entry["corner"]].at(entry["vdd"])
        rest = entry["v_vref"]
        body = spice.deck("fold", {"DO_CDTA": nets["DO_CDTA"], "IBIAS": f"{entry['ibias']:.6g}",
                                   "PINS": " ".join(pins[port] for port in top["ports"]),
                                   "V1": f"{entry['v_node1']:.6g}", "V2": f"{rest:.6g}",
                                   "FOLDS": " ".join(folds), "SWEEP_LOW": f"{rest - FOLD_SWEEP:.6g}",
                                   "SWEEP_HIGH": f"{rest + FOLD_SWEEP:.6g}", "SWEEP_STEP": f"{FOLD_STEP:g}",
                                   "SWING_LOW": f"{rest - NODE2_SWING:.6g}",
                                   "SWING_HIGH": f"{rest + NODE2_SWING:.6g}"})
        figures = [f"{fold}_{key}" for fold in folds for key in FOLD_FIGURES]
        jobs.append((body, Path(workdir) / "fold" / name, corner, {"title": "fold currents", "figures": figures}))
        meta.append((name, corner, rest))
    cases = {}
    for (name, corner, rest), printed in zip(meta, spice.run_all(jobs)):
        found = fold_figures(printed, folds)
        cases[name] = {"corner": corner.name, "vdd": corner.vdd, "v_rest": rest, "folds": found,
                       "starved": starved(found), "weakest": weakest(found)}
    return {"swing_v": NODE2_SWING, "swing_run": NODE2_SWING_RUN, "sweep_v": FOLD_SWEEP, "share": FOLD_SHARE,
            "cases": cases}


# ---------------------------------------------------------------------------
# phase split and copy-pair sigma
# ---------------------------------------------------------------------------
def phase_spread(nominal, samples):
    """Nominal phase and the mean and sigma of the samples, in degrees."""
    for run in [nominal, *samples]:
        missing = [key for key in ("phase_dev_deg", "amp_ratio_db") if key not in run]
        if missing:
            raise CheckError(f"the phase bench printed no {', '.join(missing)}")
    values = [sample["phase_dev_deg"] for sample in samples]
    if len(values) < 2:
        raise CheckError(f"{len(values)} phase samples give no sigma")
    return {"nominal_deg": nominal["phase_dev_deg"], "nominal_db": nominal["amp_ratio_db"],
            "mean_deg": statistics.fmean(values), "sigma_deg": statistics.stdev(values), "samples": values}


def phase_estimate(gains):
    """Phase sigma in degrees from the gain sigma of each copy pair,
    sqrt(s_zp^2 + 0.25 s_zn^2 + 0.25 s_x^2) with s_x the x pairs' mean."""
    missing = [label for label in COPY_PAIRS if label not in gains]
    if missing:
        raise CheckError(f"no gain sigma of {', '.join(missing)}")
    return math.degrees(math.sqrt(sum((weight * gains[label]) ** 2 for label, (_, _, weight) in COPY_PAIRS.items())))


def phase_agreement(estimate, sigma, bounds=PHASE_AGREEMENT):
    """(estimate over the .ac sigma, whether it lies within the bounds)."""
    ratio = estimate / sigma
    return ratio, bounds[0] <= ratio <= bounds[1]


def copy_pairs(fits, figures, top, corner):
    """{pair: copy sigma, gain share, gain sigma} of each copy pair at one
    operating point; both halves of a pair have one gate, model and size."""
    found = {}
    for label, (first, second, weight) in COPY_PAIRS.items():
        one, two = top["groups"][first], top["groups"][second]
        keys = ("g", "model", "w", "l", "fingers")
        if [one[key] for key in keys] != [two[key] for key in keys]:
            raise CheckError(f"{first} and {second} are no copy pair")
        part = loop.device(figures, f"{first}_0")
        gm_id = part["gm"] / abs(part["id"])
        density = abs(part["id"]) / (one["w"] / one["l"]) * 1e6
        sigma = sizing.copy_sigma(fits, one["model"], one["w"], one["l"], gm_id) / math.sqrt(one["fingers"])
        share = sizing.gain_share(fits, one["model"], model.fit_corner(corner), density)
        found[label] = {"devices": [first, second], "gate": one["g"], "gm_id": gm_id, "copy_sigma": sigma,
                        "gain_share": share, "gain_sigma": sigma * share, "weight": weight}
    return found


def run_phase(fits, loops, trans, corners, workdir, nets):
    """io1 against io2 of the oscillator .ac, nominal and over mismatch,
    beside the hand estimate from the copy pairs."""
    top = nodes.topology(nets["DO_CDTA"])
    jobs, meta = [], []
    for name, condition in PHASE_CASES:
        entry = loops[condition]
        corner = corners[entry["corner"]].at(entry["vdd"])
        frequency = trans[name]["freq_hz"]
        body = spice.deck("phase", {**nets, "IBIAS": f"{entry['ibias']:.6g}", "IAC": f"{PHASE_CURRENT:g}",
                                    "FREQ": f"{frequency:.6g}"})
        folder = Path(workdir) / "phase" / name
        for seed in (None,) + PHASE_SEEDS:
            place = folder / ("nominal" if seed is None else f"seed_{seed}")
            jobs.append((body, place, corner, {"title": "phase split", "seed": seed,
                                               "figures": ("phase_dev_deg", "amp_ratio_db")}))
        meta.append((name, condition, corner, frequency))
    printed = spice.run_all(jobs)
    found, size = {}, 1 + len(PHASE_SEEDS)
    for index, (name, condition, corner, frequency) in enumerate(meta):
        runs = printed[index * size:(index + 1) * size]
        spread = phase_spread(runs[0], runs[1:])
        pairs = copy_pairs(fits, loops[condition], top, corner)
        estimate = phase_estimate({label: pair["gain_sigma"] for label, pair in pairs.items()})
        plain = phase_estimate({label: pair["copy_sigma"] for label, pair in pairs.items()})
        ratio, agrees = phase_agreement(estimate, spread["sigma_deg"])
        found[name] = {"corner": corner.name, "vdd": corner.vdd, "freq_hz": frequency, **spread,
                       "pairs": pairs, "estimate_deg": estimate, "estimate_plain_deg": plain,
                       "ratio": ratio, "agrees": agrees}
    return found


# ---------------------------------------------------------------------------
# targets
# ---------------------------------------------------------------------------
def evaluate(sigma_eps, terms, sigmas, sizes, loops, trans, step, agreement):
    """Rows of the sizing report: target, limit, hand, simulated and verdict.
    sigma_eps and terms are the hand mismatch, sigmas the loop copies' sigma
    at the operating point, and agreement the model's second simulations.
    The start-up rows are taken from the loop model at every condition."""
    rows = []

    def row(key, target, values, passed, hand=None, note=""):
        rows.append({"key": key, "target": target, "values": values, "passed": bool(passed) and not note,
                     "hand": hand, "note": note})

    def figures(names, key):
        found, failed = {}, []
        for name in names:
            entry = loops[name]["model"]
            if key in entry:
                found[name] = entry[key]
            else:
                failed.append(name)
        note = f"the model failed at {', '.join(failed)}" if failed else ""
        return found, note

    names = table_names()
    eps_eq, note = figures(names, "eps_eq")
    sigma, _ = figures(names, "sigma_eps")
    floor = {name: value - EPS_FLOOR - EPS_SIGMAS * sigma[name] for name, value in eps_eq.items()}
    row("eps_eq_floor", ">= 0 (eps_eq - 0.04 - 1.65 sigma)", floor, min(floor.values()) >= 0, note=note)
    row("eps_eq_ceiling", f"<= {EPS_CEILING}", eps_eq, max(eps_eq.values()) <= EPS_CEILING, note=note)
    half, note = figures(table_names("half"), "eps_eq")
    margin = {name: value + EPS_SIGMAS * sigma[name[:-5]] for name, value in half.items() if name[:-5] in sigma}
    unset = [name for name in half if name[:-5] not in sigma]
    if unset:
        note = "; ".join(filter(None, [note, f"the whole design has no sigma(eps) for {', '.join(unset)}"]))
    row("eps_eq_halved", "<= 0 (eps_eq + 1.65 sigma)", margin, max(margin.values()) <= 0, note=note)
    phase, note = figures(names, "phase_dev_deg")
    row("phase_nominal", f"-{PHASE_NOMINAL} to +{PHASE_NOMINAL} deg", phase,
        all(abs(value) <= PHASE_NOMINAL for value in phase.values()), note=note)
    tran_phase = {name: entry["phase_dev_deg"] for name, entry in trans.items() if name.endswith("_1v62")}
    row("phase_transient", f"-{PHASE_NOMINAL} to +{PHASE_NOMINAL} deg at 1.62 V", tran_phase,
        all(abs(value) <= PHASE_NOMINAL for value in tran_phase.values()))
    allpass, note = figures(names, "allpass_deg")
    row("allpass_phase", f">= {ALLPASS_PHASE:g} deg", allpass, min(allpass.values()) >= ALLPASS_PHASE, note=note)
    row("copy_sigma", f"{COPY_SIGMA[0] * 100:g} to {COPY_SIGMA[1] * 100:g} %", sigmas,
        all(COPY_SIGMA[0] <= value <= COPY_SIGMA[1] for value in sigmas.values()), hand=terms)
    model_sigma = {name: value for name, value in sigma.items() if name.endswith("_nominal")}
    row("sigma_eps", "informative", model_sigma, True, hand={"tt_nominal": sigma_eps})
    ratio = {"ff_hot_1v62_nominal": loops["ff_hot_1v62_nominal"]["g2_over_wc2"]}
    row("g2_over_wc2", f"<= {G2_WC2} at ff_hot, 1.62 V", ratio, ratio["ff_hot_1v62_nominal"] <= G2_WC2)
    lengths = {role: sizes["device"][role]["l"] for role in ("pinv_copy", "inv1_copy", "input_copy", "fold1_copy")}
    cascoded = {"input_copy", "fold1_copy"}
    row("copy_length", f">= {COPY_LENGTH} um or cascoded", lengths,
        all(value >= COPY_LENGTH or role in cascoded for role, value in lengths.items()))
    margin = {name: min(entry["ip_margin"], entry["in_margin"]) for name, entry in trans.items()}
    row("ib0_peak", f">= {IB0_PEAK} times the peak input current", margin,
        min(margin.values()) >= IB0_PEAK)
    supply = {name: loops[name]["idd_ua"] for name in ("tt_nominal", "ss_cold_1v8", "ff_hot_1v8")}
    row("supply", f"<= {SUPPLY:g} uA at 1.8 V (goal {SUPPLY_GOAL:g})", supply, max(supply.values()) <= SUPPLY)
    nominal = loops["tt_nominal"]
    hand_rise = STEP_CURRENT * STEP_TIME / (nominal["c"] + nominal["cz1"]) * 1e3
    rise = step["step_rise_mv"]
    row("step_rise", "rises, within a factor of 2 of 1 uA x 0.4 us / C1t", {"tt_nominal": rise},
        rise > 0 and 0.5 <= rise / hand_rise <= 2, hand=hand_rise)
    shares = {f"{entry['kind']}, {entry['condition']}": entry["share"] for entry in agreement}
    row("model_agreement", "every comparison within its bound (difference over bound)", shares,
        all(entry["agrees"] for entry in agreement))
    return rows


def headroom(loops, fets, condition):
    """Worst saturation margins of one condition, by device."""
    margins = saturation(loops[condition], fets)
    worst = sorted(margins.items(), key=lambda item: item[1])
    return worst, all(value >= SATURATION_MARGIN for _, value in worst)


def check(workdir=WORKDIR, sizes_path=sizing.SIZES, fits_path=fit.OUT):
    origin = provenance()
    fits = fit.load(fits_path)
    sizes = cells.load(sizes_path)
    corners = spice.corners()
    workdir = Path(workdir)
    study = model.study(fits, sizes, corners, workdir / "loop")
    loops = study["loops"]
    variants = model.variants(sizes)
    for name, entry in loops.items():
        entry.update(op_figures(entry, variants[entry["variant"]], unit_capacitance(entry)))
    nets = model.render(sizes, workdir / "netlist")
    trans = run_transients(fits, sizes, corners, workdir, nets)
    step = run_step(sizes, corners, workdir, nets)
    pz = run_pz(sizes, corners, workdir, nets)
    folds = run_folds(loops, corners, workdir, nets)
    phase = run_phase(fits, loops, trans, corners, workdir, nets)
    fets = loop.groups(nets["DO_CDTA"])
    terms, sigma_eps = sizing.loop_sigmas(fits, sizes)
    sigmas = copy_sigmas(fits, sizes, loops["tt_nominal"])
    agreement = model.comparisons(study)
    rows = evaluate(sigma_eps, terms, sigmas, sizes, loops, trans, step, agreement)
    for key, condition, where in (("headroom", "ss_cold_nominal", "ss_cold, 1.62 V"),
                                  ("headroom_low", "ss_cold_low", "ss_cold, 1.62 V, low end"),
                                  ("headroom_high", "tt_high", "tt, 1.8 V, high end"),
                                  ("headroom_high_ss", "ss_cold_high", "ss_cold, 1.62 V, high end"),
                                  ("headroom_high_tt", "tt_1v62_high", "tt, 1.62 V, high end"),
                                  ("headroom_high_ff", "ff_hot_1v62_high", "ff_hot, 1.62 V, high end")):
        worst, fine = headroom(loops, fets, condition)
        rows.append({"key": key, "target": f">= {SATURATION_MARGIN} V above vdsat at {where}",
                     "values": dict(worst[:6]), "passed": fine, "hand": None, "note": ""})
    hand = {}
    for name in table_names():
        entry = loops[name]
        corner = corners[entry["corner"]].at(entry["vdd"])
        try:
            hand[name] = sizing.corner_figures(fits, sizes, model.fit_corner(corner), corner.vdd, entry["ibias"])
        except fit.FitError:
            continue
    return {"provenance": origin, "sizes": sizes, "loops": loops, "transients": trans, "step": step, "pz": pz,
            "folds": folds, "phase": phase, "hand": hand, "rows": rows, "sigma_terms": terms,
            "agreement": agreement,
            "shapes": study["shapes"], "nodes": study["nodes"], "eigen": study["eigen"],
            "allpass": study["allpass"], "mirror": study["mirror"], "damped": study["damped"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingle.design.check", description="check the sizing with ngspice")
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    parser.add_argument("--out", type=Path, default=WORKDIR / "results.json")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.workdir)
    except (fit.FitError, sizing.SizingError, cells.SizeError, loop.LoopError, spice.SpiceError,
            waves.MeasureError, model.ModelError, nodes.NodeError, eigen.EigenError, CheckError) as error:
        print(f"check: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(model.plain(results), indent=1))
    for entry in results["rows"]:
        print(f"{'met ' if entry['passed'] else 'MISS'} {entry['key']:<15} {entry['target']}")
    for name, case in results["folds"]["cases"].items():
        print(f"fold  {name:<20} starved: {', '.join(case['starved']) or 'none'}")
    for name, entry in results["phase"].items():
        print(f"phase {name:<20} sigma {entry['sigma_deg']:.3f} deg, estimate {entry['estimate_deg']:.3f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
