# ---------------------------------------------------------------------------
# test_node_capacitance.py: C1, C2 and node wiring of the qosc cell
# ---------------------------------------------------------------------------
import math
import re

import pytest

from benches import post
from ingle.design import fit, sizing
from ingle.measure import node_capacitance
from ingle.measure.node_capacitance import CapacitanceError
from ingle.measure.waves import MeasureError
from netlist import cells

# hand figures of the own case, MiM at 2 fF/um2 of (w + 0.15)(l + 0.15)
C1_MIM  = 2e-15 * (3 * 10.15 ** 2 + 2 * 8.15 ** 2)
C2_MIM  = 2e-15 * 2 * 12.15 ** 2
WIRING1 = (20 + 5 + 3) * 1e-15
WIRING2 = (3 + 12 + 4) * 1e-15
SWAP    = {"node1": "node2", "node2": "node1"}


def kit_unit(w, l):
    return 2e-15 * (w + 0.15) * (l + 0.15)


@pytest.fixture
def case(root):
    return (root / "tests" / "cases" / "qosc_extracted_like.spice").read_text()


def write(folder, text, name="cells.spice"):
    path = folder / name
    path.write_text(text)
    return path


def swapped(text):
    return re.sub(r"\bnode[12]\b", lambda hit: SWAP[hit.group(0)], text)


def schematic(root):
    return "".join((root / "netlist" / f"{name}.spice").read_text() for name in ("do_cdta", "qosc"))


def hand_figures(vdd, ibias):
    return sizing.corner_figures(fit.load(fit.OUT), cells.load(sizing.SIZES), "tt", vdd, ibias)


# ---------------------------------------------------------------------------
# own case
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["written", "swapped"])
def test_own_case_against_hand_figures_in_both_orders(case, tmp_path, order):
    text = case if order == "written" else swapped(case)
    found = node_capacitance.read(write(tmp_path, text), kit_unit)
    first, second = ("node1", "node2") if order == "written" else ("node2", "node1")
    assert found[first]["mim_f"] == pytest.approx(C1_MIM, rel=1e-12, abs=0)
    assert found[first]["wiring_f"] == pytest.approx(WIRING1, rel=1e-12, abs=0)
    assert found[second]["mim_f"] == pytest.approx(C2_MIM, rel=1e-12, abs=0)
    assert found[second]["wiring_f"] == pytest.approx(WIRING2, rel=1e-12, abs=0)
    assert found["coupling_f"] == pytest.approx(3e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", ["written", "swapped"])
def test_hand_frequency_of_the_own_case_in_both_orders(case, tmp_path, order):
    text = case if order == "written" else swapped(case)
    c1, wiring1, c2, wiring2 = (C1_MIM, WIRING1, C2_MIM, WIRING2) if order == "written" else \
                               (C2_MIM, WIRING2, C1_MIM, WIRING1)
    hand = hand_figures(1.8, 2e-6)
    c1t = c1 + hand["cz1"] + wiring1
    c2t = c2 + hand["cz2"] + hand["cx1"] + wiring2
    expected = math.sqrt(hand["gm1"] * hand["gm2"] / (c1t * c2t)) / (2 * math.pi)
    frequency, extra = post.hand_frequency(write(tmp_path, text), 1.8, 2e-6)
    assert frequency == pytest.approx(expected, rel=1e-12)
    assert dict(extra) == pytest.approx({"c1t_ff": c1t * 1e15, "c2t_ff": c2t * 1e15,
                                         "node1_wiring_ff": wiring1 * 1e15, "node2_wiring_ff": wiring2 * 1e15},
                                        rel=1e-12)


@pytest.mark.parametrize("order", ["written", "swapped"])
def test_own_case_counts_the_mim_devices_in_both_orders(case, tmp_path, order):
    text = case if order == "written" else swapped(case)
    found = node_capacitance.read(write(tmp_path, text), kit_unit)
    first, second = ("node1", "node2") if order == "written" else ("node2", "node1")
    # three single devices and one of m=2 on node 1
    assert (found[first]["units"], found[second]["units"]) == (5, 2)


@pytest.mark.parametrize("node", ["node1", "node2"])
def test_a_missing_node_fails(case, tmp_path, node):
    with pytest.raises(CapacitanceError, match=f"no MiM device on {node}"):
        node_capacitance.read(write(tmp_path, re.sub(rf"\b{node}\b", "node9", case)), kit_unit)


def test_a_missing_qosc_cell_fails(case, tmp_path):
    text = case.replace(".subckt qosc ", ".subckt qosc_core ").replace(".ends qosc", ".ends qosc_core")
    with pytest.raises(CapacitanceError, match="no subcircuit qosc"):
        node_capacitance.read(write(tmp_path, text), kit_unit)
    with pytest.raises(MeasureError, match="no subcircuit qosc"):
        post.hand_frequency(write(tmp_path, text), 1.8, 2e-6)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="cannot read"):
        node_capacitance.read(tmp_path / "none.spice", kit_unit)


# ---------------------------------------------------------------------------
# garbled cards
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("C0 node1 vss 20e-15", "C0 node1 vss 20e-15 m=2", "unparsed capacitor"),
    ("C0 node1 vss 20e-15", "C0 node1 vss", "unparsed capacitor"),
    ("C4 fa3 t2 1e-15", "C4 fa3 t2", "unparsed capacitor"),
    ("C0 node1 vss 20e-15", "C0 node1 vss twenty", "'twenty' is not a capacitance"),
    ("C0 node1 vss 20e-15", "C0 node1 vss -20e-15", "'-20e-15' is not a capacitance"),
    ("C0 node1 vss 20e-15", "R0 node1 node1_1 5\nC0 node1_1 vss 20e-15", "unparsed card on node1"),
    ("C3 node2 vdd 1.2e-14", "D0 vss node2 sky130_fd_pr__diode_pw2nd_05v5 area=1", "unparsed card on node2"),
    ("X8 node2 vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12", "X8 node2 vss sky130_fd_pr__res_generic_m1 l=12 w=12",
     "sky130_fd_pr__res_generic_m1 on node2 is not a MiM device"),
    ("X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10",
     "MiM device without w"),
    ("X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10u",
     r"w=10u is not a number in um"),
    ("X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=0",
     "w=0 is not a positive size"),
    ("X7 node1 vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8 m=2", "X7 node1 vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8 m=1.5",
     "multiplier 1.5 is not a whole count"),
    ("X4 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X4 node1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
     "MiM device with 1 terminals"),
    (".ends qosc", "", "subcircuit qosc has no .ends"),
])
def test_a_garbled_card_fails(case, tmp_path, old, new, message):
    assert old in case
    with pytest.raises(CapacitanceError, match=message):
        node_capacitance.read(write(tmp_path, case.replace(old, new)), kit_unit)


def test_cards_off_the_nodes_are_left_out(case, tmp_path):
    text = case.replace("C4 fa3 t2 1e-15", "C4 fa3 t2 1e-15\nR0 fa3 t2 5\nD0 vss t2 sky130_fd_pr__diode_pw2nd_05v5")
    own = write(tmp_path, case, "own.spice")
    assert node_capacitance.read(write(tmp_path, text), kit_unit) == node_capacitance.read(own, kit_unit)


def test_a_subcircuit_with_capacitors_on_a_node_fails(case, tmp_path):
    text = case.replace("C0 node1 vss 20e-15", "Xw node1 vss wire") + ".subckt wire a b\nC0 a b 20e-15\n.ends wire\n"
    with pytest.raises(CapacitanceError, match="subcircuit wire on node1 holds capacitors"):
        node_capacitance.read(write(tmp_path, text), kit_unit)


def test_an_unknown_subcircuit_on_a_node_fails(case, tmp_path):
    text = case.replace("C0 node1 vss 20e-15", "Xw node1 vss wire")
    with pytest.raises(CapacitanceError, match="wire on node1 is not a MiM device"):
        node_capacitance.read(write(tmp_path, text), kit_unit)


# ---------------------------------------------------------------------------
# schematic
# ---------------------------------------------------------------------------
def test_the_schematic_gives_the_sizing_capacitors_and_no_wiring(root, tmp_path):
    found = node_capacitance.read(write(tmp_path, schematic(root)), sizing.mim_capacitance)
    c1, c2 = sizing.capacitance(cells.load(sizing.SIZES))
    assert (found["node1"]["mim_f"], found["node2"]["mim_f"]) == (c1, c2)
    assert found["node1"]["wiring_f"] == found["node2"]["wiring_f"] == found["coupling_f"] == 0.0


def flattened(root):
    """The schematic qosc as one flat cell in extraction form: the DO-CDTA's
    devices with its ports mapped and its inner nets prefixed, and C1 and C2
    as numbered MiM devices with their sizes in the order that Magic writes."""
    cdta = (root / "netlist" / "do_cdta.spice").read_text()
    ports = re.search(r"^\.subckt do_cdta (.*)$", cdta, re.M).group(1).split()
    qosc = (root / "netlist" / "qosc.spice").read_text()
    nets = re.search(r"^Xcdta (.*) do_cdta$", qosc, re.M).group(1).split()
    mapping = dict(zip(ports, nets))
    lines, count = [], 0
    for line in cdta.splitlines():
        if line.startswith("X"):
            words = line.split()
            terminals = [mapping.get(net, f"cdta_{net}") for net in words[1:5]]
            lines.append(f"X{count} {' '.join(terminals)} {' '.join(words[5:])}")
            count += 1
    for hit in re.finditer(r"^Xc[12]_\d+ (node[12]) vss (\S+) w=(\S+) l=(\S+)$", qosc, re.M):
        lines.append(f"X{count} {hit.group(1)} vss {hit.group(2)} l={hit.group(4)} w={hit.group(3)}")
        count += 1
    return ".subckt qosc vdd vss ibias io1 io2\n" + "\n".join(lines) + "\n.ends qosc\n"


def test_the_flat_schematic_agrees_with_the_sizing_hand_frequency(root, tmp_path):
    text = flattened(root)
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 25 and "do_cdta" not in text
    assert re.search(r"^X\d+ \S+ node1 .*nfet_01v8", text, re.M) and re.search(r"^X\d+ node2 .*pfet_01v8", text, re.M)
    frequency, _ = post.hand_frequency(write(tmp_path, text), 1.8, 2e-6)
    assert frequency == pytest.approx(hand_figures(1.8, 2e-6)["f_drawn_hz"], rel=1e-3)


# ---------------------------------------------------------------------------
# joined nets
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["written", "swapped"])
def test_joined_nets_leave_out_their_inner_capacitors_in_both_orders(case, tmp_path, order):
    nodes = {"a": ("node1",), "b": ("node2", "io1")}
    if order == "swapped":
        nodes = {"b": ("io1", "node2"), "a": ("node1",)}
    found = node_capacitance.read_joined(write(tmp_path, case), "qosc", nodes)
    # io1 to node2 lies inside b and is not counted
    assert found["a"]["wiring_f"] == pytest.approx(WIRING1, rel=1e-12, abs=0)
    assert found["b"]["wiring_f"] == pytest.approx(15e-15, rel=1e-12, abs=0)
    assert found["coupling_f"] == pytest.approx(3e-15, rel=1e-12, abs=0)


def test_a_net_reached_by_one_capacitor_is_read(case, tmp_path):
    text = case.replace("C4 fa3 t2 1e-15", "C4 fa3 vss 1e-15")
    found = node_capacitance.read_joined(write(tmp_path, text), "qosc", {"a": ("fa3",), "b": ("node2",)})
    assert found["a"]["wiring_f"] == pytest.approx(1e-15, rel=1e-12, abs=0)


def test_a_net_without_a_capacitor_fails(case, tmp_path):
    text = case.replace("C4 fa3 t2 1e-15\n", "")
    with pytest.raises(CapacitanceError, match="no capacitor of subcircuit qosc reaches fa3"):
        node_capacitance.read_joined(write(tmp_path, text), "qosc", {"a": ("fa3",), "b": ("node2",)})


@pytest.mark.parametrize("nodes", [{"a": ("node1",), "b": ("node2", "node1")}, {"a": ("node1",), "b": ()}])
def test_nodes_that_share_or_lack_nets_fail(case, tmp_path, nodes):
    with pytest.raises(CapacitanceError, match="each node needs nets of its own"):
        node_capacitance.read_joined(write(tmp_path, case), "qosc", nodes)


@pytest.mark.parametrize("old, new, message", [
    ("C2 node1 node2 3e-15", "C2 node1 node2 3p3", "'3p3' is not a capacitance"),
    ("C5 io1 node2 4e-15", "R5 io1 node2 4", "unparsed card on node2, io1"),
    ("X10 io1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X10 io1 vss sky130_fd_pr__cap_mim_m3_1 l=10",
     "MiM device without w"),
    (".subckt qosc ", ".subckt qosc_core ", "no subcircuit qosc$"),
])
def test_a_garbled_card_on_joined_nets_fails(case, tmp_path, old, new, message):
    assert old in case
    with pytest.raises(CapacitanceError, match=message):
        node_capacitance.read_joined(write(tmp_path, case.replace(old, new)), "qosc",
                                     {"a": ("node1",), "b": ("node2", "io1")})


def test_a_missing_file_of_joined_nets_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="none.spice: cannot read"):
        node_capacitance.read_joined(tmp_path / "none.spice", "qosc", {"a": ("node1",)})
