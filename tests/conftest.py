# ---------------------------------------------------------------------------
# conftest.py: shared fixtures of the tests
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ingle.tech import load  # noqa: E402
from ingle.design import eigen, fit, loop, model, sizing, spice  # noqa: E402
from netlist import cells  # noqa: E402


@pytest.fixture(scope="session")
def tech():
    return load("sky130")


@pytest.fixture(scope="session")
def root():
    return ROOT


# loop model and all poles of the schematic at tt, nominal bias
@pytest.fixture(scope="session")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    fits = fit.load(fit.OUT)
    sizes = cells.load(sizing.SIZES)
    corners = spice.corners()
    nets = model.render(sizes, folder / "netlist")
    corner, ibias = corners["tt"], sizes["bias"]["ibias_ua"] * 1e-6
    expected = model.expected_frequency(fits, sizes, corner, ibias)
    body, place, corner, keywords = loop.loop_job(folder / "loop" / "tt_nominal", corner, ibias, expected, nets,
                                                  sizes["capacitor"])
    figures = loop.loop_result(place, spice.run(body, place, corner, **keywords), expected)
    figures.update({"corner": "tt", "vdd": corner.vdd, "ibias": ibias, "variant": "whole"})
    loops = {"tt_nominal": figures}
    shapes, fitted = model.run_shapes(loops, nets, corners, folder)
    result = model.evaluate(figures, corner, nets, shapes, sizes, fits, sizes["allpass"]["c1_units"])
    spice.run_all([eigen.job(folder / "eigen", corner, ibias, nets)])
    pair = eigen.dominant(eigen.poles(folder / "eigen", 1e6, 3e6), result["freq_hz"])
    return {"figures": figures, "model": result, "eigen": pair, "nodes": fitted}
