# ---------------------------------------------------------------------------
# snm.py  Butterfly static noise margin
# ---------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 10
SPAN_TOLERANCE = 0.02

# Differences under 1 uV count as a touch, so that solver noise where the
# curves meet at a rail corner can neither open a lobe nor add a crossing.
TOUCH_V = 1e-6

USAGE = ("usage: python -m alybitsizer.snm NAME FORWARD_FILE BACKWARD_FILE "
         "[FORWARD_FILE BACKWARD_FILE ...]\n"
         "prints BUTTERFLY_lobe0_mv and BUTTERFLY_lobe1_mv for each pair, where "
         "BUTTERFLY is the forward file's stem less _forward, then NAME, the "
         "smallest lobe, and monostable")


class SnmError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    snm_v: float
    lobes: tuple        # sides of the lobes of Q = 0 and Q = 1
    monostable: bool
    crossings: int


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _curve(name, curve):
    try:
        vin, vout = (np.asarray(column, dtype=float) for column in curve)
    except (TypeError, ValueError):
        raise SnmError(f"{name} curve is not a pair of number arrays") from None

    if vin.ndim != 1 or vin.shape != vout.shape:
        raise SnmError(f"{name} curve needs vin and vout as flat arrays "
                       f"of one length, not {vin.shape} and {vout.shape}")
    if vin.size < MIN_POINTS:
        raise SnmError(f"{name} curve has {vin.size} points, "
                       f"at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise SnmError(f"{name} curve holds values that are not finite")

    step = np.diff(vin)
    if np.all(step < 0):
        vin, vout = vin[::-1], vout[::-1]
    elif not np.all(step > 0):
        raise SnmError(f"{name} curve has a vin that is not monotonic")
    return vin, vout


def _check_span(name, vin, vdd):
    slack = SPAN_TOLERANCE * vdd
    if vin[0] > slack or vin[-1] < vdd - slack:
        raise SnmError(f"{name} curve sweeps {vin[0]:.4g} V to {vin[-1]:.4g} V, "
                       f"not 0 V to {vdd:.4g} V within {SPAN_TOLERANCE:.0%}")


def _rotate(x, y):
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


# ---------------------------------------------------------------------------
# Butterfly
# ---------------------------------------------------------------------------

def snm(forward, backward):
    q, qb_of_q = _curve("forward", forward)
    qb, q_of_qb = _curve("backward", backward)

    vdd = max(q[-1], qb[-1])
    if vdd <= 0:
        raise SnmError(f"sweeps end at {vdd:.4g} V, below 0 V")
    _check_span("forward", q, vdd)
    _check_span("backward", qb, vdd)

    # Curve A is (Q, f1(Q)) and curve B is (f2(QB), QB)
    u_a, w_a = _rotate(q, qb_of_q)
    u_b, w_b = _rotate(q_of_qb[::-1], qb[::-1])
    for name, u in (("forward", u_a), ("backward", u_b)):
        if not np.all(np.diff(u) > 0):
            raise SnmError(f"{name} curve rises faster than its sweep, "
                           "so it is not an inverter transfer curve")

    # Common rotated grid
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= low) & (grid <= high)]
    if grid.size < 2:
        raise SnmError("the two curves have no common range after rotation")
    difference = np.interp(grid, u_b, w_b) - np.interp(grid, u_a, w_a)

    # Intersections, one per touch or sign change
    sign = np.where(np.abs(difference) <= TOUCH_V, 0.0, np.sign(difference))
    collapsed = sign[np.r_[True, sign[1:] != sign[:-1]]]
    crossings = int(np.sum(collapsed == 0)
                    + np.sum(collapsed[1:] * collapsed[:-1] < 0))

    # A lobe is a run of one sign beside the metastable crossing, where the
    # difference turns from negative to positive. A run beyond a stable
    # crossing is an open region, so a low-gain butterfly that crosses once
    # in the middle has no lobe at all.
    nonzero = np.flatnonzero(sign)
    runs = np.split(nonzero, np.flatnonzero(np.diff(sign[nonzero])) + 1)
    diagonals = [0.0, 0.0]
    bistable = False
    for left, right in zip(runs, runs[1:]):
        if sign[left[0]] < 0 < sign[right[0]]:
            bistable = True
            diagonals[0] = max(diagonals[0], -float(difference[left].min()))
            diagonals[1] = max(diagonals[1], float(difference[right].max()))

    lobes = tuple(diagonal / math.sqrt(2) for diagonal in diagonals)
    return Result(snm_v=min(lobes), lobes=lobes,
                  monostable=not bistable, crossings=crossings)


# ---------------------------------------------------------------------------
# Lobes of a monostable butterfly
# ---------------------------------------------------------------------------

def kept_lobes(forward, backward):
    """Sides in V of the lobes of Q = 0 and Q = 1.

    A bistable butterfly gives the lobes of snm(). A monostable one keeps
    at most the lobe beside its one stable point, and only while that point
    holds a bit, with Q and QB at least vdd / 2 apart. The lobe that closed
    is 0.
    """
    result = snm(forward, backward)
    if not result.monostable:
        return result.lobes

    q, qb_of_q = _curve("forward", forward)
    qb, q_of_qb = _curve("backward", backward)
    u_a, w_a = _rotate(q, qb_of_q)
    u_b, w_b = _rotate(q_of_qb[::-1], qb[::-1])
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= low) & (grid <= high)]
    difference = np.interp(grid, u_b, w_b) - np.interp(grid, u_a, w_a)
    sign = np.where(np.abs(difference) <= TOUCH_V, 0.0, np.sign(difference))

    # Contiguous runs of one sign
    nonzero = np.flatnonzero(sign)
    breaks = np.flatnonzero((np.diff(nonzero) > 1) | (np.diff(sign[nonzero]) != 0)) + 1
    apart = max(q[-1], qb[-1]) / 2 / math.sqrt(2)
    diagonals = [0.0, 0.0]
    for run in np.split(nonzero, breaks):
        if run.size == 0:
            continue
        if sign[run[0]] < 0 and run[0] > 0 and grid[run[0] - 1] <= -apart:
            diagonals[0] = max(diagonals[0], -float(difference[run].min()))
        if sign[run[0]] > 0 and run[-1] < grid.size - 1 and grid[run[-1] + 1] >= apart:
            diagonals[1] = max(diagonals[1], float(difference[run].max()))
    return tuple(diagonal / math.sqrt(2) for diagonal in diagonals)


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SnmError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise SnmError(f"{path}: not a text file") from None
    except OSError as error:
        raise SnmError(f"{path}: {error.strerror}") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SnmError(f"{path}, line {number}: not a row of numbers: "
                           f"{line.strip()!r}") from None
        if len(values) % 2:
            raise SnmError(f"{path}, line {number}: {len(values)} columns, "
                           "expected pairs of sweep and value")
        if width is not None and len(values) != width:
            raise SnmError(f"{path}, line {number}: {len(values)} columns, "
                           f"earlier lines have {width}")
        width = len(values)
        rows.append(values[:2])

    if not rows:
        raise SnmError(f"{path}: empty, no rows of numbers")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def butterfly_name(forward_file):
    """Figure prefix of a butterfly: its forward file's stem less _forward."""
    stem = Path(forward_file).stem
    name = stem.removesuffix("_forward") or stem
    if not name.isidentifier():
        raise SnmError(f"{forward_file}: {name!r} cannot name a figure")
    return name


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) < 3 or len(args) % 2 == 0 or not args[0].isidentifier():
        print(USAGE, file=sys.stderr)
        return 2

    name, files = args[0], args[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    results = {}
    try:
        for forward_file, backward_file in zip(files[0::2], files[1::2]):
            butterfly = butterfly_name(forward_file)
            if butterfly in results:
                raise SnmError(f"{forward_file}: butterfly {butterfly} is given twice")
            forward = read_wrdata(folder / forward_file)
            backward = read_wrdata(folder / backward_file)
            try:
                results[butterfly] = (snm(forward, backward), kept_lobes(forward, backward))
            except SnmError as error:
                raise SnmError(f"{forward_file}, {backward_file}: {error}") from None
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    for butterfly, (_, lobes) in results.items():
        for value, side in enumerate(lobes):
            print(f"{butterfly}_lobe{value}_mv = {side * 1e3:.1f}")
    print(f"{name} = {min(result.snm_v for result, _ in results.values()) * 1e3:.1f}")
    print(f"monostable = {int(any(result.monostable for result, _ in results.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
