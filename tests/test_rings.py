# ---------------------------------------------------------------------------
# test_rings.py: guard ring cells and the ring enclosure check
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys

import klayout.db as kdb
import numpy as np
import pytest

import laygo2.object as lo

from ingle.checks import rings as check
from ingle.primitives import diffpair, mirror, ring
from ingle.primitives.build import main as build
from ingle.tech.gds import write
from ingle.tech.templates import GeometryError
from netlist.rings import main as netlist

DELETED = "tests/faults/ring_deleted.patch"
GAP     = "tests/faults/ring_gap.patch"
LIMIT   = round(check.REACH_UM * 1000)

# the nested case ring_p(ring_p(diffpair_m)), written to argv[1]
NESTED = """
import sys
from ingle.primitives import diffpair, ring
from ingle.tech import load
from ingle.tech.gds import write
tech  = load("sky130")
inner = ring.wrap(tech, diffpair.row(tech, "m").layout(), "p")
write(tech, [ring.wrap(tech, inner, "p")], sys.argv[1])
"""


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build([str(out)] + list(ring.CELLS) + ["diffpair_m"])
    return out


def patched(root, folder, patch):
    """A copy of the sources with one fault patch applied."""
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not on PATH")
    shutil.copytree(root / "ingle", folder / "ingle", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(root / patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run(folder, *args):
    done = subprocess.run([sys.executable, *args], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def ring_holes(path):
    layout, top = check.read(path)
    return sorted((h.bbox().left, h.bbox().bottom, h.bbox().right, h.bbox().top)
                  for h in check.holes(check.region(layout, top, "tap")))


def drawn(path, margins, diff=(0, 0, 10000, 2000)):
    """A pair's diffusion with one gate, and a 0.41 um tap ring for each
    (left, right, bottom, top) margin from the diffusion to the ring's inner edge."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    box = kdb.Box(*diff)
    top.shapes(layout.layer(65, 20)).insert(box)
    top.shapes(layout.layer(66, 20)).insert(kdb.Box(4000, -500, 4500, 2500))
    for left, right, bottom, upper in margins:
        hole = kdb.Box(box.left - left, box.bottom - bottom, box.right + right, box.top + upper)
        top.shapes(layout.layer(65, 44)).insert(kdb.Region(hole.enlarged(410, 410)) - kdb.Region(hole))
    layout.write(str(path))
    return path


# ===========================================================================
# generator
# ===========================================================================
def test_rings_wrap_the_pairs_and_pmos_mirrors():
    assert ring.CELLS == {
        "ring_p_s": ("p", "diffpair_s"), "ring_p_m": ("p", "diffpair_m"), "ring_p_l": ("p", "diffpair_l"),
        "ring_n_s": ("n", "mirror_p_s"), "ring_n_m": ("n", "mirror_p_m"), "ring_n_l": ("n", "mirror_p_l"),
    }


def test_ring_sides_sit_at_the_rule_distances(tech):
    pair = diffpair.row(tech, "m").layout()
    reach = ring.Ring(tech, "r", "p", pair).reach()
    # the pair's own p-tap ends at the diffusion's edge: one implant space and
    # two implant enclosures of tap to the side
    side = tech.rule("nsd.2") + 2 * tech.rule("nsd.5b")
    # the via pads of its top met2 track end 2.95 um over the diffusion: one
    # met1 space, less the ring's met1 inset
    upper = 2950 + tech.rule("m1.2") - (tech.pitch("ring_width") - tech.pitch("wire")) // 2
    assert reach == (side, side, side + tech.pitch("tap_to_diff") + tech.pitch("tap_height"), upper)


def test_n_ring_well_covers_the_pmos_cell(gds_dir, tech):
    layout, top = check.read(gds_dir / "ring_n_m.gds")
    well = check.region(layout, top, "nwell")
    assert well.count() == 1
    inside = check.region(layout, top, "diff") + check.region(layout, top, "tap")
    assert (inside.sized(tech.rule("difftap.10")) - well).is_empty()


@pytest.mark.parametrize("cell", sorted(ring.CELLS))
def test_ring_metal_joins_the_body_pin(gds_dir, tech, cell):
    layout, top = check.read(gds_dir / f"{cell}.gds")
    met1  = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("met1")))).merged()
    rings = [polygon for polygon in met1.each() if polygon.holes()]
    assert len(rings) == 1
    body  = ring.BODY[ring.CELLS[cell][0]]
    pin   = layout.find_layer(*tech.layer("met1", "pin"))
    spots = [s.text.trans.disp for s in top.shapes(pin).each() if s.is_text() and s.text.string == body]
    assert len(spots) == 1
    assert kdb.Region(rings[0]).interacting(kdb.Region(kdb.Box(spots[0], spots[0]).enlarged(1))).count() == 1


def test_n_ring_refuses_nmos(tech):
    with pytest.raises(GeometryError, match="n-diffusion"):
        ring.Ring(tech, "bad", "n", diffpair.row(tech, "s").layout())


def test_ring_needs_the_body_pin(tech):
    with pytest.raises(GeometryError, match="no met1 pin vss"):
        ring.Ring(tech, "bad", "p", mirror.row(tech, "p", "s").layout(), body="vss").layout()


def test_blocked_strap_fails(tech):
    pair = diffpair.row(tech, "s").layout()
    pair.append(lo.Rect(xy=np.array([[-400, 75], [-200, 335]]), layer=["met1", "drawing"]))
    with pytest.raises(GeometryError, match="blocks the strap"):
        ring.Ring(tech, "bad", "p", pair).layout()


def test_ring_schematics_hold_the_wrapped_cell_once(root):
    netlist(["--check", "--outdir", str(root / "netlist")])
    for cell, (_, inner) in ring.CELLS.items():
        lines = [line for line in (root / "netlist" / f"{cell}.spice").read_text().splitlines()
                 if line and not line.startswith("*")]
        ports = lines[0].split()[2:]
        assert lines == [f".subckt {cell} {' '.join(ports)}", f"X0 {' '.join(ports)} {inner}", ".ends"]


# ===========================================================================
# enclosure check on built cells and faults
# ===========================================================================
@pytest.mark.parametrize("size", sorted(diffpair.SIZES))
def test_built_pair_in_its_ring_passes(gds_dir, size):
    verdicts = check.check(gds_dir / f"ring_p_{size}.gds")
    assert len(verdicts) == 1 and verdicts[0].passed, verdicts


def test_make_target_files_pass_on_the_command_line(gds_dir, capsys):
    paths = [str(gds_dir / f"ring_p_{size}.gds") for size in diffpair.SIZES]
    assert check.main(paths) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and all(": pass " in line for line in lines[:3])
    assert lines[-1].startswith("rings: PASS")


def test_pair_without_ring_fails(gds_dir):
    (verdict,) = check.check(gds_dir / "diffpair_m.gds")
    assert not verdict.passed and "no tap ring" in verdict.text


def test_nested_rings_pass_on_the_inner_ring(tmp_path, tech):
    inner = ring.wrap(tech, diffpair.row(tech, "m").layout(), "p")
    path = write(tech, [ring.wrap(tech, inner, "p")], tmp_path / "nested.gds")
    (verdict,) = check.check(path)
    assert verdict.passed and "top 3.015" in verdict.text
    assert len(ring_holes(path)) == 2


def test_deleted_pair_ring_with_outer_ring_kept_fails(root, tmp_path):
    clean = tmp_path / "clean.gds"
    run(root, "-c", NESTED, str(clean))
    folder = patched(root, tmp_path / "copy", DELETED)
    faulty = tmp_path / "deleted.gds"
    run(folder, "-c", NESTED, str(faulty))

    # the outer ring stays where it was, and only it is left
    assert ring_holes(faulty) == ring_holes(clean)[:1]
    (verdict,) = check.check(faulty)
    assert not verdict.passed and "no ring of its own" in verdict.text
    assert check.main([str(faulty)]) == 1


def test_ring_with_a_gap_fails(root, tmp_path):
    folder = patched(root, tmp_path / "copy", GAP)
    run(folder, "-m", "ingle.primitives.build", str(tmp_path / "gds"), "ring_p_m")
    (verdict,) = check.check(tmp_path / "gds" / "ring_p_m.gds")
    assert not verdict.passed and "gap" in verdict.text


def test_ring_cut_in_the_gds_fails(gds_dir, tmp_path):
    layout, top = check.read(gds_dir / "ring_p_m.gds")
    tap = layout.find_layer(65, 44)
    cut = kdb.Region(top.shapes(tap)).merged() - kdb.Region(kdb.Box(-1100, 2000, -600, 2270))
    top.shapes(tap).clear()
    top.shapes(tap).insert(cut)
    layout.write(str(tmp_path / "cut.gds"))
    (verdict,) = check.check(tmp_path / "cut.gds")
    assert not verdict.passed and "gap" in verdict.text


@pytest.mark.parametrize("patch", [DELETED, GAP])
def test_patches_say_they_are_deliberate_test_bugs(root, patch):
    assert "deliberate test bug" in (root / patch).read_text().split("\n", 1)[0].lower()


# ===========================================================================
# files that cannot be judged
# ===========================================================================
def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(check.CheckError, match="no GDS file"):
        check.check(tmp_path / "absent.gds")
    assert check.main([str(tmp_path / "absent.gds")]) == 1
    assert "rings: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 8])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(check.CheckError, match="cannot read"):
        check.check(path)
    assert check.main([str(path)]) == 1


def test_truncated_gds_fails(gds_dir, tmp_path):
    path = tmp_path / "short.gds"
    path.write_bytes((gds_dir / "ring_p_m.gds").read_bytes()[:2000])
    with pytest.raises(check.CheckError, match="cannot read"):
        check.check(path)


def test_layout_without_pairs_is_undecided(gds_dir):
    with pytest.raises(check.CheckError, match="undecided"):
        check.check(gds_dir / "ring_n_m.gds")
    assert check.main([str(gds_dir / "ring_n_m.gds")]) == 1


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    for name in ("a", "b"):
        layout.create_cell(name)
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(check.CheckError, match="2 top cells"):
        check.check(tmp_path / "two.gds")


def test_ring_across_the_diffusion_is_undecided(tmp_path):
    (verdict,) = check.check(drawn(tmp_path / "across.gds", [(-5000, 1000, 1000, 1000)]))
    assert not verdict.passed and "undecided" in verdict.text


# ===========================================================================
# distance limit
# ===========================================================================
@pytest.mark.parametrize("margin, passed", [(LIMIT - 5, True), (LIMIT, True), (LIMIT + 5, False)])
def test_limit_on_every_side(tmp_path, margin, passed):
    (verdict,) = check.check(drawn(tmp_path / "ring.gds", [(margin,) * 4]))
    assert verdict.passed is passed


@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("far, passed", [(LIMIT, True), (LIMIT + 5, False)])
def test_worst_side_decides_in_either_order(tmp_path, side, far, passed):
    # the far side is each of the four in turn, with the near side opposite it
    margins = [1000] * 4
    margins[side] = far
    (verdict,) = check.check(drawn(tmp_path / "ring.gds", [tuple(margins)]))
    assert verdict.passed is passed


@pytest.mark.parametrize("inner, passed", [(LIMIT, True), (LIMIT + 5, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_ring_decides_in_either_order(tmp_path, inner, passed, order):
    rings = [(inner,) * 4, (LIMIT + 2000,) * 4][::order]
    (verdict,) = check.check(drawn(tmp_path / "rings.gds", rings))
    assert verdict.passed is passed


def test_given_region_is_judged(gds_dir):
    (verdict,) = check.check(gds_dir / "ring_p_m.gds", boxes=[[0, 1, 14.62, 3.2]])
    assert verdict.passed
    with pytest.raises(check.CheckError, match="holds no NMOS gates"):
        check.check(gds_dir / "ring_p_m.gds", boxes=[[20, 20, 30, 30]])


def test_limit_on_the_command_line(gds_dir):
    assert check.main([str(gds_dir / "ring_p_m.gds"), "--reach", "3.0"]) == 1
    assert check.main([str(gds_dir / "ring_p_m.gds"), "--reach", "3.015"]) == 0


# ===========================================================================
# pairs sharing a ring, and matched groups
# ===========================================================================
# gated diffusions 1.5 um by 2 um, 0.3 um apart, and ring holes around them (dbu)
A         = (1000, 1000, 2500, 3000)
B         = (2800, 1000, 4300, 3000)
C         = (4600, 1000, 6100, 3000)
D         = (6000, 1000, 7500, 3000)
HOLE_AB   = (0, 0, 5300, 4000)
HOLE_ABC  = (0, 0, 7100, 4000)
HOLE_A    = (0, 0, 3500, 4000)
HOLE_D    = (5000, 0, 8500, 4000)
GROUP_AB  = [0.9, 0.9, 4.4, 3.1]
GROUP_BC  = [2.7, 0.9, 6.2, 3.1]
GROUP_AD  = [0.9, 0.9, 7.6, 3.1]


def um(box):
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(*(value / 1000 for value in box))


def placed(path, diffs, holes):
    """Gated NMOS diffusions drawn in the given order, each with one gate
    across its middle, and a 0.41 um tap ring around each hole."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pairs")
    for diff in diffs:
        box = kdb.Box(*diff)
        top.shapes(layout.layer(65, 20)).insert(box)
        middle = box.center().x
        top.shapes(layout.layer(66, 20)).insert(kdb.Box(middle - 250, box.bottom - 500, middle + 250, box.top + 500))
    for hole in holes:
        hole = kdb.Box(*hole)
        top.shapes(layout.layer(65, 44)).insert(kdb.Region(hole.enlarged(410, 410)) - kdb.Region(hole))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_two_pairs_in_one_hole_fail(tmp_path, order):
    verdicts = check.check(placed(tmp_path / "two.gds", [A, B][::order], [HOLE_AB]))
    assert [verdict.passed for verdict in verdicts] == [False, False]
    assert [verdict.diffusions for verdict in verdicts] == [(um(A),), (um(B),)]
    assert [verdict.others for verdict in verdicts] == [(um(B),), (um(A),)]
    left, right = verdicts
    assert um(A) in left.name and um(B) in left.text and "no ring of its own" in left.text
    assert um(B) in right.name and um(A) in right.text and "no ring of its own" in right.text


@pytest.mark.parametrize("order", [1, -1])
def test_declared_group_passes(tmp_path, order):
    (verdict,) = check.check(placed(tmp_path / "two.gds", [A, B][::order], [HOLE_AB]), groups=[GROUP_AB])
    assert verdict.passed and "ring of its own" in verdict.text
    assert verdict.diffusions == (um(A), um(B)) and verdict.others == ()
    assert verdict.name == f"group {um(A)} + {um(B)}"


@pytest.mark.parametrize("group, members, third", [(GROUP_AB, (A, B), C), (GROUP_BC, (B, C), A)])
@pytest.mark.parametrize("order", [1, -1])
def test_group_and_a_third_pair_in_one_hole_fail(tmp_path, group, members, third, order):
    path = placed(tmp_path / "three.gds", [A, B, C][::order], [HOLE_ABC])
    verdicts = {verdict.diffusions: verdict for verdict in check.check(path, groups=[group])}
    grouped = verdicts[tuple(um(box) for box in members)]
    single  = verdicts[(um(third),)]
    assert len(verdicts) == 2 and not grouped.passed and not single.passed
    assert grouped.others == (um(third),) and um(third) in grouped.text
    assert single.others == tuple(um(box) for box in members)
    assert all(um(box) in single.text for box in members)


@pytest.mark.parametrize("diffs, holes, groups", [
    ((A, B), (HOLE_AB,), None),
    ((A, B), (HOLE_AB,), [GROUP_AB]),
    ((A, B, C), (HOLE_ABC,), None),
    ((A, B, C), (HOLE_ABC,), [GROUP_AB]),
    ((A, B, C), (HOLE_ABC,), [GROUP_BC]),
    ((A, D), (HOLE_A, HOLE_D), None),
    ((A, D), (HOLE_A, HOLE_D), [GROUP_AD]),
])
def test_drawing_order_changes_no_verdict(tmp_path, diffs, holes, groups):
    first  = check.check(placed(tmp_path / "first.gds", diffs, holes), groups=groups)
    second = check.check(placed(tmp_path / "second.gds", diffs[::-1], holes[::-1]), groups=groups)
    assert first == second


@pytest.mark.parametrize("order", [1, -1])
def test_pairs_in_rings_of_their_own_pass(tmp_path, order):
    verdicts = check.check(placed(tmp_path / "apart.gds", [A, D][::order], [HOLE_A, HOLE_D][::order]))
    assert [verdict.passed for verdict in verdicts] == [True, True]
    assert [verdict.diffusions for verdict in verdicts] == [(um(A),), (um(D),)]
    assert [verdict.others for verdict in verdicts] == [(), ()]


def test_group_over_two_rings_fails(tmp_path):
    (verdict,) = check.check(placed(tmp_path / "apart.gds", [A, D], [HOLE_A, HOLE_D]), groups=[GROUP_AD])
    assert not verdict.passed and "no one ring holds the whole group" in verdict.text
    assert verdict.diffusions == (um(A), um(D))


@pytest.mark.parametrize("group", [[20, 20, 30, 30], [1.05, 1.05, 1.4, 2.9]])
def test_group_without_gates_is_undecided(tmp_path, capsys, group):
    # the second box lies on diffusion A beside its gate
    path = placed(tmp_path / "two.gds", [A, B], [HOLE_AB])
    with pytest.raises(check.CheckError, match="undecided: group .* holds no NMOS gates"):
        check.check(path, groups=[group])
    assert check.main([str(path), "--group", ",".join(str(value) for value in group)]) == 1
    assert "rings: FAIL" in capsys.readouterr().out


def test_diffusion_in_two_groups_is_undecided(tmp_path):
    path = placed(tmp_path / "two.gds", [A, B], [HOLE_AB])
    with pytest.raises(check.CheckError, match="undecided: group .* another group"):
        check.check(path, groups=[GROUP_AB, [3.0, 0.9, 4.4, 3.1]])


def test_region_judges_its_pairs_against_every_pair_in_the_ring(tmp_path):
    path = placed(tmp_path / "two.gds", [A, B], [HOLE_AB])
    (verdict,) = check.check(path, boxes=[[0.9, 0.9, 2.6, 3.1]])
    assert not verdict.passed and verdict.diffusions == (um(A),) and verdict.others == (um(B),)
    verdicts = check.check(path, boxes=[GROUP_AB])
    assert [verdict.passed for verdict in verdicts] == [False, False]
    (verdict,) = check.check(path, boxes=[GROUP_AB], groups=[GROUP_AB])
    assert verdict.passed and verdict.diffusions == (um(A), um(B))


def test_group_on_the_command_line(tmp_path, capsys):
    path = str(placed(tmp_path / "two.gds", [A, B], [HOLE_AB]))
    assert check.main([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[-1] == "rings: FAIL, 2 of 2 items failed"
    assert f"pair {um(A)}: FAIL" in lines[0] and um(B) in lines[0]
    assert f"pair {um(B)}: FAIL" in lines[1] and um(A) in lines[1]

    assert check.main([path, "--group", ",".join(str(value) for value in GROUP_AB)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and f"group {um(A)} + {um(B)}: pass" in lines[0]
    assert lines[-1].startswith("rings: PASS")

    assert check.main([path, "--group", "0.9,0.9,2.6,3.1"]) == 1
    assert check.main([path, "--group=-1,-1,2.6,3.1"]) == 1
    assert check.main([path, "--group=-1,-1,4.4,3.1"]) == 0


@pytest.mark.parametrize("text", ["", "1,1,4", "1,1,4,3,5", "a,1,4,3", "1;1;4;3", "4,1,1,3", "1,1,1,3",
                                  "1,3,4,1", "nan,1,4,3", "1,1,inf,3"])
@pytest.mark.parametrize("option", ["--group", "--region"])
def test_garbled_box_on_the_command_line_fails(tmp_path, capsys, option, text):
    path = str(placed(tmp_path / "two.gds", [A, B], [HOLE_AB]))
    with pytest.raises(SystemExit) as done:
        check.main([path, f"{option}={text}"])
    assert done.value.code == 2
    assert f"argument {option}" in capsys.readouterr().err
