# ---------------------------------------------------------------------------
# test_fit.py: kit fit file, interpolation and corner choice
# ---------------------------------------------------------------------------
import pytest

from ingle.design import fit

DENSITIES = [0.25, 1.0, 4.0]


def corner(avt, kp_op=(100e-6, 120e-6, 160e-6), vt_op=(0.40, 0.45, 0.55)):
    return {"process": "tt", "temp": 27.0, "vdd": 1.8, "w_um": 2.0, "l_um": 2.0, "vds": 0.6,
            "vgs": [0.6, 0.7, 0.8], "kp_op": list(kp_op), "vt_op": list(vt_op),
            "gm_id": [20.0, 15.0, 10.0], "vdsat": [0.06, 0.1, 0.16],
            "gds_id": [0.1, 0.09, 0.08], "cgg_area": [5e-15, 5.2e-15, 5.4e-15],
            "pelgrom": {"section": "tt_mm", "seed": 1, "samples": 150, "vgs": 1.0, "vds": 0.9,
                        "w_um": [1.0, 2.0], "l_um": [1.0, 2.0], "sigma_vt_mv": [4.0, 2.0],
                        "sigma_current_pct": [2.0, 1.0], "gm_id": [5.0, 5.0],
                        "sigma_beta_pct": [0.001, 0.0005], "avt_mv_um": avt, "abeta_pct_um": 0.001}}


def fits(avts):
    table = {"kit": "sky130", "corners": list(fit.CORNERS), "density": DENSITIES}
    for model in fit.DEVICES:
        table[model] = {"device": fit.DEVICES[model][0], "bin": "model.27", "u0": 0.03,
                        "toxe": 4.1e-9, "epsrox": 3.9, "tnom": 30.0, "kp_hand": 2.5e-4}
        for name, avt in zip(fit.CORNERS, avts):
            table[model][name] = corner(avt)
    return table


@pytest.fixture
def fit_file(tmp_path):
    path = tmp_path / "kit_fit.toml"
    path.write_text(fit.dumps(fits([3.5, 3.9, 3.6])))
    return path


# interpolation
@pytest.mark.parametrize("density, expected", [(0.25, 100e-6), (0.5, 110e-6), (1.0, 120e-6),
                                               (2.0, 140e-6), (4.0, 160e-6)])
def test_kprime_is_linear_in_log_density(fit_file, density, expected):
    assert fit.kprime(fit.load(fit_file), "n", "tt", density) == pytest.approx(expected)


@pytest.mark.parametrize("density, expected", [(0.5, 0.425), (2.0, 0.50)])
def test_vt_is_linear_in_log_density(fit_file, density, expected):
    assert fit.vt(fit.load(fit_file), "p", "ff_hot", density) == pytest.approx(expected)


@pytest.mark.parametrize("density", [0.24, 4.1])
def test_density_past_the_table_fails(fit_file, density):
    loaded = fit.load(fit_file)
    with pytest.raises(fit.FitError, match="outside the fitted 0.25 to 4"):
        fit.kprime(loaded, "n", "tt", density)
    with pytest.raises(fit.FitError, match="outside the fitted 0.25 to 4"):
        fit.vt(loaded, "n", "tt", density)


# corner choice
@pytest.mark.parametrize("avts", [[3.5, 3.9, 3.6], [3.6, 3.9, 3.5], [4.2, 3.1, 3.0], [3.0, 3.1, 4.2]])
def test_avt_is_the_largest_corner(avts):
    assert fit.avt(fits(avts), "n") == max(avts)


# file errors
def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read kit fit"):
        fit.load(tmp_path / "absent.toml")


def test_garbled_fit_file_fails(fit_file, tmp_path):
    text = fit_file.read_text()
    cut = tmp_path / "cut.toml"
    cut.write_text(text[:text.index("kp_op") + 10])
    with pytest.raises(fit.FitError, match="garbled"):
        fit.load(cut)


@pytest.mark.parametrize("table, key", [("[p]", "kp_hand"), ("[n.ss_cold.pelgrom]", "avt_mv_um"),
                                        ("[p.tt]", "vt_op")])
def test_fit_file_without_a_key_fails(fit_file, table, key):
    lines = fit_file.read_text().split("\n")
    start = lines.index(table)
    drop = next(index for index in range(start, len(lines)) if lines[index].startswith(key + " "))
    fit_file.write_text("\n".join(lines[:drop] + lines[drop + 1:]))
    dotted = table.strip("[]") + "." + key
    with pytest.raises(fit.FitError, match=f"has no {dotted}$"):
        fit.load(fit_file)
