# ---------------------------------------------------------------------------
# test_strip.py: diffusions side by side over one tap
# ---------------------------------------------------------------------------
import pytest

from ingle.primitives.row import DUMMY
from ingle.primitives.strip import Segment, Strip
from ingle.tech.templates import GeometryError


def pair_segment(w=1000, l=500):
    """Two fingers around drain d, a shorted dummy on s and a dummy at each end."""
    return Segment(w, l, [DUMMY, "a", "a", "t", DUMMY], ["vss", "s", "d", "s", "s", "vss"])


def pair_strip(tech, segments=None, **keywords):
    options = {"above": ["d", "s", "g"], "rail": "vss", "sources": ["s"]}
    options.update(keywords)
    return Strip(tech, "strip", "n", segments or [pair_segment()], {"a": "g", "t": "s"}, **options)


# ===========================================================================
# refused descriptions
# ===========================================================================
def test_strip_without_segments_fails(tech):
    with pytest.raises(GeometryError, match="at least one segment"):
        Strip(tech, "bad", "n", [], {}, ["in"], "vss")


@pytest.mark.parametrize("columns", [["in", "vss"], ["in", "vss", "in", "vss"]])
def test_segment_with_a_wrong_column_count_fails(tech, columns):
    with pytest.raises(GeometryError, match="one more column than gates"):
        Strip(tech, "bad", "n", [Segment(1000, 500, ["a", "a"], columns)], {"a": "in"}, ["in"], "vss")


def test_gate_group_without_a_net_fails(tech):
    with pytest.raises(GeometryError, match="gate group h has no net"):
        Strip(tech, "bad", "n", [Segment(1000, 500, ["h"], ["in", "vss"])], {"a": "in"}, ["in"], "vss")


def test_drain_without_a_track_fails(tech):
    with pytest.raises(GeometryError, match="net out has no track"):
        Strip(tech, "bad", "n", [Segment(1000, 500, ["a"], ["out", "vss"])], {"a": "in"}, ["in"], "vss")


def test_gate_net_without_a_track_fails(tech):
    with pytest.raises(GeometryError, match="net in has no track"):
        Strip(tech, "bad", "n", [Segment(1000, 500, ["a"], ["out", "vss"])], {"a": "in"}, ["out"], "vss")


def test_net_on_a_second_segment_without_a_track_fails(tech):
    second = Segment(1000, 500, ["a"], ["vss", "far"])
    with pytest.raises(GeometryError, match="net far has no track"):
        pair_strip(tech, [pair_segment(), second])


@pytest.mark.parametrize("above, below", [(["in", "in"], []), (["in"], ["in"])])
def test_net_with_two_tracks_fails(tech, above, below):
    with pytest.raises(GeometryError, match="a net has two tracks"):
        Strip(tech, "bad", "n", [Segment(1000, 500, ["a"], ["in", "vss"])], {"a": "in"}, above, "vss",
              below=below)


@pytest.mark.parametrize("above, below", [(["in", "vss"], []), (["in"], ["vss"])])
def test_rail_on_a_track_fails(tech, above, below):
    with pytest.raises(GeometryError, match="rail vss has no track"):
        Strip(tech, "bad", "n", [Segment(1000, 500, ["a"], ["in", "vss"])], {"a": "in"}, above, "vss",
              below=below)


@pytest.mark.parametrize("start, end", [(5, 0), (0, -5), (5, -5)])
def test_span_that_does_not_cover_the_strip_fails(tech, start, end):
    width = pair_strip(tech).width
    with pytest.raises(GeometryError, match="does not cover"):
        pair_strip(tech, span=(start, width + end))


@pytest.mark.parametrize("start, end", [(0, 0), (-5, 5)])
def test_span_that_covers_the_strip_is_drawn(tech, start, end):
    width = pair_strip(tech).width
    strip = pair_strip(tech, span=(start, width + end))
    assert strip.span == (start, width + end)
    strip.layout()


# ===========================================================================
# schematic fingers
# ===========================================================================
def test_devices_leave_out_dummies_and_put_sources_on_the_source_nets(tech):
    devices = pair_strip(tech).devices()
    assert [(d.d, d.g, d.s, d.b) for d in devices] == [("d", "g", "s", "vss")] * 2
    assert [d.name for d in devices] == ["M0_1", "M0_2"]


def test_devices_put_sources_on_the_rail_by_default(tech):
    segment = Segment(1000, 500, [DUMMY, "a", "a", DUMMY], ["vss", "vss", "out", "vss", "vss"])
    devices = Strip(tech, "strip", "n", [segment], {"a": "in"}, ["in", "out"], "vss").devices()
    assert [(d.d, d.g, d.s) for d in devices] == [("out", "in", "vss")] * 2


def test_devices_of_every_segment_carry_its_size(tech):
    second = Segment(2000, 1000, ["a", "a"], ["d", "s", "d"])
    devices = pair_strip(tech, [pair_segment(), second]).devices()
    assert [(d.name, d.d, d.s, d.w, d.l) for d in devices] == [
        ("M0_1", "d", "s", 1000, 500), ("M0_2", "d", "s", 1000, 500),
        ("M1_0", "d", "s", 2000, 1000), ("M1_1", "d", "s", 2000, 1000)]


def test_finger_on_its_gate_net_one_side_only_is_a_device(tech):
    segment = Segment(1000, 500, ["t"], ["s", "d"])
    devices = pair_strip(tech, [segment], above=["d", "s"]).devices()
    assert [(d.d, d.g, d.s) for d in devices] == [("d", "s", "s")]


def test_dummies_count_both_kinds(tech):
    assert pair_strip(tech).dummies() == 3
    second = Segment(1000, 500, [DUMMY, "t", "a"], ["vss", "s", "s", "d"])
    assert pair_strip(tech, [pair_segment(), second]).dummies() == 5


# ===========================================================================
# heights
# ===========================================================================
@pytest.mark.parametrize("count", [1, 2, 3])
def test_tracks_below_lie_under_the_bottom_bars_above_the_rail(tech, count):
    nets  = [f"g{k}" for k in range(count)]
    gates = {f"a{k}": net for k, net in enumerate(nets)}
    segment = Segment(1000, 500, list(gates), ["vss"] * (count + 1))
    strip = Strip(tech, "strip", "n", [segment], gates, [], "vss", below=nets)
    diff_y, above, below = strip.heights()
    bar_low = diff_y + strip.geometries[0].bar_y("bottom")[0]
    track, wire = tech.pitch("track"), tech.pitch("wire")

    # from the top down, a track pitch apart, the first under the bars
    assert [below[net] for net in nets] == [below[nets[0]] - k * track for k in range(count)]
    assert below[nets[0]] + wire // 2 < bar_low

    # the lowest via1 pad a met1 space above the rail
    rail_top = tech.pitch("tap_height") // 2 + wire // 2
    pad_low  = below[nets[-1]] - tech.rule("via.1a") // 2 - tech.rule("via.5a")
    assert pad_low - rail_top >= tech.rule("m1.2")
    assert diff_y >= tech.pitch("tap_height") + tech.pitch("tap_to_diff")
    assert above == {}


def test_two_tracks_below_sit_on_the_least_met1_space(tech):
    gates = {"a": "g1", "b": "g2"}
    segment = Segment(1000, 500, ["a", "b"], ["vss"] * 3)
    diff_y, _, below = Strip(tech, "strip", "n", [segment], gates, [], "vss", below=["g1", "g2"]).heights()
    rail_top = tech.pitch("tap_height") // 2 + tech.pitch("wire") // 2
    pad_low  = below["g2"] - tech.rule("via.1a") // 2 - tech.rule("via.5a")
    assert pad_low - rail_top == tech.rule("m1.2")
    assert diff_y > tech.pitch("tap_height") + tech.pitch("tap_to_diff")


def test_strip_without_tracks_below_keeps_the_tap_distance(tech):
    diff_y, _, below = pair_strip(tech).heights()
    assert diff_y == tech.pitch("tap_height") + tech.pitch("tap_to_diff")
    assert below == {}


@pytest.mark.parametrize("widths", [(1000, 2000), (2000, 1000)])
def test_first_track_above_clears_the_tallest_top_bar(tech, widths):
    segments = [Segment(w, 500, ["a", "a"], ["s", "d", "s"]) for w in widths]
    strip = pair_strip(tech, segments)
    diff_y, above, _ = strip.heights()
    tallest = max(diff_y + g.bar_y("top")[1] for g in strip.geometries)
    assert tallest == diff_y + strip.geometries[widths.index(2000)].bar_y("top")[1]
    assert above["d"] == tech.snap(tallest + tech.pitch("track"))
    assert above["s"] - above["d"] == tech.pitch("track")


def test_segments_lie_an_implant_space_apart(tech):
    segments = [pair_segment(), Segment(2000, 1000, ["a", "a"], ["s", "d", "s"])]
    strip = pair_strip(tech, segments)
    gap = tech.rule("nsd.2") + 2 * tech.rule("nsd.5a")
    assert strip.xs[1] - (strip.xs[0] + strip.geometries[0].width) >= gap
    assert strip.width == strip.xs[1] + strip.geometries[1].width


# ===========================================================================
# listed misses
# ===========================================================================
def test_gate_group_on_the_rail_is_drawn_or_refused(tech):
    segment = Segment(1000, 500, [DUMMY, "a", "r", DUMMY], ["vss", "s", "d", "vss", "vss"])
    try:
        strip = Strip(tech, "strip", "n", [segment], {"a": "g", "r": "vss"}, ["d", "s", "g"], "vss",
                      sources=["s", "vss"])
        strip.layout()
    except GeometryError:
        return


@pytest.mark.parametrize("l, passed", [(375, False), (380, True)])
def test_short_gate_puts_risers_too_close(tech, l, passed):
    segment = Segment(1000, l, ["g", "g"], ["vss", "d", "vss"])
    if passed:
        Strip(tech, "strip", "n", [segment], {"g": "a"}, ["d", "a"], "vss")
    else:
        with pytest.raises(GeometryError, match="within a met1 space"):
            Strip(tech, "strip", "n", [segment], {"g": "a"}, ["d", "a"], "vss")


def test_track_without_a_riser_fails(tech):
    with pytest.raises(GeometryError, match="track g has no riser"):
        pair_strip(tech, [Segment(1000, 500, ["t"], ["s", "d"])])
