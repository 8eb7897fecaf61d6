# ---------------------------------------------------------------------------
# test_wiring_share.py: the wiring share check on own netlists
# ---------------------------------------------------------------------------
import math

import pytest

from ingle.design import sizing, wiring_share
from ingle.measure.node_capacitance import CapacitanceError

SHARE = sizing.WIRING_SHARE
UNIT  = sizing.mim_capacitance(10, 10)


def netlist(path, share1, share2, units=(3, 2)):
    """A flat qosc with units MiM devices of 10 by 10 um on node 1 and node 2
    and wiring of share1 and share2 of them, split over two C cards each."""
    lines = [".subckt qosc vdd vss ibias io1 io2",
             "X0 node1 pi1b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=2",
             "X1 node2 pi2b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=2"]
    for node, count, share in (("node1", units[0], share1), ("node2", units[1], share2)):
        lines += [f"X{node}_{k} {node} vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for k in range(count)]
        wiring = share * count * UNIT
        lines += [f"C{node}a {node} vss {0.75 * wiring:.9e}", f"C{node}b vdd {node} {0.25 * wiring:.9e}"]
    path.write_text("\n".join(lines + [".ends qosc", ""]))
    return path


def test_shares_of_each_node_and_their_mean(tmp_path):
    found = wiring_share.shares(netlist(tmp_path / "qosc.spice", 0.09, 0.16))
    assert found["node1"] == pytest.approx(0.09, rel=1e-6)
    assert found["node2"] == pytest.approx(0.16, rel=1e-6)
    assert found["mean"] == pytest.approx(0.12, rel=1e-6)


# the geometric mean just inside and just past 10 % either way, each with
# unequal node shares in both orders
@pytest.mark.parametrize("drift, passed", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
@pytest.mark.parametrize("split", [1.2, 1 / 1.2], ids=["node1_higher", "node2_higher"])
def test_share_just_inside_and_past_the_tolerance(tmp_path, capsys, drift, passed, split):
    mean = SHARE * (1 + drift)
    path = netlist(tmp_path / "qosc.spice", mean * math.sqrt(split), mean / math.sqrt(split))
    assert wiring_share.shares(path)["mean"] == pytest.approx(mean, rel=1e-6)
    assert wiring_share.main([str(path)]) == (0 if passed else 1)
    out = capsys.readouterr()
    assert ("wiring-share: PASS" in out.out) == passed
    assert ("wiring-share: FAIL" in out.err) == (not passed)


def test_the_figure_of_the_2bd63e9_extraction_passes():
    # 296.3 fF on 2785.2 fF and 299.7 fF on 2570.9 fF, from the CI run's
    # extraction at 2bd63e9, 4.1 % above the constant
    mean = math.sqrt(296.301 / 2785.185 * 299.663 / 2570.94)
    assert wiring_share.drift(mean) == pytest.approx(0.0407, abs=5e-4)
    assert wiring_share.within(mean)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert wiring_share.main([str(tmp_path / "none.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_command_without_a_netlist_fails():
    with pytest.raises(SystemExit) as stopped:
        wiring_share.main([])
    assert stopped.value.code != 0


@pytest.mark.parametrize("text, message", [
    (".subckt qosc vdd vss\nX0 node1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nC0 node1 vss 1e-14\n.ends qosc\n",
     "no MiM device on node2"),
    (".subckt other vdd vss\n.ends other\n", "qosc"),
    ("X0 node1 vss sky130_fd_pr__cap_mim_m3_1 w=ten l=10\n", "qosc"),
])
def test_a_garbled_netlist_fails(tmp_path, capsys, text, message):
    path = tmp_path / "qosc.spice"
    path.write_text(text)
    with pytest.raises(CapacitanceError, match=message):
        wiring_share.shares(path)
    assert wiring_share.main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_a_node_without_wiring_fails(tmp_path):
    path = netlist(tmp_path / "qosc.spice", 0.1, 0.0)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("Cnode2")))
    with pytest.raises(wiring_share.ShareError, match="node2 has no wiring"):
        wiring_share.shares(path)


def test_a_share_that_is_not_a_number_fails():
    with pytest.raises(wiring_share.ShareError, match="cannot be compared"):
        wiring_share.drift(float("nan"))
