# ---------------------------------------------------------------------------
# test_report.py: sizing report rendering, input checks, number format
# ---------------------------------------------------------------------------
import json

import pytest

from ingle.design import report

SUPPLIES = {"tt": ("tt", 1.8), "tt_1v62": ("tt", 1.62), "ss_cold": ("ss_cold", 1.62), "ff_hot": ("ff_hot", 1.98),
            "ff_hot_1v62": ("ff_hot", 1.62)}
BIASES   = {"nominal": 2e-6, "low": 0.6e-6, "high": 7e-6}


def loop(corner, vdd, ibias, variant="whole"):
    half = variant == "half"
    figures = {"freq_hz": 1.18e6, "eps_eq": -0.3 if half else 0.15, "phase_dev_deg": 0.5, "sigma_eps": 0.06,
               "allpass_deg": 86.0, "sigma_terms": {"mip": 0.02, "mdp": -0.02, "mz1_n": -0.018}}
    return {"corner": corner, "vdd": vdd, "temp": 27.0, "ibias": ibias, "half": half, "variant": variant,
            "gm1": 25e-6, "gm2": 25e-6, "g1": 1.1e-7, "g2": 1.6e-7, "c": 3.1e-12, "c1": 3.1e-12, "c2": 2.9e-12,
            "cz1": 1e-14, "cz2": 1.5e-14, "cx1": 1e-15, "eps": 0.1, "eps_eq": -0.28 if half else 0.16,
            "pole_f_hz": 1.2e6, "g2_over_wc2": 0.007, "idd_ua": 90.0,
            "v_node1": 0.89, "v_node2": 0.9, "v_vref": 0.89, "v_nc": 1.04, "model": figures}


def hand():
    return {"gm1": 27e-6, "gm2": 30e-6, "g1": 1.6e-7, "g2": 2.4e-7, "cz1": 2e-14, "cz2": 2.4e-14,
            "cx1": 6e-15, "c1t": 3.13e-12, "c2t": 3.14e-12, "eps": 0.09, "f_eq9_hz": 1.45e6,
            "f_eq20_hz": 1.44e6, "f_large_hz": 1e6, "g2_over_wc2": 0.008, "idd_ua": 76.0,
            "ib0_ua": 5.5, "peak_input_ua": 3.4}


def transient(corner, ibias):
    return {"corner": corner, "vdd": SUPPLIES[corner][1], "ibias": ibias, "freq_hz": 1e6,
            "phase_dev_deg": 1.0, "phase_zc_deg": 95.0, "amp_ratio_db": -0.1, "thd_io1_pct": 10.0,
            "thd_io2_pct": 8.0, "v1_amp_v": 0.12, "v2_amp_v": 0.18, "ip_rest_ua": 5.6, "ip_peak_ua": 3.4,
            "ip_margin": 1.65, "in_rest_ua": 5.4, "in_peak_ua": 2.5, "in_margin": 2.16, "idd_ua": 77.0}


def fold_case(corner, vdd, least):
    folds = {"mk1a": {"rest_ua": 3.0, "least_ua": 3.0, "full_ua": 3.0},
             "mk2a": {"rest_ua": 2.0, "least_ua": least, "full_ua": least * 0.8}}
    starved = [name for name, entry in folds.items() if entry["least_ua"] < 0.5 * entry["rest_ua"]]
    return {"corner": corner, "vdd": vdd, "v_rest": 0.9, "folds": folds, "starved": starved, "weakest": "mk2a"}


def phase_run(corner, sigma):
    pairs = {label: {"devices": list(devices), "gate": gate, "gm_id": 12.0, "copy_sigma": 0.03, "gain_share": 0.6,
                     "gain_sigma": 0.018, "weight": weight}
             for (label, devices, gate, weight) in (("z_pmos", ("mz2_p", "mz3_p"), "pp", 1.0),
                                                    ("z_nmos", ("mz2_n", "mz3_n"), "n", 0.5),
                                                    ("x_nmos", ("mx1b_n", "mx1c_n"), "fb1", 0.25),
                                                    ("x_pmos", ("mx1b_p", "mx1c_p"), "pi1a", 0.25))}
    return {"corner": corner, "vdd": 1.62, "freq_hz": 0.93e6, "nominal_deg": -0.05, "nominal_db": -2.8,
            "mean_deg": -0.06, "sigma_deg": sigma, "samples": [0.1, -0.1] * 20, "pairs": pairs,
            "estimate_deg": 1.2, "estimate_plain_deg": 2.0, "ratio": 1.2 / sigma,
            "agrees": 0.6 <= 1.2 / sigma <= 1.6}


def row(key, target, values, passed, hand=None):
    return {"key": key, "target": target, "values": values, "passed": passed, "hand": hand, "note": ""}


def results():
    loops = {}
    for label, (corner, vdd) in SUPPLIES.items():
        for level, ibias in BIASES.items():
            loops[f"{label}_{level}"] = loop(corner, vdd, ibias)
            loops[f"{label}_{level}_half"] = loop(corner, vdd, ibias, "half")
    for name in ("ss_cold_1v8", "ff_hot_1v8"):
        loops[name] = loop(name.rsplit("_", 1)[0], 1.8, 2e-6)
    for name in ("tt_damped", "ss_cold_damped"):
        loops[name] = loop(name.rsplit("_", 1)[0], 1.8, 2e-6, "damped")
    rows = [row("supply", "<= 100 uA at 1.8 V", {"tt_nominal": 80.0, "ff_hot_1v8": 82.0}, True),
            row("copy_sigma", "1.5 to 3 %", {"z1_nmos": 0.027, "x1a_nmos": 0.046}, False,
                hand={"z1_nmos": 0.0275, "x1a": 0.039}),
            row("sigma_eps", "informative", {"tt_nominal": 0.07}, True),
            row("headroom", ">= 0.05 V above vdsat at ss_cold, 1.62 V", {"mt1_0": 0.053}, True),
            row("headroom_low", ">= 0.05 V above vdsat at ss_cold, 1.62 V, low end", {"mt1_0": 0.031}, False),
            row("headroom_high", ">= 0.05 V above vdsat at tt, 1.8 V, high end", {"mpc_0": 0.004}, False),
            row("headroom_high_ff", ">= 0.05 V above vdsat at ff_hot, 1.62 V, high end", {"mpc_0": -0.006},
                False)]
    device = {"pair1": {"model": "n", "w": 0.42, "l": 2.0, "fingers": 4},
              "tail1": {"model": "n", "w": 1.0, "l": 4.0, "fingers": 18},
              "tail2": {"model": "n", "w": 1.0, "l": 4.0, "fingers": 32},
              "fold3_diode": {"model": "n", "w": 1.6, "l": 1.2, "fingers": 1},
              "fold3_out": {"model": "n", "w": 1.8, "l": 1.2, "fingers": 1},
              "vref_decap": {"model": "n", "w": 5.0, "l": 5.0, "fingers": 24}}
    agreement = [{"kind": "pole pair eps_eq", "condition": "tt_nominal", "model": 0.152, "schematic": 0.160,
                  "bound": "0.03", "share": 0.27, "agrees": True}]
    nodes = {"pp": {"pole_hz": 3.3e7, "k1": 1.02, "k2": 0.09, "copies": {"mz1_p": [-0.98, 1.02, 0.09]}}}
    return {"sizes": {"bias": {"ibias_ua": 2.0, "ibias_low_ua": 0.6, "ibias_high_ua": 7.0},
                      "capacitor": {"c1_units": 13, "c2_units": 12, "w": 10.75, "l": 10.75},
                      "allpass": {"c1_units": 32}, "device": device},
            "loops": loops,
            "transients": {"tt_nominal": transient("tt", 2e-6), "tt_low": transient("tt", 0.6e-6),
                           "tt_high": transient("tt", 7e-6), "ss_cold_1v62": transient("ss_cold", 2e-6)},
            "step": {"step_rise_mv": 110.0, "v_before": 0.895, "v_after": 1.005},
            "pz": {"converged": False, "reason": "iteration limit", "poles": [[-1e6, 1e7], [-1e6, -1e7]]},
            "hand": {name: hand() for name, entry in loops.items() if entry["variant"] == "whole"},
            "rows": rows, "sigma_terms": {"z1_nmos": 0.0275, "x1a": 0.039, "tails": 0.011},
            "agreement": agreement, "nodes": nodes, "eigen": {}, "allpass": {}, "damped": {},
            "mirror": {"condition": "ss_cold_nominal", "node": "pp", "copy": "mz2_p"},
            "folds": {"swing_v": 0.29, "swing_run": "the extracted oscillator in the CI run at commit 2bd63e9",
                      "sweep_v": 0.35, "share": 0.5,
                      "cases": {"tt_nominal": fold_case("tt", 1.8, 1.2),
                                "ss_cold_nominal": fold_case("ss_cold", 1.62, 0.03)}},
            "phase": {"tt_1v62": phase_run("tt", 1.3), "ss_cold_1v62": phase_run("ss_cold", 0.5)},
            "provenance": {"command": "make sizing", "steps": ["python -m ingle.design.check"],
                           "commit": "0123abc", "changed": []}}


def cells(text, name):
    """Cells of the list-table row whose first cell is name."""
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        found.append(line[6:].strip())
    return found


def run(tmp_path, content):
    source = tmp_path / "results.json"
    source.write_text(content)
    out = tmp_path / "sizing.rst"
    return report.main(["--results", str(source), "--out", str(out)]), out


# rendering
def test_render_holds_verdicts(tmp_path):
    status, out = run(tmp_path, json.dumps(results()))
    assert status == 0
    text = out.read_text()
    assert text.splitlines()[:4] == [".. " + "-" * 75, ".. sizing.rst: DO-CDTA sizing, generated by ingle/design/report.py",
                                     ".. " + "-" * 75, ""]
    assert cells(text, "Supply current")[-1] == "met"
    assert cells(text, "Sigma of one loop copy") == ["1.5 to 3 %", "3.90 %", "4.60 %", "x1a_nmos", "miss"]
    assert "*Sigma of one loop copy* misses at 4.60 % (x1a_nmos)." in text
    assert "leaves the tail 1 device 31.0 mV" in text
    assert "drawn at 9/8 of their diodes' width" in " ".join(text.split())
    assert "13. Sizes" in text
    assert cells(text, "tt_nominal")[:3] == ["1.18 MHz", "+0.150", "+0.160"]


def test_fold_section_marks_the_starved_folds(tmp_path):
    status, out = run(tmp_path, json.dumps(results()))
    assert status == 0
    text = out.read_text()
    assert "10. Fold currents" in text and "13. Sizes" in text
    rows = text.split("Fold currents against the node 2 voltage")[1].split("\n\n")[1]
    assert "     - 0.0300\n     - 0.0240\n     - starved" in rows
    assert "     - 1.20\n     - 0.960\n     - held" in rows
    prose = " ".join(text.split())
    assert "No fold is starved at tt (1.8 V). mk2a is starved at ss_cold (1.62 V)." in prose
    assert "The least current within the swing is 30.0 nA, that of mk2a at ss_cold and 1.62 V" in prose
    assert "mk1a stays within 1 % of its rest current" in prose


def test_phase_section_holds_the_estimate_and_its_verdict(tmp_path):
    status, out = run(tmp_path, json.dumps(results()))
    assert status == 0
    text = out.read_text()
    table = text.split("Phase split at 1.62 V")[1]
    assert cells(table, "tt")[:8] == ["1.62 V", "930 kHz", "-0.0500", "-2.80", "-0.0600", "1.30", "1.20", "0.923"]
    assert cells(table.split("Copy pairs of io1")[1], "tt") == ["z2 and z3, PMOS (mz2_p, mz3_p)", "pp", "12.0",
                                                                 "3.00 %", "0.600", "1.80 %", "1"]
    prose = " ".join(text.split())
    assert "sqrt(s_zp^2 + 0.25 s_zn^2 + 0.25 s_x^2)" in prose
    assert "The estimate lies outside 0.6 to 1.6 times the .ac sigma at ss_cold (1.62 V)." in prose


def test_an_undecided_pole_pair_is_shown_and_not_dropped(tmp_path):
    data = results()
    data["loops"]["tt_low"].pop("eps_eq")
    status, out = run(tmp_path, json.dumps(data))
    assert status == 0
    assert cells(out.read_text(), "tt_low")[2] == "undecided"


# input checks
def test_missing_file(tmp_path, capsys):
    out = tmp_path / "sizing.rst"
    assert report.main(["--results", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_file(tmp_path, capsys):
    status, out = run(tmp_path, '{"sizes": [1, 2')
    assert status == 1
    assert "garbled" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("remove, key", [(lambda data: data.pop("pz"), "pz"),
                                         (lambda data: data["loops"]["tt_low"].pop("model"), "model"),
                                         (lambda data: data.pop("agreement"), "agreement"),
                                         (lambda data: data.pop("folds"), "folds"),
                                         (lambda data: data["phase"]["tt_1v62"].pop("pairs"), "pairs")])
def test_missing_key(tmp_path, capsys, remove, key):
    data = results()
    remove(data)
    status, out = run(tmp_path, json.dumps(data))
    assert status == 1
    assert f"no key '{key}'" in capsys.readouterr().err
    assert not out.exists()


# number format
@pytest.mark.parametrize("value, unit, text", [(1.234e-5, "S", "12.3 uS"), (999.4e-9, "A", "999 nA"),
                                               (999.96e-9, "A", "1.00 uA"), (1.0e-6, "A", "1.00 uA"),
                                               (3.11364e-12, "F", "3.11 pF"), (-1.0496, "V", "-1.05 V")])
def test_engineering(value, unit, text):
    assert report.engineering(value, unit) == text


def test_signed_degrees():
    assert report.degrees(2.597) == "+2.60 degrees"
    assert report.degrees(-0.5) == "-0.500 degrees"


# population attempts of design/attempts.toml
POPULATION = {"population_run": "signoff sim on each attempt's sizes",
              "population": [{"number": 6, "choice": "as landed", "phase_tt_deg": 1.71, "phase_ss_cold_deg": 1.28,
                              "phase_ff_hot_deg": 2.04, "started": "39 of 40", "phase_mean_deg": 1.44,
                              "phase_sigma_deg": 1.12, "supply_ua": 92.96, "outcome": "starved"},
                             {"number": 14, "choice": "gm/Id 7", "phase_tt_deg": 0.93, "phase_ss_cold_deg": 0.62,
                              "phase_ff_hot_deg": 1.13, "outcome": "high end dead"}]}


def test_population_rows_say_what_was_not_run():
    found = report.population(POPULATION)
    assert found["run"] == "signoff sim on each attempt's sizes"
    first, second = found["rows"]
    assert first[2] == "+1.71 / +1.28 / +2.04" and first[3:6] == ["39 of 40", "+1.44", "1.12"]
    assert second[3:7] == ["not run", "not run", "not run", "not run"]


@pytest.mark.parametrize("drop", ["population_run", "population"])
def test_population_without_its_run_or_rows_fails(drop):
    table = {key: value for key, value in POPULATION.items() if key != drop}
    with pytest.raises((report.ReportError, KeyError)):
        report.population(table)
