# ---------------------------------------------------------------------------
# test_do_cdta.py: DO-CDTA layout, its devices, rings and ring fault
# ---------------------------------------------------------------------------
import collections
import re
import shutil
import subprocess
import sys

import pytest

from ingle.cells import do_cdta
from ingle.checks import rings as check
from ingle.primitives import mirror
from ingle.tech.templates import GeometryError

PATCH  = "tests/faults/quad_ring_deleted.patch"
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+(.*)$")


def fingers(path, drop_shorted):
    """Count of fingers per (model, w, l) in um of a flat or subcircuit netlist."""
    counts = collections.Counter()
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        hit = DEVICE.match(line)
        assert hit, f"unparsed device line in {path}: {line}"
        d, g, s, _, model, params = hit.groups()
        if drop_shorted and d == g == s:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", params))
        counts[(model, float(values["w"]), float(values["l"]))] += 1
    assert counts, f"no device in {path}"
    return counts


@pytest.fixture(scope="module")
def built(tech):
    return do_cdta.build(tech, do_cdta.read_sizes())


@pytest.fixture(scope="module")
def extracted(root):
    """The DO-CDTA that make built, extracted by signoff's Magic run."""
    gds = root / "build" / "gds" / "do_cdta.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built: run make layouts first")
    done = subprocess.run(["signoff", "extract", "signoff/qosc.toml", "do_cdta"], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return root / "build" / "extracted" / "do_cdta.spice"


# ===========================================================================
# devices
# ===========================================================================
def test_built_layout_holds_the_schematic_fingers(root, extracted):
    layout    = fingers(extracted, drop_shorted=True)
    schematic = fingers(root / "netlist" / "do_cdta.spice", drop_shorted=False)
    assert sum(schematic.values()) == 249
    assert layout == schematic


def test_generator_devices_equal_the_schematic(root, built):
    _, found = built
    drawn = collections.Counter()
    for device in do_cdta.devices(found):
        model = "p" if device.b == "vdd" else "n"
        drawn[(model, device.w / 1000, device.l / 1000, device.d, device.g, device.s)] += 1
    typed = collections.Counter()
    for line in (root / "netlist" / "do_cdta.spice").read_text().splitlines():
        hit = DEVICE.match(line)
        if hit:
            d, g, s, _, model, params = hit.groups()
            values = dict(re.findall(r"(\w+)=(\S+)", params))
            typed[(model, float(values["w"]), float(values["l"]), d, g, s)] += 1
    assert drawn == typed


def test_every_port_has_a_pin_at_the_bottom_edge(built):
    cell, _ = built
    (_, bottom), _ = cell.extent()
    pins = {pin.netname: pin.xy for pin in cell.design.pins.values()}
    assert sorted(pins) == sorted(do_cdta.PORTS)
    assert all(xy[0][1] == bottom for xy in pins.values())


def test_node_spines_are_not_neighbours(tech, built):
    cell, _ = built
    xs = do_cdta.stack.spines(tech, cell, do_cdta.PORTS, apart=do_cdta.APART)
    pitch = tech.pitch("spine_wire") + tech.rule("m3.2")
    assert abs(xs["z1"] - xs["z2"]) >= 2 * pitch


# ===========================================================================
# rings
# ===========================================================================
def test_ring_check_names_pair1_and_the_quad(root, built, capsys):
    cell, _ = built
    found = do_cdta.regions(cell)
    assert sorted(found) == ["pair1", "quad"]
    args = [f"--region={name}=" + ",".join(f"{v:.3f}" for v in box) for name, box in found.items()]
    assert check.main([str(root / "build" / "gds" / "do_cdta.gds")] + args) == 0
    out = capsys.readouterr().out
    assert "pair1 (" in out and "quad (" in out and "rings: PASS" in out


def test_deleted_quad_ring_fails(root, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not on PATH")
    for folder in ("ingle", "design"):
        shutil.copytree(root / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(root / PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = [sys.executable, "-m", "ingle.cells.do_cdta"]
    done = subprocess.run(run + [str(tmp_path / "gds")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(run + ["--ring-regions"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    args = done.stdout.split()
    assert len(args) == 2

    # the N-well ring and pair 1's ring stay, the quad has none
    verdicts = {v.name.split()[0]: v for v in check.check(tmp_path / "gds" / "do_cdta.gds",
                                                            boxes=[check.box_um(a.split("=", 1)[1])
                                                                   for a in args])}
    assert verdicts["pair1"].passed
    assert not verdicts["quad"].passed and "no tap ring" in verdicts["quad"].text
    assert check.main([str(tmp_path / "gds" / "do_cdta.gds")] + args) == 1


def test_ring_patch_says_it_is_a_deliberate_test_bug(root):
    assert "deliberate test bug" in (root / PATCH).read_text().split("\n", 1)[0].lower()


# ===========================================================================
# sizes
# ===========================================================================
def test_missing_sizes_fail(tmp_path):
    with pytest.raises(do_cdta.SizeError, match="cannot read"):
        do_cdta.read_sizes(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[device.a\n", "garbled"),
    ("[bias]\nx = 1\n", "no \\[device\\] table"),
    ("[device.a]\nmodel = 'n'\nw = 1.0\nl = 1.0\n", "lacks"),
    ("[device.a]\nmodel = 'q'\nw = 1.0\nl = 1.0\nfingers = 1\n", "model 'q'"),
    ("[device.a]\nmodel = 'n'\nw = 1.0\nl = 1.0\nfingers = 0\n", "0 fingers"),
    ("[device.a]\nmodel = 'n'\nw = 1.0\nl = 1.0\nfingers = true\n", "True fingers"),
    ("[device.a]\nmodel = 'n'\nw = -1.0\nl = 1.0\nfingers = 1\n", "w -1.0"),
    ("[device.a]\nmodel = 'n'\nw = 1.0\nl = 'x'\nfingers = 1\n", "l 'x'"),
])
def test_garbled_sizes_fail(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(do_cdta.SizeError, match=message):
        do_cdta.read_sizes(path)


def test_sizes_key_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("capacitor = 3\n[device.a]\nmodel = 'n'\n")
    with pytest.raises(do_cdta.SizeError, match="no \\[capacitor\\] table"):
        do_cdta.read_table(path, "capacitor")


def test_sizes_that_are_not_utf8_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes("[capacitor]\n# 10 \u00b5m\n".encode("latin-1"))
    with pytest.raises(do_cdta.SizeError, match="is not UTF-8"):
        do_cdta.read_table(path, "capacitor")


def test_empty_sizes_table_is_read(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[capacitor]\n[device.a]\nmodel = 'n'\n")
    assert do_cdta.read_table(path, "capacitor") == {}
    assert do_cdta.read_table(path, "device") == {"a": {"model": "n"}}


def test_group_of_two_sizes_fails(tech, root, tmp_path):
    text = (root / "design" / "do_cdta.toml").read_text()
    path = tmp_path / "sizes.toml"
    wider, count = re.subn(r'(\[device\.fold1_copy\]\nmodel   = "n"\nw       = )(\S+)',
                           lambda hit: f"{hit.group(1)}{float(hit.group(2)) + 0.1:g}", text)
    assert count == 1
    path.write_text(wider)
    with pytest.raises(do_cdta.SizeError, match="differ in size"):
        do_cdta.build(tech, do_cdta.read_sizes(path))


def test_device_of_the_wrong_kind_fails(tech, root, tmp_path):
    text = (root / "design" / "do_cdta.toml").read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("[device.cascode]\nmodel   = \"n\"", "[device.cascode]\nmodel   = \"p\""))
    with pytest.raises(do_cdta.SizeError, match="cascode is pMOS"):
        do_cdta.build(tech, do_cdta.read_sizes(path))


def test_missing_device_fails(tech, root, tmp_path):
    text = (root / "design" / "do_cdta.toml").read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("[device.tail2]", "[device.tail9]"))
    with pytest.raises(do_cdta.SizeError, match="no device tail2"):
        do_cdta.build(tech, do_cdta.read_sizes(path))


def test_halved_loop_pair_still_builds(tech, root, tmp_path):
    text = (root / "design" / "do_cdta.toml").read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("[device.pair2]\nmodel   = \"n\"\nw       = 0.84\nl       = 2.0\nfingers = 4",
                                 "[device.pair2]\nmodel   = \"n\"\nw       = 0.84\nl       = 2.0\nfingers = 2"))
    _, found = do_cdta.build(tech, do_cdta.read_sizes(path))
    drains = collections.Counter(d.d for d in found["quad"][0].devices())
    assert drains == {"fa2": 2, "fb2": 2, "fa3": 4, "fb3": 4}


def test_regions_need_the_named_strips(built):
    cell, _ = built
    with pytest.raises(GeometryError, match="no strip named pair9"):
        do_cdta.regions(cell, names=("pair1", "pair9"))


# ===========================================================================
# mirror arrays
# ===========================================================================
def centroid_of(grid, net):
    places = [(r, c) for r, row in enumerate(grid) for c, found in enumerate(row) if found == net]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places)), len(places)


def test_even_unit_counts_share_the_array_centroid():
    grid, lone = mirror.centroid({"ibias": 8, "pb": 8, "t1": 16, "t2": 32}, 4)
    assert lone == {}
    for net, count in {"ibias": 8, "pb": 8, "t1": 16, "t2": 32}.items():
        middle, units = centroid_of(grid, net)
        assert units * 2 == count
        assert middle == (1.5, 3.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_odd_unit_counts_sit_opposite_about_the_middle(order):
    fingers = {order[0]: 10, order[1]: 10, "c": 8}
    grid, _ = mirror.centroid(fingers, 1)
    (_, a), _ = centroid_of(grid, "a")
    (_, b), _ = centroid_of(grid, "b")
    (_, c), _ = centroid_of(grid, "c")
    middle = (len(grid[0]) - 1) / 2
    assert c == middle and a - middle == pytest.approx(middle - b) and a != b


def test_single_fingers_go_to_opposite_row_ends():
    grid, lone = mirror.centroid({"n": 11, "p": 11}, 1)
    assert lone == {(0, "left"): "n", (0, "right"): "p"}
    segments, nets = mirror.centroid_segments(1000, 2000, grid, lone, "vdd")
    (segment,) = segments
    assert segment.columns[:2] == ["n", "vdd"] and segment.columns[-2:] == ["vdd", "p"]
    assert segment.gates[0] == segment.gates[-1] == "gate" and nets == {}


@pytest.mark.parametrize("fingers, rows, message", [
    ({"a": 4}, 0, "at least one row"),
    ({"a": 0}, 1, "0 fingers"),
    ({"a": 2.0}, 1, "2.0 fingers"),
    ({"a": True}, 1, "True fingers"),
])
def test_garbled_mirror_array_fails(fingers, rows, message):
    with pytest.raises(ValueError, match=message):
        mirror.centroid(fingers, rows)


def test_rows_line_up_when_one_row_has_a_single_finger():
    grid, lone = mirror.centroid({"n": 9, "p": 9, "q": 8}, 2)
    segments, _ = mirror.centroid_segments(1000, 2000, grid, lone, "vdd")
    assert len({len(s.gates) for s in segments}) == 1


def test_single_finger_mirrors_pair_with_a_dummy_between_their_sources():
    segments, nets = mirror.singles(1900, 2300, ["fa1", "pi1a", "x1a"], "vss", "gate")
    assert [s.columns for s in segments] == [["fa1", "vss", "vss", "pi1a"], ["x1a", "vss", "vss"]]
    assert [s.gates for s in segments] == [["gate", mirror.DUMMY, "gate"], ["gate", mirror.DUMMY]]
    assert nets == {}


def test_no_dummy_loads_a_signal_net(built):
    _, found = built
    for group in found.values():
        for strip in group:
            for segment in strip.segments:
                for k, name in enumerate(segment.gates):
                    if name == mirror.DUMMY:
                        continue
                    net = strip.gate_nets[name]
                    if segment.columns[k] == segment.columns[k + 1] == net:
                        assert net in do_cdta.QUIET or net in {s for _, s in do_cdta.CASCODES}, (strip.name, net)
