# ---------------------------------------------------------------------------
# test_cells.py: generated cells carry their ports and only themselves
# ---------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from ingle.primitives.build import layouts, main as build
from ingle.tech import load

CELLS = sorted(layouts(load("sky130")))


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build([str(out)])
    return out


def schematic_ports(root, cell):
    for line in (root / "netlist" / f"{cell}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{cell}: no .subckt line")


def metal_labels(tech, layout, cell):
    """Texts on a metal pin purpose that lie on drawn metal of the same layer."""
    found = {}
    for metal in tech.metals:
        pin = layout.find_layer(*tech.layer(metal, "pin"))
        drawn = layout.find_layer(*tech.layer(metal, "drawing"))
        if pin is None:
            continue
        region = kdb.Region(cell.shapes(drawn)) if drawn is not None else kdb.Region()
        for shape in cell.shapes(pin).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = region.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() > 0
                found.setdefault(shape.text.string, []).append((metal, on_metal))
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_gds_holds_one_cell_of_its_own_name(gds_dir, cell):
    layout = kdb.Layout()
    layout.read(str(gds_dir / f"{cell}.gds"))
    names = [c.name for c in layout.each_cell()]
    assert names == [cell]


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_on_metal(tech, root, gds_dir, cell):
    layout = kdb.Layout()
    layout.read(str(gds_dir / f"{cell}.gds"))
    labels = metal_labels(tech, layout, layout.top_cell())
    for port in schematic_ports(root, cell):
        assert port in labels, f"{cell}: port {port} has no label"
        assert all(on for _, on in labels[port]), f"{cell}: label {port} is off its metal"
    assert set(labels) == set(schematic_ports(root, cell)), f"{cell}: labels that are no port"
