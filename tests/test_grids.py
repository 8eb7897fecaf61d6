# ---------------------------------------------------------------------------
# test_grids.py: met4 routing between coordinate points
# ---------------------------------------------------------------------------
import pytest

from laygo2.object.database import Design

from ingle.tech.grids import CoordinateGrid
from ingle.tech.templates import GeometryError


@pytest.mark.parametrize("xs, ys", [([3000, 0, 1000, 3000], [2000, 500, 2000]),
                                    ([1000, 3000, 0], [500, 2000, 500])])
def test_coordinates_are_sorted_once_in_any_order(tech, xs, ys):
    grid = CoordinateGrid(tech, xs, ys)
    assert (grid.xs, grid.ys) == ([0, 1000, 3000], [500, 2000])
    assert grid.mn((3000, 500)) == [2, 0] and grid.mn((0, 2000)) == [0, 1]


@pytest.mark.parametrize("a, b", [((0, 500), (3000, 500)), ((3000, 500), (0, 500))])
def test_route_joins_the_points_on_met4_either_way(tech, a, b):
    grid = CoordinateGrid(tech, [0, 1000, 3000], [500, 2000])
    rect = grid.route(Design(name="cell", libname="ingle"), "node1", a, b)
    assert sorted(map(tuple, rect.xy.tolist())) == [(0, 500), (3000, 500)]
    assert list(rect.layer) == ["met4", "drawing"] and rect.netname == "node1"
    assert rect.hextension == tech.pitch("m4_wire") // 2


@pytest.mark.parametrize("point", [(1005, 500), (1000, 505)])
def test_point_off_the_grid_fails(tech, point):
    grid = CoordinateGrid(tech, [0, 1000, 3000], [500, 2000])
    with pytest.raises(GeometryError, match=r"is not a point of the m4 grid"):
        grid.route(Design(name="cell", libname="ingle"), "node1", (0, 500), point)


def test_coordinate_off_the_manufacturing_grid_fails(tech):
    with pytest.raises(ValueError, match="manufacturing grid"):
        CoordinateGrid(tech, [0, 1002], [500])
