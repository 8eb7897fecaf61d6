# ---------------------------------------------------------------------------
# test_model.py: loop model against hand roots and the schematic
# ---------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from ingle.design import loop, model, nodes

C1, C2   = 3.0e-12, 2.8e-12
GM1, GM2 = 20e-6, 21e-6


def ideal(c1=C1, c2=C2, gm1=GM1, gm2=GM2, p_path=None, n_path=None):
    """The loop of section 1 with optional single poles (Hz) on the p or n path."""
    pole = lambda frequency: (lambda s: 1.0) if frequency is None else (
        lambda s: 1.0 / (1.0 + s / (2 * math.pi * frequency)))
    hp, hn = pole(p_path), pole(n_path)

    def alpha(s):
        ip, inn = hp(s) * gm2, hn(s) * gm1
        return ((-inn, ip), (-inn - gm1, ip))

    return model.Loop(lambda s: s * c1, lambda s: s * c2, alpha)


# ---------------------------------------------------------------------------
# hand roots
# ---------------------------------------------------------------------------
def test_without_poles_the_root_is_that_of_the_characteristic_equation():
    roots = np.roots([C1 * C2, GM1 * C2 - GM2 * C1, GM1 * GM2])
    hand = max(roots, key=lambda root: root.imag)
    found = ideal().root(model.ideal_guess(C1, C2, GM1, GM2) * (1 + 0.05j))
    assert abs(found - hand) <= 1e-6 * abs(hand)
    frequency, eps = model.pair_figures(found)
    assert frequency == pytest.approx(hand.imag / (2 * math.pi), rel=1e-6)
    assert eps == pytest.approx(2 * hand.real / hand.imag, rel=1e-6)


def test_a_pole_on_the_p_path_raises_eps_eq_and_one_on_the_n_path_far_less():
    guess = model.ideal_guess(C1, C2, GM1, GM2)
    _, base = model.pair_figures(ideal().root(guess))
    _, p_path = model.pair_figures(ideal(p_path=30e6).root(guess))
    _, n_path = model.pair_figures(ideal(n_path=30e6).root(guess))
    assert p_path - base > 0.03
    assert abs(n_path - base) < 0.25 * (p_path - base)


def test_eps_eq_of_the_capacitor_ratio_by_hand():
    sigma = (GM2 * C1 - GM1 * C2) / (2 * C1 * C2)
    omega = math.sqrt(GM1 * GM2 / (C1 * C2) - sigma ** 2)
    _, eps = model.pair_figures(ideal().root(model.ideal_guess(C1, C2, GM1, GM2)))
    assert eps == pytest.approx(2 * sigma / omega, rel=1e-6)


def test_a_root_in_the_lower_half_plane_is_refused():
    with pytest.raises(model.ModelError):
        model.pair_figures(complex(1e5, -6e6))


def test_a_flat_determinant_finds_no_root():
    flat = model.Loop(lambda s: 1.0, lambda s: 1.0, lambda s: ((0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(model.ModelError):
        flat.root(6e6j)


# ---------------------------------------------------------------------------
# root search
# ---------------------------------------------------------------------------
ROOT = complex(1e5, 7e6)


def linear(root=ROOT):
    """A loop whose determinant is s - root."""
    return model.Loop(lambda s: s - root, lambda s: 1.0, lambda s: ((0.0, 0.0), (0.0, 0.0)))


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_a_guess_below_or_above_the_root_finds_it(factor):
    hand = max(np.roots([C1 * C2, GM1 * C2 - GM2 * C1, GM1 * GM2]), key=lambda root: root.imag)
    assert abs(ideal().root(factor * hand) - hand) <= 1e-9 * abs(hand)
    assert abs(linear().root(factor * ROOT) - ROOT) <= model.ROOT_TOL * abs(ROOT)


# a linear determinant settles in three steps of the search from 0.9 of its root
@pytest.mark.parametrize("steps, settles", [(3, True), (2, False)])
def test_a_root_search_one_step_short_of_its_bound_fails(monkeypatch, steps, settles):
    monkeypatch.setattr(model, "ROOT_ITER", steps)
    if settles:
        assert abs(linear().root(0.9 * ROOT) - ROOT) <= model.ROOT_TOL * abs(ROOT)
    else:
        with pytest.raises(model.ModelError, match="no root"):
            linear().root(0.9 * ROOT)


def test_a_determinant_without_a_root_fails():
    rootless = model.Loop(lambda s: cmath.exp(s / 1e6), lambda s: 1.0, lambda s: ((0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(model.ModelError, match="no root"):
        rootless.root(6e6j)


@pytest.mark.parametrize("guess", [0.0, complex(math.nan, 6e6), complex(0.0, math.inf)])
def test_a_guess_without_a_scale_fails(guess):
    with pytest.raises(model.ModelError, match="cannot start"):
        linear().root(guess)


# ---------------------------------------------------------------------------
# missing and garbled inputs
# ---------------------------------------------------------------------------
def test_a_missing_operating_point_figure_fails_the_graph():
    nets = loop.netlists()
    top = model.connected(nets)
    with pytest.raises(nodes.NodeError):
        model.Graph(top, {"op_mk1a_0_gm": 1e-5})


def test_a_garbled_damped_output_file_fails(tmp_path):
    folder = tmp_path / "loop" / model.DAMPED[0][0]
    folder.mkdir(parents=True)
    (folder / "outputs1.txt").write_text("1e6 1 0 1\nnot a number\n")
    loops = {name: {"model": {"freq_hz": 1e6}} for name, _, _ in model.DAMPED}
    with pytest.raises(model.ModelError):
        model.damped_phase(loops, tmp_path)


def test_a_missing_damped_output_file_fails(tmp_path):
    loops = {name: {"model": {"freq_hz": 1e6}} for name, _, _ in model.DAMPED}
    with pytest.raises(model.ModelError):
        model.damped_phase(loops, tmp_path)


def test_an_instance_with_the_wrong_net_count_fails(tmp_path):
    netlist = tmp_path / "qosc.spice"
    netlist.write_text(".subckt qosc vdd vss ibias io1 io2\nXcdta vdd vss ibias do_cdta\n.ends qosc\n")
    with pytest.raises(nodes.NodeError):
        nodes.instance_map(netlist, nodes.topology(loop.netlists()["DO_CDTA"])["ports"])


# ---------------------------------------------------------------------------
# the schematic at tt (ngspice)
# ---------------------------------------------------------------------------
def test_the_model_pole_pair_against_all_poles_of_the_schematic_at_tt(tt_run):
    frequency, eps = tt_run["eigen"]
    assert tt_run["model"]["freq_hz"] == pytest.approx(frequency, rel=model.AGREE_FREQ)
    assert abs(tt_run["model"]["eps_eq"] - eps) <= model.AGREE_EPS


def test_the_loop_admittance_and_the_matrix_poles_agree_at_tt(tt_run):
    frequency, eps = tt_run["eigen"]
    assert tt_run["figures"]["pole_f_hz"] == pytest.approx(frequency, rel=2e-3)
    assert abs(tt_run["figures"]["eps_eq"] - eps) <= 2e-3


# copies whose bench gain parts from the operating point by more than 1 %
GAIN_MISSES = ("mz1_n", "mz2_n", "mz3_n")


def copy_gains(tt_run, names=None):
    """{copy: (bench gain, operating-point gain)} at tt, nominal bias."""
    graph = model.Graph(model.connected(loop.netlists()), tt_run["figures"])
    return {name: (abs(gain), graph.gain[name]) for entry in tt_run["nodes"].values()
            for name, (gain, _, _) in entry["copies"].items() if names is None or name in names}


def test_the_bench_gain_of_each_copy_matches_the_operating_point(tt_run):
    found = copy_gains(tt_run)
    assert set(GAIN_MISSES) <= set(found)
    for name, (bench, op) in found.items():
        if name not in GAIN_MISSES:
            assert bench == pytest.approx(op, rel=0.01), name


@pytest.mark.xfail(strict=True, reason="the copies of the cascoded n diode run 1.5 % above the operating-point "
                                       "gain (1.013 against 0.997 at tt, nominal bias): the loop model takes "
                                       "node n's conductance from the diode group alone")
def test_the_bench_gain_of_the_n_copies_matches_the_operating_point(tt_run):
    for name, (bench, op) in copy_gains(tt_run, GAIN_MISSES).items():
        assert bench == pytest.approx(op, rel=0.01), name


def test_the_fitted_shapes_lag_more_than_the_single_pole(tt_run):
    shapes = [k1 for entry in tt_run["nodes"].values() for _, k1, _ in entry["copies"].values()]
    assert min(shapes) >= 1.0
    assert max(shapes) < 1.5
