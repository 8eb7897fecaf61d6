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


# ---------------------------------------------------------------------------
# schematics typed from the descriptions
# ---------------------------------------------------------------------------
def fingers(root, cell):
    """(drain, gate, source) of every finger line of a committed schematic."""
    found = []
    for line in (root / "netlist" / f"{cell}.spice").read_text().splitlines():
        if line.startswith("X"):
            found.append(tuple(line.split()[1:4]))
    return sorted(found)


def test_mirror_schematic_counts_units_of_its_description(root):
    lines = fingers(root, "mirror_p_l")
    assert [sum(1 for d, g, s in lines if d == net and g == "in") for net in ("in", "out1", "out2", "out3")] \
        == [2, 4, 4, 2]
    assert lines.count(("in", "vdd", "in")) == 2


def test_pair_schematic_holds_each_side_and_its_dummies(root):
    lines = fingers(root, "diffpair_s")
    assert lines.count(("d1", "g1", "s")) == lines.count(("d2", "g2", "s")) == 2
    assert lines.count(("d1", "vss", "s")) == lines.count(("d2", "vss", "s")) == 2


@pytest.mark.parametrize("cell", ["mirror_n_s", "mirror_n_m", "mirror_p_l", "diffpair_s", "diffpair_m", "diffpair_l"])
def test_the_row_draws_what_the_description_types(tech, root, cell):
    from ingle.primitives.build import rows
    row = rows(tech)[cell]
    drawn = sorted((d.d, d.g, d.s) for d in row.devices() if not d.d == d.g == d.s)
    assert drawn == fingers(root, cell)
