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
READ       = 150.0
READ_GAP   = 0.5

# Maximum time step, coarse because the marker puts a breakpoint at every
# edge and the long reads move slowly
MAX_STEP   = 20.0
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
        self.w = {row: [] for row in range(rows)}
        self.r = {row: [] for row in range(rows)}
        self.din = {column: [] for column in range(columns)}
        self.reads = []
        self.marks = []

        time = 1.0
        for pattern in patterns:
            for row in pattern.write_order:
                self.marks.append(time)
                for column in range(columns):
                    self.din[column].append((time, pattern.data[row][column]))
                rise = time + SETUP
                self.w[row].append((rise, rise + PULSE))
                self.marks += [rise, rise + PULSE]
                time = rise + PULSE + GAP
            for row in pattern.read_order:
                sample = time + read
                self.marks += [time, sample]
                self.r[row].append((time, sample + EDGE))
                self.reads.append(Read(pattern.name, row, time, sample,
                                       tuple(pattern.data[row])))
                time = sample + EDGE + READ_GAP
            time += SETUP
        self.stop = time


# Edges are tanh steps with EDGE between 10% and 90%, and a PWL marker
# places one breakpoint at the start of each write cycle, at the 50% points
# of W and of R rising, and at each sample, where R starts to fall. Between
# them the time step follows the circuit. PWL edges, whose every corner is
# a breakpoint, took 940 s at tt against 638 s on smooth edges.
TAU = EDGE / 2.197


def steps(edges, high):
    """(time, sign) of the 50% crossings of pulses given as (rise, fall)."""
    sign = 1 if high else -1
    found = []
    for rise, fall in edges:
        found += [(rise, sign), (fall, -sign)]
    return found


def changes(levels):
    """(time, sign) of a data line that takes each (time, bit) from time on."""
    found = []
    value = levels[0][1]
    for time, bit in levels[1:]:
        if bit != value:
            found.append((time + EDGE / 2, 1 if bit else -1))
            value = bit
    return found


def _smooth(name, node, start, crossings):
    terms = [f"{'+' if sign > 0 else '-'}(1+tanh((time-{time:.3f}n)/{TAU * 1000:.1f}p))/2"
             for time, sign in crossings]
    lines = []
    text = f"{name:<6} {node:<5} 0 v={{vdd}}*({start}"
    for term in terms:
        if len(text) + len(term) > 76:
            lines.append(text)
            text = "+"
        text += term
    lines.append(text + ")")
    return lines


def _marker(times):
    points = ["0 0"] + [f"{time:.2f}n {index % 2}" for index, time in enumerate(sorted(set(times)), 1)]
    lines = []
    text = "vmark  mark  0 pwl("
    for point in points:
        if len(text) + len(point) > 76:
            lines.append(text.rstrip())
            text = "+ "
        text += f"{point} "
    lines.append(text.rstrip() + ")")
    return lines + ["rmark  mark  0 1meg"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

HEADER = """\
* pattern.sp  Write and read patterns of the 8x8 tile
* ---------------------------------------------------------------------------
* Generated by alybitsizer.pattern (alybitsizer pattern); edit the generator,
* not this file.
*
* {count} patterns run in one transient with no reset: checkerboard, its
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
* tile's own wiring, and no source resets it, so every read starts from
* what the line last held.
*
* Each read echoes one line, "sample PATTERN ROW" and the level of each
* Data_Out line at the sample: 1 at or above 90% of vdd, 0 at or below
* 10%, and 2 between. The lines carry no equals sign, so signoff does not
* take them for figures.
*
* The read window follows the slowest corner. On the extracted tile, the
* slowest read took 72.4 ns to 90% at sf_cold in a first run of three of
* these patterns with 150 ns reads and a 1 ns maximum step, and 74.3 ns in
* this bench, against 53.3 ns at ss_cold and 30 ns or less at the other
* corners. The reads last about twice the slowest. In make full and in CI a
* run took 746 to 818 s on one thread, with every core of the machine
* busy, and the whole of CI, with the runs at tt, ss_cold and ff_hot, took
* 2038 s on two cores.
* ---------------------------------------------------------------------------
"""


def _settle(node, bit, start, sample):
    """Lines that take the time from start to the line's last entry into its band.

    The crossing is interpolated between the last time point outside the
    band and the next one. A line still outside at the sample counts the
    whole read.
    """
    threshold, outside, floor = ("high", "lt", "max") if bit else ("low", "gt", "min")
    tiny = "1e-9" if bit else "-1e-9"
    return [
        f"let last = vecmax((time ge {start}) * (time le {sample}) * ({node} {outside} {threshold})"
        " * point)",
        f"let swing = {floor}({node}[last + 1] - {node}[last], {tiny})",
        f"let cross = time[last] + ({threshold} - {node}[last]) * (time[last + 1] - time[last])"
        " / swing",
        f"let settle = max(settle, min(cross, {sample}) - {start})"]


def _level(column, node):
    """Level of a Data_Out line at the sample: 1 or 0 where errors takes that bit as read, else 2."""
    return (f"let level{column} = ({node}[at] ge high)"
            f" + 2 * ({node}[at] gt low) * ({node}[at] lt high)")


def deck(patterns, read=READ, max_step=MAX_STEP):
    schedule = Schedule(patterns, read)
    walking_count = sum(p.name.startswith("diagonal_ones") for p in patterns)
    lines = [HEADER.format(count=len(patterns), walking=walking_count, gap=GAP,
                           pulse=PULSE, edge=EDGE, setup=SETUP, read=read).rstrip("\n")]

    lines += ["", "vvdd   vdd   0 {vdd}"]
    for row in range(schedule.rows):
        lines += _smooth(f"bw{row}", f"w{row}", 0, steps(schedule.w[row], True))
        lines += _smooth(f"bwb{row}", f"wb{row}", 1, steps(schedule.w[row], False))
        lines += _smooth(f"br{row}", f"r{row}", 0, steps(schedule.r[row], True))
        lines += _smooth(f"brb{row}", f"rb{row}", 1, steps(schedule.r[row], False))
    for column in range(schedule.columns):
        first = schedule.din[column][0][1]
        lines += _smooth(f"bdin{column}", f"din{column}", first, changes(schedule.din[column]))
    lines += _marker(schedule.marks)

    ports = " ".join(port.lower() if port != "VSS" else "0"
                     for port in array_ports(schedule.rows, schedule.columns))
    lines += ["", f"xdut {ports}", f"+ {array_name(schedule.rows, schedule.columns)}", ""]
    for column in range(schedule.columns):
        lines.append(f"cdout{column} dout{column} 0 {{dout_load}}")

    saved = " ".join([f"v(dout{column})" for column in range(schedule.columns)]
                     + [f"v(r{row})" for row in range(schedule.rows)])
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
    # Each sample is taken at the marker where R starts to fall, and a bit
    # counts as read only if that time point exists, its own R is still
    # asserted there and no other R is.
    lines.append("let point = vector(length(time))")
    held = [None] * schedule.columns
    for read in schedule.reads:
        sample = f"{read.sample:.2f}n"
        others = " + ".join(f"v(r{row})[at]" for row in range(schedule.rows) if row != read.row)
        lines += [f"* {read.pattern}, row {read.row}",
                  f"let at = vecmax((time le {sample} + 1p) * point)",
                  f"let found = (abs(time[at] - {sample}) lt 1p) * (v(r{read.row})[at] gt high)"
                  f" * ({others} lt low)"]
        for column, bit in enumerate(read.expected):
            node = f"v(dout{column})"
            test = f"{node}[at] lt high" if bit else f"{node}[at] gt low"
            lines.append(f"let errors = errors + ({test})")
            lines.append("let bits_read = bits_read + found")
            lines.append(_level(column, node))
            if held[column] is not None and held[column] != bit:
                lines += _settle(node, bit, f"{read.start:.2f}n", sample)
            held[column] = bit
        levels = " ".join(f"$&level{column}" for column in range(schedule.columns))
        lines.append(f"echo sample {read.pattern} {read.row} {levels}")
    lines += ["let settle_ns = settle * 1e9",
              "print errors bits_read settle_ns",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
