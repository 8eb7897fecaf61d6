# ---------------------------------------------------------------------------
# test_injection_op.py: the injection guard study on own operating points
# ---------------------------------------------------------------------------
import pytest

from ingle.design import injection_op
from ingle.design.injection_op import BENCHES, StudyError


def test_the_deck_takes_the_bias_and_an_operating_point(root):
    deck = injection_op.op_deck((root / "benches" / "startup.sp").read_text(), 7.751e-6)
    assert "Ibias  vdd     bias_in dc 7.751e-06\n" in deck
    assert ".control\nop\nprint all\n.endc" in deck and "tran " not in deck and "Inoise" in deck


@pytest.mark.parametrize("cut, message", [("Ibias", "not one Ibias line"), (".control", "not one control block")])
def test_a_deck_without_its_bias_or_control_block_fails(root, cut, message):
    deck = (root / "benches" / "startup.sp").read_text()
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(cut)) + "\n"
    with pytest.raises(StudyError, match=message):
        injection_op.op_deck(deck, 2e-6)


def test_nodes_are_read_from_print_all():
    found = injection_op.read_nodes("xq.node1 = 8.927e-01\nxq.node2 = 8.953e-01\nxq.n = 7.35e-01\nvdd = 1.8\n")
    assert found == {"xq.node1": 0.8927, "xq.node2": 0.8953, "xq.n": 0.735}


@pytest.mark.parametrize("text, message", [("xq.node1 = 0.89\nxq.node2 = 0.9\nxq.n = 7.3e-01x\n", "not a number"),
                                           ("xq.node1 = 0.89\nxq.n = 0.73\n", "no xq.node2"), ("", "no xq.node1")])
def test_a_garbled_or_short_operating_point_fails(text, message):
    with pytest.raises(StudyError, match=message):
        injection_op.read_nodes(text, "op.out")


def runs_with(first, second):
    """Operating points of every condition of the benches, node n at first
    and then second volts below node 2, vref 5 mV below it."""
    conditions = sorted({c for cs in BENCHES.values() for c in cs})
    runs = {}
    for k, condition in enumerate(conditions):
        low = first if k % 2 == 0 else second
        runs[condition] = {"xq.node1": 0.9 - (0.03 if k == 0 else 0.0), "xq.node2": 0.9, "xq.n": 0.9 - low,
                           "xq.xcdta.vref": 0.895}
    return runs


# the farthest point picked in both orders of two unequal distances
@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_the_farthest_point_of_each_node_is_picked(first, second):
    runs = runs_with(first, second)
    found = injection_op.farthest(runs, list(runs))
    assert found["xq.n"][0] == pytest.approx(0.2)
    assert "xq.node1" not in found and "xq.node2" not in found


# node n 0.1 V below node 2 everywhere is named for every bench, 0.2 V below
# for none, at a window of 0.14 V
@pytest.mark.parametrize("below, named", [(0.1, "startup, tran, tune"), (0.2, "-")])
def test_a_node_within_the_window_in_every_run_is_named(below, named):
    lines = injection_op.table(runs_with(below, below), window=0.14)
    assert lines[0].startswith("node1 - node2 widest: -30.0 mV")
    rows = {line.split()[0]: line for line in lines[2:]}
    assert rows["xq.xcdta.vref"].endswith("  startup, tran, tune")
    assert rows["xq.n"].endswith(f"  {named}")


# the widest gap of node 1 picked by its size, with a smaller gap of the
# other sign before or after it
@pytest.mark.parametrize("gaps", [(0.02, -0.03), (-0.03, 0.02)])
def test_the_widest_gap_of_node_1_is_picked_by_its_size(gaps):
    runs = runs_with(0.2, 0.2)
    first, second = sorted(runs)[:2]
    runs[first]["xq.node1"], runs[second]["xq.node1"] = 0.9 + gaps[0], 0.9 + gaps[1]
    assert injection_op.table(runs)[0].startswith("node1 - node2 widest: -30.0 mV")
