# ---------------------------------------------------------------------------
# test_parasitics.py: junctions and wiring of extracted netlists
# ---------------------------------------------------------------------------
import pytest

from ingle.primitives import diffpair
from ingle.measure.parasitics import ParasiticError, coupling, junctions, main, node_figures, parse, read

SD_LENGTH = 0.42


def test_drain_area_of_the_small_pair_against_its_columns(root):
    found = read(root / "tests" / "fixtures" / "diffpair_s_extracted.spice")
    _, w, _ = diffpair.SIZES["s"]
    _, columns = diffpair.pattern(2)
    for net in ("d1", "d2"):
        hand = columns.count(net) * SD_LENGTH * w / 1000
        assert found[net]["area_um2"] == pytest.approx(hand, rel=1e-6)
        assert found[net]["perimeter_um"] == pytest.approx(columns.count(net) * 2 * (SD_LENGTH + w / 1000))
    assert found["d1"]["wiring_f"] == pytest.approx(4.154e-15, rel=1e-3, abs=0)
    assert found["d2"]["wiring_f"] == pytest.approx(4.297e-15, rel=1e-3, abs=0)


def write(tmp_path, body):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair d1 d2 g1 g2 s vss\n" + body + ".ends pair\n")
    return path


def test_wiring_sums_capacitors_on_either_side(tmp_path):
    path = write(tmp_path, "X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4 w=2 l=1\n"
                           "X1 s g2 d2 vss nfet ad=1 pd=4 as=2 ps=6 w=2 l=1\n"
                           "C0 d1 d2 1e-15\nC1 vss d1 2e-15\nC2 d2 g2 5e-15\n")
    found = read(path)
    assert found["d1"] == {"area_um2": 1.0, "perimeter_um": 4.0, "wiring_f": pytest.approx(3e-15, rel=1e-9, abs=0)}
    assert found["d2"] == {"area_um2": 2.0, "perimeter_um": 6.0, "wiring_f": pytest.approx(6e-15, rel=1e-9, abs=0)}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticError, match="cannot read"):
        read(tmp_path / "none.spice")


@pytest.mark.parametrize("body, message", [
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=x pd=4 as=1 ps=4\n", "not a number"),
    ("X0 d1 g1 s vss nfet pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=1 pd=4 as=1 ps=4\n", "no ad"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nR0 d1 d2 5\n", "unparsed line"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nC0 d1 d2\n", "unparsed capacitor"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\n", "no device drain or source on d2"),
    ("C0 d1 d2 1e-15\n", "no device"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=1 pd=4 as=1 ps=4\nC0 d1 d1 2e-15\n",
     "pair.spice:4: capacitor C0 joins d1 to itself"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    with pytest.raises(ParasiticError, match=message):
        read(write(tmp_path, body))


PAIR = "X0 d1 g1 s vss nfet ad={ad} pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=1 pd={pd} as=1 ps=4\nC0 d1 d2 {c}\n"


@pytest.mark.parametrize("values, message", [
    ({"ad": "nan"}, "'nan' is not finite"),
    ({"ad": "inf"}, "'inf' is not finite"),
    ({"pd": "-inf"}, "'-inf' is not finite"),
    ({"c": "nan"}, "'nan' is not finite"),
    ({"ad": "-1e-9"}, "'-1e-9' is negative"),
    ({"pd": "-4"}, "'-4' is negative"),
    ({"c": "-1e-18"}, "'-1e-18' is negative"),
])
def test_value_that_is_not_a_size_fails(tmp_path, values, message):
    body = PAIR.format(**{"ad": "1", "pd": "4", "c": "1e-15", **values})
    with pytest.raises(ParasiticError, match=message):
        read(write(tmp_path, body))


def test_zero_capacitance_and_sizes_read(tmp_path):
    found = read(write(tmp_path, PAIR.format(ad="1", pd="0", c="0") + "X2 d1 g1 s vss nfet ad=0 pd=0 as=0 ps=0\n"))
    assert found["d1"] == {"area_um2": 1.0, "perimeter_um": 4.0, "wiring_f": 0.0}
    assert found["d2"]["perimeter_um"] == 0.0


def test_bad_value_fails_the_command(tmp_path, capsys):
    path = write(tmp_path, PAIR.format(ad="nan", pd="4", c="1e-15"))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "is not finite" in captured.err and "nan um2" not in captured.out


# ---------------------------------------------------------------------------
# nets of a connected cell
# ---------------------------------------------------------------------------
CELL = (".subckt cell vdd vss z1 z2 x1b fa1\n"
        "X0 z1 fa1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=1\n"
        "X1 z2 fa1 vdd vdd sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=5 ps=12 w=1 l=1\n"
        "X2 x1b fa1 vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=1 l=1\n"
        "X3 fa1 fa1 fa1 vss sky130_fd_pr__nfet_01v8 ad=0.125 pd=1 as=0.0625 ps=0.5 w=2 l=3\n")
MERGE = {"z1": "node1", "z2": "node2", "x1b": "node2"}


def cell(tmp_path, capacitors):
    path = tmp_path / "cell.spice"
    path.write_text(CELL + capacitors + ".ends cell\n")
    return parse(path)


@pytest.mark.parametrize("capacitors", [
    "C0 z1 z2 1e-15\nC1 x1b z1 2e-15\nC2 vss z1 4e-15\nC3 z1 vdd 8e-15\n",
    "C0 z2 z1 1e-15\nC1 z1 x1b 2e-15\nC2 z1 vss 4e-15\nC3 vdd z1 8e-15\n",
])
def test_capacitors_sum_in_either_order_of_their_nets(tmp_path, capacitors):
    parsed = cell(tmp_path, capacitors + "C4 z2 x1b 16e-15\nC5 fa1 z2 32e-15\n")
    assert coupling(parsed, "node1", "node2", MERGE) == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert coupling(parsed, "node2", "node1", MERGE) == pytest.approx(3e-15, rel=1e-12, abs=0)
    found = node_figures(parsed, ["node1", "node2"], MERGE)
    assert found["node1"]["to_vss_f"] == pytest.approx(4e-15, rel=1e-12, abs=0)
    assert found["node1"]["to_vdd_f"] == pytest.approx(8e-15, rel=1e-12, abs=0)
    assert found["node1"]["to_nets_f"] == pytest.approx(3e-15, rel=1e-12, abs=0)

    # z2 to x1b is shorted in the oscillator, so it is left out
    assert found["node2"]["to_nets_f"] == pytest.approx(35e-15, rel=1e-12, abs=0)
    assert found["node2"]["to_vss_f"] == 0.0


def test_junctions_are_summed_by_net_and_kind(tmp_path):
    parsed = cell(tmp_path, "C0 z1 z2 1e-15\n")
    found = junctions(parsed, MERGE)
    assert found[("node1", "n")] == (1.0, 4.0)
    assert found[("node2", "p")] == (3.0, 8.0)
    assert found[("node2", "n")] == (0.5, 3.0)
    assert found[("fa1", "n")] == (0.125 + 0.0625, 1.0 + 0.5)
    assert found[("vss", "n")] == (2.0 + 0.25, 6.0 + 2.0)
    assert found[("vdd", "p")] == (5.0, 12.0)
    figures = node_figures(parsed, ["node2", "fa1"], MERGE)
    assert figures["node2"]["area_um2"] == 3.5 and figures["node2"]["perimeter_um"] == 11.0
    assert figures["fa1"]["dummy_um2"] == 6.0 and figures["node2"]["dummy_um2"] == 0.0


def test_a_named_net_that_nothing_reaches_fails(tmp_path):
    parsed = cell(tmp_path, "C0 z1 z2 1e-15\n")
    with pytest.raises(ParasiticError, match="reaches the net fb1"):
        node_figures(parsed, ["node1", "fb1"], MERGE)


def test_an_unknown_device_model_fails(tmp_path):
    parsed = cell(tmp_path, "X4 z1 fa1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=1\n")
    with pytest.raises(ParasiticError, match="unknown model"):
        junctions(parsed)


@pytest.mark.parametrize("capacitors, message", [
    ("C0 z1 z2\n", "unparsed capacitor"),
    ("C0 z1 z2 1e-15 m=2\n", "unparsed capacitor"),
    ("+ z1 z2 1e-15\n", "unparsed line"),
    ("X4 z1 fa1 vss\n", "unparsed device"),
    ("C0 z1 z2 1e-15f\n", "not a number"),
    (".subckt other a b\n", "second subcircuit"),
])
def test_a_garbled_cell_netlist_fails(tmp_path, capacitors, message):
    with pytest.raises(ParasiticError, match=message):
        cell(tmp_path, capacitors)


def test_a_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(ParasiticError, match="cannot read"):
        parse(tmp_path / "do_cdta.spice")


def test_node2_of_the_extracted_do_cdta_by_hand(root):
    """z2 and x1b form node 2. Their lines to the rails and to z1 and the
    drains of x1b, typed from the fixture."""
    parsed = parse(root / "tests" / "fixtures" / "do_cdta_extracted.spice")
    merge = {"z1": "node1", "z2": "node2", "x1b": "node2"}
    found = node_figures(parsed, ["node2"], merge)["node2"]
    assert found["to_vss_f"] == pytest.approx(6.58306e-15 + 8.2231e-16, rel=1e-9, abs=0)
    assert found["to_vdd_f"] == pytest.approx(4.27265e-15 + 3.36246e-15, rel=1e-9, abs=0)
    assert coupling(parsed, "node1", "node2", merge) == pytest.approx(5.92064e-15, rel=1e-9, abs=0)
    sides = junctions(parsed)
    assert sides[("x1b", "n")] == pytest.approx((0.567 + 0.567 + 2.268, 3.12 + 3.12 + 12.48), rel=1e-12)
    assert sides[("x1b", "p")] == pytest.approx((1.0605 + 1.0605 + 4.242, 5.47 + 5.47 + 21.88), rel=1e-12)


@pytest.mark.parametrize("params", ["l=1", "w=1"])
def test_dummy_without_its_size_fails(tmp_path, params):
    path = tmp_path / "dummy.spice"
    path.write_text(".subckt cell a vss\n"
                    "X0 a a a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 " + params + "\n"
                    "X1 a vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1\n"
                    "C0 a vss 1e-15\n.ends\n")
    with pytest.raises(ParasiticError, match="dummy on a has no w or l"):
        node_figures(parse(path), ["a"])
