# ---------------------------------------------------------------------------
# test_netlists.py: committed schematics equal the generator's output
# ---------------------------------------------------------------------------
import shutil

import pytest

from netlist.primitives import main as netlist


def test_committed_netlists_equal_the_generator(root):
    netlist(["--check", "--outdir", str(root / "netlist")])


def test_check_fails_on_an_edited_netlist(root, tmp_path):
    for path in (root / "netlist").glob("*.spice"):
        shutil.copy(path, tmp_path)
    edited = tmp_path / "mirror_n_m.spice"
    edited.write_text(edited.read_text().replace("w=2 l=2", "w=2 l=1", 1))
    with pytest.raises(SystemExit, match="mirror_n_m.spice"):
        netlist(["--check", "--outdir", str(tmp_path)])


def test_check_fails_on_a_missing_netlist(root, tmp_path):
    for path in (root / "netlist").glob("*.spice"):
        shutil.copy(path, tmp_path)
    (tmp_path / "diffpair_l.spice").unlink()
    with pytest.raises(SystemExit, match="diffpair_l.spice"):
        netlist(["--check", "--outdir", str(tmp_path)])
