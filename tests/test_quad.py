# ---------------------------------------------------------------------------
# test_quad.py: common-centroid quad on one tail
# ---------------------------------------------------------------------------
import shutil
from collections import Counter

import pytest

from ingle.checks import rings as check
from ingle.primitives import quad, ring
from ingle.primitives import strip as strip_module
from ingle.tech.templates import GeometryError
from netlist import primitives as schematic

NETS = {net: net for net in quad.NETS}


def places(strip, half):
    """Gate indices of one half in the strip's only segment."""
    return [k for k, group in enumerate(strip.segments[0].gates) if group == half]


def centroid(strip, half):
    found = places(strip, half)
    return sum(found) / len(found)


def drains(strip):
    return Counter(d.d for d in strip.devices())


# ===========================================================================
# refused descriptions
# ===========================================================================
def test_unknown_size_fails():
    with pytest.raises(GeometryError, match="no quad size 'x'"):
        quad.describe("x")


@pytest.mark.parametrize("entry", [(4.0, 420, 2000), ("4", 420, 2000), (True, 420, 2000), (4, 420.0, 2000),
                                   (0, 420, 2000), (-4, 420, 2000), (4, 420, 0), (4, 420), (4, 420, 2000, 1),
                                   [4, 420, 2000]])
def test_garbled_size_fails_in_layout_and_schematic(tech, monkeypatch, entry):
    monkeypatch.setitem(quad.SIZES, "m", entry)
    with pytest.raises(GeometryError, match="quad size m: .* is not three positive whole numbers"):
        quad.row(tech, "m")
    with pytest.raises(GeometryError, match="three positive whole numbers"):
        schematic.netlist("quad_m")


def test_width_just_under_the_kit_minimum_fails(tech, monkeypatch):
    monkeypatch.setitem(quad.SIZES, "m", (4, 415, 2000))
    with pytest.raises(GeometryError, match="quad size m: finger width 415 nm is below 420 nm"):
        quad.row(tech, "m")
    with pytest.raises(GeometryError, match="below 420 nm"):
        schematic.netlist("quad_m")


def test_width_at_the_kit_minimum_is_drawn(tech, monkeypatch):
    monkeypatch.setitem(quad.SIZES, "m", (4, 420, 2000))
    assert quad.describe("m").w == 420
    quad.row(tech, "m").layout()


def test_least_width_is_the_kits(tech):
    assert strip_module.MIN_WIDTH == tech.rule("difftap.2")


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_fingers_per_half_fail(monkeypatch, fingers):
    monkeypatch.setitem(quad.SIZES, "m", (fingers, 420, 2000))
    with pytest.raises(GeometryError, match=f"quad size m: {fingers} fingers per half are odd"):
        quad.describe("m")


@pytest.mark.parametrize("half", ["A", "B", "C", "D"])
def test_odd_fingers_of_one_half_fail(tech, half):
    fingers = {"A": 4, "B": 4, "C": 4, "D": 4, half: 3}
    with pytest.raises(GeometryError, match=f"quad half {half}: 3 fingers are odd"):
        quad.strip(tech, "bad", fingers, 420, 2000, NETS)


@pytest.mark.parametrize("count", [0, -2, 2.0, "2", None])
def test_garbled_count_of_one_half_fails(tech, count):
    fingers = {"A": 2, "B": 2, "C": 4, "D": count}
    with pytest.raises(GeometryError, match="quad half D: .* is not a positive whole number"):
        quad.strip(tech, "bad", fingers, 420, 2000, NETS)


@pytest.mark.parametrize("fingers", [{"A": 4, "B": 4, "C": 4}, {"A": 4, "B": 4, "C": 4, "D": 4, "E": 4},
                                     [4, 4, 4, 4]])
def test_missing_or_unknown_half_fails(tech, fingers):
    with pytest.raises(GeometryError, match="must give a count for each of A, B, C and D"):
        quad.strip(tech, "bad", fingers, 420, 2000, NETS)


@pytest.mark.parametrize("net", quad.NETS)
def test_missing_net_fails(tech, net):
    nets = {key: value for key, value in NETS.items() if key != net}
    with pytest.raises(GeometryError, match="quad nets must name each of"):
        quad.strip(tech, "bad", {"A": 4, "B": 4, "C": 4, "D": 4}, 420, 2000, nets)


def test_tail_on_the_rail_fails(tech):
    with pytest.raises(GeometryError, match="rail vss has no track"):
        quad.strip(tech, "bad", {"A": 4, "B": 4, "C": 4, "D": 4}, 420, 2000, {**NETS, "s": "vss"})


# ===========================================================================
# three sizes
# ===========================================================================
@pytest.mark.parametrize("size", sorted(quad.SIZES))
def test_each_size_builds_with_its_description(tech, size):
    strip  = quad.row(tech, size)
    found  = quad.describe(size)
    design = strip.layout()
    assert strip.name == design.name == f"quad_{size}"
    assert {pin.netname for pin in design.pins.values()} == set(quad.PORTS)
    assert drains(strip) == {"d1": found.fingers, "d2": found.fingers, "d3": found.fingers, "d4": found.fingers}
    assert {(d.d, d.g) for d in strip.devices()} == {("d1", "g1"), ("d2", "g2"), ("d3", "g1"), ("d4", "g2")}
    assert {(d.s, d.b, d.w, d.l) for d in strip.devices()} == {("s", "vss", found.w, found.l)}
    assert strip.dummies() == 2


@pytest.mark.parametrize("size", sorted(quad.SIZES))
def test_layout_fingers_equal_the_typed_schematic(tech, root, size):
    strip = quad.row(tech, size)
    lines = [line.split() for line in (root / "netlist" / f"quad_{size}.spice").read_text().splitlines()
             if line.startswith("X")]
    typed = Counter((d, g, s, b, w, l) for _, d, g, s, b, _, w, l in lines)
    drawn = Counter((d.d, d.g, d.s, d.b, f"w={d.w / 1000:g}", f"l={d.l / 1000:g}") for d in strip.devices())
    assert typed == drawn


def test_netlist_check_fails_on_an_edited_quad(root, tmp_path):
    for path in (root / "netlist").glob("*.spice"):
        shutil.copy(path, tmp_path)
    edited = tmp_path / "quad_m.spice"
    edited.write_text(edited.read_text().replace("Xd3_3 d3 g1", "Xd3_3 d3 g2", 1))
    with pytest.raises(SystemExit, match="quad_m.spice"):
        schematic.main(["--check", "--outdir", str(tmp_path)])


def test_end_dummies_are_shorted_to_the_tail(tech):
    segment = quad.row(tech, "m").segments[0]
    assert segment.gates[0] == segment.gates[-1] == quad.TAIL
    assert segment.columns[:2] == segment.columns[-2:] == ["s", "s"]
    assert quad.row(tech, "m").gate_nets[quad.TAIL] == "s"


def test_gates_lie_below_and_drains_above(tech):
    strip = quad.row(tech, "m")
    assert strip.below == ["g1", "g2"]
    assert sorted(strip.above) == ["d1", "d2", "d3", "d4", "s"]
    assert {side for g in strip.geometries for group, side in g.gates if group in quad.HALVES} == {"bottom"}


def test_drains_of_each_pair_have_like_neighbours():
    kinds  = {"d1": "loop", "d2": "loop", "d3": "output", "d4": "output", "s": "tail"}
    tracks = ["edge"] + [kinds[net] for net in quad.ABOVE] + ["edge"]

    def beside(net):
        k = quad.ABOVE.index(net) + 1
        return sorted([tracks[k - 1], tracks[k + 1]])

    assert beside("d1") == beside("d2") == ["output", "tail"]
    assert beside("d3") == beside("d4") == ["edge", "loop"]


def test_ring_around_each_size_lies_within_the_ring_check_reach(tech):
    limit = round(check.REACH_UM * 1000)
    for size in quad.SIZES:
        reach = ring.Ring(tech, f"ring_{size}", "p", quad.row(tech, size).layout()).reach()
        assert max(reach) <= limit, (size, reach)
        assert reach == (630, 630, 2510, 3015), size


# ===========================================================================
# centroids
# ===========================================================================
@pytest.mark.parametrize("size", ["m", "l"])
def test_halves_share_the_row_centroid(tech, size):
    strip  = quad.row(tech, size)
    centre = (len(strip.segments[0].gates) - 1) / 2
    for half in quad.HALVES:
        assert len(places(strip, half)) == quad.describe(size).fingers
        assert centroid(strip, half) == centre, half


def test_medium_quad_is_the_palindrome_of_units():
    assert "".join(quad.units({half: 4 for half in quad.HALVES})) == "ABCDDCBA"


@pytest.mark.parametrize("fingers, order", [((2, 2, 4, 4), "CDABDC"), ((4, 4, 2, 2), "ABCDBA"),
                                            ((2, 4, 4, 4), "BCDADCB"), ((4, 2, 4, 4), "ACDBDCA")])
def test_odd_units_go_to_the_middle(tech, fingers, order):
    counts = dict(zip(quad.HALVES, fingers))
    assert "".join(quad.units(counts)) == order
    strip = quad.strip(tech, "quad_odd", counts, 420, 2000, NETS)
    strip.layout()
    assert drains(strip) == {"d1": counts["A"], "d2": counts["B"], "d3": counts["C"], "d4": counts["D"]}


def test_halved_loop_pair_lies_half_a_unit_each_side_of_the_centre(tech):
    strip  = quad.strip(tech, "quad_halved", {"A": 2, "B": 2, "C": 4, "D": 4}, 420, 2000, NETS)
    centre = (len(strip.segments[0].gates) - 1) / 2
    assert centroid(strip, "C") == centroid(strip, "D") == centre
    assert centroid(strip, "A") - centre == centre - centroid(strip, "B") == -1


def test_small_quad_keeps_each_pair_about_the_centre(tech):
    strip  = quad.row(tech, "s")
    centre = (len(strip.segments[0].gates) - 1) / 2
    assert "".join(quad.units({half: 2 for half in quad.HALVES})) == "CABD"
    assert (centroid(strip, "A") + centroid(strip, "B")) / 2 == centre
    assert (centroid(strip, "C") + centroid(strip, "D")) / 2 == centre


def test_nets_are_renamed_by_the_caller(tech):
    nets  = {"d1": "x1", "d2": "x2", "d3": "o1", "d4": "o2", "g1": "ip", "g2": "in", "s": "t2"}
    strip = quad.strip(tech, "quad_named", {half: 4 for half in quad.HALVES}, 420, 2000, nets, rail="gnd")
    assert {(d.d, d.g, d.s, d.b) for d in strip.devices()} == {("x1", "ip", "t2", "gnd"), ("x2", "in", "t2", "gnd"),
                                                                ("o1", "ip", "t2", "gnd"), ("o2", "in", "t2", "gnd")}
    assert strip.below == ["ip", "in"]
    strip.layout()
