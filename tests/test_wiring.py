# ---------------------------------------------------------------------------
# test_wiring.py: extracted netlists and the loop model with wiring
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ingle.design import eigen, fit, loop, model, nodes, sizing, spice, wiring
from ingle.measure import parasitics
from netlist import cells

SCHEMATIC = loop.ROOT / "netlist" / "do_cdta.spice"
EXTRACTED = loop.ROOT / "tests" / "fixtures" / "do_cdta_extracted.spice"

# signal diode nodes of the DO-CDTA, and the internal net behind n
DIODES    = {"fa1", "fb1", "fa2", "fb2", "fa3", "fb3", "pi1a", "pi1b", "pi2b", "pi3b", "p", "n", "pp"}


@pytest.fixture(scope="module")
def parsed():
    return parasitics.parse(EXTRACTED)


def lines(text, first):
    return [line for line in text.splitlines() if line.startswith(first)]


def write(tmp_path, text, name="extracted.spice"):
    path = tmp_path / name
    path.write_text(text)
    return parasitics.parse(path)


# ---------------------------------------------------------------------------
# netlists with the extraction
# ---------------------------------------------------------------------------
def test_the_wiring_netlist_keeps_every_device_and_adds_the_extracted_capacitors(parsed):
    text = wiring.extracted_netlist(SCHEMATIC, parsed)
    assert lines(text, "X") == lines(SCHEMATIC.read_text(), "X")
    added = [line.split() for line in lines(text, "C")]
    assert [(name, a, b, float(value)) for name, a, b, value in added] == parsed["capacitors"]
    assert len(added) == 520
    assert text.rstrip().endswith(".ends do_cdta")


def test_the_model_reads_the_same_devices_from_every_variant(parsed, tmp_path):
    schematic = nodes.topology(SCHEMATIC)
    for junctions, dummies in ((False, False), (True, False), (True, True)):
        path = tmp_path / "do_cdta.spice"
        path.write_text(wiring.extracted_netlist(SCHEMATIC, parsed, junctions, dummies))
        top = nodes.topology(path)
        assert top["ports"] == schematic["ports"]
        assert {name: (entry["d"], entry["g"], entry["s"], entry["fingers"]) for name, entry in top["groups"].items()} \
            == {name: (entry["d"], entry["g"], entry["s"], entry["fingers"])
                for name, entry in schematic["groups"].items()}


def test_a_capacitor_to_a_net_the_schematic_lacks_fails(tmp_path):
    text = EXTRACTED.read_text().replace("Cw517 z1 z2", "Cw517 z1 a_300_12#")
    with pytest.raises(wiring.WiringError, match="a_300_12#"):
        wiring.extracted_netlist(SCHEMATIC, write(tmp_path, text))


def test_extracted_ports_in_another_order_fail(tmp_path):
    text = EXTRACTED.read_text().replace(".subckt do_cdta vdd vss", ".subckt do_cdta vss vdd")
    with pytest.raises(wiring.WiringError, match="ports"):
        wiring.extracted_netlist(SCHEMATIC, write(tmp_path, text))


def test_an_extraction_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("C"))
    with pytest.raises(wiring.WiringError, match="no wiring capacitor"):
        wiring.extracted_netlist(SCHEMATIC, write(tmp_path, text))


def test_two_capacitors_of_one_name_fail(tmp_path):
    text = EXTRACTED.read_text().replace("Cw517 z1 z2", "Cw516 z1 z2")
    with pytest.raises(wiring.WiringError, match="two capacitors Cw516"):
        wiring.extracted_netlist(SCHEMATIC, write(tmp_path, text))


def test_a_dummy_without_its_size_fails(tmp_path):
    text = EXTRACTED.read_text().replace("ad=0.567 pd=3.12 as=2.268 ps=12.48 w=2.7 l=0.5\nX253",
                                         "ad=0.567 pd=3.12 as=2.268 ps=12.48 w=2.7\nX253")
    assert text != EXTRACTED.read_text()
    with pytest.raises(wiring.WiringError, match="dummy X252 has no w or l"):
        wiring.dummy_lines(write(tmp_path, text), nodes.topology(SCHEMATIC))


def test_a_schematic_without_its_end_fails(parsed, tmp_path):
    path = tmp_path / "do_cdta.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends do_cdta", ""))
    with pytest.raises(wiring.WiringError, match=".ends"):
        wiring.extracted_netlist(path, parsed)


def test_the_junctions_of_x1b_by_hand(parsed):
    """x1b holds one nfet and one pfet drain, so each takes the whole
    extracted area of its kind, and its width back on the perimeter. c1b,
    the cascode's source, is shared with the drain of mx1b_n. The areas and
    perimeters are those of the extraction fixture; the widths given back
    are the schematic's (cascode 2.45 um, mx1b_p 13.4 um), so pd is the
    fixture's 18.72 um plus 2.45 um."""
    words = wiring.junction_words(nodes.topology(SCHEMATIC), parsed)
    source = ((0.798 + 3.864 + 0.567 + 0.399 + 1.134) / 2, (4.64 + 21.76 + 3.12 + 2.32 + 6.24) / 2 + 2.45)
    assert words["Xmx1b_c_0"] == f"ad=3.402 pd=21.17 as={source[0]:.6g} ps={source[1]:.6g}"
    assert source == pytest.approx((3.381, 21.49), rel=1e-12)
    assert words["Xmx1b_p_0"] == f"ad=6.363 pd={32.82 + 13.4:.4g}"


def test_the_junctions_share_each_net_among_its_fingers(parsed):
    top = nodes.topology(SCHEMATIC)
    words = wiring.junction_words(top, parsed)
    given = {}
    for entry in top["groups"].values():
        for line in entry["lines"]:
            values = dict(word.split("=") for word in words[line.split()[0]].split())
            for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
                if area in values:
                    key = (entry[terminal], entry["model"])
                    before = given.get(key, (0.0, 0.0))
                    given[key] = (before[0] + float(values[area]),
                                  before[1] + float(values[perimeter]) - entry["w"])
    extracted = {key: value for key, value in parasitics.junctions(parsed).items() if key[0] not in wiring.GROUND}
    assert given.keys() == extracted.keys()
    for key, (area, perimeter) in extracted.items():
        assert given[key] == pytest.approx((area, perimeter), rel=1e-5), key


def test_a_junction_without_a_schematic_terminal_fails(tmp_path):
    text = EXTRACTED.read_text().replace(".ends do_cdta", "X999 t1 t1 t1 vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 "
                                                          "as=1 ps=4 w=1 l=1\n.ends do_cdta")
    with pytest.raises(wiring.WiringError, match="p junction on t1"):
        wiring.junction_words(nodes.topology(SCHEMATIC), write(tmp_path, text))


def test_a_schematic_terminal_without_a_junction_fails(tmp_path):
    kept = [line for line in EXTRACTED.read_text().splitlines()
            if not (line.startswith("X") and " fa3 " in f" {' '.join(line.split()[1:4])} ")]
    with pytest.raises(wiring.WiringError, match="terminals on fa3"):
        wiring.junction_words(nodes.topology(SCHEMATIC), write(tmp_path, "\n".join(kept) + "\n"))


def test_dummies_sit_on_signal_nets_only_and_carry_no_junction(parsed):
    found = wiring.dummy_lines(parsed, nodes.topology(SCHEMATIC))
    shorted = [device for device in parsed["devices"] if device["d"] == device["g"] == device["s"]]
    on_signal = [device for device in shorted if device["d"] not in wiring.GROUND]
    assert len(found) == len(on_signal) and len(on_signal) < len(shorted)
    for line, device in zip(found, on_signal):
        words = line.split()
        assert words[1:4] == [device["d"]] * 3 and words[4] == device["b"]
        assert words[-4:] == ["ad=0", "pd=0", "as=0", "ps=0"]
        assert nodes.DEVICE.match(line) is None


# ---------------------------------------------------------------------------
# node table
# ---------------------------------------------------------------------------
def test_the_node_rows_are_the_schematic_diode_nodes():
    nets = loop.netlists()
    rows = wiring.node_rows(model.connected(nets), wiring.merge_map(nets))
    assert rows[:2] == [("node1", ["z1"], "capacitor"), ("node2", ["z2", "x1b"], "capacitor")]
    assert {net for net, _, kind in rows if kind == "diode"} == DIODES
    assert [net for net, _, kind in rows if kind == "internal"] == ["cn"]


@pytest.mark.parametrize("first, second", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_the_largest_neighbour_is_found_in_either_order(first, second):
    caps = {("fa1", "z1"): first, ("vss", "z1"): 9e-15, ("p", "z1"): second, ("fa1", "p"): 7e-15}
    expected = ("fa1", first) if first > second else ("p", second)
    assert wiring.largest_neighbour(caps, "z1") == expected
    assert wiring.largest_neighbour({("vss", "z1"): 1e-15}, "z1") is None


def test_a_missing_extraction_fails_the_command(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "do_cdta.spice"), "--workdir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_garbled_extraction_fails_the_command(tmp_path, capsys):
    path = tmp_path / "do_cdta.spice"
    path.write_text(EXTRACTED.read_text().replace("Cw517 z1 z2 5.92064e-15", "Cw517 z1 z2 5.9e-15 fF"))
    assert wiring.main([str(path), "--workdir", str(tmp_path)]) == 1
    assert "unparsed capacitor" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# graph with wiring
# ---------------------------------------------------------------------------
class Stub:
    """A DO-CDTA of two ideal transconductors without lag, as in the ideal
    loop of the model tests, with a wiring coupling between the nodes."""

    def __init__(self, gm1, gm2, coupling):
        self.gm1, self.gm2, self.coupling = gm1, gm2, coupling

    def node_load(self, net):
        return 0.0, self.coupling

    def currents(self, s):
        return {}, {"node1": [-self.gm1, self.gm2, 0j], "node2": [-2 * self.gm1, self.gm2, 0j]}


def test_the_coupling_enters_the_loop_as_a_capacitance_matrix():
    c1, c2, cc, gm1, gm2 = 3.0e-12, 2.8e-12, 0.2e-12, 20e-6, 21e-6
    system, _ = model.oscillator(Stub(gm1, gm2, cc), c1, c2)
    capacitance = np.array([[c1 + cc, -cc], [-cc, c2 + cc]])
    alpha = np.array([[-gm1, gm2], [-2 * gm1, gm2]])
    hand = max(np.linalg.eigvals(np.linalg.solve(capacitance, alpha)), key=lambda root: root.imag)
    found = system.root(hand * 1.05)
    assert abs(found - hand) <= 1e-9 * abs(hand)


def test_the_wiring_adds_to_the_node_loads_and_diode_poles(tt_run):
    top = model.connected(loop.netlists())
    bare = model.Graph(top, tt_run["figures"])
    table = {"node1": 5e-15, "node2": 7e-15, **{node: 3e-15 for node in bare.diodes}}
    wired = model.Graph(top, tt_run["figures"], wiring=table, coupling=1e-15)
    for net in ("node1", "node2"):
        assert wired.node_load(net)[1] - bare.node_load(net)[1] == pytest.approx(table[net], rel=1e-9, abs=0)
    for node in bare.diodes:
        assert wired.poles[node][1] - bare.poles[node][1] == pytest.approx(3e-15, rel=1e-6, abs=0)
        assert wired.poles[node][0] == bare.poles[node][0]
    assert model.Graph(top, tt_run["figures"], wiring={}, coupling=0.0).node_load("node1") == bare.node_load("node1")


@pytest.fixture(scope="module")
def wired_run(tmp_path_factory, parsed):
    """The wiring netlist at tt and the nominal bias: loop admittance, all
    poles and the model with the wiring table."""
    folder = tmp_path_factory.mktemp("wiring")
    fits, sizes, corners = fit.load(fit.OUT), cells.load(sizing.SIZES), spice.corners()
    nets = wiring.netlists(sizes, parsed, folder / "netlist")
    corner, ibias = corners["tt"], sizes["bias"]["ibias_ua"] * 1e-6
    expected = model.expected_frequency(fits, sizes, corner, ibias)
    jobs = [loop.loop_job(folder / "loop", corner, ibias, expected, nets["wiring"], sizes["capacitor"]),
            eigen.job(folder / "eigen", corner, ibias, nets["wiring"])]
    figures = loop.loop_result(folder / "loop", spice.run_all(jobs)[0], expected)
    graph = wiring.variant_graph("wiring", nets["wiring"], figures, {}, parsed)
    found = wiring.model_figures(graph, figures, sizes)
    pair = eigen.dominant(eigen.poles(folder / "eigen", 1e6, 3e6), found["freq_hz"])
    return {"figures": figures, "model": found, "eigen": pair, "graph": graph}


def test_the_model_with_wiring_against_all_poles_of_the_wiring_netlist(wired_run):
    frequency, eps = wired_run["eigen"]
    assert wired_run["model"]["freq_hz"] == pytest.approx(frequency, rel=model.AGREE_FREQ)
    assert abs(wired_run["model"]["eps_eq"] - eps) <= model.AGREE_EPS
    assert wired_run["figures"]["pole_f_hz"] == pytest.approx(frequency, rel=2e-3)
    assert abs(wired_run["figures"]["eps_eq"] - eps) <= 2e-3


def test_the_wiring_table_holds_the_extracted_node_wiring(wired_run, parsed):
    merge = {"z1": "node1", "z2": "node2", "x1b": "node2", "z3": "io1", "x1c": "io1", "x1a": "n", "x2a": "p",
             "x2b": "io2"}
    graph = wired_run["graph"]
    assert graph.coupling == pytest.approx(5.92064e-15, rel=1e-9, abs=0)
    node1 = sum(value for name, a, b, value in parsed["capacitors"] if "z1" in (a, b))
    assert graph.wiring["node1"] == pytest.approx(node1, rel=1e-9, abs=0)
    shorted = sum(value for name, a, b, value in parsed["capacitors"] if {a, b} == {"z2", "x1b"})
    node2 = sum(value for name, a, b, value in parsed["capacitors"] if {a, b} & {"z2", "x1b"}) - shorted
    assert graph.wiring["node2"] == pytest.approx(node2, rel=1e-9, abs=0)
    assert set(graph.wiring) == {merge.get(net, net) for _, a, b, _ in parsed["capacitors"] for net in (a, b)}


def test_the_wiring_raises_eps_eq_and_lowers_the_frequency_at_tt(wired_run, tt_run):
    """The mirror nodes slow down under their wiring, and their lag adds to
    eps_eq (Ingle architecture, section 3.5)."""
    frequency, eps = wired_run["eigen"]
    bare_frequency, bare_eps = tt_run["eigen"]
    assert eps > bare_eps and frequency < bare_frequency
    assert math.isfinite(eps)


def test_the_wiring_sensitivities_keep_the_signs_of_the_design_review(wired_run):
    """Design review R17: node 1 wiring raises eps_eq, node 2 wiring and
    the coupling lower it."""
    found = wiring.sensitivities(wired_run["graph"], wired_run["figures"], cells.load(sizing.SIZES))
    assert found["node1"] > 0 and found["node2"] < 0 and found["coupling"] < 0
    assert found["coupling"] < found["node2"]
    assert wired_run["graph"].coupling == pytest.approx(5.92064e-15, rel=1e-9, abs=0)


def test_diode_node_wiring_raises_eps_eq_and_capacitor_node_wiring_lowers_it(wired_run, parsed):
    nets = loop.netlists()
    found = wiring.shares(nets, wired_run["figures"], {}, parsed, cells.load(sizing.SIZES))
    bare = wiring.model_figures(model.Graph(model.connected(nets), wired_run["figures"]), wired_run["figures"],
                                cells.load(sizing.SIZES))
    assert set(found) == {"capacitor nodes", "diode nodes", "tails"}
    assert found["diode nodes"]["eps_eq"] > bare["eps_eq"] > found["capacitor nodes"]["eps_eq"]
    for part in ("capacitor nodes", "diode nodes"):
        assert found[part]["freq_hz"] < bare["freq_hz"]
