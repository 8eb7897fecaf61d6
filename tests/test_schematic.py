# ---------------------------------------------------------------------------
# test_schematic.py: oscillator schematic against the hand sizing, in ngspice
# ---------------------------------------------------------------------------
import math

import pytest

from ingle.design import check, fit, loop, model, sizing, spice
from ingle.measure import waves
from netlist import cells

CONDITIONS = [f"{corner}_{level}" for corner in ("tt", "ss_cold", "ff_hot") for level in ("nominal", "low", "high")]

# Known misses of the hand sizing, each listed in signoff/pending.
HAND_MISSES = {
    ("tt_high", "eps"):     "hand eps -0.0077 against -0.0027: at the high end the conductance eps is the small "
                            "difference of gm2 - gm1, the C1 over C2 excess and (G1 + G2) / gm1, each near 0.01, "
                            "so a factor of 2 decides nothing",
    ("ff_hot_high", "eps"): "hand eps -0.0125 against +0.0007: at ff_hot and the high end the conductance eps is "
                            "the same small difference, and the hand G1 and G2 run 1.5 times high",
}


@pytest.fixture(scope="module")
def design(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    fits = fit.load(root / "design" / "kit_fit.toml")
    sizes = cells.load(root / "design" / "do_cdta.toml")
    corners = spice.corners()
    loops, nets = model.run_loops(fits, sizes, corners, folder)
    variants = model.variants(sizes)
    for entry in loops.values():
        entry.update(check.op_figures(entry, variants[entry["variant"]], check.unit_capacitance(entry)))
    hand = {name: sizing.corner_figures(fits, sizes, model.fit_corner(corner), corner.vdd, ibias)
            for name, corner, ibias, _ in model.conditions(corners, sizes) if name in CONDITIONS}
    return {"fits": fits, "sizes": sizes, "corners": corners, "nets": nets["whole"], "folder": folder,
            "loops": loops, "hand": hand}


# ---------------------------------------------------------------------------
# differencing sign, design review R1
# ---------------------------------------------------------------------------
def test_a_complex_pole_pair_in_the_right_half_plane_near_the_hand_frequency(design):
    nominal = design["loops"]["tt_nominal"]
    assert nominal["eps_eq"] > 0
    assert 0.7 < nominal["pole_f_hz"] / design["hand"]["tt_nominal"]["f_drawn_hz"] < 1.3


def test_the_halved_gm2_pair_puts_the_pair_in_the_left_half_plane(design):
    for name in ("tt_1v62_nominal_half", "ss_cold_nominal_half", "ff_hot_1v62_nominal_half"):
        assert design["loops"][name]["eps_eq"] < 0, name


def test_a_step_into_p_raises_v1_at_the_hand_rate(design):
    step = check.run_step(design["sizes"], design["corners"], design["folder"], design["nets"])
    nominal = design["loops"]["tt_nominal"]
    hand = check.STEP_CURRENT * check.STEP_TIME / (nominal["c"] + nominal["cz1"]) * 1e3
    assert step["step_rise_mv"] > 0
    assert 0.5 <= step["step_rise_mv"] / hand <= 2


@pytest.mark.xfail(strict=True, reason="ngspice 45 .pz reaches its iteration limit on the oscillator; "
                                       "the pole pair comes from the loop admittance instead")
def test_ngspice_pz_finds_the_pole_pair(design):
    found = check.run_pz(design["sizes"], design["corners"], design["folder"], design["nets"])
    assert found["converged"], found["reason"]
    nominal = design["loops"]["tt_nominal"]
    pairs = [complex(*pole) for pole in found["poles"] if pole[1] > 0]
    assert any(abs(pole.imag / (2 * math.pi) / nominal["pole_f_hz"] - 1) < 0.05 for pole in pairs)


# ---------------------------------------------------------------------------
# hand sizing against the operating point, design review R2, R3 and R9
# ---------------------------------------------------------------------------
def cases():
    for name in CONDITIONS:
        for figure in ("eps", "g1", "g2", "idd_ua"):
            marks = ()
            if (name, figure) in HAND_MISSES:
                marks = pytest.mark.xfail(strict=True, reason=HAND_MISSES[(name, figure)])
            yield pytest.param(name, figure, marks=marks, id=f"{name}-{figure}")


@pytest.mark.parametrize("name, figure", list(cases()))
def test_the_hand_figure_is_within_a_factor_of_2_of_the_operating_point(design, name, figure):
    hand = design["hand"][name][figure]
    simulated = design["loops"][name][figure]
    assert hand * simulated > 0, f"{figure}: hand {hand:.4g} against {simulated:.4g}"
    assert 0.5 <= hand / simulated <= 2, f"{figure}: hand {hand:.4g} against {simulated:.4g}"


def test_every_run_prints_the_groups_it_is_asked_for(design):
    fets = loop.groups(design["nets"]["DO_CDTA"])
    for name in fets["n"] + fets["p"]:
        loop.device(design["loops"]["tt_nominal"], name)


# ---------------------------------------------------------------------------
# second computations
# ---------------------------------------------------------------------------
def test_the_pole_pair_against_the_growth_of_a_small_transient(design):
    """eps_eq and the pole frequency against the envelope of a kicked
    transient while its amplitude stays far below pair compression. The
    kick of 0.5 nA keeps the last peak near 7 mV at the eps_eq of the sizes
    of commit 494f379 (0.22 at tt); 1 nA reached 13.8 mV there."""
    sizes, corner = design["sizes"], design["corners"]["tt"]
    nominal = design["loops"]["tt_nominal"]
    period = 1 / nominal["pole_f_hz"]
    body = spice.deck("tran", {**design["nets"], "IBIAS": f"{sizes['bias']['ibias_ua'] * 1e-6:.6g}",
                              "KICK": "5e-10", "TSTEP": f"{period / 400:.4g}", "TSTOP": f"{9 * period:.4g}",
                              "TMAX": f"{period / 400:.4g}"})
    folder = design["folder"] / "growth"
    spice.run(body, folder, corner, title="small transient", figures=("tran_done",))
    t, data = waves.read_wrdata(folder / "wave.txt", ("v1", "v2", "io1", "io2", "idd", "ip", "in"))
    swing = data["v1"] - nominal["v_node1"]
    peaks = [(t[i], swing[i]) for i in range(1, len(t) - 1)
             if t[i] > 2 * period and swing[i - 1] < swing[i] >= swing[i + 1] and swing[i] > 0]
    assert len(peaks) >= 4 and max(value for _, value in peaks) < 0.01
    (t0, a0), (t1, a1) = peaks[0], peaks[-1]
    cycles = (t1 - t0) * nominal["pole_f_hz"]
    growth = math.log(a1 / a0) / (math.pi * cycles)
    frequency = (len(peaks) - 1) / (t1 - t0)
    assert growth == pytest.approx(nominal["eps_eq"], rel=0.05)
    assert frequency == pytest.approx(nominal["pole_f_hz"], rel=0.01)


def test_the_capacitor_unit_against_the_kit_card(design):
    unit = design["sizes"]["capacitor"]
    # typical MiM card: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
    hand = 2e-15 * (unit["w"] + 0.15) * (unit["l"] + 0.15)
    assert design["loops"]["tt_nominal"]["c_unit"] == pytest.approx(hand, rel=0.01, abs=0)
