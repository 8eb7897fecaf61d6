# ---------------------------------------------------------------------------
# test_fault.py: the start-up fault on the schematic
# ---------------------------------------------------------------------------
import shutil
import subprocess

import pytest

from benches import render
from ingle.design import spice
from ingle.measure import bench
from netlist import cells
from netlist.emit import emit

PATCH = "tests/faults/gm2_half_width.patch"


def startup_runs(folder, sizes):
    """The start-up bench rendered from sizes at every corner and 1.62 V, no mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    emit(cells.render(sizes), folder, False, "fault")
    deck = render.render(sizes, render.load_noise())["startup"]
    body = spice.bench_body(deck, [folder / f"{name}.spice" for name in ("do_cdta", "qosc")])
    corners = spice.corners()
    jobs = [(body, folder / name, corner.at(1.62), {"title": "start-up fault"}) for name, corner in corners.items()]
    spice.run_all(jobs)
    return {name: dict(bench.startup(folder / name)) for name in corners}


@pytest.fixture(scope="module")
def patched(root, tmp_path_factory):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not on PATH")
    folder = tmp_path_factory.mktemp("fault")
    (folder / "design").mkdir()
    shutil.copy(root / "design" / "do_cdta.toml", folder / "design")
    done = subprocess.run(["patch", "-p1", "-i", str(root / PATCH)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return cells.load(folder / "design" / "do_cdta.toml"), folder


def test_the_patch_halves_only_the_loop_pair(root, patched):
    sizes, _ = patched
    clean = cells.load(root / "design" / "do_cdta.toml")
    assert sizes["device"]["pair2"]["fingers"] * 2 == clean["device"]["pair2"]["fingers"]
    assert sizes["device"]["pair2"]["w"] == clean["device"]["pair2"]["w"] >= cells.MIN_W
    changed = [role for role in clean["device"] if clean["device"][role] != sizes["device"][role]]
    assert changed == ["pair2"]


def test_the_patch_says_it_is_a_deliberate_test_bug(root):
    assert "deliberate test bug" in (root / PATCH).read_text().split("\n", 1)[0].lower()


def test_the_halved_pair_does_not_start_where_the_design_does(root, patched, tmp_path):
    sizes, folder = patched
    faulty = startup_runs(folder / "runs", sizes)
    clean = startup_runs(tmp_path, cells.load(root / "design" / "do_cdta.toml"))
    for name in faulty:
        assert clean[name]["started"] == 1, name
        assert faulty[name]["started"] == 0, name
