# ---------------------------------------------------------------------------
# test_parasitics.py: drain junctions and wiring of an extracted pair
# ---------------------------------------------------------------------------
import pytest

from ingle.primitives import diffpair
from ingle.measure.parasitics import ParasiticError, main, read

SD_LENGTH = 0.42


def test_drain_area_of_the_small_pair_against_its_columns(root):
    found = read(root / "tests" / "fixtures" / "diffpair_s_extracted.spice")
    _, w, _ = diffpair.SIZES["s"]
    _, columns = diffpair.pattern(2)
    for net in ("d1", "d2"):
        hand = columns.count(net) * SD_LENGTH * w / 1000
        assert found[net]["area_um2"] == pytest.approx(hand, rel=1e-6)
        assert found[net]["perimeter_um"] == pytest.approx(columns.count(net) * 2 * (SD_LENGTH + w / 1000))
    assert found["d1"]["wiring_f"] == pytest.approx(4.154e-15, rel=1e-3, abs=0)
    assert found["d2"]["wiring_f"] == pytest.approx(4.297e-15, rel=1e-3, abs=0)


def write(tmp_path, body):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair d1 d2 g1 g2 s vss\n" + body + ".ends pair\n")
    return path


def test_wiring_sums_capacitors_on_either_side(tmp_path):
    path = write(tmp_path, "X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4 w=2 l=1\n"
                           "X1 s g2 d2 vss nfet ad=1 pd=4 as=2 ps=6 w=2 l=1\n"
                           "C0 d1 d2 1e-15\nC1 vss d1 2e-15\nC2 d2 g2 5e-15\n")
    found = read(path)
    assert found["d1"] == {"area_um2": 1.0, "perimeter_um": 4.0, "wiring_f": pytest.approx(3e-15, rel=1e-9, abs=0)}
    assert found["d2"] == {"area_um2": 2.0, "perimeter_um": 6.0, "wiring_f": pytest.approx(6e-15, rel=1e-9, abs=0)}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticError, match="cannot read"):
        read(tmp_path / "none.spice")


@pytest.mark.parametrize("body, message", [
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=x pd=4 as=1 ps=4\n", "not a number"),
    ("X0 d1 g1 s vss nfet pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=1 pd=4 as=1 ps=4\n", "no ad"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nR0 d1 d2 5\n", "unparsed line"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\nC0 d1 d2\n", "unparsed capacitor"),
    ("X0 d1 g1 s vss nfet ad=1 pd=4 as=1 ps=4\n", "no device drain or source on d2"),
    ("C0 d1 d2 1e-15\n", "no device"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    with pytest.raises(ParasiticError, match=message):
        read(write(tmp_path, body))


PAIR = "X0 d1 g1 s vss nfet ad={ad} pd=4 as=1 ps=4\nX1 d2 g2 s vss nfet ad=1 pd={pd} as=1 ps=4\nC0 d1 d2 {c}\n"


@pytest.mark.parametrize("values, message", [
    ({"ad": "nan"}, "'nan' is not finite"),
    ({"ad": "inf"}, "'inf' is not finite"),
    ({"pd": "-inf"}, "'-inf' is not finite"),
    ({"c": "nan"}, "'nan' is not finite"),
    ({"ad": "-1e-9"}, "'-1e-9' is negative"),
    ({"pd": "-4"}, "'-4' is negative"),
    ({"c": "-1e-18"}, "'-1e-18' is negative"),
])
def test_value_that_is_not_a_size_fails(tmp_path, values, message):
    body = PAIR.format(**{"ad": "1", "pd": "4", "c": "1e-15", **values})
    with pytest.raises(ParasiticError, match=message):
        read(write(tmp_path, body))


def test_zero_capacitance_and_sizes_read(tmp_path):
    found = read(write(tmp_path, PAIR.format(ad="1", pd="0", c="0") + "X2 d1 g1 s vss nfet ad=0 pd=0 as=0 ps=0\n"))
    assert found["d1"] == {"area_um2": 1.0, "perimeter_um": 4.0, "wiring_f": 0.0}
    assert found["d2"]["perimeter_um"] == 0.0


def test_bad_value_fails_the_command(tmp_path, capsys):
    path = write(tmp_path, PAIR.format(ad="nan", pd="4", c="1e-15"))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "is not finite" in captured.err and "nan um2" not in captured.out
