# ---------------------------------------------------------------------------
# test_injection.py: the start-up bench against a netlist without node 1 and
# with its noise moved to node n or to the cascode gate, and the node that
# each bench injects into
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import pytest

from benches import render
from ingle.design import spice
from netlist import cells

# The run without node 1 stops early, because the guard reads only t = 0.
SHORT_STOP_S = 2e-6


@pytest.fixture(scope="module")
def runs(root, tmp_path_factory):
    """The rendered start-up bench at tt on the schematic, a short run of it
    on a copy of the schematic whose qosc names node 1 otherwise, and a short
    run of a copy of the deck whose noise source and first written vector are
    moved from node 1 to node n, and one with them moved to the cascode gate."""
    folder = tmp_path_factory.mktemp("injection")
    deck = render.render(cells.load(cells.SIZES), render.load_noise())["startup"]
    stop = re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1)
    assert deck.count(stop) == 2, "the stop time is not in the tran line and the parameter record alone"
    qosc = (root / "netlist" / "qosc.spice").read_text()
    renamed = folder / "qosc_without_node1.spice"
    renamed.write_text(re.sub(r"\bnode1\b", "node_c1", qosc))
    assert "node1" not in renamed.read_text()
    moved = deck.replace("Inoise 0       xq.node1 ", "Inoise 0       xq.n ").replace(
        "wrdata startup.txt v(xq.node1) ", "wrdata startup.txt v(xq.n) ")
    assert "Inoise 0       xq.n " in moved and "v(xq.n) v(xq.node2)" in moved and "xq.node1" not in moved
    gate = deck.replace("Inoise 0       xq.node1 ", "Inoise 0       xq.xcdta.nc ").replace(
        "wrdata startup.txt v(xq.node1) ", "wrdata startup.txt v(xq.xcdta.nc) ")
    assert "v(xq.xcdta.nc) v(xq.node2)" in gate and "xq.node1" not in gate
    cdta = root / "netlist" / "do_cdta.spice"
    corner = spice.corners()["tt"]
    spice.run_all([
        (spice.bench_body(deck, [cdta, root / "netlist" / "qosc.spice"]), folder / "named", corner,
         {"title": "start-up with node 1"}),
        (spice.bench_body(deck.replace(stop, f"{SHORT_STOP_S:g}"), [cdta, renamed]), folder / "missing", corner,
         {"title": "start-up without node 1"}),
        (spice.bench_body(moved.replace(stop, f"{SHORT_STOP_S:g}"), [cdta, root / "netlist" / "qosc.spice"]),
         folder / "moved", corner, {"title": "start-up with its noise at node n"}),
        (spice.bench_body(gate.replace(stop, f"{SHORT_STOP_S:g}"), [cdta, root / "netlist" / "qosc.spice"]),
         folder / "gate", corner, {"title": "start-up with its noise at the cascode gate"}),
    ])
    return folder


def post_script(root, folder):
    return subprocess.run([sys.executable, "-m", "benches.post", "startup"], cwd=root, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
                                          "SIGNOFF_VDD": "1.8"})


def test_noise_at_a_missing_node_fails_the_post_script(root, runs):
    assert re.search(r"^xq\.node1\s+0\s*$", (runs / "missing" / "run.out").read_text(), re.M), \
        "ngspice did not make a floating node of xq.node1"
    done = post_script(root, runs / "missing")
    assert done.returncode != 0
    assert "startup.txt: the injection node reads 0 V at t = 0" in done.stderr


# node n sits at 0.672 V and node 2 at 0.893 V at tt, 1.8 V with the present
# sizes, past the 140 mV window
def test_noise_moved_to_a_biased_mirror_node_fails_the_post_script(root, runs):
    done = post_script(root, runs / "moved")
    assert done.returncode != 0
    assert re.search(r"startup.txt: the injection node reads 0\.67\d+ V at t = 0, -22\d mV from node 2, beyond 140 mV", done.stderr), \
        done.stderr


# The cascode gate nc sits 23 to 136 mV above node 2 over the benches' operating
# points with the present sizes, inside the 140 mV window, so the guard lets
# noise moved there through; only the fixed node of INJECTED catches it.
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, ingle:miss:injection_nc): the cascode gate "
                   "nc lies within the guard's 140 mV of node 2 at t = 0 with the present sizes")
def test_noise_moved_to_the_cascode_gate_fails_the_post_script(root, runs):
    done = post_script(root, runs / "gate")
    assert done.returncode != 0
    assert "startup.txt: the injection node reads" in done.stderr, done.stderr


def test_noise_at_node_1_passes_the_post_script(root, runs):
    done = post_script(root, runs / "named")
    assert done.returncode == 0, done.stderr
    assert "started = 1\n" in done.stdout


# wrdata files whose first two vectors the guard reads
GUARDED = {"startup": ("startup.txt",), "tran": ("tran.txt",), "tune": ("tune_low.txt", "tune_high.txt"),
           "noise": ("noise_tran.txt",)}

# The guard cannot tell Vref (within 9.0 mV of node 2) or the cascode gate nc
# (within 136 mV) from node 1 at every corner and tuning end, so the node that
# each bench injects into is held here: node 1 of the qosc cell, or node1 of
# the noise bench, which wires the DO-CDTA itself.
INJECTED = {"startup": "xq.node1", "tran": "xq.node1", "tune": "xq.node1", "noise": "node1"}


@pytest.mark.parametrize("name", sorted(GUARDED))
def test_each_bench_injects_at_node_1_and_writes_node_1_and_node_2_first(root, name):
    deck = (root / "benches" / f"{name}.sp").read_text()
    sources = re.findall(r"^Inoise\s+0\s+(\S+)\s", deck, re.M)
    assert sources == [INJECTED[name]], "the bench has not one noise source at node 1"
    node2 = INJECTED[name].replace("node1", "node2")
    written = {file: vectors.split()[:2] for file, vectors in re.findall(r"^wrdata\s+(\S+)\s+(.+)$", deck, re.M)}
    for file in GUARDED[name]:
        assert written.get(file) == [f"v({INJECTED[name]})", f"v({node2})"], file
