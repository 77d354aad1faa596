# ---------------------------------------------------------------------------
# libcheck.py  One arc of each kind simulated again
# ---------------------------------------------------------------------------

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from alybitsizer import batch, libchar, liberty
from alybitsizer.layout.array import TILE

# ---------------------------------------------------------------------------
# Points and bounds
# ---------------------------------------------------------------------------
# The read arc is taken from row 5, which the characterisation never
# read, just after a read of the inverse word on row 4, at the least load
# in one run, and at a grid point (columns 0 to 3) and a point between two
# (columns 4 to 7) in another. Only a column whose neighbours carry its own
# load is judged, as in the characterisation. Pin charge is taken on
# column 3 and row 4. Delays and transitions must agree within 5% or 2 ps,
# charge and leakage within a factor of 1.35, as signoff's arcs check asks
# of them.

READ_ROW      = 5
BEFORE_ROW    = 4
LEAST_PF      = 0.005
GRID_PF       = 0.05
BETWEEN_PF    = 0.075
TOLERANCE     = 0.05
FLOOR_NS      = 0.002
FACTOR        = 1.35
SHORT         = 0.3
PIN_COLUMN    = 3
PIN_ROW       = 4

# Load in pF of each column, for each read run
READ_RUNS     = (dict.fromkeys(range(TILE), LEAST_PF),
                 {column: GRID_PF if column < TILE // 2 else BETWEEN_PF
                  for column in range(TILE)})


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    corner: str
    name: str
    published: float
    simulated: float
    passed: bool
    unit: str

    @property
    def key(self):
        """Its key on signoff/pending, after alybitsizer:liberty_check:"""
        return f"{self.corner}/{re.sub(r'[^a-z0-9]+', '_', self.name.lower()).strip('_')}"

    def line(self, listed=False):
        verdict = "pass" if self.passed else ("miss" if listed else "FAIL")
        return (f"{verdict}  {self.corner:<8} {self.name:<34} Liberty {self.published:>10.4g}"
                f"  ngspice {self.simulated:>10.4g} {self.unit}")


def within(published, simulated):
    return abs(published - simulated) <= max(TOLERANCE * abs(simulated), FLOOR_NS)


def within_factor(published, simulated):
    if published <= 0 or simulated <= 0:
        return False
    return max(published, simulated) / min(published, simulated) <= FACTOR


def short_of(value):
    """The point 30% short of a published minimum: less time to spare."""
    return value - SHORT * abs(value)


# ---------------------------------------------------------------------------
# Decks of the check
# ---------------------------------------------------------------------------

def check_loads(figures):
    grid = figures["loads_pf"]
    if not grid[0] <= LEAST_PF <= BETWEEN_PF <= grid[-1] or GRID_PF not in grid:
        raise CheckError(f"the Liberty's loads {grid} do not hold {GRID_PF} pF and span "
                         f"{LEAST_PF} to {BETWEEN_PF} pF")


def constraint_deck(figures, vdd):
    """Row 0 writes under setup and hold, each at its published value and
    30% short of it, and rows 1 and 2 write under W pulses of the
    published width and 30% short of it.

    Even columns write a 1 over a 0 and odd columns a 0 over a 1. Columns
    0 to 3 test setup, 4 to 7 hold, each at the constraint of the DIN edge
    that it moves near W falling. The width rows start each column at the
    complement of the level that its DIN ends on, so they write it.
    """
    fall = 5.0
    plan = {}
    dins = {}
    for column in range(TILE):
        new = 1 - column % 2
        kind = "setup" if column < 4 else "hold"
        edge = libchar.edge_of(kind, new)
        published = figures[kind][edge]
        offset = published if column % 4 < 2 else short_of(published)
        plan[(0, column)] = (kind, edge, offset, offset == published, new)
        if kind == "setup":
            dins[column] = (1 - new, [(fall - offset, new)])
            final = new
        else:
            dins[column] = (1 - new, [(1.0, new), (fall + offset, 1 - new)])
            final = 1 - new
        for row, width in ((1, figures["width"]), (2, short_of(figures["width"]))):
            plan[(row, column)] = ("width", "rise" if final else "fall", width,
                                   row == 1, final)
    later = fall + 8.0
    pulses = {0: (fall - libchar.PULSE, fall),
              1: (later - figures["width"], later),
              2: (later - short_of(figures["width"]), later)}
    stored = [[0] * TILE for _ in range(TILE)]
    for (row, column), (_, _, _, _, new) in plan.items():
        stored[row][column] = 1 - new
    text = libchar.write_run(pulses, dins, stored, list(plan), vdd, later + 8.0,
                             "setup, hold and width of the 8x8 tile, each at its published "
                             "value and 30% short of it")
    return text, plan


# ---------------------------------------------------------------------------
# The check
# ---------------------------------------------------------------------------

PARTS = ("read", "constraints", "static")


def check_corner(corner, lib_path, netlist, folder, parts=PARTS, runs=None):
    """Items of the parts named; runs narrows the read to some of its
    runs, by index."""
    figures = liberty.read(lib_path)
    job = libchar.Corner(corner, netlist, folder)
    items = []
    if "read" in parts:
        check_loads(figures)
        for index in range(len(READ_RUNS)) if runs is None else runs:
            items += _read(corner, figures, job, READ_RUNS[index])
    if "constraints" in parts:
        items += _constraints(corner, figures, job)
    if "static" in parts:
        items += _static(corner, figures, job)
    return items


def _read(corner, figures, job, run):
    items = []
    found = job.read({column: load * 1000 for column, load in run.items()}, READ_ROW,
                     BEFORE_ROW)
    for load_ff, edges in found.items():
        load = load_ff / 1000
        for edge, (delay, transition, _) in edges.items():
            for key, simulated in (("delay_ns", delay), ("transition_ns", transition)):
                published = liberty.interpolate(figures["loads_pf"],
                                                figures["read"][edge][key], load)
                label = f"read {edge} {key.split('_')[0]} at {load_ff:g} fF"
                items.append(Item(corner.name, label, published, simulated,
                                  within(published, simulated), "ns"))
    return items


def _constraints(corner, figures, job):
    """Setup, hold and width: each works at its published value and fails
    30% short of it."""
    items = []
    text, plan = constraint_deck(figures, corner.vdd)
    found = libchar.levels(job._run("constraints", text), plan)
    widths = {True: [], False: []}
    for (row, column), (kind, edge, offset, at_published, new) in sorted(plan.items()):
        written = found[(row, column)] == new
        if kind == "width":
            widths[at_published].append((offset, written))
            continue
        label = f"{kind} {edge} {'at' if at_published else '30% short of'} its value"
        passed = written if at_published else not written
        items.append(Item(corner.name, label, offset, float(written), passed,
                          "ns (1 = written)"))

    # The width is the larger of the two edges', so 30% short of it some
    # column must fail, and at it every column must write
    for at_published, results in widths.items():
        count = sum(written for _, written in results)
        label = f"width {'at' if at_published else '30% short of'} its value, columns written"
        passed = count == len(results) if at_published else count < len(results)
        items.append(Item(corner.name, label, results[0][0], float(count), passed,
                          f"ns, {count} of {len(results)}"))
    return items


def _static(corner, figures, job):
    items = []
    capacitance, leakage = job.static(PIN_COLUMN, PIN_ROW, "static")
    for pin, simulated in capacitance.items():
        published = figures["capacitance_pf"][pin]
        items.append(Item(corner.name, f"capacitance of {pin}", published, simulated,
                          within_factor(published, simulated), "pF"))
    items.append(Item(corner.name, "leakage", figures["leakage_nw"], leakage,
                      within_factor(figures["leakage_nw"], leakage), "nW"))
    return items


def run(corners, libs, netlist, folder, jobs=1, parts=PARTS):
    """Items of every corner and part; libs maps a corner name to its
    Liberty."""
    from concurrent.futures import ProcessPoolExecutor

    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: extracted netlist not found")
    for corner in corners:
        if corner.name not in libs:
            raise CheckError(f"no Liberty for corner {corner.name}")
        if not Path(libs[corner.name]).is_file():
            raise CheckError(f"{libs[corner.name]}: Liberty not found")
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise CheckError(f"no part {', '.join(unknown) or 'given'}; parts: {', '.join(PARTS)}")
    # Each read run and each other part of each corner is a job of its
    # own, so that the runs share the cores evenly
    work = [(corner, libs[corner.name], netlist, Path(folder) / corner.name, (part,), runs)
            for corner in corners for part in PARTS if part in parts
            for runs in ([(index,) for index in range(len(READ_RUNS))] if part == "read"
                         else [None])]
    if jobs <= 1:
        results = [check_corner(*arguments) for arguments in work]
    else:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            results = list(pool.map(check_corner, *zip(*work)))
    return [item for items in results for item in items]


# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------
# A row alybitsizer:liberty_check:CORNER/ITEM of signoff/pending lists a
# miss, with * allowed. A listed item that fails does not fail the check,
# and on a whole run a row under which nothing fails is an error.

PREFIX = "alybitsizer:liberty_check:"


def listed_rows(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: pending list not found") from None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(PREFIX):
            if len(words) < 2:
                raise CheckError(f"{path}: row {words[0]} gives no reason")
            rows.append(words[0][len(PREFIX):])
    return rows


def is_listed(item, rows):
    return any(fnmatch.fnmatchcase(item.key, row) for row in rows)


def stale_rows(items, rows):
    """Rows under which no item fails."""
    return [row for row in rows
            if not any(not item.passed and fnmatch.fnmatchcase(item.key, row)
                       for item in items)]
