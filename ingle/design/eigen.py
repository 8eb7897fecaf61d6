# ---------------------------------------------------------------------------
# eigen.py: circuit poles from ngspice matrix dumps
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import spice

FACTORED = "Warning : The following matrix is factored in to LU form."
LABEL    = "Circuit Matrix"
DUMPS    = ("a1.txt", "a2.txt")
DECK     = "run.sp"

# The matrix of a linear circuit is G + jwC, so G and C taken from the two
# frequencies must agree to this fraction of their largest entry.
AGREE = 1e-9

# Shifted eigenvalues below this fraction of the largest are infinite poles.
# Roundoff leaves those of the oscillator up to 1.3e-14 of the largest, and
# its fastest finite poles lie near 5e-10 of it.
FINITE = 1e-12


class EigenError(RuntimeError):
    pass


def _angular(f1, f2):
    if not 0 < f1 < f2 < math.inf:
        raise EigenError(f"the dump frequencies {f1:g} Hz and {f2:g} Hz must rise from above zero")
    return 2 * math.pi * f1, 2 * math.pi * f2


def job(folder, corner, ibias, nets, f1=1e6, f2=3e6):
    """An mdump.sp job for spice.run_all."""
    _angular(f1, f2)
    body = spice.deck("mdump", {**nets, "IBIAS": f"{ibias:.6g}", "F1": f"{f1:.17g}", "F2": f"{f2:.17g}"})
    return body, folder, corner, {"title": "matrix dumps", "figures": ("mdump_done",)}


# ---------------------------------------------------------------------------
# matrix dumps
# ---------------------------------------------------------------------------
def _entries(path):
    """Size and (row, column, value) entries of a factored complex dump, in print order."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EigenError(f"cannot read {path}: {error}") from None
    if len(lines) < 4 or lines[0] != FACTORED or lines[1] != LABEL:
        raise EigenError(f"{path} is not an LU-factored ngspice matrix dump")
    words = lines[2].split()
    if len(words) != 2 or not words[0].isdigit() or int(words[0]) == 0 or words[1] != "complex":
        raise EigenError(f"{path} does not hold a complex matrix: {lines[2]!r}")
    size = int(words[0])

    entries = []
    for number, line in enumerate(lines[3:], 4):
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            row, column, value = int(words[0]), int(words[1]), complex(float(words[2]), float(words[3]))
        except ValueError:
            raise EigenError(f"{path} line {number} is garbled: {line!r}") from None
        if row == column == 0:
            if any(rest.strip() for rest in lines[number:]):
                raise EigenError(f"{path} goes on after its terminator at line {number}")
            return size, entries
        if not (1 <= row <= size and 1 <= column <= size and math.isfinite(value.real)
                and math.isfinite(value.imag)):
            raise EigenError(f"{path} line {number} lies outside a matrix of size {size}: {line!r}")
        entries.append((row, column, value))
    raise EigenError(f"{path} ends without its terminator, so the dump is incomplete")


def read_dump(path):
    """The matrix A = L U of an LU-factored mdump file of the Sparse solver.
    Columns come in pivot order and the rows of every column in pivot order,
    so the pivot of a column is its first row that no earlier column took.
    L holds the diagonal, stored as its reciprocal, and U has a unit diagonal."""
    size, entries = _entries(path)

    # columns in pivot order
    order, listed = [], {}
    for row, column, value in entries:
        if not order or order[-1] != column:
            if column in listed:
                raise EigenError(f"{path} lists column {column} in two places")
            order.append(column)
            listed[column] = []
        listed[column].append((row, value))
    if len(order) != size:
        raise EigenError(f"{path} holds {len(order)} columns of a matrix of size {size}")

    # pivot rows
    pivots, taken = [], set()
    for column in order:
        row = next((row for row, _ in listed[column] if row not in taken), None)
        if row is None:
            raise EigenError(f"column {column} of {path} holds no pivot")
        pivots.append(row)
        taken.add(row)
    position = {row: k for k, row in enumerate(pivots)}

    # L and U factors
    lower = np.zeros((size, size), complex)
    upper = np.eye(size, dtype=complex)
    for k, column in enumerate(order):
        previous = -1
        for row, value in listed[column]:
            i = position[row]
            if i <= previous:
                raise EigenError(f"column {column} of {path} does not list its rows in pivot order")
            previous = i
            if i == k:
                if value == 0:
                    raise EigenError(f"{path} is singular at row {row}, column {column}")
                lower[i, k] = 1 / value
            elif i > k:
                lower[i, k] = value
            else:
                upper[i, k] = value
    if not np.all(np.isfinite(lower)):
        raise EigenError(f"{path} holds a reciprocal pivot too small to invert")

    matrix = np.zeros((size, size), complex)
    matrix[np.ix_(np.array(pivots) - 1, np.array(order) - 1)] = lower @ upper
    return matrix


# ---------------------------------------------------------------------------
# poles
# ---------------------------------------------------------------------------
def _fresh(folder):
    """Stale dumps are refused, because ngspice leaves a dump unwritten
    without an error when another solver than Sparse runs."""
    try:
        deck = (folder / DECK).stat().st_mtime_ns
        dumps = [(folder / name).stat().st_mtime_ns for name in DUMPS]
    except OSError as error:
        raise EigenError(f"cannot date the run in {folder}: {error}") from None
    if min(dumps) < deck:
        raise EigenError(f"the matrix dumps in {folder} are older than its deck")


def _agree(name, first, second, folder):
    scale = max(np.abs(first).max(), np.abs(second).max())
    spread = np.abs(first - second).max()
    if not spread <= AGREE * scale:
        raise EigenError(f"the {name} of {folder} moves with frequency by {spread / scale:.3g} of its largest entry")


def poles(folder, f1, f2, shift_hz=1.2e6):
    """Finite poles in rad/s of the circuit that job dumped in the folder, the
    generalised eigenvalues s of (G + s C) x = 0 found by shift and invert."""
    w1, w2 = _angular(f1, f2)
    folder = Path(folder)
    first, second = (read_dump(folder / name) for name in DUMPS)
    _fresh(folder)
    if first.shape != second.shape:
        raise EigenError(f"the matrix dumps in {folder} differ in size")

    # conductance and capacitance
    capacitance = ((second - first) / (1j * (w2 - w1))).real
    conductance = (first - 1j * w1 * capacitance).real
    _agree("conductance", first.real, second.real, folder)
    _agree("capacitance", first.imag / w1, second.imag / w2, folder)

    # shift and invert
    shift = 2j * math.pi * shift_hz
    try:
        operator = np.linalg.solve(conductance + shift * capacitance, capacitance)
    except np.linalg.LinAlgError:
        raise EigenError(f"G + sC of {folder} is singular at the shift {shift_hz:g} Hz") from None
    if not np.all(np.isfinite(operator)):
        raise EigenError(f"G + sC of {folder} is singular at the shift {shift_hz:g} Hz")
    mu = np.linalg.eigvals(operator)
    finite = mu[np.abs(mu) > FINITE * np.abs(mu).max()]
    if not finite.size:
        raise EigenError(f"the circuit in {folder} has no finite pole")
    return shift - 1 / finite


def dominant(found, expected_hz, band=(0.4, 2.5)):
    """(frequency in Hz, eps_eq) of the pole with Im > 0 nearest j 2 pi expected_hz,
    among those whose frequency lies in the band around it. eps_eq = 2 sigma / w,
    so the amplitude grows by exp(pi eps_eq) per cycle."""
    if not 0 < expected_hz < math.inf:
        raise EigenError(f"the expected frequency {expected_hz:g} Hz is not a positive number")
    target = 2 * math.pi * expected_hz
    inside = [complex(pole) for pole in np.asarray(found).ravel()
              if pole.imag > 0 and band[0] * target <= pole.imag <= band[1] * target]
    if not inside:
        raise EigenError(f"no pole lies between {band[0] * expected_hz:.4g} Hz and {band[1] * expected_hz:.4g} Hz")
    pole = min(inside, key=lambda s: (abs(s - 1j * target), s.real, s.imag))
    return pole.imag / (2 * math.pi), 2 * pole.real / pole.imag
