# ---------------------------------------------------------------------------
# test_eigen.py: poles from ngspice matrix dumps
# ---------------------------------------------------------------------------
import math
import os

import pytest

from ingle.design import eigen, spice

# series RLC from io1 and an RC from io2, in place of the oscillator
R1, L1, C1 = 100.0, 1e-3, 1e-9
R2, C2     = 1e3, 2e-9
F1, F2     = 1e5, 3e5
SHIFT_HZ   = 1.6e5

STAND_IN = f"""\
.subckt qosc vdd vss ibias io1 io2
Rbias ibias vss 100k
R1    io1   a     {R1:g}
L1    a     b     {L1:g}
C1    b     vss   {C1:g}
R2    io2   c     {R2:g}
C2    c     vss   {C2:g}
.ends qosc
"""


def hand_poles():
    sigma = -R1 / (2 * L1)
    w = math.sqrt(1 / (L1 * C1) - sigma * sigma)
    return [complex(sigma, w), complex(sigma, -w), complex(-1 / (R2 * C2), 0)]


@pytest.fixture(scope="module")
def dumped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("eigen")
    nets = {"DO_CDTA": folder / "do_cdta.spice", "QOSC": folder / "qosc.spice"}
    nets["DO_CDTA"].write_text("* no DO-CDTA in the stand-in\n")
    nets["QOSC"].write_text(STAND_IN)
    body, run, corner, keywords = eigen.job(folder / "run", spice.corners()["tt"], 2e-6, nets, F1, F2)
    spice.run(body, run, corner, **keywords)
    return run


# ---------------------------------------------------------------------------
# poles of a known circuit
# ---------------------------------------------------------------------------
def test_the_hand_poles_of_the_stand_in(dumped):
    found = eigen.poles(dumped, F1, F2, SHIFT_HZ)
    assert len(found) == 3
    for pole in hand_poles():
        assert min(abs(found - pole)) <= 1e-6 * abs(pole), pole


def test_the_dominant_pair_of_the_stand_in(dumped):
    pole = hand_poles()[0]
    frequency, eps = eigen.dominant(eigen.poles(dumped, F1, F2, SHIFT_HZ), SHIFT_HZ)
    assert frequency == pytest.approx(pole.imag / (2 * math.pi), rel=1e-6)
    assert eps == pytest.approx(2 * pole.real / pole.imag, rel=1e-6)


def test_dumps_older_than_the_deck_fail(dumped, tmp_path):
    for name in (*eigen.DUMPS, eigen.DECK):
        (tmp_path / name).write_bytes((dumped / name).read_bytes())
    stamp = (tmp_path / eigen.DECK).stat().st_mtime_ns - 10**9
    for name in eigen.DUMPS:
        os.utime(tmp_path / name, ns=(stamp, stamp))
    with pytest.raises(eigen.EigenError, match="older"):
        eigen.poles(tmp_path, F1, F2, SHIFT_HZ)


# ---------------------------------------------------------------------------
# dumps that cannot be read
# ---------------------------------------------------------------------------
def test_a_missing_dump_fails(tmp_path):
    with pytest.raises(eigen.EigenError, match="cannot read"):
        eigen.read_dump(tmp_path / "a1.txt")


def columns(lines):
    """{column: entry line numbers} of a dump."""
    found = {}
    for k, line in enumerate(lines[3:-1], 3):
        found.setdefault(line.split()[1], []).append(k)
    return found


@pytest.mark.parametrize("edit, reason", [("garbled", "garbled"), ("truncated", "incomplete"),
                                          ("unfactored", "LU-factored"), ("real", "complex"),
                                          ("singular", "singular"), ("column", "columns")])
def test_a_damaged_dump_fails(dumped, tmp_path, edit, reason):
    lines = (dumped / "a1.txt").read_text().splitlines()
    if edit == "garbled":
        lines[5] = lines[5].replace("\t", "\tx", 1)
    elif edit == "truncated":
        lines = lines[:-3]
    elif edit == "unfactored":
        lines = lines[1:]
    elif edit == "real":
        lines[2] = lines[2].replace("complex", "real")
    elif edit == "singular":
        lines[3] = "\t".join(lines[3].split()[:2] + ["0", "0"])
    else:
        lonely = next(rows for rows in columns(lines).values() if len(rows) == 1)
        del lines[lonely[0]]
    damaged = tmp_path / "a1.txt"
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(eigen.EigenError, match=reason):
        eigen.read_dump(damaged)


def test_a_lost_entry_fails_the_agreement_of_the_two_frequencies(dumped, tmp_path):
    (tmp_path / eigen.DECK).write_bytes((dumped / eigen.DECK).read_bytes())
    lines = (dumped / "a1.txt").read_text().splitlines()
    longest = max(columns(lines).values(), key=len)
    del lines[longest[-1]]
    (tmp_path / "a1.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "a2.txt").write_bytes((dumped / "a2.txt").read_bytes())
    with pytest.raises(eigen.EigenError, match="moves with frequency"):
        eigen.poles(tmp_path, F1, F2, SHIFT_HZ)


# ---------------------------------------------------------------------------
# dominant pole
# ---------------------------------------------------------------------------
def pole(f_hz, eps):
    w = 2 * math.pi * f_hz
    return complex(eps * w / 2, w)


def test_the_nearest_pole_wins_in_either_order():
    near, far = pole(1.15e6, 0.1), pole(1.4e6, -0.3)
    others = [near.conjugate(), far.conjugate(), complex(-3e7, 0)]
    first = eigen.dominant([near, far, *others], 1.2e6)
    second = eigen.dominant([*others, far, near], 1.2e6)
    assert first == second == pytest.approx((1.15e6, 0.1))


def test_a_pole_just_outside_the_band_fails():
    for f_hz in (0.399e6, 2.501e6):
        with pytest.raises(eigen.EigenError, match="no pole"):
            eigen.dominant([pole(f_hz, 0.1), pole(f_hz, 0.1).conjugate()], 1e6)
    assert eigen.dominant([pole(2.499e6, 0.1)], 1e6) == pytest.approx((2.499e6, 0.1))


def test_a_damped_pole_close_in_frequency_loses_to_a_light_one():
    heavy, light = complex(-2.7e7, 2 * math.pi * 1.21e6), pole(1.1e6, 0.18)
    assert eigen.dominant([heavy, light], 1.2e6) == pytest.approx((1.1e6, 0.18))
