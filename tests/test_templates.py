# ---------------------------------------------------------------------------
# test_templates.py: transistor and tap templates refuse illegal sizes
# ---------------------------------------------------------------------------
import pytest

from ingle.tech.templates import GeometryError, MosGeometry, TapGeometry, mos_template

GATES = [("g", "top"), ("g", "top")]


def test_finger_width_at_kit_minimum_is_drawn(tech):
    inst = mos_template(tech).generate(params={"kind": "n", "w": 420, "l": 150, "gates": GATES})
    assert set(inst.pins) == {"c0", "c1", "c2", "g0", "g1"}


def test_finger_width_below_kit_minimum_fails(tech):
    with pytest.raises(GeometryError, match=r"finger width 415 nm is below the kit minimum of 420 nm \(difftap.2\)"):
        MosGeometry(tech, "n", 415, 150, GATES)


def test_gate_length_below_kit_minimum_fails(tech):
    with pytest.raises(GeometryError, match=r"poly.1a"):
        MosGeometry(tech, "p", 1000, 145, GATES)


def test_off_grid_width_fails(tech):
    with pytest.raises(GeometryError, match="grid"):
        MosGeometry(tech, "n", 1002, 500, GATES)


def test_unknown_kind_fails(tech):
    with pytest.raises(GeometryError, match="kind"):
        MosGeometry(tech, "x", 1000, 500, GATES)


def test_neighbouring_fingers_of_one_group_share_a_bar(tech):
    g = MosGeometry(tech, "n", 1000, 500, [("a", "top"), ("a", "top"), ("b", "top"), ("d", "bottom")])
    assert g.runs() == [("a", "top", 0, 1), ("b", "top", 2, 2), ("d", "bottom", 3, 3)]


def test_short_tap_strip_fails(tech):
    with pytest.raises(GeometryError, match="shorter"):
        TapGeometry(tech, "p", 400)
