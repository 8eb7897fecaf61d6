# ---------------------------------------------------------------------------
# test_row.py: transistor rows and the schematic fingers they give
# ---------------------------------------------------------------------------
import pytest

from ingle.primitives import diffpair, mirror
from ingle.primitives.row import DUMMY, Row
from ingle.tech.grids import routing_m1m2
from ingle.tech.templates import GeometryError


def test_mirror_below_kit_width_fails(tech, monkeypatch):
    monkeypatch.setitem(mirror.SIZES, "s", (["out1"], 1, 400, 2000))
    with pytest.raises(GeometryError, match="difftap.2"):
        mirror.row(tech, "n", "s")


def test_row_needs_one_more_column_than_gates(tech):
    with pytest.raises(GeometryError, match="one more column"):
        Row(tech, "bad", "n", 1000, 500, ["g"], ["vss"], {"g": "in"}, ["in"], "vss")


def test_net_without_track_fails(tech):
    with pytest.raises(GeometryError, match="net out has no track"):
        Row(tech, "bad", "n", 1000, 500, ["g"], ["out", "vss"], {"g": "in"}, ["in"], "vss")


def test_group_without_net_fails(tech):
    with pytest.raises(GeometryError, match="group h has no net"):
        Row(tech, "bad", "n", 1000, 500, ["h"], ["in", "vss"], {"g": "in"}, ["in"], "vss")


def test_pair_fingers_have_the_source_on_s(tech):
    devices = diffpair.row(tech, "m").devices()
    signal = [d for d in devices if d.g != "vss"]
    assert {d.s for d in signal} == {"s"}
    assert sorted(d.d for d in signal) == ["d1"] * 4 + ["d2"] * 4
    dummies = [d for d in devices if d.g == "vss"]
    assert len(dummies) == 2 and all(d.d == d.s for d in dummies)


def test_pair_sides_share_a_centroid(tech):
    for size in diffpair.SIZES:
        gates = diffpair.row(tech, size).gates
        a = [k for k, g in enumerate(gates) if g == "A"]
        b = [k for k, g in enumerate(gates) if g == "B"]
        assert len(a) == len(b) == diffpair.SIZES[size][0]
        assert sum(a) / len(a) == sum(b) / len(b)


def test_pair_with_odd_fingers_fails(tech, monkeypatch):
    monkeypatch.setitem(diffpair.SIZES, "s", (3, 2000, 1000))
    with pytest.raises(ValueError, match="fingers per side"):
        diffpair.row(tech, "s")


def test_mirror_ratio_counts_units(tech):
    devices = mirror.row(tech, "n", "l").devices()
    drains = [d.d for d in devices if d.g == "in"]
    assert [drains.count(net) for net in ("in", "out1", "out2", "out3")] == [2, 4, 4, 2]
    assert all(d.s == "vss" for d in devices if d.g == "in")
    assert mirror.ratio("l") == [1, 2, 2, 1]


@pytest.mark.parametrize("size", sorted(mirror.SIZES))
def test_every_mirror_is_common_centroid(tech, size):
    devices = mirror.row(tech, "p", size).devices()
    centroids = set()
    for net in ["in"] + mirror.outputs(size):
        places = [k for k, d in enumerate(devices) if d.g == "in" and d.d == net]
        centroids.add(sum(places) / len(places))
    assert len(centroids) == 1


def test_medium_mirror_copies_one_to_one(tech):
    devices = mirror.row(tech, "n", "m").devices()
    drains = [d.d for d in devices if d.g == "in"]
    assert [drains.count(net) for net in ("in", "out1", "out2")] == [4, 4, 4]
    assert mirror.ratio("m") == [1, 1, 1]


def test_small_pair_drains_have_equal_columns_each_beside_one_dummy(tech):
    row = diffpair.row(tech, "s")
    for net in ("d1", "d2"):
        columns = [j for j, column in enumerate(row.columns) if column == net]
        assert len(columns) == 2, net
        for j in columns:
            beside = sorted(row.gates[j - 1:j + 1], key=str)
            assert beside.count(DUMMY) == 1, (net, j, beside)


@pytest.mark.parametrize("size", sorted(diffpair.SIZES))
def test_pair_drain_tracks_have_the_same_kind_of_neighbour(size):
    tracks = diffpair.TRACKS
    d1, d2 = tracks.index("d1"), tracks.index("d2")
    assert abs(d1 - d2) == 1
    outer = [tracks[min(d1, d2) - 1], tracks[max(d1, d2) + 1]]
    assert sorted(outer) == ["g1", "g2"]


def test_mirror_dummies_are_shorted(tech):
    devices = mirror.row(tech, "n", "m").devices()
    dummies = [d for d in devices if d.g == "vss"]
    assert len(dummies) == 2 and all(d.d == d.s for d in dummies)


def test_tracks_out_of_order_fail(tech):
    with pytest.raises(ValueError, match="ascending"):
        routing_m1m2(tech, 500, 210, [2000, 1500])


@pytest.mark.parametrize("l, passed", [(375, False), (380, True)])
def test_short_gate_puts_row_risers_too_close(tech, l, passed):
    if passed:
        Row(tech, "row", "n", 1000, l, ["g", "g"], ["vss", "d", "vss"], {"g": "a"}, ["d", "a"], "vss")
    else:
        with pytest.raises(GeometryError, match="within a met1 space"):
            Row(tech, "row", "n", 1000, l, ["g", "g"], ["vss", "d", "vss"], {"g": "a"}, ["d", "a"], "vss")
