# ---------------------------------------------------------------------------
# test_injection.py: the start-up bench against a netlist without node 1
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
    """The rendered start-up bench at tt on the schematic, and a short run of
    it on a copy of the schematic whose qosc names node 1 otherwise."""
    folder = tmp_path_factory.mktemp("injection")
    deck = render.render(cells.load(cells.SIZES), render.load_noise())["startup"]
    stop = re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1)
    assert deck.count(stop) == 2, "the stop time is not in the tran line and the parameter record alone"
    qosc = (root / "netlist" / "qosc.spice").read_text()
    renamed = folder / "qosc_without_node1.spice"
    renamed.write_text(re.sub(r"\bnode1\b", "node_c1", qosc))
    assert "node1" not in renamed.read_text()
    cdta = root / "netlist" / "do_cdta.spice"
    corner = spice.corners()["tt"]
    spice.run_all([
        (spice.bench_body(deck, [cdta, root / "netlist" / "qosc.spice"]), folder / "named", corner,
         {"title": "start-up with node 1"}),
        (spice.bench_body(deck.replace(stop, f"{SHORT_STOP_S:g}"), [cdta, renamed]), folder / "missing", corner,
         {"title": "start-up without node 1"}),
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


def test_noise_at_node_1_passes_the_post_script(root, runs):
    done = post_script(root, runs / "named")
    assert done.returncode == 0, done.stderr
    assert "started = 1\n" in done.stdout


# wrdata files whose first vector the guard reads
GUARDED = {"startup": ("startup.txt",), "tran": ("tran.txt",), "tune": ("tune_low.txt", "tune_high.txt"),
           "noise": ("noise_tran.txt",)}


@pytest.mark.parametrize("name", sorted(GUARDED))
def test_each_bench_writes_the_injection_node_first(root, name):
    deck = (root / "benches" / f"{name}.sp").read_text()
    sources = re.findall(r"^Inoise\s+0\s+(\S+)\s", deck, re.M)
    assert len(sources) == 1, "the bench has not one noise source"
    written = dict(re.findall(r"^wrdata\s+(\S+)\s+(\S+)", deck, re.M))
    for file in GUARDED[name]:
        assert written.get(file) == f"v({sources[0]})", file
