# ---------------------------------------------------------------------------
# test_mimcc.py: MiM arrays, their schematics and their ratio mismatch
# ---------------------------------------------------------------------------
import re
import shutil
import statistics

import numpy as np
import pytest

import laygo2.object as lo

from ingle.design import spice
from ingle.primitives import mimcc
from ingle.tech import RuleError, load, mim
from ingle.tech.grids import placement_array, routing_m4
from ingle.tech.templates import GeometryError
from netlist import mimcc as schematic

SAMPLES = 40


@pytest.fixture(scope="module")
def designs(tech):
    return {size: mimcc.array(tech, size).layout() for size in mimcc.SIZES}


def placed_units(design):
    """{(column, row): unit instance} of a laid out array."""
    found = {}
    for name, obj in design.items():
        if isinstance(obj, lo.VirtualInstance) and name.startswith("u"):
            column, row = map(int, name[1:].split("_"))
            found[(column, row)] = obj
    return found


def centre(unit):
    capm = np.asarray(unit.native_elements["capm"].xy)
    return unit.xy + capm.mean(axis=0)


# ===========================================================================
# layout
# ===========================================================================
@pytest.mark.parametrize("size", mimcc.SIZES)
def test_capacitors_share_a_centroid(designs, size):
    nets = mimcc.placement(size)
    units = placed_units(designs[size])
    places = {net: [centre(unit) for (i, j), unit in units.items() if nets[j][i] == net]
              for net in mimcc.NETS}
    count = mimcc.SIZES[size][0]
    assert [len(places[net]) for net in mimcc.NETS] == [count, count]
    c1, c2 = (np.mean(places[net], axis=0) for net in mimcc.NETS)
    assert np.allclose(c1, c2, atol=1)


@pytest.mark.parametrize("size", mimcc.SIZES)
def test_dummy_ring_is_complete(designs, size):
    _, rows, columns, _, _ = mimcc.SIZES[size]
    units = placed_units(designs[size])
    assert len(units) == (rows + 2) * (columns + 2)
    nets = mimcc.placement(size)
    for (i, j), unit in units.items():
        border = i in (0, columns + 1) or j in (0, rows + 1)
        assert (nets[j][i] == mimcc.DUMMY) == border, f"unit {i}, {j}"
        assert ("tie" in unit.native_elements) == border, f"unit {i}, {j}"


def test_units_sit_on_one_pitch(tech, designs):
    array = mimcc.array(tech, "m")
    units = placed_units(designs["m"])
    for (i, j), unit in units.items():
        assert tuple(unit.xy) == array.corner(i, j)
    assert array.pitch[0] - array.w >= tech.rule("capm.2a")
    assert array.pitch[1] - array.l >= tech.rule("capm.2a")


def test_medium_and_large_arrays_swap_nets_under_a_half_turn():
    for size in ("m", "l"):
        nets = mimcc.pattern(size)
        turned = [[{"c1": "c2", "c2": "c1"}[net] for net in reversed(row)] for row in reversed(nets)]
        assert turned == nets


def test_unit_below_kit_minimum_fails(tech):
    with pytest.raises(GeometryError, match=r"capm.1"):
        mim.MimGeometry(tech, 900, 10750)


def test_unknown_tie_side_fails(tech):
    with pytest.raises(GeometryError, match="tie side"):
        mim.MimGeometry(tech, 10750, 10750, "middle")


def test_off_grid_array_origin_fails(tech):
    with pytest.raises(ValueError, match="origin"):
        placement_array(tech, (12850, 11590), (12850, 0))


def test_met4_tracks_out_of_order_fail(tech):
    with pytest.raises(ValueError, match="ascending"):
        routing_m4(tech, [0, 1000], [2000, 1500])


# ===========================================================================
# description and inputs
# ===========================================================================
def test_size_that_does_not_fill_its_array_fails(monkeypatch):
    monkeypatch.setitem(mimcc.SIZES, "m", (8, 3, 4, 10750, 10750))
    with pytest.raises(GeometryError, match="do not hold 8 units"):
        mimcc.pattern("m")


def test_garbled_size_fails_in_layout_and_schematic(tech, monkeypatch):
    monkeypatch.setitem(mimcc.SIZES, "m", (8, 4, 4, 10750))
    with pytest.raises(GeometryError, match="five positive whole numbers"):
        mimcc.array(tech, "m")
    with pytest.raises(GeometryError, match="five positive whole numbers"):
        schematic.netlist("mimcc_m")


def test_rule_file_without_a_capm_rule_fails(tech, root, tmp_path):
    text = (root / "ingle/tech/rules.toml").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith('"capm.4"'))
    (tmp_path / "rules.toml").write_text(cut)
    with pytest.raises(RuleError, match="no rule named capm.4"):
        mimcc.array(load("sky130", tmp_path / "rules.toml"), "s").layout()


def test_missing_kit_model_file_fails(tmp_path):
    with pytest.raises(mim.KitError, match="cannot read"):
        mim.unit_sigma(10.75, 10.75, folder=tmp_path)


def test_garbled_kit_coefficient_fails(tmp_path):
    folder = mim.combined()
    for name in ("models_global.spice", "parameters_cap_nom.spice"):
        shutil.copy(folder / name, tmp_path)
    path = tmp_path / "models_global.spice"
    path.write_text(re.sub(r"sw_mm_cmim = \S+", "sw_mm_cmim = x4.7e-03", path.read_text()))
    with pytest.raises(mim.KitError, match="not a number"):
        mim.unit_sigma(10.75, 10.75, folder=tmp_path)


# ===========================================================================
# schematic
# ===========================================================================
def test_committed_netlists_equal_the_generator(root):
    schematic.main(["--check", "--outdir", str(root / "netlist")])


@pytest.mark.parametrize("name", mimcc.CELLS)
def test_netlist_has_one_line_per_unit(name):
    units, _, _, w, l = mimcc.SIZES[mimcc.CELLS[name]]
    lines = schematic.netlist(name).splitlines()
    assert f".subckt {name} c1 c2 vss" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    for net in mimcc.NETS:
        mine = [d for d in devices if d[1] == net]
        assert len(mine) == units
        assert all(d[2:] == ["vss", schematic.MODEL, f"w={w / 1000:g}", f"l={l / 1000:g}"] for d in mine)
    assert len(devices) == 2 * units
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


def test_netlist_follows_the_description(monkeypatch):
    monkeypatch.setitem(mimcc.SIZES, "m", (6, 3, 4, 8000, 8000))
    text = schematic.netlist("mimcc_m")
    assert text.count(" c1 vss ") == 6 and text.count(" c2 vss ") == 6
    assert "w=8 l=8" in text and "10.75" not in text


# ===========================================================================
# ratio mismatch against the hand figure
# ===========================================================================
def test_kit_coefficient_gives_the_hand_sigma():
    # sw_mm_cmim = 4.7e-3 um over a 10.9 um unit (10.75 um grown by 0.15 um)
    assert mim.unit_sigma(10.75, 10.75) == pytest.approx(4.7e-3 / 10.9, rel=1e-9, abs=0)
    assert mim.ratio_sigma_pct(8, 10.75, 10.75) == pytest.approx(0.02156, rel=1e-3)


def test_ratio_sigma_matches_the_hand_figure(root, tmp_path):
    """SAMPLES copies of the medium schematic in one tt mismatch run: each
    copy draws its own units, so the spread of the copies' ratio errors is
    the ratio's sigma."""
    units, _, _, w, l = mimcc.SIZES["m"]
    corner = spice.corners(root / "signoff/primitives.limits.toml")["tt"]
    body = [f".include {root / 'netlist/mimcc_m.spice'}", "Vdd vdd 0 dc {vdd} ac 1"]
    for k in range(SAMPLES):
        body += [f"V1_{k} vdd a{k} 0", f"V2_{k} vdd b{k} 0", f"X{k} a{k} b{k} 0 mimcc_m"]
    body += [".control", "ac lin 1 1meg 1meg"]
    for k in range(SAMPLES):
        body += [f"let err{k} = (imag(i(V1_{k})) / imag(i(V2_{k})) - 1) * 100", f'echo "err{k} = $&err{k}"']
    body += [".endc"]
    figures = spice.run("\n".join(body), tmp_path, corner, "MiM ratio mismatch", seed=1,
                        figures=[f"err{k}" for k in range(SAMPLES)])
    errors = [figures[f"err{k}"] for k in range(SAMPLES)]
    hand = mim.ratio_sigma_pct(units, w / 1000, l / 1000, "nom")
    assert statistics.stdev(errors) == pytest.approx(hand, rel=0.3)
