# ---------------------------------------------------------------------------
# test_decap.py: gate-capacitor decap strips
# ---------------------------------------------------------------------------
import shutil
from collections import Counter

import pytest

from ingle.primitives import decap
from ingle.primitives import strip as strip_module
from ingle.primitives.row import DUMMY
from ingle.tech.templates import GeometryError
from netlist import primitives as schematic


# ===========================================================================
# refused descriptions
# ===========================================================================
def test_unknown_size_fails():
    with pytest.raises(GeometryError, match="no decap size 'xl'"):
        decap.describe("xl")


@pytest.mark.parametrize("entry", [(6.0, 5000, 5000), ("6", 5000, 5000), (True, 5000, 5000), (6, 5000.0, 5000),
                                   (0, 5000, 5000), (-6, 5000, 5000), (6, 5000, -5000), (6, 5000),
                                   (6, 5000, 5000, 1), [6, 5000, 5000]])
def test_garbled_size_fails_in_layout_and_schematic(tech, monkeypatch, entry):
    monkeypatch.setitem(decap.SIZES, "m", entry)
    with pytest.raises(GeometryError, match="decap size m: .* is not three positive whole numbers"):
        decap.row(tech, "m")
    with pytest.raises(GeometryError, match="three positive whole numbers"):
        schematic.netlist("decap_m")


def test_width_just_under_the_kit_minimum_fails(tech, monkeypatch):
    monkeypatch.setitem(decap.SIZES, "m", (6, 415, 5000))
    with pytest.raises(GeometryError, match="decap size m: finger width 415 nm is below 420 nm"):
        decap.row(tech, "m")
    with pytest.raises(GeometryError, match="below 420 nm"):
        schematic.netlist("decap_m")


def test_width_at_the_kit_minimum_is_drawn(tech, monkeypatch):
    monkeypatch.setitem(decap.SIZES, "m", (6, 420, 5000))
    assert decap.describe("m").w == 420
    decap.row(tech, "m").layout()


def test_least_width_is_the_kits(tech):
    assert strip_module.MIN_WIDTH == tech.rule("difftap.2")


@pytest.mark.parametrize("fingers", [0, -1, 2.0, "2", None])
def test_garbled_finger_count_of_a_strip_fails(tech, fingers):
    with pytest.raises(GeometryError, match="decap fingers is not a positive whole number"):
        decap.strip(tech, "bad", fingers, 5000, 5000)


def test_gate_on_the_rail_fails(tech):
    with pytest.raises(GeometryError, match="rail vss has no track"):
        decap.strip(tech, "bad", 2, 5000, 5000, gate="vss")


# ===========================================================================
# three sizes
# ===========================================================================
@pytest.mark.parametrize("size", sorted(decap.SIZES))
def test_each_size_builds_with_its_description(tech, size):
    strip  = decap.row(tech, size)
    found  = decap.describe(size)
    design = strip.layout()
    assert strip.name == design.name == f"decap_{size}"
    assert {pin.netname for pin in design.pins.values()} == set(decap.PORTS)
    devices = strip.devices()
    assert len(devices) == found.fingers
    assert {(d.d, d.g, d.s, d.b, d.w, d.l) for d in devices} == {("vss", "g", "vss", "vss", found.w, found.l)}
    assert strip.dummies() == 2


@pytest.mark.parametrize("size", sorted(decap.SIZES))
def test_every_column_is_on_the_rail_between_dummy_ends(tech, size):
    segment = decap.row(tech, size).segments[0]
    assert set(segment.columns) == {"vss"}
    assert segment.gates[0] == segment.gates[-1] == DUMMY
    assert set(segment.gates[1:-1]) == {decap.GATE}


@pytest.mark.parametrize("size", sorted(decap.SIZES))
def test_layout_fingers_equal_the_typed_schematic(tech, root, size):
    strip = decap.row(tech, size)
    lines = [line.split() for line in (root / "netlist" / f"decap_{size}.spice").read_text().splitlines()
             if line.startswith("X")]
    typed = Counter((d, g, s, b, w, l) for _, d, g, s, b, _, w, l in lines)
    drawn = Counter((d.d, d.g, d.s, d.b, f"w={d.w / 1000:g}", f"l={d.l / 1000:g}") for d in strip.devices())
    assert typed == drawn


def test_netlist_check_fails_on_a_missing_decap(root, tmp_path):
    for path in (root / "netlist").glob("*.spice"):
        shutil.copy(path, tmp_path)
    (tmp_path / "decap_l.spice").unlink()
    with pytest.raises(SystemExit, match="decap_l.spice"):
        schematic.main(["--check", "--outdir", str(tmp_path)])


def test_pmos_decap_on_vdd_builds(tech):
    strip = decap.strip(tech, "decap_p", 3, 2000, 2000, gate="vref", rail="vdd", kind="p")
    assert {(d.d, d.g, d.s, d.b) for d in strip.devices()} == {("vdd", "vref", "vdd", "vdd")}
    strip.layout()


def test_one_finger_decap_builds(tech):
    strip = decap.strip(tech, "decap_one", 1, 5000, 5000)
    assert len(strip.devices()) == 1
    strip.layout()
