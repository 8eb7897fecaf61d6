# ---------------------------------------------------------------------------
# test_cascode.py: cascoded mirror cells, cascode segments and spines
# ---------------------------------------------------------------------------
from collections import Counter

import pytest

from laygo2.object.database import Design

from ingle.primitives import cascode, stack
from ingle.primitives.mirror import shorted
from ingle.primitives.row import DUMMY
from ingle.primitives.strip import Segment, Strip
from ingle.tech.templates import GeometryError
from netlist import primitives as schematic

GOOD = ("diode", ("plain", "cascoded"), (2850, 1850), (2700, 500))


# ===========================================================================
# description
# ===========================================================================
@pytest.mark.parametrize("entry, message", [
    (("diode", ("cascoded",), (2850, 1850)),                        "is not a reference kind"),
    (["diode", ("cascoded",), (2850, 1850), (2700, 500)],           "is not a reference kind"),
    (("diode", ("cascoded",), (2850, 1850), (2700, 500), 1),        "is not a reference kind"),
    (("diode", ("cascoded",), (2850,), (2700, 500)),                "bottom finger"),
    (("diode", ("cascoded",), (2850, 1850), (2700, 500, 1)),        "cascode finger"),
    (("diode", ("cascoded",), [2850, 1850], (2700, 500)),           "bottom finger"),
    (("diode", "cascoded", (2850, 1850), (2700, 500)),              "not a tuple"),
    (("diode", (), (2850, 1850), (2700, 500)),                      "not a tuple"),
    (("mirror", ("cascoded",), (2850, 1850), (2700, 500)),          "reference 'mirror'"),
    (("diode", ("cascoded", "folded"), (2850, 1850), (2700, 500)),  "output 'folded'"),
    (("diode", ("plain", "plain"), (2850, 1850), (2700, 500)),      "no branch is cascoded"),
    (("diode", ("cascoded",), (0, 1850), (2700, 500)),              "positive whole nm"),
    (("diode", ("cascoded",), (2850, -1), (2700, 500)),             "positive whole nm"),
    (("diode", ("cascoded",), (2850, 1850), (2700, 0)),             "positive whole nm"),
    (("diode", ("cascoded",), (2850.0, 1850), (2700, 500)),         "positive whole nm"),
    (("diode", ("cascoded",), (2850, "1850"), (2700, 500)),         "positive whole nm"),
    (("diode", ("cascoded",), (2850, 1850), (True, 500)),           "positive whole nm"),
    (("diode", ("cascoded",), (419, 1850), (2700, 500)),            "bottom finger width 419 nm is under 420"),
    (("diode", ("cascoded",), (2850, 1850), (419, 500)),            "cascode finger width 419 nm is under 420"),
])
def test_garbled_size_fails(monkeypatch, entry, message):
    monkeypatch.setitem(cascode.SIZES, "m", entry)
    with pytest.raises(GeometryError, match=message):
        cascode.describe("m")


def test_unknown_size_fails():
    with pytest.raises(GeometryError, match="no cascoded mirror size 'xl'"):
        cascode.describe("xl")


def test_width_at_the_limit_is_drawn(tech, monkeypatch):
    monkeypatch.setitem(cascode.SIZES, "m", ("diode", ("cascoded",), (420, 1850), (420, 500)))
    assert cascode.describe("m").bottom == (420, 1850)
    assert cascode.CascodeMirror(tech, "m").layout().elements


def test_garbled_size_fails_in_layout_and_schematic(tech, monkeypatch):
    monkeypatch.setitem(cascode.SIZES, "m", ("diode", ("cascoded",), (2850, 1850)))
    with pytest.raises(GeometryError):
        cascode.CascodeMirror(tech, "m")
    with pytest.raises(GeometryError):
        schematic.netlist("cascode_m")


def test_ports_follow_the_outputs():
    assert cascode.ports("s") == ["in", "out1", "casc", "vss"]
    assert cascode.ports("m") == ["in", "out1", "out2", "out3", "casc", "vss"]
    assert cascode.ports("l") == ["in", "out1", "out2", "out3", "casc", "vss"]


def test_cascoded_reference_is_a_diode_across_both_devices():
    found = {f.name: (f.d, f.g, f.s) for f in cascode.fingers("l")}
    assert found["in_bottom"] == ("in_mid", "in", "vss")
    assert found["in_cascode"] == ("in", "casc", "in_mid")


def test_schematic_follows_the_description(monkeypatch):
    monkeypatch.setitem(cascode.SIZES, "m", GOOD)
    lines = [line.split() for line in schematic.netlist("cascode_m").splitlines() if line.startswith("X")]
    assert [line[1:5] for line in lines] == [["in", "in", "vss", "vss"], ["out1", "in", "vss", "vss"],
                                             ["out2_mid", "in", "vss", "vss"],
                                             ["out2", "casc", "out2_mid", "vss"]]
    assert [line[6:] for line in lines] == [["w=2.85", "l=1.85"]] * 3 + [["w=2.7", "l=0.5"]]
    assert not any("m=" in word for line in lines for word in line)


# ===========================================================================
# cells
# ===========================================================================
@pytest.fixture(scope="module")
def cells(tech):
    return {size: cascode.CascodeMirror(tech, size) for size in cascode.SIZES}


def signature(devices):
    return Counter((d.d, d.g, d.s, d.w, d.l) for d in devices)


@pytest.mark.parametrize("size", cascode.SIZES)
def test_each_size_builds_with_its_ports_on_met3(cells, size):
    design = cells[size].layout()
    pins = {obj.netname: obj.layer[0] for obj in design.pins.values()}
    assert pins == {port: "met3" for port in cascode.ports(size)}


@pytest.mark.parametrize("size", cascode.SIZES)
def test_strips_draw_the_devices_of_the_description(cells, size):
    bottom, top = cells[size].strips
    fingers = cascode.fingers(size)
    assert signature(bottom.devices()) == signature(f for f in fingers if f.name.endswith("_bottom"))
    assert signature(top.devices()) == signature(f for f in fingers if f.name.endswith("_cascode"))
    drawn = bottom.devices() + top.devices()
    assert len(drawn) == len(fingers)
    for role in ("d", "g", "s"):
        assert Counter(getattr(d, role) for d in drawn) == Counter(getattr(f, role) for f in fingers), role
    assert {d.b for d in drawn} == {"vss"}


@pytest.mark.parametrize("size", cascode.SIZES)
def test_every_strip_tracks_the_widest_strip(cells, size):
    bottom, top = cells[size].strips
    widest = max(bottom.width, top.width)
    assert bottom.span == top.span == (0, widest)


@pytest.mark.parametrize("bottom, top, wider", [
    ((2850, 1850), (2700, 500),  "bottom"),
    ((420, 380),   (2700, 6000), "top"),
])
def test_span_covers_the_wider_strip_in_both_orders(tech, monkeypatch, bottom, top, wider):
    monkeypatch.setitem(cascode.SIZES, "m", ("diode", ("plain", "cascoded", "cascoded"), bottom, top))
    low, high = cascode.CascodeMirror(tech, "m").strips
    assert (low.width > high.width) == (wider == "bottom")
    assert low.span == high.span == (0, max(low.width, high.width))
    assert cascode.widest([low, high]) == cascode.widest([high, low]) == (0, max(low.width, high.width))


def test_reference_sits_near_the_middle():
    assert [port for port, _ in cascode.order("s")] == ["in", "out1"]
    assert [port for port, _ in cascode.order("m")] == ["out1", "in", "out2", "out3"]
    assert [port for port, _ in cascode.order("l")] == ["out1", "in", "out2", "out3"]


# ===========================================================================
# cascode segments
# ===========================================================================
def test_cascode_segments_are_source_source_drain_with_a_shorted_dummy(tech):
    pieces, nets = cascode.segments(2700, 500, [("out1", "out1_mid"), ("in", "in_mid")], gate="bias")
    assert [p.columns for p in pieces] == [["out1_mid", "out1_mid", "out1"], ["in_mid", "in_mid", "in"]]
    assert [p.gates for p in pieces] == [[shorted("out1_mid"), "bias"], [shorted("in_mid"), "bias"]]
    assert nets == {shorted(net): net for net in ("out1_mid", "in_mid")}
    assert all((p.w, p.l) == (2700, 500) for p in pieces)

    strip = Strip(tech, "probe", "n", pieces, {"bias": "casc", **nets},
                  above=["casc", "out1_mid", "in_mid", "out1", "in"], rail="vss",
                  sources=["out1_mid", "in_mid"])
    assert [(d.d, d.g, d.s) for d in strip.devices()] == [("out1", "casc", "out1_mid"),
                                                           ("in", "casc", "in_mid")]
    assert strip.dummies() == 2


# ===========================================================================
# spines
# ===========================================================================
def probe(tech, name, nets, span=None):
    """A strip of one one-finger diffusion per net, from the net to a rail of
    its own, with the gate on the net; each segment is 1340 nm wide, 630 nm
    from the next, and its track runs from 210 to 670 nm into it."""
    rail = f"{name}_rail"
    segments = [Segment(420, 500, [f"g_{net}"], [net, rail]) for net in nets]
    return Strip(tech, name, "n", segments, {f"g_{net}": net for net in nets}, above=nets, rail=rail,
                 span=span)


def joined(strips):
    return stack.Block(Design(name="probe", libname="ingle"),
                       [(strip, (dx, 2000 * i)) for i, (strip, dx) in enumerate(strips)])


def pitch(tech):
    return tech.pitch("spine_wire") + tech.rule("m3.2")


def test_port_without_a_track_fails(tech):
    item = joined([(probe(tech, "p0", ["a"]), 0)])
    with pytest.raises(GeometryError, match="port b has no track or rail"):
        stack.spines(tech, item, ["a", "b"])


def test_net_without_a_common_slot_fails(tech):
    item = joined([(probe(tech, "p0", ["a"]), 0), (probe(tech, "p1", ["a"]), 2000)])
    with pytest.raises(GeometryError, match="no spine slot left for net a"):
        stack.spines(tech, item, [])


@pytest.mark.parametrize("start, fits", [(1215, True), (1216, False), (185, True), (184, True)])
def test_slot_at_the_ends_of_a_common_span(tech, start, fits):
    # the common span of a is 185 to 1215 nm, inside the via2 margins
    item = joined([(probe(tech, "p0", ["a"], span=(0, 1400)), 0), (probe(tech, "p1", ["a"], span=(0, 5000)), 0)])
    if fits:
        x = stack.spines(tech, item, [], start)["a"]
        assert 185 <= x <= 1215
        assert (x - start) % pitch(tech) == 0
    else:
        with pytest.raises(GeometryError, match="no spine slot left for net a"):
            stack.spines(tech, item, [], start)


@pytest.mark.parametrize("narrow, wide", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("reverse", [False, True])
def test_narrowest_span_takes_its_slot_first(tech, narrow, wide, reverse):
    # the narrow net's span holds one slot, which is also the slot nearest
    # the middle of the wide net's tracks when a is the wide net
    strips = [(probe(tech, "p0", ["a", "b"], span=(0, 5000)), 0),
              (probe(tech, "p1", [narrow], span=(0, 1400)), 0),
              (probe(tech, "p2", [wide], span=(0, 5000)), 0)]
    if reverse:
        strips.reverse()
    xs = stack.spines(tech, joined(strips), [])
    assert xs[narrow] == pitch(tech)
    assert xs[wide] != pitch(tech) and xs[wide] % pitch(tech) == 0


def test_spines_are_one_pitch_apart(tech):
    nets = ["a", "b", "c", "d"]
    item = joined([(probe(tech, "p0", nets, span=(0, 8000)), 0), (probe(tech, "p1", nets, span=(0, 8000)), 0),
                   (probe(tech, "p2", ["e"], span=(0, 8000)), 0)])
    xs = stack.spines(tech, item, ["e"])
    assert set(xs) == set(nets) | {"e"}
    places = sorted(xs.values())
    assert all(b - a >= pitch(tech) and (b - a) % pitch(tech) == 0 for a, b in zip(places, places[1:]))


def test_net_used_once_and_no_port_gets_no_spine(tech):
    item = joined([(probe(tech, "p0", ["a", "b"]), 0), (probe(tech, "p1", ["a"]), 0)])
    assert set(stack.spines(tech, item, [])) == {"a"}
