# ---------------------------------------------------------------------------
# pattern.py  Write and read pattern bench of the 8x8 tile
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import combinations

from alybitsizer.layout.array import TILE, array_name, array_ports

# ---------------------------------------------------------------------------
# Timing of the bench, in ns
# ---------------------------------------------------------------------------
# W is asserted for exactly 1.0 ns at 50%, and R rises no sooner than GAP
# after W falls. READ is set from the slowest read of the seven corners
# on the extracted tile (see the deck's header).

EDGE       = 0.1
SETUP      = 0.5
PULSE      = 1.0
GAP        = 0.5
READ       = 80.0
READ_GAP   = 0.5

# Maximum time step, coarse because every edge is a breakpoint of its
# source and the long reads move slowly.
MAX_STEP   = 1.0
PRINT_STEP = 0.1


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Pattern:
    name: str
    data: tuple
    write_order: tuple
    read_order: tuple


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def checkerboard(rows, columns, inverse=False):
    return tuple(tuple((row + column + inverse) % 2 for column in range(columns))
                 for row in range(rows))


def diagonal(rows, columns, shift, value):
    """value on the diagonal shifted by shift columns, its complement elsewhere."""
    return tuple(tuple(value if column == (row + shift) % columns else 1 - value
                       for column in range(columns))
                 for row in range(rows))


def walking(rows, columns, passes):
    """Diagonals of ones then of zeros, each pass one column further on.

    The diagonal of zeros starts passes columns after the diagonal of
    ones, so that between them the passes visit 2 * passes shifts. The
    j-th walking pattern ends its writes on row j, which it reads first,
    at the least gap after its own write.
    """
    patterns = []
    for shift in range(passes):
        for value, offset in ((1, 0), (0, passes)):
            last = len(patterns) % rows
            order = tuple((last + 1 + step) % rows for step in range(rows))
            kind = "ones" if value else "zeros"
            patterns.append(Pattern(
                name=f"diagonal_{kind}_{shift + offset}",
                data=diagonal(rows, columns, shift + offset, value),
                write_order=order,
                read_order=(last,) + order[:-1]))
    return patterns


def plan(rows=TILE, columns=TILE, passes=None):
    """Checkerboard, its inverse, then as many walking passes as coverage needs."""
    if rows < 2 or columns < 2:
        raise PatternError(f"a pattern needs at least 2 rows and 2 columns, not {rows}x{columns}")
    in_order = tuple(range(rows))
    fixed = [Pattern("checkerboard", checkerboard(rows, columns), in_order, in_order),
             Pattern("inverse", checkerboard(rows, columns, True), in_order, in_order)]
    if passes is not None:
        return fixed + walking(rows, columns, passes)
    for count in range(1, columns + rows + 1):
        patterns = fixed + walking(rows, columns, count)
        if not uncovered_pairs(patterns) and not rows_without_gap_read(patterns):
            return patterns
    raise PatternError(f"no count of walking passes covers a {rows}x{columns} tile")


def uncovered_pairs(patterns):
    """(row, column, column) triples whose two bits are equal in every pattern."""
    rows = len(patterns[0].data)
    columns = len(patterns[0].data[0])
    missing = []
    for row in range(rows):
        for first, second in combinations(range(columns), 2):
            if all(p.data[row][first] == p.data[row][second] for p in patterns):
                missing.append((row, first, second))
    return missing


def rows_without_gap_read(patterns):
    """Rows that no walking pattern reads straight after their own write."""
    rows = len(patterns[0].data)
    read_first = {p.read_order[0] for p in patterns
                  if p.name.startswith("diagonal") and p.read_order[0] == p.write_order[-1]}
    return [row for row in range(rows) if row not in read_first]


def bits_planned(patterns):
    return sum(len(p.read_order) * len(p.data[0]) for p in patterns)


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Read:
    pattern: str
    row: int
    start: float
    sample: float
    expected: tuple


class Schedule:
    """Edges of every source and the samples of every read, in ns."""

    def __init__(self, patterns, read=READ):
        rows = len(patterns[0].data)
        columns = len(patterns[0].data[0])
        self.rows, self.columns = rows, columns
        self.read = read
        self.w = {row: [] for row in range(rows)}
        self.r = {row: [] for row in range(rows)}
        self.din = {column: [] for column in range(columns)}
        self.reads = []

        time = 1.0
        for pattern in patterns:
            for row in pattern.write_order:
                for column in range(columns):
                    self.din[column].append((time, pattern.data[row][column]))
                rise = time + SETUP
                self.w[row].append((rise, rise + PULSE))
                time = rise + PULSE + GAP
            for row in pattern.read_order:
                sample = time + read
                self.r[row].append((time, sample + EDGE))
                self.reads.append(Read(pattern.name, row, time, sample,
                                       tuple(pattern.data[row])))
                time = sample + EDGE + READ_GAP
            time += SETUP
        self.stop = time


def pwl(edges, vdd_high):
    """PWL of pulses given as (rise, fall) at 50%, EDGE long, in ns."""
    low, high = ("0", "{vdd}") if vdd_high else ("{vdd}", "0")
    points = [f"0 {low}"]
    for rise, fall in edges:
        points.append(f"{rise - EDGE / 2:.2f}n {low} {rise + EDGE / 2:.2f}n {high}")
        points.append(f"{fall - EDGE / 2:.2f}n {high} {fall + EDGE / 2:.2f}n {low}")
    return points


def levels(changes):
    """PWL of a data line that takes each (time, bit) from time on."""
    points = [f"0 {'{vdd}' if changes[0][1] else '0'}"]
    value = changes[0][1]
    for time, bit in changes[1:]:
        if bit == value:
            continue
        old, new = ("{vdd}", "0") if value else ("0", "{vdd}")
        points.append(f"{time:.2f}n {old} {time + EDGE:.2f}n {new}")
        value = bit
    return points


def _source(name, node, points):
    lines = []
    text = f"{name:<6} {node:<5} 0 pwl({points[0]}"
    for point in points[1:]:
        if len(text) + len(point) > 76:
            lines.append(text)
            text = "+"
        text += f" {point}"
    lines.append(text + ")")
    return lines


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

HEADER = """\
* pattern.sp  Write and read patterns of the 8x8 tile
* ---------------------------------------------------------------------------
* Generated by alybitsizer.pattern (alybitsizer pattern); edit the generator,
* not this file.
*
* {count} patterns in one transient with no reset: checkerboard, its
* inverse, and {walking} passes of a diagonal of ones in zeros and a diagonal
* of zeros in ones. Each pass shifts both diagonals by one column, and the
* diagonal of zeros runs {walking} columns ahead of the diagonal of ones,
* so that every pair of columns of every row holds different data in some
* pattern. A pattern writes the eight rows and reads them back. Each
* walking pattern ends its writes on a row that it reads first, {gap} ns
* after W falls, and every row is read so once. A checkerboard shifted by
* one column is its inverse, so the checkerboards are not repeated.
*
* W is asserted for {pulse} ns at 50%, with {edge} ns edges and DIN set
* {setup} ns ahead. Each read lasts {read} ns and Data_Out is sampled at its
* end, against 10% and 90% of vdd. Data_Out carries dout_load beside the
* tile's own wiring, and no source resets it.
{timing}* ---------------------------------------------------------------------------
"""


def deck(patterns, read=READ, timing_note="", max_step=MAX_STEP):
    schedule = Schedule(patterns, read)
    walking_count = sum(p.name.startswith("diagonal_ones") for p in patterns)
    lines = [HEADER.format(count=len(patterns), walking=walking_count, gap=GAP,
                           pulse=PULSE, edge=EDGE, setup=SETUP, read=read,
                           timing=timing_note).rstrip("\n")]

    lines += ["", "vvdd   vdd   0 {vdd}"]
    for row in range(schedule.rows):
        lines += _source(f"vw{row}", f"w{row}", pwl(schedule.w[row], True))
        lines += _source(f"vwb{row}", f"wb{row}", pwl(schedule.w[row], False))
        lines += _source(f"vr{row}", f"r{row}", pwl(schedule.r[row], True))
        lines += _source(f"vrb{row}", f"rb{row}", pwl(schedule.r[row], False))
    for column in range(schedule.columns):
        lines += _source(f"vdin{column}", f"din{column}", levels(schedule.din[column]))

    ports = " ".join(port.lower() if port != "VSS" else "0"
                     for port in array_ports(schedule.rows, schedule.columns))
    lines += ["", f"xdut {ports}", f"+ {array_name(schedule.rows, schedule.columns)}", ""]
    for column in range(schedule.columns):
        lines.append(f"cdout{column} dout{column} 0 {{dout_load}}")

    saved = " ".join(f"v(dout{column})" for column in range(schedule.columns))
    # KLU factors the extracted tile about three times faster than the
    # default solver
    lines += ["", ".option klu", "", ".control",
              f"save v(vdd) {saved}",
              f"tran {PRINT_STEP}n {schedule.stop:.2f}n 0 {max_step}n",
              "let supply = v(vdd)[0]",
              "let high = 0.9 * supply",
              "let low = 0.1 * supply",
              "let errors = 0",
              "let bits_read = 0",
              "let settle = 0"]
    held = [None] * schedule.columns
    for index, read in enumerate(schedule.reads):
        lines.append(f"* {read.pattern}, row {read.row}")
        for column, bit in enumerate(read.expected):
            name = f"d{index}_{column}"
            node = f"v(dout{column})"
            lines.append(f"meas tran {name} find {node} at={read.sample:.2f}n")
            test = f"{name} lt high" if bit else f"{name} gt low"
            lines.append(f"let errors = errors + ({test})")
            lines.append("let bits_read = bits_read + 1")
            if held[column] is not None and held[column] != bit:
                outside = f"{node} lt high" if bit else f"{node} gt low"
                lines.append(
                    f"let last = vecmax((time ge {read.start:.2f}n) * (time le {read.sample:.2f}n)"
                    f" * ({outside}) * time)")
                lines.append(f"let settle = max(settle, last - {read.start:.2f}n)")
            held[column] = bit
    lines += ["let settle_ns = settle * 1e9",
              "print errors bits_read settle_ns",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
