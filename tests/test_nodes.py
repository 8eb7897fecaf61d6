# ---------------------------------------------------------------------------
# test_nodes.py: diode nodes, operating-point poles and mirror transfer fits
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from ingle.design import nodes

POLE = 2e6

# made-up first-finger figures of every device on node n
N_NODE = {
    "mdn":   {"gm": 42e-6, "gds": 0.9e-6, "cgg": 31e-15, "cdd": 7e-15},
    "mdn_c": {"gm": 55e-6, "gds": 1.3e-6, "cgg": 12e-15, "cdd": 4e-15},
    "msn":   {"gm": -20e-6, "gds": -0.2e-6, "cgg": 9e-15, "cdd": 3e-15},
    "mz1_n": {"gm": 40e-6, "gds": 0.5e-6, "cgg": 29e-15, "cdd": 6e-15},
    "mz2_n": {"gm": 41e-6, "gds": 0.6e-6, "cgg": 30e-15, "cdd": 6e-15},
    "mz3_n": {"gm": 39e-6, "gds": 0.4e-6, "cgg": 28e-15, "cdd": 5e-15},
}


@pytest.fixture(scope="module")
def top(root):
    return nodes.topology(root / "netlist" / "do_cdta.spice")


def sweep(per_decade=40):
    return numpy.logspace(1, 10, 9 * per_decade + 1)


def figures(values):
    return {f"op_{name}_0_{key}": value for name, entry in values.items() for key, value in entry.items()}


def netlist(path, gates):
    lines = [".subckt do_cdta vdd vss a b"]
    lines += [f"Xmk_{k} a {gate} vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0" for k, gate in enumerate(gates)]
    path.write_text("\n".join(lines + [".ends do_cdta"]) + "\n")
    return path


# ---------------------------------------------------------------------------
# transfer fit
# ---------------------------------------------------------------------------
def test_a_single_pole_gives_k1_of_1_and_k2_of_0():
    frequency = sweep()
    current = 0.8 / (1 + 1j * frequency / POLE)
    gain, k1, k2 = nodes.fit_transfer(frequency, current, POLE)
    assert gain == pytest.approx(0.8, rel=1e-9)
    assert k1 == pytest.approx(1.0, abs=1e-6)
    assert k2 == pytest.approx(0.0, abs=1e-6)


def test_two_poles_give_their_k1_and_k2():
    # (1 + x)(1 + x / 4) = 1 + 1.25 x + 0.25 x^2
    frequency = sweep()
    x = 1j * frequency / POLE
    current = -1.6 / ((1 + x) * (1 + x / 4))
    gain, k1, k2 = nodes.fit_transfer(frequency, current, POLE)
    assert gain == pytest.approx(-1.6, rel=1e-9)
    assert k1 == pytest.approx(1.25, abs=1e-6)
    assert k2 == pytest.approx(0.25, abs=1e-6)


def test_the_fitted_shape_is_the_transfer_of_the_model():
    frequency = sweep()
    x = 1j * frequency / POLE
    current = 1 / (1 + 1.25 * x + 0.25 * x * x)
    _, k1, k2 = nodes.fit_transfer(frequency, current, POLE)
    s = 2j * math.pi * frequency
    assert numpy.allclose([nodes.transfer(value, POLE, k1, k2) for value in s], current, rtol=1e-6)


def test_too_few_points_in_the_band_fail():
    frequency = sweep(per_decade=1)
    with pytest.raises(nodes.NodeError, match="too few points"):
        nodes.fit_transfer(frequency, 1 / (1 + 1j * frequency / POLE), POLE)


@pytest.mark.parametrize("scale", [numpy.exp(0.01j), 0.0])
def test_a_low_frequency_value_that_is_not_real_fails(scale):
    frequency = sweep()
    current = scale / (1 + 1j * frequency / POLE)
    with pytest.raises(nodes.NodeError, match="not real"):
        nodes.fit_transfer(frequency, current, POLE)


def test_a_pole_that_is_not_positive_fails():
    frequency = sweep()
    with pytest.raises(nodes.NodeError, match="pole"):
        nodes.fit_transfer(frequency, 1 / (1 + 1j * frequency / POLE), 0.0)


# ---------------------------------------------------------------------------
# node bench files
# ---------------------------------------------------------------------------
def test_a_bench_file_reads_as_complex_currents(tmp_path):
    path = tmp_path / "transfer.txt"
    rows = [f"{f:g} {0.5 * k:g} {-0.1 * k:g} {f:g} {2.0:g} {0.0:g}" for k, f in enumerate(sweep()[:12])]
    path.write_text("\n".join(rows) + "\n")
    found = nodes.read_transfer(path, ["mz1_n", "mz2_n"])
    assert found["mz1_n"][1][2] == pytest.approx(1.0 - 0.2j)
    assert found["mz2_n"][1][0] == pytest.approx(2.0)


def test_a_missing_bench_file_fails(tmp_path):
    with pytest.raises(nodes.NodeError, match="cannot read"):
        nodes.read_transfer(tmp_path / "none.txt", ["mz1_n"])


@pytest.mark.parametrize("text, message", [
    ("1 2 3\n" * 11 + "1 x 3\n", "cannot read"),
    ("1 2 3 4\n" * 12, "does not hold"),
    ("1 2 3\n" * 4, "does not hold"),
])
def test_a_garbled_bench_file_fails(tmp_path, text, message):
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    with pytest.raises(nodes.NodeError, match=message):
        nodes.read_transfer(path, ["mz1_n"])


# ---------------------------------------------------------------------------
# topology
# ---------------------------------------------------------------------------
def test_fingers_on_the_same_nets_form_one_group(tmp_path):
    found = nodes.topology(netlist(tmp_path / "cell.spice", ["a", "a"]))
    assert found["ports"] == ["vdd", "vss", "a", "b"]
    assert found["groups"]["mk"]["fingers"] == 2


def test_fingers_that_disagree_on_their_nets_fail(tmp_path):
    with pytest.raises(nodes.NodeError, match="fingers of mk"):
        nodes.topology(netlist(tmp_path / "cell.spice", ["a", "b"]))


def test_a_netlist_without_the_cell_or_its_transistors_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* no subcircuit\n")
    with pytest.raises(nodes.NodeError, match="no do_cdta subcircuit"):
        nodes.topology(path)
    path.write_text(".subckt do_cdta vdd vss\n.ends do_cdta\n")
    with pytest.raises(nodes.NodeError, match="no transistor"):
        nodes.topology(path)


@pytest.mark.parametrize("bad", [
    "Xmk_1 a a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 mult=1",
    "Xmk_1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=2.0",
    "xmk_1 a a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0",
], ids=["mult", "lvt", "lower_case"])
def test_a_device_line_that_the_pattern_misses_fails(tmp_path, bad):
    path = netlist(tmp_path / "cell.spice", ["a"])
    path.write_text(path.read_text().replace(".ends", bad + "\n.ends"))
    with pytest.raises(nodes.NodeError, match=r"cell.spice:3: unparsed line"):
        nodes.topology(path)


def test_dummies_and_capacitors_are_read_past(tmp_path):
    path = netlist(tmp_path / "cell.spice", ["a"])
    extra = ["Xdummy0 b b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0 pd=0 as=0 ps=0", "Cw1 a b 1e-15"]
    path.write_text(path.read_text().replace(".ends", "\n".join(extra) + "\n.ends"))
    assert list(nodes.topology(path)["groups"]) == ["mk"]


def test_the_cascoded_n_diode_of_the_committed_netlist(top):
    found = nodes.diode_nodes(top)
    assert found["n"] == ("mdn", ("cn",))
    assert found["p"] == ("mdp", ())
    assert not set(found) & nodes.BIAS_NETS


# ---------------------------------------------------------------------------
# operating-point pole
# ---------------------------------------------------------------------------
def test_the_pole_of_node_n_against_a_hand_calculation(top):
    assert set(nodes.load(top, "n", ("cn",))) == set(N_NODE)
    part = lambda name, key: abs(N_NODE[name][key]) * top["groups"][name]["fingers"]

    # The cascode's gds is left out because the cascode carries the diode's own current.
    gm = part("mdn", "gm") + part("msn", "gds")
    c = (part("mdn", "cgg") + part("mz1_n", "cgg") + part("mz2_n", "cgg") + part("mz3_n", "cgg")
         + part("mdn_c", "cdd") + part("msn", "cdd"))
    conductance, capacitance, pole = nodes.op_pole(top, "n", ("cn",), figures(N_NODE))
    assert conductance == pytest.approx(gm, rel=1e-12, abs=0)
    assert capacitance == pytest.approx(c, rel=1e-12, abs=0)
    assert pole == pytest.approx(gm / (2 * math.pi * c), rel=1e-12, abs=0)


def test_a_missing_operating_point_figure_fails(top):
    values = figures(N_NODE)
    del values["op_mdn_0_gm"]
    with pytest.raises(nodes.NodeError, match="op_mdn_0_gm"):
        nodes.op_pole(top, "n", ("cn",), values)
