# ---------------------------------------------------------------------------
# test_qosc.py: oscillator top cell, its MiM array and its faults
# ---------------------------------------------------------------------------
import subprocess
import tomllib

import numpy as np
import pytest

import klayout.db as kdb
import laygo2.object as lo

from ingle.cells import capacitors, do_cdta, qosc
from ingle.measure import nodecaps
from ingle.measure.node_capacitance import CapacitanceError
from ingle.tech.templates import GeometryError

FAULTS = {"c2_open": "tests/faults/c2_open.patch", "metal_spacing": "tests/faults/metal_spacing.patch"}

# node1 and node2 route lengths agree within this many nm
LENGTH_TOLERANCE = 100

# facing C1 and C2 met4 runs judged by the shield test (nm)
REACH, RUN = 3000, 1000


@pytest.fixture(scope="module")
def cell(tech):
    return qosc.build(tech, do_cdta.read_sizes(), capacitors.read_units())


@pytest.fixture(scope="module")
def design(cell):
    return cell.layout()


@pytest.fixture(scope="module")
def gds(root):
    """Shapes and texts of the qosc top cell that make built."""
    path = root / "build" / "gds" / "qosc.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make layouts first")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("qosc")
    assert top is not None, "the GDS holds no cell qosc"
    return layout, top


def layer_region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [(s.text_string, s.text_pos) for s in top.shapes(index).each() if s.is_text()]


def centroid(grid, net):
    places = [(r, c) for r, row in enumerate(grid) for c, found in enumerate(row) if found == net]
    return tuple(np.mean(places, axis=0)), len(places)


# ===========================================================================
# array pattern
# ===========================================================================
def test_13_and_12_units_sit_in_a_5_by_5_checkerboard_about_the_middle():
    grid = capacitors.pattern(13, 12)
    assert (len(grid), len(grid[0])) == (5, 5)
    assert centroid(grid, "c1") == ((2.0, 2.0), 13)
    assert centroid(grid, "c2") == ((2.0, 2.0), 12)
    assert all(grid[r][c] != grid[r][c + 1] for r in range(5) for c in range(4))


@pytest.mark.parametrize("c1, c2", [(13, 12), (12, 13), (12, 12)])
def test_counts_in_either_order_share_one_centroid(c1, c2):
    grid = capacitors.pattern(c1, c2)
    (middle1, count1), (middle2, count2) = centroid(grid, "c1"), centroid(grid, "c2")
    assert (count1, count2) == (c1, c2)
    assert middle1 == middle2


@pytest.mark.parametrize("c1, c2", [(13, 11), (11, 13), (13, 13), (3, 3)])
def test_counts_with_no_common_centroid_are_refused(c1, c2):
    with pytest.raises(GeometryError, match="no checkerboard"):
        capacitors.pattern(c1, c2)


@pytest.mark.parametrize("c1, c2", [(0, 12), (13.0, 12), (True, 12), (13, -1)])
def test_garbled_counts_are_refused(c1, c2):
    with pytest.raises(GeometryError, match="whole unit counts"):
        capacitors.pattern(c1, c2)


def test_units_come_from_the_sizes(root):
    table = tomllib.loads((root / "design" / "do_cdta.toml").read_text())["capacitor"]
    assert capacitors.read_units() == {"c1": table["c1_units"], "c2": table["c2_units"],
                                       "w": round(table["w"] * 1000), "l": round(table["l"] * 1000)}


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(do_cdta.SizeError, match="cannot read"):
        capacitors.read_units(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[capacitor\n", "garbled"),
    ("[device.a]\nmodel = 'n'\n", "no \\[capacitor\\] table"),
    ("[capacitor]\nc1_units = 13\nc2_units = 12\nw = 10.75\n", "lacks l"),
    ("[capacitor]\nc1_units = 0\nc2_units = 12\nw = 10.75\nl = 10.75\n", "c1_units = 0"),
    ("[capacitor]\nc1_units = 13\nc2_units = 12.5\nw = 10.75\nl = 10.75\n", "c2_units = 12.5"),
    ("[capacitor]\nc1_units = 13\nc2_units = 12\nw = 'x'\nl = 10.75\n", "w = 'x'"),
    ("[capacitor]\nc1_units = 13\nc2_units = 12\nw = 10.75\nl = -1\n", "l = -1"),
])
def test_garbled_sizes_fail(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(do_cdta.SizeError, match=message):
        capacitors.read_units(path)


def test_unit_sizes_follow_the_table(tech):
    caps = capacitors.build(tech, {"c1": 13, "c2": 12, "w": 9000, "l": 8000})
    widths = {(x1 - x0, y1 - y0) for boxes in caps.plates().values() for (x0, y0), (x1, y1) in boxes}
    assert widths == {(9000, 8000)}


# ===========================================================================
# array shields
# ===========================================================================
def met4(caps):
    """(net, box) of every met4 wire and top plate of an array."""
    shapes = [(net, box) for net, layer, box in qosc.wires(caps.layout().elements) if layer == "met4"]
    return shapes + [(net, box) for net, boxes in caps.plates().items() for box in boxes]


def between(shapes, a, b, axis):
    """True when a vss shape lies between boxes a and b along axis (0: x,
    1: y) and covers the span over which they face each other."""
    other = 1 - axis
    low, high = max(a[0][other], b[0][other]), min(a[1][other], b[1][other])
    first, second = sorted((a, b), key=lambda box: box[0][axis])
    for net, box in shapes:
        if net == "vss" and box[0][axis] >= first[1][axis] and box[1][axis] <= second[0][axis] \
                and box[0][other] <= low and box[1][other] >= high:
            return True
    return False


def trunks(shapes, net, caps):
    """Vertical met4 wires of a net longer than a row, by x."""
    found = [box for name, box in shapes if name == net and box[1][1] - box[0][1] > caps.pitch[1]]
    return sorted(found, key=lambda box: box[0][0])


def test_a_shield_lies_between_each_c1_trunk_and_the_c2_trunk_beside_it(tech):
    caps = capacitors.build(tech, capacitors.read_units())
    shapes = met4(caps)
    ones, twos = trunks(shapes, "c1", caps), trunks(shapes, "c2", caps)
    assert len(ones) == len(twos) == caps.columns
    pairs = 0
    for two in twos:
        right = [one for one in ones if one[0][0] > two[1][0]]
        if right:
            one = right[0]
            assert one[0][0] - two[1][0] < caps.pitch[0] - caps.w
            assert between(shapes, two, one, 0), (two, one)
            pairs += 1
    assert pairs == caps.columns - 1


def test_no_c1_and_c2_met4_face_each_other_unshielded(tech):
    caps = capacitors.build(tech, capacitors.read_units())
    shapes = met4(caps)
    ones = [box for net, box in shapes if net == "c1"]
    twos = [box for net, box in shapes if net == "c2"]
    checked = 0
    for a in ones:
        for b in twos:
            for axis in (0, 1):
                other = 1 - axis
                run = min(a[1][other], b[1][other]) - max(a[0][other], b[0][other])
                gap = max(a[0][axis], b[0][axis]) - min(a[1][axis], b[1][axis])
                if run >= RUN and 0 < gap <= REACH:
                    checked += 1
                    assert between(shapes, a, b, axis), (a, b)
    # trunk to trunk, trunk to plate, plate to plate and bus to bus
    assert checked > 4 * caps.columns


def test_the_shield_test_sees_a_missing_shield(tech):
    caps = capacitors.build(tech, capacitors.read_units())
    shapes = [(net, box) for net, box in met4(caps) if not (net == "vss" and box[1][1] - box[0][1] > 3 * caps.pitch[1])]
    ones, twos = trunks(shapes, "c1", caps), trunks(shapes, "c2", caps)
    assert not between(shapes, twos[0], ones[1], 0)


# ===========================================================================
# route lengths
# ===========================================================================
def test_node1_and_node2_routes_have_equal_length(tech, cell, design):
    lengths = qosc.route_lengths(design)
    assert min(lengths.values()) > 100_000
    assert abs(lengths["node1"] - lengths["node2"]) <= LENGTH_TOLERANCE

    # the match rests on the trunk extension
    plain = qosc.route_lengths(qosc.Qosc(tech, cell.cdta, capacitors.read_units()).layout())
    assert abs(plain["node1"] - plain["node2"]) > 10 * LENGTH_TOLERANCE


@pytest.mark.parametrize("lengths, expected", [
    ({"node1": 100_000, "node2": 110_000}, (2000, 0)),
    ({"node1": 110_000, "node2": 100_000}, (0, 2000)),
])
def test_the_shorter_net_takes_the_extension(tech, lengths, expected):
    assert qosc.extension(tech, lengths, 5) == expected


def test_extension_needs_both_lengths(tech):
    with pytest.raises(GeometryError, match="no route length of node2"):
        qosc.extension(tech, {"node1": 100_000}, 5)


def test_route_length_is_the_centre_line():
    dsn = {"a": lo.Rect(xy=np.array([[0, 0], [500, 10500]]), layer=["met4", "drawing"], netname="node1"),
           "b": lo.Rect(xy=np.array([[0, 0], [2400, 400]]), layer=["met3", "drawing"], netname="node1"),
           "c": lo.Rect(xy=np.array([[0, 0], [9000, 500]]), layer=["met2", "drawing"], netname="node1")}

    class Holder:
        elements = dsn

    assert qosc.route_lengths(Holder(), ("node1",)) == {"node1": 10000 + 2000}


@pytest.mark.parametrize("length, message", [(-5, "not a length"), (7, "not a length"), (40000, "leaves the array")])
def test_bad_trunk_extension_fails(tech, length, message):
    with pytest.raises(GeometryError, match=message):
        capacitors.build(tech, capacitors.read_units(), extension=(length, 0))


# ===========================================================================
# pins and labels of the built cell
# ===========================================================================
def test_every_port_has_a_labelled_pin_at_the_cell_edge(gds):
    layout, top = gds
    outline = top.bbox()
    found = {}
    for number in (70, 71):
        metal = layer_region(layout, top, number, 20)
        pins = layer_region(layout, top, number, 16)
        for name, at in texts(layout, top, number, 16):
            box = [p.bbox() for p in pins.each() if p.bbox().contains(at)]
            assert len(box) == 1, name
            box = box[0]
            assert box.left == outline.left or box.right == outline.right, name
            assert (kdb.Region(box) - metal).is_empty(), name
            found[name] = number
    assert sorted(found) == sorted(qosc.PORTS)


def test_probed_nets_are_labelled_on_metal_and_nothing_else_is(gds):
    layout, top = gds
    labels = {}
    for number in (70, 71):
        metal = layer_region(layout, top, number, 20)
        for name, at in texts(layout, top, number, 5):
            assert metal.interacting(kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).count(), name
            labels[name] = number
    assert labels == {"node1": 70, "node2": 71, "n": 71, "p": 71}
    others = {name for layer in range(64, 72) for datatype in (5, 16) for name, _ in texts(layout, top, layer, datatype)}
    assert others == set(qosc.PORTS) | set(labels)


def test_outline_fits_the_area_limit(cell):
    (x0, y0), (x1, y1) = cell.outline()
    assert (x1 - x0) * (y1 - y0) / 1e6 <= 40000


# ===========================================================================
# faults
# ===========================================================================
@pytest.mark.parametrize("name", FAULTS)
def test_fault_patch_applies_and_says_it_is_a_deliberate_test_bug(root, name):
    path = root / FAULTS[name]
    assert "deliberate test bug" in path.read_text().split("\n", 1)[0].lower()
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(path)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_faults_are_entered_in_the_configuration(root):
    text = (root / "signoff" / "qosc.toml").read_text()
    for name, path in FAULTS.items():
        assert f'name  = "{name}"\npatch = "{path}"' in text


# ===========================================================================
# extracted node capacitances against the drawn shapes
# ===========================================================================
@pytest.fixture(scope="module")
def extracted(root):
    """qosc and do_cdta as make built them, extracted by signoff's Magic run."""
    for name in ("qosc", "do_cdta"):
        if not (root / "build" / "gds" / f"{name}.gds").is_file():
            pytest.fail(f"build/gds/{name}.gds is not built: run make layouts first")
    done = subprocess.run(["signoff", "extract", "signoff/qosc.toml", "do_cdta", "qosc"], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = root / "build" / "extracted"
    return nodecaps.extracted(folder / "qosc.spice", folder / "do_cdta.spice", nodecaps.kit_mim())


def test_mim_devices_match_the_drawn_units(extracted, cell, design):
    figures = nodecaps.hand(nodecaps.drawn(cell, design), nodecaps.kit_mim())
    assert extracted["node1"]["units"] == 13 and extracted["node2"]["units"] == 12
    for net in nodecaps.NETS:
        # 2 fF/um2 of (w + 0.15 um)(l + 0.15 um), 266.8 fF a unit of 11.4 um.
        # pytest.approx compares farads only with abs=0, because its default
        # floor of 1e-12 would pass any capacitance here.
        assert figures[net]["mim_f"] == pytest.approx(extracted[net]["units"] * 266.805e-15, rel=1e-3, abs=0)
        assert extracted[net]["mim_f"] == pytest.approx(figures[net]["mim_f"], rel=5e-3, abs=0)


def test_node_wiring_matches_the_drawn_shapes(extracted, cell, design):
    figures = nodecaps.hand(nodecaps.drawn(cell, design), nodecaps.kit_mim())
    for net in nodecaps.NETS:
        assert nodecaps.agrees(extracted[net]["added_f"], figures[net]["wiring_f"]), net
        assert not nodecaps.agrees(extracted[net]["added_f"], 2 * figures[net]["wiring_f"]), net
        assert not nodecaps.agrees(extracted[net]["added_f"], figures[net]["wiring_f"] / 2), net


def test_array_and_channel_add_little_node_coupling(extracted):
    assert 0 <= extracted["coupling_f"] - extracted["cdta_coupling_f"] < 2e-15


# ===========================================================================
# node capacitance reading
# ===========================================================================
QOSC = """* test case
.subckt qosc vdd vss
X0 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 node2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 node2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vss node1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 node1 node2 1e-15
C1 node1 vss 10e-15
C2 node2 vss 20e-15
.ends qosc
"""
CDTA = """* test case
.subckt do_cdta z1 z2 x1b vss
X0 vss z1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 z1 vss 2e-15
C1 z2 x1b 3e-15
C2 x1b vss 4e-15
C3 z1 z2 0.5e-15
.ends do_cdta
"""


def write(tmp_path, qosc_text=QOSC, cdta_text=CDTA):
    (tmp_path / "q.spice").write_text(qosc_text)
    (tmp_path / "c.spice").write_text(cdta_text)
    return tmp_path / "q.spice", tmp_path / "c.spice"


def test_node_reading_counts_each_capacitor_once(tmp_path):
    found = nodecaps.extracted(*write(tmp_path), (2e-15, 0.15))
    assert found["node1"]["wiring_f"] == pytest.approx(11e-15, abs=0)
    assert found["node1"]["added_f"] == pytest.approx(11e-15 - 2.5e-15, abs=0)
    # z2 to x1b lies inside node2 and is not counted
    assert found["node2"]["added_f"] == pytest.approx(21e-15 - 4.5e-15, abs=0)
    assert found["node2"]["mim_f"] == pytest.approx(2 * 2e-15 * 10.15 ** 2, abs=0)
    assert found["coupling_f"] == pytest.approx(1e-15, abs=0) and found["cdta_coupling_f"] == pytest.approx(0.5e-15, abs=0)


@pytest.mark.parametrize("line, message", [
    ("C9 node1 vss", "unparsed capacitor"),
    ("C9 node1 vss x1", "'x1' is not a capacitance"),
    ("C9 node1 vss -1e-15", "'-1e-15' is not a capacitance"),
    ("X9 node1 vss sky130_fd_pr__cap_mim_m3_1 l=10", "MiM device without w"),
    ("X9 node1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "MiM device with 1 terminals"),
    ("X9 node1 vss foo w=1", "foo on node1 is not a MiM device"),
    ("R9 node1 vss 1", "unparsed card on node1"),
])
@pytest.mark.parametrize("netlist", ["qosc", "do_cdta"])
def test_garbled_netlist_fails(tmp_path, line, message, netlist):
    if netlist == "qosc":
        paths = write(tmp_path, QOSC.replace(".ends qosc", f"{line}\n.ends qosc"))
    else:
        line, message = line.replace("node1", "z1"), message.replace("node1", "z1")
        paths = write(tmp_path, QOSC, CDTA.replace(".ends do_cdta", f"{line}\n.ends do_cdta"))
    with pytest.raises(CapacitanceError, match=message):
        nodecaps.extracted(*paths, (2e-15, 0.15))


@pytest.mark.parametrize("missing", ["qosc", "do_cdta"])
def test_missing_netlist_fails(tmp_path, missing):
    paths = dict(zip(("qosc", "do_cdta"), write(tmp_path)))
    paths[missing] = tmp_path / "none.spice"
    with pytest.raises(CapacitanceError, match="none.spice: cannot read"):
        nodecaps.extracted(paths["qosc"], paths["do_cdta"], (2e-15, 0.15))


def test_netlist_without_a_node_fails(tmp_path):
    text = "\n".join(line for line in QOSC.splitlines() if "node2" not in line)
    with pytest.raises(CapacitanceError, match="no MiM device on node2"):
        nodecaps.extracted(*write(tmp_path, text), (2e-15, 0.15))


def test_do_cdta_netlist_without_a_node_net_fails(tmp_path):
    text = CDTA.replace("C0 z1 vss 2e-15", "").replace("C3 z1 z2 0.5e-15", "")
    with pytest.raises(CapacitanceError, match="reaches z1"):
        nodecaps.extracted(*write(tmp_path, QOSC, text), (2e-15, 0.15))


@pytest.mark.parametrize("cell", ["qosc", "do_cdta"])
def test_netlist_without_its_cell_fails(tmp_path, cell):
    qosc_text, cdta_text = (text.replace(f".subckt {cell} ", f".subckt {cell}_core ") for text in (QOSC, CDTA))
    with pytest.raises(CapacitanceError, match=f"no subcircuit {cell}$"):
        nodecaps.extracted(*write(tmp_path, qosc_text, cdta_text), (2e-15, 0.15))


@pytest.mark.parametrize("measured, figure, inside", [
    (1.29, 1.0, True), (1.31, 1.0, False), (1.0, 1.29, True), (1.0, 1.31, False),
])
def test_agreement_holds_to_the_tolerance_either_way(measured, figure, inside):
    assert nodecaps.agrees(measured, figure) is inside


def test_agreement_of_nothing_fails():
    with pytest.raises(nodecaps.NodeCapError, match="cannot be compared"):
        nodecaps.agrees(0.0, 1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sidewall_takes_the_nearest_neighbour(order):
    node = kdb.Region(kdb.Box(0, 0, 500, 10000))
    boxes = [kdb.Box(800, 0, 1300, 10000), kdb.Box(1400, 0, 1900, 20000)]
    other = kdb.Region()
    for i in order:
        other.insert(boxes[i])
    coupled, faced = nodecaps.sidewall(node, other)
    assert coupled == pytest.approx(10 * nodecaps.M4_SIDEWALL / (0.3 + nodecaps.M4_OFFSET))
    assert faced.length() == 10000


def test_sidewall_counts_a_farther_neighbour_where_the_nearer_ends():
    node = kdb.Region(kdb.Box(0, 0, 500, 10000))
    other = kdb.Region()
    other.insert(kdb.Box(800, 0, 1300, 4000))
    other.insert(kdb.Box(1400, 0, 1900, 10000))
    coupled, _ = nodecaps.sidewall(node, other)
    expected = 4 * nodecaps.M4_SIDEWALL / (0.3 + nodecaps.M4_OFFSET) + 6 * nodecaps.M4_SIDEWALL / (0.9 + nodecaps.M4_OFFSET)
    assert coupled == pytest.approx(expected)
