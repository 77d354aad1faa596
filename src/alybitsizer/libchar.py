# ---------------------------------------------------------------------------
# libchar.py  Timing characterisation of the 8x8 tile
# ---------------------------------------------------------------------------

import hashlib
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from alybitsizer import batch
from alybitsizer.layout.array import TILE, array_name, array_ports

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# Every input edge is a straight ramp of EDGE, 0 to 100%, and a time given
# for an edge is its 50% point. The state before every write run is the one
# that the models configuration starts from: every Q low. A read is of a
# word whose neighbouring columns differ, taken just after a read of the
# inverse word on another row, every column at the same load, and the
# slowest column of each edge is published.

EDGE         = 0.1
PULSE        = 1.0
LOADS_FF     = (5, 10, 20, 50, 100, 150, 200, 250)
READ_ROW     = 0
WRITE_SETTLE = 8.0
READ_GAP     = 0.5
FIRST_READ   = 20.0
FIRST_READ_PER_FF = 0.2
SETTLED      = 0.01
GAPS_NS      = (0.5, 0.25, 0.0, -0.1, -0.25, -0.5, -0.75, -1.0)
GAP_LOAD_FF  = 50
GAP_WINDOW   = 150.0
OPTIONS      = ".option klu method=gear reltol=1e-3"
VERIFY_TRIES = 3


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Search:
    """A kind of constraint and the grid that one run tests."""
    kind: str          # setup, hold or width
    low: float
    high: float


SEARCHES = (Search("setup", -0.6, 0.95), Search("hold", -0.6, 0.95),
            Search("width", 0.15, 0.85))


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def pwl(name, node, start, edges):
    """A PWL source that starts at level start (0 or 1) and ramps to each
    (time, level) of edges, times in ns at the ramp's midpoint."""
    points = [(0.0, start)]
    level = start
    for at, new in sorted(edges):
        if new == level:
            continue
        if at - EDGE / 2 <= points[-1][0]:
            raise CharError(f"{name}: edge at {at} ns overlaps the one before it")
        points += [(at - EDGE / 2, level), (at + EDGE / 2, new)]
        level = new
    text = " ".join(f"{at:.4f}n {'{vdd}' if value else '0'}" for at, value in points)
    return f"{name} {node} 0 pwl({text})"


def _pair(line, row, edges):
    """A row line, low at first, and its complement."""
    return [pwl(f"v{line}{row}", f"{line}{row}", 0, edges),
            pwl(f"v{line}b{row}", f"{line}b{row}", 1, [(at, 1 - level) for at, level in edges])]


def _tile(loads=None):
    ports = " ".join(port.lower() if port != "VSS" else "0" for port in array_ports(TILE, TILE))
    lines = ["vvdd vdd 0 {vdd}", f"xdut {ports}", f"+ {array_name(TILE, TILE)}"]
    for column, load in (loads or {}).items():
        lines.append(f"cload{column} dout{column} 0 {load}f")
    return lines


def _state(stored, vdd, douts=None):
    """.ic lines for every cell's Q and QB, and for DOUT lines where given."""
    lines = []
    for row in range(TILE):
        for column in range(TILE):
            bit = stored[row][column]
            lines.append(f".ic v(xdut.xcell_{row}_{column}_q)={vdd * bit:g}"
                         f" v(xdut.xcell_{row}_{column}_qb)={vdd * (1 - bit):g}")
    for column, bit in (douts or {}).items():
        lines.append(f".ic v(dout{column})={vdd * bit:g}")
    return lines


def edge_of(kind, bit):
    """Name of a constraint's value when bit is written: the DIN edge that
    a setup (to the bit) or hold (away from it) constrains, as in Liberty,
    and the bit itself for a width."""
    if kind not in ("setup", "hold", "width") or bit not in (0, 1):
        raise CharError(f"{kind} of a {bit}: no edge")
    return "rise" if (bit == 1) == (kind != "hold") else "fall"


def _q(row, column):
    return f"v(xdut.xcell_{row}_{column}_q)"


def _levels(names):
    """Control lines that print each named node's final level as 1, 0 or 2."""
    lines = []
    for label, node in names:
        lines += [f"let last = {node}[length({node}) - 1]",
                  f"let {label} = (last gt 0.9 * v(vdd)[0]) * 1 + (last lt 0.1 * v(vdd)[0]) * 0"
                  f" + (last ge 0.1 * v(vdd)[0]) * (last le 0.9 * v(vdd)[0]) * 2",
                  f"print {label}"]
    return lines


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def grid_step(search):
    count = TILE if search.kind == "width" else TILE * TILE // 2
    return (search.high - search.low) / (count - 1)


def write_grid(search):
    """Offset of each cell (row, column) in one run. A width is the row's
    own, so a run tests eight. A setup or hold offset steps by row and
    then by column pair, so the 32 offsets of an edge are all different."""
    step = grid_step(search)
    offsets = {}
    for row in range(TILE):
        for column in range(TILE):
            index = row if search.kind == "width" else column // 2 * TILE + row
            offsets[(row, column)] = search.low + index * step
    return offsets


def write_deck(search, vdd):
    """Even columns write a 1 over a 0, odd columns a 0 over a 1, each
    cell at its own offset from W falling."""
    if search.kind not in ("setup", "hold", "width"):
        raise CharError(f"{search.kind}: no such constraint")
    offsets = write_grid(search)
    step = grid_step(search)
    old = [[column % 2 for column in range(TILE)] for _ in range(TILE)]
    lines = [f"* {search.kind} search of the 8x8 tile, {search.low:.4f} to {search.high:.4f} ns",
             *_tile()]
    base = 4.0 + max(abs(search.low), abs(search.high))
    falls = {}
    for row in range(TILE):
        # A setup offset grows with the row, so W falls later row by row. A
        # hold offset grows with the row too, so W falls earlier.
        width = offsets[(row, 0)] if search.kind == "width" else PULSE
        falls[row] = base + {"setup": row * step, "hold": -row * step, "width": 0.0}[search.kind]
        lines += _pair("w", row, [(falls[row] - width, 1), (falls[row], 0)])
        lines += _pair("r", row, [])
    for column in range(TILE):
        new = 1 - column % 2
        shift = column // 2 * TILE * step
        if search.kind == "setup":
            edges = [(base - search.low - shift, new)]
        elif search.kind == "hold":
            edges = [(1.0, new), (base + search.low + shift, 1 - new)]
        else:
            edges = [(1.0, new)]
        lines.append(pwl(f"vdin{column}", f"din{column}", 1 - new, edges))
    stop = base + TILE * TILE * abs(step) + abs(search.high) + WRITE_SETTLE
    lines += _state(old, vdd)
    lines += [OPTIONS, ".control", f"tran 0.01n {stop:.3f}n 0 0.02n"]
    lines += _levels([(f"q_{row}_{column}", _q(row, column))
                      for row in range(TILE) for column in range(TILE)])
    lines += [".endc"]
    return "\n".join(lines) + "\n", offsets


def write_run(pulses, dins, stored, judged, vdd, stop, title):
    """A general write deck: pulses maps a row to the (rise, fall) times of
    its W, dins a column to (start level, [(time, level)]), and judged the
    cells whose final level is printed."""
    lines = [f"* {title}", *_tile()]
    for row in range(TILE):
        edges = [(pulses[row][0], 1), (pulses[row][1], 0)] if row in pulses else []
        lines += _pair("w", row, edges)
        lines += _pair("r", row, [])
    for column in range(TILE):
        start, edges = dins.get(column, (0, []))
        lines.append(pwl(f"vdin{column}", f"din{column}", start, edges))
    lines += _state(stored, vdd)
    lines += [OPTIONS, ".control", f"tran 0.01n {stop:.3f}n 0 0.02n"]
    lines += _levels([(f"q_{row}_{column}", _q(row, column)) for row, column in judged])
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def verify_deck(kind, values, vdd):
    """Every cell at the value of its edge: even columns write a 1 over a 0,
    odd columns a 0 over a 1."""
    base = 4.0 + max(abs(value) for value in values.values())
    width = values["rise"] if kind == "width" else PULSE
    pulses = {row: (base - width, base) for row in range(TILE)}
    dins = {}
    cells = {}
    for column in range(TILE):
        new = 1 - column % 2
        edge = edge_of(kind, new)
        if kind == "setup":
            dins[column] = (1 - new, [(base - values[edge], new)])
        elif kind == "hold":
            dins[column] = (1 - new, [(1.0, new), (base + values[edge], 1 - new)])
        else:
            dins[column] = (1 - new, [(1.0, new)])
        for row in range(TILE):
            cells[(row, column)] = edge
    stored = [[column % 2 for column in range(TILE)] for _ in range(TILE)]
    text = write_run(pulses, dins, stored, list(cells), vdd, base + 1.0 + WRITE_SETTLE,
                     f"{kind} of every cell of the 8x8 tile at "
                     + ", ".join(f"{edge} {value:.4f} ns" for edge, value in values.items()))
    return text, cells


def read_deck(value, loads, vdd, row=READ_ROW, before=None):
    """Row row holds value in each column that loads names (a bit, or a
    map of column to bit), and every other row its complement. Row before
    is read first, for first ns from R rising, and R of row row rises
    READ_GAP after R of row before falls, so each DOUT starts from the
    level that the read of the other value left on it."""
    values = value if isinstance(value, dict) else {column: value for column in loads}
    if set(values) != set(loads):
        raise CharError("a read needs a value for each loaded column")
    before = (row + 1) % TILE if before is None else before
    if before == row or before not in range(TILE) or row not in range(TILE):
        raise CharError(f"rows {before} and {row}: a read needs two rows of the tile")
    first = first_read(max(loads.values()))
    start = 1.0 + first + READ_GAP
    stored = [[values.get(column, 0) if r == row else 1 - values.get(column, 0)
               for column in range(TILE)] for r in range(TILE)]
    lines = [f"* read of row {row} of the 8x8 tile after a read of row {before}",
             *_tile(loads)]
    for r in range(TILE):
        lines += _pair("w", r, [])
        edges = {row: [(start, 1)], before: [(1.0, 1), (1.0 + first, 0)]}.get(r, [])
        lines += _pair("r", r, edges)
    for column in range(TILE):
        lines.append(pwl(f"vdin{column}", f"din{column}", values.get(column, 0), []))

    # DOUT starts at the rail that the read of row before drives it to
    lines += _state(stored, vdd, {column: 1 - bit for column, bit in values.items()})
    # A read of a 1 into 250 fF reaches 90% in about 150 ns at ss_cold
    stop = start + 1.2 * max(loads.values()) + 40
    # A coarser step puts the 10% to 90% time of a fast edge 2% out
    lines += [OPTIONS, ".control", f"tran 0.01n {stop:.1f}n 0 0.1n"]
    after = start - EDGE
    for column, bit in values.items():
        edge = "rise" if bit else "fall"
        low, high = (0.1, 0.9) if bit else (0.9, 0.1)
        # A control script's measure takes numbers, not parameters
        lines += [f"meas tran held{column} find v(dout{column}) at={1.0 + first - EDGE:.4f}n",
                  f"meas tran left{column} find v(dout{column}) at={after:.4f}n",
                  f"meas tran delay{column} trig v(r{row}) val={vdd / 2:g} rise=1"
                  f" targ v(dout{column}) val={vdd / 2:g} td={after:.4f}n {edge}=1",
                  f"meas tran slew{column} trig v(dout{column}) val={vdd * low:g}"
                  f" td={after:.4f}n {edge}=1"
                  f" targ v(dout{column}) val={vdd * high:g} td={after:.4f}n {edge}=1"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def word(bit):
    """Bit in even columns and its complement in odd ones."""
    return {column: bit if column % 2 == 0 else 1 - bit for column in range(TILE)}


def judged(loads):
    """Columns whose two neighbours carry the same load as they do."""
    return [column for column in range(1, TILE - 1)
            if loads[column - 1] == loads[column] == loads[column + 1]]


def settled(figures, values, vdd, where):
    """Fails unless every DOUT was at its rail when the read before ended."""
    for column, bit in values.items():
        name = f"held{column}"
        if name not in figures:
            raise CharError(f"{where}: no {name}")
        if abs(figures[name] - vdd * (1 - bit)) > SETTLED * vdd:
            raise CharError(f"{where}: DOUT{column} at {figures[name]:.4f} V, not yet at its "
                            f"rail when the read before ended")


def slowest(figures, values, where):
    """Delay, transition and start level of the slowest column of each
    edge, in ns and V."""
    found = {}
    for column, bit in values.items():
        names = [f"{name}{column}" for name in ("delay", "slew", "left")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise CharError(f"{where}: no {', '.join(missing)}")
        delay, slew, left = (figures[name] for name in names)
        edge = "rise" if bit else "fall"
        if edge not in found or delay * 1e9 > found[edge][0]:
            found[edge] = (delay * 1e9, slew * 1e9, left)
    for edge in ("rise", "fall"):
        if edge not in found:
            raise CharError(f"{where}: no column read a {1 if edge == 'rise' else 0}")
    return found


def first_read(load_ff):
    """Length of the read of the other value, long enough for DOUT to
    settle at its rail again after the kick of R rising."""
    return FIRST_READ + FIRST_READ_PER_FF * load_ff


def gap_deck(vdd, gaps=GAPS_NS, load=GAP_LOAD_FF):
    """Test k writes row k and reads it at gaps[k] after W falls, with
    DOUT at the old value (what the read before it left)."""
    if len(gaps) > TILE:
        raise CharError(f"at most {TILE} gaps a run, not {len(gaps)}")
    values = [(k + 1) % 2 for k in range(len(gaps))]
    stored = [[1 - values[r] if r < len(gaps) else 0 for _ in range(TILE)] for r in range(TILE)]
    lines = [f"* gap from W falling to R rising, {load} fF on each DOUT", *_tile(
        {column: load for column in range(TILE)})]
    din_edges = []
    for r in range(TILE):
        if r >= len(gaps):
            lines += _pair("w", r, []) + _pair("r", r, [])
            continue
        fall = 3.0 + r * GAP_WINDOW
        rise = fall + gaps[r]
        lines += _pair("w", r, [(fall - PULSE, 1), (fall, 0)])
        lines += _pair("r", r, [(rise, 1), (fall + GAP_WINDOW - 2.0, 0)])
        din_edges.append((fall - PULSE - 0.5, values[r]))
    for column in range(TILE):
        lines.append(pwl(f"vdin{column}", f"din{column}", 1 - values[0], din_edges))
    lines += _state(stored, vdd, {column: 1 - values[0] for column in range(TILE)})
    stop = 3.0 + len(gaps) * GAP_WINDOW
    lines += [OPTIONS, ".control", f"tran 0.01n {stop:.1f}n 0 2n"]
    lines += _levels([(f"q_{r}_{column}", _q(r, column))
                      for r in range(len(gaps)) for column in range(TILE)])
    lines += [".endc"]
    return "\n".join(lines) + "\n", dict(enumerate(gaps)), values


def static_deck(vdd, column=0, row=0):
    """Pin charge of DIN, W with WB, and R with RB of one column and row,
    each ramped up and down in its own window, and the supply current at
    rest."""
    windows = {"din": (2.0, 4.0), "w": (6.0, 8.0), "r": (10.0, 12.0)}
    stored = [[0] * TILE for _ in range(TILE)]
    lines = [f"* pin charge of column {column} and row {row} and leakage of the 8x8 tile",
             *_tile()]
    for r in range(TILE):
        lines += _pair("w", r, list(zip(windows["w"], (1, 0))) if r == row else [])
        lines += _pair("r", r, list(zip(windows["r"], (1, 0))) if r == row else [])
    for c in range(TILE):
        edges = list(zip(windows["din"], (1, 0))) if c == column else []
        lines.append(pwl(f"vdin{c}", f"din{c}", 0, edges))
    lines += _state(stored, vdd)
    lines += [OPTIONS, ".control", "tran 0.005n 40n 0 0.05n"]
    sources = {"din": [("din", column)], "w": [("w", row), ("wb", row)],
               "r": [("r", row), ("rb", row)]}
    for pin, (up, down) in windows.items():
        for label, index in sources[pin]:
            lines += [
                f"meas tran qup_{label} integ i(v{label}{index}) from={up - 0.5:g}n"
                f" to={up + 1.5:g}n",
                f"meas tran qdown_{label} integ i(v{label}{index}) from={down - 0.5:g}n"
                f" to={down + 1.5:g}n"]
    lines += ["meas tran ileak avg i(vvdd) from=30n to=40n", ".endc"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Reading runs
# ---------------------------------------------------------------------------
# A measure prints its value first and then its trigger and target times.

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures_of(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def levels(figures, cells):
    found = {}
    for row, column in cells:
        name = f"q_{row}_{column}"
        if name not in figures:
            raise CharError(f"the run printed no level for cell ({row}, {column})")
        value = figures[name]
        if value not in (0.0, 1.0, 2.0):
            raise CharError(f"{name} = {value}: not a level")
        found[(row, column)] = int(value)
    return found


def boundary(results):
    """Least offset from which every larger offset passes, from (offset,
    passed) pairs; None if the largest fails."""
    ordered = sorted(results)
    if not ordered:
        raise CharError("no offsets to judge")
    if not ordered[-1][1]:
        return None
    least = ordered[-1][0]
    for offset, passed in reversed(ordered):
        if not passed:
            break
        least = offset
    return least


def judge_write(search, offsets, found):
    """(offset, passed) pairs of each edge. Even columns write a 1."""
    results = {"rise": [], "fall": []}
    for (row, column), offset in offsets.items():
        new = 1 - column % 2
        results[edge_of(search.kind, new)].append((offset, found[(row, column)] == new))
    return results


# ---------------------------------------------------------------------------
# Characterisation of one corner
# ---------------------------------------------------------------------------

class Corner:
    def __init__(self, corner, netlist, folder):
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.runs = 0

    def _run(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text(text)
        self.runs += 1
        try:
            log = batch.run(deck, [self.netlist], self.corner, folder / "run")
        except batch.BatchError as error:
            raise CharError(f"{self.corner.name} {name}: {error}") from None
        return figures_of(log)

    def read(self, loads, row=READ_ROW, before=None):
        """The slowest column of each edge at each load of loads (fF by
        column), of the columns between two of their own load."""
        values = word(1)
        label = "_".join(f"{load:g}" for load in sorted(set(loads.values())))
        figures = self._run(f"read_{label}ff", read_deck(values, loads, self.corner.vdd, row,
                                                         before))
        where = f"{self.corner.name} read of row {row}"
        settled(figures, values, self.corner.vdd, where)
        return {load: slowest(figures, {column: values[column] for column in judged(loads)
                                        if loads[column] == load}, f"{where} at {load:g} fF")
                for load in sorted(set(loads.values()))}

    def constraint(self, search):
        """Least passing offset of each edge: a coarse grid, a fine grid
        across the coarse boundary, then every cell at the value found,
        raised a fine step at a time while any cell fails."""
        found = {}
        coarse = self._search(search, "coarse")
        step = grid_step(search)
        for edge, least in coarse.items():
            if least is None:
                raise CharError(f"{self.corner.name} {search.kind} {edge}: fails at "
                                f"{search.high} ns, the top of its grid")
            if least <= search.low:
                raise CharError(f"{self.corner.name} {search.kind} {edge}: passes at "
                                f"{search.low} ns, the bottom of its grid")
            found[edge] = least

        # The boundary moves a little from cell to cell, so the fine grid
        # spans a coarse step either side of it
        fine = {}
        for edge, least in found.items():
            narrow = Search(search.kind, least - step, least + step)
            fine[edge] = self._search(narrow, f"fine_{edge}")[edge]
            if fine[edge] is None:
                raise CharError(f"{self.corner.name} {search.kind} {edge}: the fine grid "
                                f"fails at {least + step:.4f} ns, a coarse step past the "
                                f"coarse boundary")
        fine_step = grid_step(Search(search.kind, 0.0, 2 * step))
        return self._verify(search.kind, fine, fine_step)

    def _verify(self, kind, values, step, tries=VERIFY_TRIES):
        values = dict(values)
        for attempt in range(tries):
            if kind == "width":
                values = dict.fromkeys(values, max(values.values()))
            text, cells = verify_deck(kind, values, self.corner.vdd)
            found = levels(self._run(f"{kind}_verify_{attempt}", text), cells)
            # Even columns write a 1, whatever the edge that names their value
            failing = {edge for (row, column), edge in cells.items()
                       if found[(row, column)] != 1 - column % 2}
            if not failing:
                return {edge: round(value, 4) for edge, value in values.items()}
            for edge in failing:
                values[edge] += step
        raise CharError(f"{self.corner.name} {kind}: some cells still fail after "
                        f"{tries} raises of {step:.4f} ns")

    def _search(self, search, label):
        text, offsets = write_deck(search, self.corner.vdd)
        figures = self._run(f"{search.kind}_{label}", text)
        found = levels(figures, offsets)
        return {edge: boundary(pairs)
                for edge, pairs in judge_write(search, offsets, found).items()}

    def gap(self):
        text, gaps, values = gap_deck(self.corner.vdd)
        figures = self._run("gap", text)
        found = levels(figures, [(r, c) for r in gaps for c in range(TILE)])
        kept = [(gap, all(found[(r, c)] == values[r] for c in range(TILE)))
                for r, gap in gaps.items()]
        return {"tested_ns": [gap for gap, _ in kept],
                "kept": [ok for _, ok in kept]}

    def static(self, column=0, row=0, name="static"):
        figures = self._run(name, static_deck(self.corner.vdd, column, row))
        vdd = self.corner.vdd
        capacitance = {}
        for label, pin in (("din", "DIN"), ("w", "W"), ("wb", "WB"), ("r", "R"), ("rb", "RB")):
            charges = []
            for edge in ("up", "down"):
                name = f"q{edge}_{label}"
                if name not in figures:
                    raise CharError(f"{self.corner.name} static: no {name}")
                charges.append(abs(figures[name]))
            # charge over swing, mean of both edges, in pF
            capacitance[pin] = float(f"{sum(charges) / 2 / vdd * 1e12:.4g}")
        if "ileak" not in figures:
            raise CharError(f"{self.corner.name} static: no ileak")
        # The supply source's current flows out of its positive node
        leakage_nw = float(f"{-figures['ileak'] * vdd * 1e9:.4g}")
        return capacitance, leakage_nw


# Longest first, so that the runs share the cores evenly
TASKS = ("read_250", "read_200", "setup", "hold", "read_150", "width", "read_100", "read_50",
         "gap", "read_20", "read_10", "read_5", "static")


def read_table(points):
    """Delay, transition and start level lists of each edge, in the order
    of LOADS_FF, from the figures of each load."""
    table = {}
    for edge in ("rise", "fall"):
        rows = [points[load][edge] for load in LOADS_FF]
        table[edge] = {"delay_ns": [float(f"{row[0]:.4g}") for row in rows],
                       "transition_ns": [float(f"{row[1]:.4g}") for row in rows],
                       "start_v": [round(row[2], 4) for row in rows]}
    return table


def _task(arguments):
    """One part of one corner's characterisation, with its run count."""
    corner, task, netlist, folder = arguments
    started = time.monotonic()
    job = Corner(corner, netlist, folder)
    if task.startswith("read_"):
        load = int(task.removeprefix("read_"))
        found = {"read_points": job.read(dict.fromkeys(range(TILE), load))}
    elif task == "gap":
        found = {"gap": job.gap()}
    elif task == "static":
        capacitance, leakage = job.static()
        found = {"capacitance_pf": capacitance, "leakage_nw": leakage}
    else:
        search = next(search for search in SEARCHES if search.kind == task)
        found = {task: job.constraint(search)}
    return corner.name, found, job.runs, time.monotonic() - started


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def characterise_all(corners, netlist, folder, jobs=1):
    """Every part of every corner, each in its own folder, side by side."""
    from concurrent.futures import ProcessPoolExecutor

    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"{netlist}: extracted netlist not found")
    results = {corner.name: {"process": corner.process, "temp": corner.temp,
                             "vdd": corner.vdd,
                             "loads_pf": [load / 1000 for load in LOADS_FF],
                             "runs": 0, "cpu_seconds": 0.0, "read": None}
               for corner in corners}
    work = [(corner, task, netlist, Path(folder) / corner.name)
            for task in TASKS for corner in corners]
    if jobs <= 1:
        finished = list(map(_task, work))
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            finished = list(pool.map(_task, work))
    points = {corner.name: {} for corner in corners}
    for name, found, runs, seconds in finished:
        points[name].update(found.pop("read_points", {}))
        results[name].update(found)
        results[name]["runs"] += runs
        results[name]["cpu_seconds"] = round(results[name]["cpu_seconds"] + seconds, 1)
    for name, result in results.items():
        result["read"] = read_table(points[name])
    return results


def render(results, netlist, command, seconds):
    """Text of the characterisation file, with its header."""
    import yaml

    runs = sum(result["runs"] for result in results.values())
    rule = "# " + "-" * 75
    lines = [rule, "# sram10t_8x8.timing.yaml  Characterised timing of the 8x8 tile", rule,
             f"# Written by: {command}",
             f"# Netlist: {Path(netlist).name}, sha256 {digest(netlist)}",
             f"# {runs} ngspice runs over {len(results)} corners, "
             f"{sum(result['cpu_seconds'] for result in results.values()):.0f} s of one core"
             f" in all, {seconds:.0f} s of wall time",
             "# Edges are straight ramps of 0.1 ns, times are taken at 50% and",
             "# transitions from 10% to 90% of vdd. A read is of a word whose",
             "# neighbouring columns differ, just after a read of the inverse word on",
             "# another row, and start_v is the level of DOUT as R rose. A setup or",
             "# hold is named by the DIN edge that it constrains, as in Liberty. A",
             "# gap lists the times from W falling to R rising that were tested and",
             "# whether each kept the bit."]
    body = yaml.safe_dump({"cell": "sram10t_8x8", "corners": results}, sort_keys=False,
                          default_flow_style=None, width=100)
    return "\n".join(lines) + "\n" + body
