# ---------------------------------------------------------------------------
# test_loop.py: loop admittance pole pair and bench fields
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from ingle.design import loop, spice

F0 = 1.2e6


def determinant(frequency, f0, eps, far=40e6):
    """det Y of a known pair s = w0 (eps / 2 +- j sqrt(1 - eps^2 / 4)) with
    one far real pole, as a mirror pole adds."""
    w0 = 2 * math.pi * f0
    s = 2j * math.pi * frequency
    pair = s * s - eps * w0 * s + w0 * w0
    return 1e-12 * pair / (1 + s / (2 * math.pi * far))


def band(f0=F0):
    return numpy.linspace(loop.BAND[0] * f0, loop.BAND[1] * f0, loop.POINTS)


@pytest.mark.parametrize("eps", [0.15, -0.12, 0.02])
def test_the_pair_of_a_known_determinant(eps):
    frequency = band()
    f0, found = loop.pole_pair(frequency, determinant(frequency, F0, eps), F0)
    # the root of s^2 - eps w0 s + w0^2 has imaginary part w0 sqrt(1 - eps^2 / 4)
    assert f0 == pytest.approx(F0 * math.sqrt(1 - eps * eps / 4), rel=1e-4)
    assert found == pytest.approx(2 * (eps / 2) / math.sqrt(1 - eps * eps / 4), abs=1e-4)


def test_growth_sign_follows_the_damping():
    frequency = band()
    _, growing = loop.pole_pair(frequency, determinant(frequency, F0, 0.1), F0)
    _, dying = loop.pole_pair(frequency, determinant(frequency, F0, -0.1), F0)
    assert growing > 0 > dying


def test_an_expected_frequency_outside_the_band_fails():
    frequency = band()
    with pytest.raises(loop.LoopError, match="outside the band"):
        loop.pole_pair(frequency, determinant(frequency, F0, 0.1), 10 * F0)


def test_a_determinant_without_a_pair_in_the_band_fails():
    frequency = band()
    with pytest.raises(loop.LoopError):
        loop.pole_pair(frequency, determinant(frequency, 20 * F0, 0.1), F0)


def test_noise_that_moves_the_root_with_the_degree_is_undecided():
    frequency = band()
    value = determinant(frequency, F0, 0.1)
    noise = numpy.random.default_rng(7).normal(0, 0.3, frequency.size) * numpy.abs(value).max()
    with pytest.raises(loop.LoopError):
        loop.pole_pair(frequency, value + noise, F0)


def test_the_inverse_of_the_impedance_matrix():
    frequency = band()
    y = numpy.array([[2.0 + 1j, -3.0], [5.0, -1.0 + 2j]])
    z = numpy.linalg.inv(y)
    first = (numpy.full(frequency.size, z[0, 0]), numpy.full(frequency.size, z[1, 0]))
    second = (numpy.full(frequency.size, z[0, 1]), numpy.full(frequency.size, z[1, 1]))
    assert loop.determinant(first, second)[0] == pytest.approx(numpy.linalg.det(y))


def test_injection_files_that_cannot_be_read_fail(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_injection(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text("1 2 3 4\n")
    with pytest.raises(loop.LoopError):
        loop.read_injection(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3 1 5 6\n" * 10 + "1 x 3 1 5 6\n")
    with pytest.raises(loop.LoopError):
        loop.read_injection(garbled)


def test_an_unfilled_bench_field_fails():
    with pytest.raises(spice.SpiceError, match="unfilled"):
        spice.deck("step", {"DO_CDTA": "x"})
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.deck("none", {})


def test_device_groups_of_the_committed_netlist(root):
    found = loop.groups(root / "netlist" / "do_cdta.spice")
    assert "m2a_0" in found["n"] and "mqp_0" in found["p"]
    with pytest.raises(loop.LoopError):
        loop.groups(root / "netlist" / "qosc.spice")


def test_every_cell_net_is_printed_by_its_name_in_the_oscillator(root):
    text = loop.voltage_lines(loop.netlists(root / "netlist"))
    assert 'let v_ = v(xq.xcdta.cn)\necho "opv_cn = $&v_"' in text
    assert 'let v_ = v(xq.node1)\necho "opv_node1 = $&v_"' in text
    assert 'let v_ = v(io1)\necho "opv_io1 = $&v_"' in text
    assert "opv_vss" not in text and "opv_0 " not in text


def test_an_oscillator_netlist_without_its_subcircuit_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="cannot read"):
        loop.qosc_pins(tmp_path / "none.spice")
    empty = tmp_path / "qosc.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(loop.LoopError, match="no qosc subcircuit"):
        loop.qosc_pins(empty)


def test_a_missing_figure_fails():
    with pytest.raises(loop.LoopError, match="op_m1a_0_id"):
        loop.device({}, "m1a_0")


def test_stacked_conductance_against_the_hand_formula():
    bottom = {"gds": 1e-7}
    cascode = {"gds": 2e-7, "gm": 4e-5, "gmbs": 8e-6}
    # g = gds1 gds2 / (gm2 + gmb2 + gds2 + gds1)
    assert loop.stack_conductance(bottom, cascode) == pytest.approx(2e-14 / 4.83e-5, rel=1e-6, abs=0)


def test_figure_lines_that_hold_no_number_fail():
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.values("eps = abc\n")
    with pytest.raises(spice.SpiceError):
        spice.values("eps = nan\n")
    assert spice.values("eps = 0.5\n") == {"eps": 0.5}
