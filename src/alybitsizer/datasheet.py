# ---------------------------------------------------------------------------
# datasheet.py  Datasheet of the 10T cell and its tile
# ---------------------------------------------------------------------------

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alybitsizer import batch, libchar, liberty, sim, sizes, snm, spec
from alybitsizer.layout.array import PIN_LENGTH, TILE
from alybitsizer.layout.array import PORTS as ARRAY_PORTS

GENERATOR = "alybitsizer.datasheet"
TILE_CELL = liberty.CELL
BITS = TILE * TILE

# ---------------------------------------------------------------------------
# Operating contract
# ---------------------------------------------------------------------------
# Times are at 50% of vdd. The waveform run follows the write bench: W high
# for exactly 1.0 ns with edges of 0.1 ns, and each read starts 0.5 ns
# after W falls.

WRITE_PULSE_NS = 1.0
READ_GAP_NS = 0.5
EDGE_NS = libchar.EDGE
READ_NS = 30.0
STOP_NS = 110.0
STEP_PS = 5

# W rises at these times with Data_In at the bit, and the first two writes
# are those of the write bench (a 1 over a 0, then a 0 over a 1)
WRITES = ((1.0, 0), (10.0, 1), (20.0, 0), (30.0, 1), (70.0, 0))
WRITE_OF = {1: 10.0, 0: 20.0}
READ_AFTER = (30.0, 70.0)

# Q within 10% of vdd of its rail ends a write, as in the write bench
WRITE_END = 0.9

# Conditions outside the characterisation under which the tile was seen to
# fail, stated beside the figures that they void
LOW_SUPPLY_V = 1.08
SLOW_EDGES = ("The constraints and the least width were characterised with these edges. "
              "With sky130_fd_sc_hd__inv_16 on W and inv_8 on DIN at 1.2 V, the setup of a "
              "rising DIN and the least W width were seen to fail.")

WAVEFORM_SIGNALS = ("w", "wb", "r", "rb", "din", "dout", "q", "qb", "x")
WAVEFORM_VECTORS = ("v(w)", "v(wb)", "v(r)", "v(rb)", "v(din)", "v(dout)",
                    "v(xdut.q)", "v(xdut.qb)", "v(xdut.x)")

# ---------------------------------------------------------------------------
# Reference paper
# ---------------------------------------------------------------------------
# Table I of "A Nano-CMOS Process Variation Induced Read Failure Tolerant
# SRAM Cell" (Singh, Mathew, Mohanty and Pradhan), simulated at 90 nm with
# HSPICE. Its figures are set beside this cell's and are never limits.

REFERENCE_TITLE = "A Nano-CMOS Process Variation Induced Read Failure Tolerant SRAM Cell"


@dataclass(frozen=True)
class Reference:
    load_ff: float
    access_6t_ns: float
    access_10t_ns: float
    leakage_6t_na: float
    leakage_10t_na: float


TABLE_I = (
    Reference(250,  0.542, 1.43, 4.31, 2.30),
    Reference(500,  1.94,  3.47, 4.27, 2.33),
    Reference(750,  2.96,  4.97, 4.22, 2.36),
    Reference(1000, 3.83,  6.19, 4.16, 2.39),
)

# ---------------------------------------------------------------------------
# Cell tables
# ---------------------------------------------------------------------------

DEVICE_ROLES = {
    sizes.CELL: {
        "MN1": "inverter 1 (Q to QB), pull-down",
        "MP1": "inverter 1 (Q to QB), pull-up",
        "MN2": "inverter 2 (QB to X), pull-down",
        "MP2": "inverter 2 (QB to X), pull-up",
        "MNH": "hold gate TH, nfet",
        "MPH": "hold gate TH, pfet",
        "MNW": "write gate TW, nfet",
        "MPW": "write gate TW, pfet",
        "MNR": "read gate TR, nfet",
        "MPR": "read gate TR, pfet",
    },
    sizes.PEER_CELL: {
        "MN1": "inverter 1, pull-down",
        "MP1": "inverter 1, pull-up",
        "MN2": "inverter 2, pull-down",
        "MP2": "inverter 2, pull-up",
        "MA1": "access of Q to BL",
        "MA2": "access of QB to BLB",
    },
}

CELL_PORTS = {
    "DIN": "Data_In line of the column, vertical met2",
    "DOUT": "Data_Out line, driven only while R is asserted, vertical met2",
    "W": "write select, horizontal met3",
    "WB": "complement of W, horizontal met3",
    "R": "read select, horizontal met3",
    "RB": "complement of R, horizontal met3",
    "VDD": "supply, met1 rail on the top edge and met2 on the side edges",
    "VSS": "ground, met1 rail on the bottom edge and met2 on the side edges",
}

TILE_PORTS = {
    "DIN": "Data_In of each column",
    "DOUT": "Data_Out of each column",
    "W": "write select of each row",
    "WB": "complement of W of each row",
    "R": "read select of each row",
    "RB": "complement of R of each row",
    "VDD": "supply, met1 rails along the row edges and met2 strips along the column edges",
    "VSS": "ground, met1 rails along the row edges and met2 strips along the column edges",
}

GATES = (("TW", ("MNW", "MPW")), ("TH", ("MNH", "MPH")), ("TR", ("MNR", "MPR")))

STATES = (
    ("Hold", {"W": 0, "WB": 1, "R": 0, "RB": 1}),
    ("Write", {"W": 1, "WB": 0, "R": 0, "RB": 1}),
    ("Read", {"W": 0, "WB": 1, "R": 1, "RB": 0}),
)

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
VERDICTS = ("PASS", "OPEN", "FAIL")
ROW_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class DatasheetError(ValueError):
    pass


class WaveformError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Signoff runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    run: str


@dataclass
class Run:
    label: str
    folder: Path
    verdict: str
    version: str
    figures: dict
    checks: dict
    values: list

    def item(self, check, name):
        for entry in self.checks.get(check, {}).get("items", []):
            if entry.get("name") == name:
                return entry
        return None


def read_values(path, label):
    """Lines of a run's spec/values.csv, every one checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None

    try:
        lines = list(csv.reader(io.StringIO(text)))
    except csv.Error as error:
        raise DatasheetError(f"{path}: does not parse as CSV: {error}") from None
    if not lines or tuple(lines[0]) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}, line 1: expected the columns {','.join(VALUE_COLUMNS)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        where = f"{path}, line {number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected "
                                 f"{len(VALUE_COLUMNS)} ({','.join(VALUE_COLUMNS)})")
        row, place, raw, unit, _ = fields
        if not ROW_NAME.fullmatch(row):
            raise DatasheetError(f"{where}: {row!r} is not a row name")
        if not place:
            raise DatasheetError(f"{where}: no corner or place for row {row}")
        try:
            value = float(raw)
        except ValueError:
            raise DatasheetError(f"{where}: value {raw!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {raw!r} of row {row} is not finite")
        values.append(Value(row, place, value, unit, label))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: not found, so the run has not finished") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: does not parse as JSON: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report object")
    if "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict, so the run has not finished")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is not one of "
                             f"{', '.join(VERDICTS)}")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DatasheetError(f"{path}: figure {name} is {value!r}, not a number")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise DatasheetError(f"{path}: no spec check")
    return report


def read_run(folder, label):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: run folder not found")
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv", label)
    return Run(label=label, folder=folder, verdict=report["verdict"],
               version=str(report.get("version", "")), figures=report["figures"],
               checks=report["checks"], values=values)


def figure_of(runs, name):
    """A report figure from the first run that holds it, with that run."""
    for run in runs:
        if name in run.figures:
            return float(run.figures[name]), run
    raise DatasheetError(f"no run holds the figure {name}; runs: "
                         f"{', '.join(str(run.folder) for run in runs)}")


def value_at(runs, row, where):
    for run in runs:
        for value in run.values:
            if value.row == row and value.where == where:
                return value
    return None


# ---------------------------------------------------------------------------
# Specification
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Specification:
    corners: list
    rows: list          # (spec.Row, kind) with kind locked or project
    goals: list


def _add_row(rows, row, kind, source):
    for earlier, _ in rows:
        if earlier.name == row.name:
            if (earlier.min, earlier.max, earlier.unit, earlier.stretch) != \
                    (row.min, row.max, row.unit, row.stretch):
                raise DatasheetError(f"{source}: row {row.name} differs in its limits "
                                     "from the row of that name read earlier")
            return
    rows.append((row, kind))


def _add_goal(goals, goal):
    if all(earlier.figure != goal.figure for earlier in goals):
        goals.append(goal)


def read_specification(limits, configs):
    corners, rows, goals = [], [], []
    for path in limits:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path}: limits file not found")
        try:
            found_corners, found_rows, found_goals = spec._read_limits(path, path)
        except spec.SpecError as error:
            raise DatasheetError(str(error)) from None
        for corner in found_corners:
            if corner.name not in [known.name for known in corners]:
                corners.append(corner)
        for row in found_rows:
            _add_row(rows, row, "locked", path)
        for goal in found_goals:
            _add_goal(goals, goal)

    for path in configs:
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
            project_rows = sim.config_rows(path)
        except FileNotFoundError:
            raise DatasheetError(f"{path}: configuration not found") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: does not parse: {error}") from None
        except sim.SimError as error:
            raise DatasheetError(str(error)) from None
        for row in project_rows:
            _add_row(rows, row, "project", path)
        for index, entry in enumerate(data.get("goal", [])):
            try:
                _add_goal(goals, spec._locked_goal(path, path.name, index, entry))
            except spec.SpecError as error:
                raise DatasheetError(str(error)) from None

    # Locked rows ahead of the project's
    rows.sort(key=lambda pair: pair[1] != "locked")
    return Specification(corners=corners, rows=rows, goals=goals)


def margin(row, value):
    """Distance of value inside the row's limits, negative outside; None
    for a row without a limit."""
    margins = []
    if row.min is not None:
        margins.append(value - row.min)
    if row.max is not None:
        margins.append(row.max - value)
    return min(margins) if margins else None


def worst(row, values):
    """The value of least margin, the first of equal ones; None for a row
    without a limit."""
    if row.min is None and row.max is None:
        return None
    return min(values, key=lambda value: margin(row, value.value))


@dataclass(frozen=True)
class RowFigure:
    row: object
    kind: str
    values: list
    worst: Value | None
    margin: float | None
    failed_in: list


def row_figures(specification, runs):
    """The worst figure of every row over every run; a row that no run
    holds is an error."""
    found = []
    missing = []
    for row, kind in specification.rows:
        values = [value for run in runs for value in run.values if value.row == row.name]
        if not values:
            missing.append(row.name)
            continue
        for value in values:
            if value.unit != (row.unit or ""):
                raise DatasheetError(f"row {row.name} of {value.run} is in {value.unit!r}, "
                                     f"the specification gives {row.unit or 'no unit'}")
        chosen = worst(row, values)
        failed_in = [run.label for run in runs
                     if (run.item("spec", row.name) or {}).get("status") == "fail"]
        found.append(RowFigure(row, kind, values, chosen,
                               None if chosen is None else margin(row, chosen.value),
                               failed_in))
    if missing:
        raise DatasheetError(f"no run holds the rows {', '.join(missing)}; give the run "
                             "that checks them or leave out their limits file")
    return found


def goal_row(goal):
    return spec.Row(name=goal.figure, figure=goal.value, min=goal.min, max=goal.max)


def goal_figures(specification, runs):
    """Each goal with its figure of least margin over the runs."""
    found = []
    for goal in specification.goals:
        held = [Value(goal.figure, "", float(run.figures[goal.figure]), "", run.label)
                for run in runs if goal.figure in run.figures]
        if not held:
            raise DatasheetError(f"no run holds the goal {goal.figure}")
        chosen = worst(goal_row(goal), held) or held[0]
        found.append((goal, chosen, margin(goal_row(goal), chosen.value)))
    return found


# ---------------------------------------------------------------------------
# Tile size
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class TileSize:
    width_um: float
    height_um: float
    area_um2: float
    run: str

    @property
    def area_per_bit_um2(self):
        return self.area_um2 / BITS


def tile_size(runs):
    area, run = figure_of(runs, f"{TILE_CELL}.area_um2")
    item = run.item("lef", f"{TILE_CELL}/size")
    found = re.search(r"([\d.]+) by ([\d.]+) um", (item or {}).get("text", ""))
    if not found:
        raise DatasheetError(f"{run.folder}/report.json: no size of {TILE_CELL} in the lef check")
    width, height = float(found.group(1)), float(found.group(2))
    if not math.isclose(width * height, area, rel_tol=1e-3):
        raise DatasheetError(f"{run.folder}/report.json: {TILE_CELL} measures {width} by "
                             f"{height} um in the lef check but {area} um2 in LVS")
    return TileSize(width, height, area, run.label)


# ---------------------------------------------------------------------------
# Butterflies
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Butterfly:
    corner: str
    run: str
    snm_mv: float
    curves: dict        # name: (forward, backward)


def butterflies(runs, corners, bench, names, row):
    """Curves of bench at each corner where a run holds row, from the first
    run that holds it; a run without the files of its own value fails."""
    found = {}
    for run in runs:
        for corner in corners:
            value = next((value for value in run.values
                          if value.row == row and value.where == corner), None)
            if value is None:
                continue
            folder = run.folder / "spec" / bench / corner
            curves = {}
            for name in names:
                try:
                    curves[name] = (snm.read_wrdata(folder / f"{name}_forward.txt"),
                                    snm.read_wrdata(folder / f"{name}_backward.txt"))
                except snm.SnmError as error:
                    raise DatasheetError(f"{bench} butterfly of {run.label}: {error}") from None
            found.setdefault(corner, Butterfly(corner, run.label, value.value, curves))
    return [found[corner] for corner in corners if corner in found]


# ---------------------------------------------------------------------------
# Liberty views
# ---------------------------------------------------------------------------

LIBERTY_NAME = re.compile(rf"{TILE_CELL}_(\w+)\.lib")


def read_liberty(paths, corners):
    """Figures of each Liberty view by corner, with its label."""
    views = {}
    for path, label in paths:
        path = Path(path)
        found = LIBERTY_NAME.fullmatch(path.name)
        if not found:
            raise DatasheetError(f"{path}: expected a name of the form {TILE_CELL}_CORNER.lib")
        corner = found.group(1)
        if corner not in corners:
            raise DatasheetError(f"{path}: {corner} is not a corner of the specification")
        if corner in views:
            raise DatasheetError(f"{path}: a second Liberty view of {corner}")
        try:
            views[corner] = (liberty.read(path), label)
        except liberty.LibertyError as error:
            raise DatasheetError(str(error)) from None
    return {corner: views[corner] for corner in corners if corner in views}


def access_table(views):
    """Rows of load in fF and, for each corner, the rise and fall delay."""
    loads = None
    for corner, (figures, _) in views.items():
        these = [round(load * 1000, 6) for load in figures["loads_pf"]]
        if loads is not None and these != loads:
            raise DatasheetError(f"the Liberty view of {corner} has loads {these} fF, "
                                 f"the others {loads} fF")
        loads = these
    rows = []
    for index, load in enumerate(loads or []):
        rows.append((load, {corner: (figures["read"]["rise"]["delay_ns"][index],
                                     figures["read"]["fall"]["delay_ns"][index])
                            for corner, (figures, _) in views.items()}))
    return rows


def liberty_access(figures, load_ff):
    """Worse edge of the tile's read at load_ff, None beyond its table."""
    loads = figures["loads_pf"]
    load = load_ff / 1000
    if not loads[0] <= load <= loads[-1]:
        return None
    return max(liberty.interpolate(loads, figures["read"][edge]["delay_ns"], load)
               for edge in ("rise", "fall"))


def bench_access(runs):
    """The access bench's t50 by (corner, load in fF), with its run."""
    found = {}
    for run in runs:
        for value in run.values:
            if value.row != "read_access":
                continue
            match = re.fullmatch(r"(\S+) cload=([\d.]+)f", value.where)
            if not match:
                raise DatasheetError(f"{run.folder}: read_access at {value.where!r} "
                                     "names no corner and load")
            found.setdefault((match.group(1), float(match.group(2))), value)
    return found


# ---------------------------------------------------------------------------
# Waveform run
# ---------------------------------------------------------------------------

def _ns(value):
    return f"{value:g}n"


def _switch(name, node, changes):
    points = ["0 1"]
    for at, level in changes:
        points += [f"{_ns(at)} {1 - level}", f"{_ns(at + EDGE_NS)} {level}"]
    return f"{name:<6} {node:<5} 0 pwl({' '.join(points)})"


def read_starts():
    return [write + WRITE_PULSE_NS + READ_GAP_NS for write in READ_AFTER]


def waveform_deck():
    w, din = [], []
    for at, bit in WRITES:
        w += [(at, 1), (at + WRITE_PULSE_NS, 0)]
        din.append((at - 5.0, bit))

    r, control = [], []
    for start in read_starts():
        r += [(start, 1), (start + READ_NS, 0)]
        control += [(start - READ_GAP_NS, 0), (start + READ_NS + READ_GAP_NS, 1)]

    # Data_Out starts at the first old bit and turns to the next one as R
    # falls, while the switch is still open
    old = [1 - dict(WRITES)[write] for write in READ_AFTER]
    reset = [(start + READ_NS, bit) for start, bit in zip(read_starts(), old[1:])]

    lines = [
        "* waveform.sp  Writes of both edges and reads straight after, for the datasheet",
        "vvdd   vdd   0 {vdd}",
        libchar.pwl("vw", "w", 0, w),
        libchar.pwl("vwb", "wb", 1, [(at, 1 - level) for at, level in w]),
        libchar.pwl("vr", "r", 0, r),
        libchar.pwl("vrb", "rb", 1, [(at, 1 - level) for at, level in r]),
        libchar.pwl("vdin", "din", 0, din),
        "xdut   din dout w wb r rb vdd 0 sram10t",
        "",
        "* Data_Out holds the old bit until just before each read",
        "cload  dout  0 {dout_load}",
        libchar.pwl("vreset", "reset", old[0], reset),
        _switch("vctl", "ctl", control),
        "sreset dout reset ctl 0 reset_switch",
        ".model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12",
        "",
        ".control",
        f"tran {STEP_PS}p {_ns(STOP_NS)} 0 {STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waveform.txt {' '.join(WAVEFORM_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Waveform:
    time_ns: np.ndarray
    signals: dict
    vdd: float


def read_waveform(path, vdd):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: the waveform run wrote no data") from None
    header = lines[0].split() if lines else []
    if header[1:] != list(WAVEFORM_VECTORS):
        raise WaveformError(f"{path}: expected the columns time {' '.join(WAVEFORM_VECTORS)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 100:
        raise WaveformError(f"{path}: too few points or ragged rows")
    signals = {name: data[:, index + 1] for index, name in enumerate(WAVEFORM_SIGNALS)}
    return Waveform(data[:, 0] * 1e9, signals, vdd)


def simulate(netlist, corner, params, folder):
    """The waveform run on the extracted cell, one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "waveform.sp"
    deck.write_text(waveform_deck())
    (folder / "waveform.txt").unlink(missing_ok=True)
    try:
        batch.run(deck, [netlist], corner, folder, params)
    except batch.BatchError as error:
        raise WaveformError(str(error)) from None
    return read_waveform(folder / "waveform.txt", corner.vdd)


def crossing(time, values, level, after, rising):
    """First time after after at which values pass level in the given
    direction, linear between points."""
    start = int(np.searchsorted(time, after))
    above = values[start:] >= level if rising else values[start:] <= level
    hits = np.flatnonzero(above[1:] & ~above[:-1])
    if hits.size == 0:
        raise WaveformError(f"no {'rise' if rising else 'fall'} through {level:.3g} V "
                             f"after {after:g} ns in the waveform run")
    index = start + int(hits[0])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def write_times(waveform):
    """W at 50% to Q at 90% of its swing, for the write of each bit, in ns."""
    time, signals, vdd = waveform.time_ns, waveform.signals, waveform.vdd
    times = {}
    for bit, at in WRITE_OF.items():
        start = crossing(time, signals["w"], 0.5 * vdd, at - 1.0, True)
        level = WRITE_END * vdd if bit else (1 - WRITE_END) * vdd
        times[bit] = crossing(time, signals["q"], level, start, bool(bit)) - start
    return times


def read_times(waveform):
    """R at 50% to Data_Out at 50%, for the read that follows each write."""
    time, signals, vdd = waveform.time_ns, waveform.signals, waveform.vdd
    times = {}
    for start, write in zip(read_starts(), READ_AFTER):
        bit = dict(WRITES)[write]
        edge = crossing(time, signals["r"], 0.5 * vdd, start - 1.0, True)
        times[bit] = crossing(time, signals["dout"], 0.5 * vdd, edge, bool(bit)) - edge
    return times


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def _png(figure):
    buffer = io.BytesIO()
    # Without the Software key the same figures give the same bytes
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    _pyplot().close(figure)
    return buffer.getvalue()


def _grid(count):
    columns = min(count, 4)
    return (count + columns - 1) // columns, columns


def butterfly_plot(found, title, names):
    pyplot = _pyplot()
    rows, columns = _grid(len(found))
    figure, axes = pyplot.subplots(rows, columns, figsize=(3.2 * columns, 3.3 * rows + 0.5),
                                   squeeze=False)
    colours = ("tab:blue", "tab:orange")
    for axis, butterfly in zip(axes.flat, found):
        for colour, name in zip(colours, names):
            (q, qb_of_q), (qb, q_of_qb) = butterfly.curves[name]
            axis.plot(q, qb_of_q, color=colour, label=names[name])
            axis.plot(q_of_qb, qb, color=colour, linestyle="--")
        axis.set_title(f"{butterfly.corner}, {butterfly.snm_mv:.1f} mV\n{butterfly.run}",
                       fontsize=9)
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
        if len(names) > 1:
            axis.legend(fontsize=7, loc="upper right")
    for axis in list(axes.flat)[len(found):]:
        axis.set_visible(False)
    figure.suptitle(title)
    figure.tight_layout()
    return _png(figure)


def waveform_plot(waveform, window, traces, title):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(len(traces), 1, figsize=(9, 1.9 * len(traces) + 0.6),
                                   sharex=True)
    time = waveform.time_ns
    shown = (time >= window[0]) & (time <= window[1])
    for axis, names in zip(axes, traces):
        for name in names:
            axis.plot(time[shown], waveform.signals[name][shown], label=name.upper())
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, waveform.vdd * 1.1)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="center right")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(title)
    figure.tight_layout()
    return _png(figure)


def access_plot(table, bench, title):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(7.5, 5))
    corners = list(table[0][1]) if table else []
    bench_corners = list(dict.fromkeys(corner for corner, _ in bench))
    colours = {corner: f"C{index}"
               for index, corner in enumerate(dict.fromkeys(corners + bench_corners))}
    for corner in corners:
        loads = [load for load, _ in table]
        axis.plot(loads, [max(row[corner]) for _, row in table], marker="o",
                  color=colours[corner], label=f"tile, Liberty, {corner}")
    for corner in bench_corners:
        points = sorted((load, value.value) for (name, load), value in bench.items()
                        if name == corner)
        axis.plot(*zip(*points), marker="s", linestyle=":", color=colours[corner],
                  label=f"cell, access bench, {corner}")
    axis.plot([entry.load_ff for entry in TABLE_I], [entry.access_10t_ns for entry in TABLE_I],
              marker="^", color="grey", label="Table I, 10T at 90 nm")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("load on Data_Out (fF)")
    axis.set_ylabel("read access, worse edge (ns)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    return _png(figure)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def _number(value):
    return f"{value:.4g}"


def _table(head, rows, right=()):
    rule = ("---:" if index in right else "---" for index in range(len(head)))
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join(rule) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        if row.min == row.max:
            return f"exactly {_number(row.min)}{unit}"
        return f"{_number(row.min)} to {_number(row.max)}{unit}"
    if row.min is not None:
        return f"at least {_number(row.min)}{unit}"
    if row.max is not None:
        return f"at most {_number(row.max)}{unit}"
    return "none"


def _with_unit(value, unit):
    return f"{_number(value)} {unit}".rstrip()


def _gate_states(levels):
    states = []
    for gate, devices in GATES:
        on = False
        for name in devices:
            terminal = sizes.CONNECTIVITY[name].gate
            kind = sizes.expected_kind(name)
            on = on or (levels[terminal] == 1) == (kind == "nfet")
        states.append("on" if on else "off")
    return states


@dataclass
class Inputs:
    command: str
    design: dict            # cell: (Sizes, label)
    specification: Specification
    spec_labels: list
    runs: list
    views: dict             # corner: (figures, label)
    libs: list              # (path, label) of each Liberty view
    plots: str              # folder of the plots, beside the document
    netlist: tuple          # (path, label)
    vdd: float
    load_ff: float
    corner: object          # corner of the waveform run


@dataclass
class Results:
    rows: list
    goals: list
    areas: dict             # cell: (area in um2, run)
    tile: TileSize
    hold: list
    read: list
    access: list            # rows of access_table
    bench: dict             # bench_access
    waveform: Waveform | None = None
    write_ns: dict | None = None
    read_ns: dict | None = None


def _device_table(devices, cell):
    return _table(("Device", "Function", "Flavour", "W (um)", "L (um)"),
                  [(device.name, DEVICE_ROLES[cell][device.name], device.flavour,
                    f"{device.w:.2f}", f"{device.l:.2f}") for device in devices],
                  right=(3, 4))


def _design_section(inputs, results):
    cell, cell_label = inputs.design[sizes.CELL]
    area, area_run = results.areas[sizes.CELL]
    lines = [
        "## 1. Design",
        "",
        "The cell's devices are listed in the following table, from the sizes "
        f"file written by {cell_label}.",
        "",
    ]
    lines += _device_table(cell, sizes.CELL)
    lines += [
        "",
        f"The cell measures {area:.2f} um2 in the layout of the {area_run.label}. "
        "Its ports are listed in the following table, in the order of the subcircuit.",
        "",
    ]
    direction = {"in": "input", "out": "output", "inout": "supply"}
    lines += _table(("Port", "Direction", "Function"),
                    [(port, direction[sizes.PORT_DIRECTIONS[port]], CELL_PORTS[port])
                     for port in sizes.PORTS])
    return lines


def _operation_section(inputs, results):
    vdd = inputs.vdd
    lines = [
        "## 2. Operation",
        "",
        "W and R are asserted high, and WB and RB, their complements, are asserted low. "
        "The levels of each state and the transmission gates that they turn on are given "
        "in the following table.",
        "",
    ]
    lines += _table(("State", "W", "WB", "R", "RB") + tuple(gate for gate, _ in GATES),
                    [(state, *(levels[port] for port in ("W", "WB", "R", "RB")),
                      *_gate_states(levels)) for state, levels in STATES])
    lines += [
        "",
        "In hold, TH closes the loop of the two inverters and the cell is isolated from "
        "both data lines. In a write, TW drives Q from Data_In while TH is open. In a read, "
        "TR connects Q to Data_Out at full swing, so the cell needs no precharge and no "
        "sense amplifier, and the loop stays closed.",
        "",
        "The operating contract is given in the following table. All times are taken at "
        "50% of vdd.",
        "",
    ]
    lines += _table(("Parameter", "Value"), [
        ("Supply vdd", f"{vdd:g} V. No other supply is characterised, and at "
                       f"{LOW_SUPPLY_V:g} V, sf and -40 C, a read of a 1 into 50 fF was seen "
                       "not to settle."),
        ("W asserted (width of the write pulse)", f"exactly {WRITE_PULSE_NS:.1f} ns"),
        ("W falling to R rising", f"at least {READ_GAP_NS:.1f} ns"),
        ("Input edges (W, WB, R, RB, DIN)", f"straight ramps of {EDGE_NS:g} ns, 0 to 100%, to "
                                            "which every figure of this datasheet and of the "
                                            "Liberty views refers"),
        ("Data_Out load of the cell's benches and waveform run", f"{inputs.load_ff:g} fF"),
    ])
    if inputs.views:
        lines += [
            "",
            "The tile's characterised constraints are given in the following table for each "
            "corner, from its Liberty views. Setup and hold of DIN are taken to W falling, "
            "and each is given for the edge of DIN that it constrains, as in Liberty. A hold "
            "of a rising DIN therefore applies after a 0 is written, and a negative hold lets "
            "Data_In change before W falls. The least width of W is the shortest pulse that "
            "wrote both bits in the characterisation, and the contract still holds W at "
            f"exactly {WRITE_PULSE_NS:.1f} ns.",
            "",
        ]
        lines += _table(("Corner", "Setup, DIN rising (ns)", "Setup, DIN falling (ns)",
                         "Hold, DIN rising (ns)", "Hold, DIN falling (ns)",
                         "Least W width (ns)", "Liberty view"),
                        [(corner, f"{figures['setup']['rise']:.3f}",
                          f"{figures['setup']['fall']:.3f}", f"{figures['hold']['rise']:.3f}",
                          f"{figures['hold']['fall']:.3f}", f"{figures['width']:.3f}", label)
                         for corner, (figures, label) in inputs.views.items()],
                        right=(1, 2, 3, 4, 5))
        lines += ["", SLOW_EDGES]

    netlist, netlist_label = inputs.netlist
    bench = value_at(inputs.runs, "write_time", inputs.corner.name)
    comparison = ""
    if bench is not None:
        comparison = (f" The write bench of the {bench.run} gives "
                      f"{bench.value:.3f} ns for the worse edge at {inputs.corner.name}.")
    lines += [
        "",
        f"A write of each bit and a read straight after it are shown in Figures 1 and 2, "
        f"from an ngspice run of the extracted cell ({netlist_label}) at "
        f"{inputs.corner.name}, {inputs.corner.temp:g} C and {vdd:g} V, made by this "
        f"generator with {inputs.load_ff:g} fF on Data_Out. W is asserted for "
        f"{WRITE_PULSE_NS:.1f} ns and R rises {READ_GAP_NS:.1f} ns after W falls, with "
        "Data_Out held at the old bit until then. In that run Q reaches 90% of its swing "
        f"{results.write_ns[1]:.3f} ns after W rises in the write of a 1 and "
        f"{results.write_ns[0]:.3f} ns after it in the write of a 0.{comparison} "
        "Data_Out crosses 50% of vdd "
        f"{results.read_ns[1]:.2f} ns after R rises in the read of a 1 and "
        f"{results.read_ns[0]:.2f} ns after it in the read of a 0.",
        "",
        f"![Figure 1]({inputs.plots}/write.png)",
        "",
        f"Figure 1. Writes of a 1 and a 0 at {inputs.corner.name} (waveform run of this "
        "generator).",
        "",
        f"![Figure 2]({inputs.plots}/read.png)",
        "",
        f"Figure 2. A write and a read straight after it, of a 1 and then of a 0, at "
        f"{inputs.corner.name} into {inputs.load_ff:g} fF (waveform run of this generator).",
    ]
    return lines


def _tile_section(inputs, results):
    tile = results.tile
    lines = [
        "## 3. The 8x8 Tile",
        "",
        f"The tile {TILE_CELL} holds {BITS} copies of the cell, placed by mirroring alone, "
        "so neighbours share rails, supply strips and data lines and every edge of the tile "
        f"is a VSS edge of a cell. It measures {tile.width_um:.2f} by {tile.height_um:.2f} um "
        f"({tile.area_um2:.1f} um2), which is {tile.area_per_bit_um2:.2f} um2 a bit, in the "
        f"layout of the {tile.run}. Column lines are pinned at their {PIN_LENGTH:g} um ends "
        "on the top and bottom edges and row lines on the left and right edges. The ports "
        "are listed in the following table, in the order of the subcircuit.",
        "",
    ]
    rows = []
    for port in ARRAY_PORTS[sizes.CELL]:
        if port.role == "supply":
            rows.append((port.name, "supply", "met1, met2", TILE_PORTS[port.name]))
        else:
            rows.append((f"{port.name}0 to {port.name}{TILE - 1}", port.direction, port.layer,
                         TILE_PORTS[port.name]))
    lines += _table(("Port", "Direction", "Layer", "Function"), rows)

    pattern_rows = []
    for corner in [corner.name for corner in inputs.specification.corners]:
        figures = [value_at(inputs.runs, row, corner)
                   for row in ("pattern_errors", "pattern_bits_read", "pattern_read_settle")]
        if all(figure is not None for figure in figures):
            pattern_rows.append((corner, _number(figures[0].value), _number(figures[1].value),
                                 f"{figures[2].value:.1f}", figures[0].run))
    if pattern_rows:
        lines += [
            "",
            "The tile's pattern test writes ten patterns into the eight rows and reads them "
            "back in one transient. Its figures at each corner are given in the following "
            "table, where the slowest read is taken from R at 50% to Data_Out entering the "
            "band of its bit.",
            "",
        ]
        lines += _table(("Corner", "Errors", "Bits read", "Slowest read (ns)", "Run"),
                        pattern_rows, right=(1, 2, 3))
    return lines


def _spec_rows(figures):
    rows = []
    for figure in figures:
        row = figure.row
        if figure.worst is None:
            least = min(figure.values, key=lambda value: value.value)
            greatest = max(figure.values, key=lambda value: value.value)
            if least.value == greatest.value:
                shown, where, run = _with_unit(least.value, row.unit or ""), least.where, least.run
            else:
                shown = (f"{_with_unit(least.value, row.unit or '')} to "
                         f"{_with_unit(greatest.value, row.unit or '')}")
                where = f"{least.where} to {greatest.where}"
                runs = dict.fromkeys((least.run, greatest.run))
                run = ", ".join(runs)
            rows.append((row.name, figure.kind, _limit(row), shown, where, run, "",
                         "measured"))
            continue
        status = "met" if figure.margin >= 0 else "missed"
        if figure.failed_in:
            status = f"failed in {', '.join(figure.failed_in)}"
        rows.append((row.name, figure.kind, _limit(row),
                     _with_unit(figure.worst.value, row.unit or ""), figure.worst.where,
                     figure.worst.run, _with_unit(figure.margin, row.unit or ""), status))
    return rows


def _specification_section(inputs, results):
    binding = [figure for figure in results.rows if not figure.row.stretch]
    stretch = [figure for figure in results.rows if figure.row.stretch]
    head = ("Row", "Set", "Limit", "Worst figure", "Where", "Run", "Margin", "Status")
    lines = [
        "## 4. Specification",
        "",
        "Every row of the specification is judged on the extracted netlists by signoff. The "
        "locked rows come from the shared specification and the project's rows from its own "
        "signoff configurations. A row's worst figure is the one of least margin over every "
        "corner and sample of the runs in section 8, and a positive margin lies inside the "
        "limit. The binding rows are given in the following table.",
        "",
    ]
    lines += _table(head, _spec_rows(binding), right=(3, 6))
    lines += [
        "",
        "The stretch rows gate nothing and are given in the following table. A row without "
        "a limit shows the range of its figures.",
        "",
    ]
    lines += _table(head, _spec_rows(stretch), right=(3, 6))
    if results.goals:
        lines += [
            "",
            "The goals are figures that signoff derives from the rows, and are given in the "
            "following table.",
            "",
        ]
        goal_rows = []
        for goal, chosen, distance in results.goals:
            goal_rows.append((goal.figure, goal.value, _limit(goal_row(goal)),
                              _number(chosen.value), chosen.run,
                              "" if distance is None else _number(distance),
                              "" if distance is None else ("met" if distance >= 0 else "missed")))
        lines += _table(("Goal", "Value of", "Limit", "Figure", "Run", "Margin", "Status"),
                        goal_rows, right=(3, 5))
    return lines


def _stability_section(inputs, results):
    return [
        "## 5. Stability",
        "",
        "The hold butterflies at each corner are shown in Figure 3 and the read "
        "butterflies in Figure 4, as the hold and read benches of signoff wrote them. The "
        "solid curve is the transfer of inverter 1 from Q to QB and the dashed curve that "
        "of the loop through inverter 2 and TH, from QB to Q. The read butterflies are "
        "taken with R asserted and Data_Out held at vdd and at 0 V, and the figure given "
        "for each corner is the smallest lobe of the two butterflies.",
        "",
        f"![Figure 3]({inputs.plots}/hold_butterflies.png)",
        "",
        "Figure 3. Hold butterflies of the extracted cell, with the hold SNM of each corner "
        f"({_runs_of(results.hold)}).",
        "",
        f"![Figure 4]({inputs.plots}/read_butterflies.png)",
        "",
        "Figure 4. Read butterflies of the extracted cell, Data_Out at vdd and at 0 V, with "
        f"the read SNM of each corner ({_runs_of(results.read)}).",
    ]


def _runs_of(found):
    by_run = {}
    for butterfly in found:
        by_run.setdefault(butterfly.run, []).append(butterfly.corner)
    return "; ".join(f"{run} at {', '.join(corners)}" for run, corners in by_run.items())


def _access_section(inputs, results):
    lines = ["## 6. Read Access", ""]
    table = results.access
    corners = list(inputs.views)
    if table:
        labels = ", ".join(dict.fromkeys(label for _, label in inputs.views.values()))
        lines += [
            "The read delay of the tile, from R at 50% to Data_Out at 50%, is given in the "
            f"following table against the load on Data_Out, from its Liberty views ({labels}). "
            "Each figure is the slowest column of a word whose neighbouring columns differ, "
            "read just after a read of the inverse word on another row. Data_Out floats "
            "between reads, and the end of that read leaves it past the other rail, so the "
            "read starts from there.",
            "",
        ]
        head = ["Load (fF)"]
        for corner in corners:
            head += [f"{corner} rise (ns)", f"{corner} fall (ns)"]
        rows = []
        for load, delays in table:
            cells = [_number(load)]
            for corner in corners:
                cells += [f"{delays[corner][0]:.2f}", f"{delays[corner][1]:.2f}"]
            rows.append(cells)
        lines += _table(head, rows, right=tuple(range(len(head))))

    bench = results.bench
    bench_corners = list(dict.fromkeys(corner for corner, _ in bench))
    runs = ", ".join(dict.fromkeys(value.run for value in bench.values()))
    lines += [
        "",
        f"The reference paper, \"{REFERENCE_TITLE}\", gives the access time of its 10T and 6T "
        "cells in Table I for loads of 250 to 1000 fF, simulated at 90 nm with HSPICE. Those "
        "figures are compared here and are never limits. The following table sets them beside "
        "the worse edge of the access bench on the extracted cell and of the tile's Liberty, "
        "in ns. The Liberty gives no figure beyond the largest load of its table.",
        "",
    ]
    head = ["Source", "Corner"] + [f"{_number(entry.load_ff)} fF" for entry in TABLE_I]
    rows = [("Table I, 6T at 90 nm", "", *(_number(entry.access_6t_ns) for entry in TABLE_I)),
            ("Table I, 10T at 90 nm", "", *(_number(entry.access_10t_ns) for entry in TABLE_I))]
    for corner in bench_corners:
        values = [bench.get((corner, float(entry.load_ff))) for entry in TABLE_I]
        source = next(value.run for value in values if value is not None)
        rows.append((f"cell, access bench, {source}", corner,
                     *("" if value is None else f"{value.value:.1f}" for value in values)))
    for corner in corners:
        figures, label = inputs.views[corner]
        delays = [liberty_access(figures, entry.load_ff) for entry in TABLE_I]
        rows.append((f"tile, Liberty, {label}", corner,
                     *("" if delay is None else f"{delay:.1f}" for delay in delays)))
    lines += _table(head, rows, right=tuple(range(2, len(head))))

    corner = inputs.corner.name
    ratios = [bench[(corner, float(entry.load_ff))].value / entry.access_10t_ns
              for entry in TABLE_I if (corner, float(entry.load_ff)) in bench]
    read_nfet = inputs.design[sizes.CELL][0]["MNR"]
    comparison = ""
    if ratios:
        comparison = (
            f"At {corner} the cell's read takes {min(ratios):.0f} to {max(ratios):.0f} times "
            f"as long as the 10T figures of Table I. Its read nfet MNR is {read_nfet.l:.2f} um "
            "long for read stability, and the paper's cell was simulated at 90 nm. ")
    shares = []
    for corner_name in corners:
        for entry in TABLE_I:
            delay = liberty_access(inputs.views[corner_name][0], entry.load_ff)
            cell_value = bench.get((corner_name, float(entry.load_ff)))
            if delay is not None and cell_value is not None:
                shares.append((delay / cell_value.value - 1) * 100)
    if shares:
        comparison += (f"Where both give a figure, the tile reads {min(shares):.1f}% to "
                       f"{max(shares):.1f}% slower than the lone cell. ")
    lines += [
        "",
        f"{comparison}Read access against load is shown in Figure 5.",
        "",
        f"![Figure 5]({inputs.plots}/read_access.png)",
        "",
        f"Figure 5. Read access against load: the tile from its Liberty views, the cell from "
        f"the access bench ({runs}) and Table I of the reference paper.",
    ]
    return lines


def _peer_section(inputs, results):
    peer, peer_label = inputs.design[sizes.PEER_CELL]
    cell, _ = inputs.design[sizes.CELL]
    area_10t, run_10t = results.areas[sizes.CELL]
    area_6t, run_6t = results.areas[sizes.PEER_CELL]

    def extreme(name, least):
        values = [value for run in inputs.runs for value in run.values if value.row == name]
        if not values:
            return "not simulated"
        chosen = (min if least else max)(values, key=lambda value: value.value)
        return f"{_with_unit(chosen.value, chosen.unit)} at {chosen.where} ({chosen.run})"

    def at(name, corner):
        value = value_at(inputs.runs, name, corner)
        return "not simulated" if value is None else \
            f"{_with_unit(value.value, value.unit)} ({value.run})"

    gate_10t = sum(device.w * device.l for device in cell)
    gate_6t = sum(device.w * device.l for device in peer)
    lines = [
        "## 7. The 6T Peer",
        "",
        "The peer sram6t has two cross-coupled inverters and two nfet access devices, drawn "
        "to the same rules and seam margins as the 10T cell. Its devices are listed in the "
        f"following table, from the sizes file written by {peer_label}.",
        "",
    ]
    lines += _device_table(peer, sizes.PEER_CELL)
    lines += [
        "",
        "The two cells are compared in the following table, with the figures of each run "
        "that holds them. The 6T cell's hold SNM and leakage are simulated by no bench.",
        "",
    ]
    lines += _table(("Figure", "sram10t", "sram6t"), [
        ("Devices", len(cell.devices), len(peer.devices)),
        ("Total gate area W x L (um2)", f"{gate_10t:.3f}", f"{gate_6t:.3f}"),
        ("Cell area (um2)", f"{area_10t:.2f} ({run_10t.label})", f"{area_6t:.2f} ({run_6t.label})"),
        ("Least hold SNM", extreme("hold_snm", True), "not simulated"),
        ("Least read SNM", extreme("read_snm", True), extreme("peer_read_snm", True)),
        ("Hold leakage at tt", at("hold_leakage", "tt"), "not simulated"),
        ("Hold leakage at ff_hot", at("hold_leakage_hot", "ff_hot"), "not simulated"),
        ("Leakage in Table I of the reference paper, 90 nm",
         f"{min(entry.leakage_10t_na for entry in TABLE_I):.2f} to "
         f"{max(entry.leakage_10t_na for entry in TABLE_I):.2f} nA",
         f"{min(entry.leakage_6t_na for entry in TABLE_I):.2f} to "
         f"{max(entry.leakage_6t_na for entry in TABLE_I):.2f} nA"),
    ])
    corners = [corner.name for corner in inputs.specification.corners]
    snm_rows = []
    for corner in corners:
        ten = value_at(inputs.runs, "read_snm", corner)
        six = value_at(inputs.runs, "peer_read_snm", corner)
        if ten is None and six is None:
            continue
        runs = dict.fromkeys(value.run for value in (ten, six) if value is not None)
        snm_rows.append((corner, "" if ten is None else f"{ten.value:.1f}",
                         "" if six is None else f"{six.value:.1f}", ", ".join(runs)))
    lines += [
        "",
        "The read SNM of both cells at each corner is given in the following table. The 10T "
        "figure is the smallest lobe of its two read butterflies, and the 6T figure is the "
        "usual read butterfly with WL asserted and both bit lines at vdd.",
        "",
    ]
    lines += _table(("Corner", "sram10t read SNM (mV)", "sram6t read SNM (mV)", "Run"),
                    snm_rows, right=(1, 2))
    return lines


def _sources_section(inputs):
    lines = [
        "## 8. Sources",
        "",
        "The signoff runs that the figures come from are listed in the following table, "
        "with their verdicts. A verdict of OPEN means that every failed item stands on the "
        "pending list.",
        "",
    ]
    rows = []
    for run in inputs.runs:
        open_checks = [name for name, check in run.checks.items()
                       if isinstance(check, dict) and check.get("status") not in ("pass", "n/a")]
        corners = [corner.name for corner in inputs.specification.corners
                   if any(value.where == corner.name for value in run.values)]
        rows.append((run.label, f"`{run.folder}`", f"SIGNOFF {run.verdict}",
                     ", ".join(open_checks) or "none", ", ".join(corners), run.version))
    lines += _table(("Run", "Folder", "Verdict", "Open checks", "Corners", "signoff version"), rows)
    lines += [
        "",
        "The other inputs are listed in the following table.",
        "",
    ]
    rows = [(f"`{design.path}`", label) for design, label in inputs.design.values()]
    rows += [(f"`{path}`", label) for path, label in inputs.spec_labels]
    rows += [(f"`{path}`", label) for path, label in inputs.libs]
    rows.append((f"`{inputs.netlist[0]}`", inputs.netlist[1]))
    lines += _table(("File", "Made by"), rows)
    return lines


def document(inputs, results):
    lines = [
        f"<!-- Generated by {GENERATOR} with: {inputs.command} -->",
        "",
        "# sram10t Datasheet",
        "",
        f"sram10t is a 10T transmission-gate SRAM bitcell on SKY130 at {inputs.vdd:g} V, the "
        f"cell of section III of \"{REFERENCE_TITLE}\". Two inverters hold the bit, a hold "
        "gate (TH) closes their loop in hold and read, a write gate (TW) drives Q from "
        "Data_In, and a read gate (TR) connects Q to Data_Out at full swing. It is placed "
        f"in an 8x8 tile, {TILE_CELL}, and compared with a logic-rule 6T cell, sram6t.",
        "",
    ]
    for section in (_design_section, _operation_section, _tile_section,
                    _specification_section, _stability_section, _access_section,
                    _peer_section):
        lines += section(inputs, results) + [""]
    lines += _sources_section(inputs)
    return "\n".join(lines) + "\n"


def plots(inputs, results):
    """PNG bytes of every plot by file name."""
    corner = inputs.corner.name
    return {
        "hold_butterflies.png": butterfly_plot(
            results.hold, "Hold butterflies, extracted sram10t", {"hold": "hold"}),
        "read_butterflies.png": butterfly_plot(
            results.read, "Read butterflies, extracted sram10t",
            {"read_high": "Data_Out at vdd", "read_low": "Data_Out at 0 V"}),
        "write.png": waveform_plot(
            results.waveform, (8.0, 24.0), (("w", "din"), ("q", "qb", "x")),
            f"Writes of a 1 and a 0, extracted sram10t at {corner} (waveform run)"),
        "read.png": waveform_plot(
            results.waveform, (28.0, read_starts()[-1] + READ_NS + 2.0),
            (("w", "r"), ("q", "dout")),
            f"Reads after writes, {inputs.load_ff:g} fF on Data_Out, {corner} (waveform run)"),
        "read_access.png": access_plot(
            results.access, results.bench,
            "Read access: tile Liberty, cell access bench, reference Table I"),
    }


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

def read_inputs(command, sizes_files, limits, configs, runs, libs, netlist, conditions,
                plots="datasheet", corner_name="tt"):
    """Every input read and checked, before anything is simulated or written."""
    design = {}
    for path, label in sizes_files:
        try:
            loaded = sizes.load(path)
        except sizes.SizesError as error:
            raise DatasheetError(str(error)) from None
        if loaded.cell in design:
            raise DatasheetError(f"{path}: a second sizes file of {loaded.cell}")
        design[loaded.cell] = (loaded, label)
    for cell in (sizes.CELL, sizes.PEER_CELL):
        if cell not in design:
            raise DatasheetError(f"no sizes file of {cell} is given")

    if not limits or not configs:
        raise DatasheetError("give at least one locked limits file and one signoff "
                             "configuration")
    specification = read_specification([path for path, _ in limits],
                                       [path for path, _ in configs])
    corner_names = [corner.name for corner in specification.corners]
    read_runs = [read_run(folder, label) for folder, label in runs]
    if not read_runs:
        raise DatasheetError("no signoff run is given")
    views = read_liberty(libs, corner_names)
    if not views:
        raise DatasheetError("no Liberty view is given")

    netlist_path, netlist_label = netlist
    if not Path(netlist_path).is_file():
        raise DatasheetError(f"{netlist_path}: extracted netlist not found; "
                             "signoff extract writes it")
    if not re.search(rf"^\.subckt\s+{sizes.CELL}\s", Path(netlist_path).read_text(),
                     re.MULTILINE | re.IGNORECASE):
        raise DatasheetError(f"{netlist_path}: no subcircuit {sizes.CELL}")

    corner = next((corner for corner in conditions.corners if corner.name == corner_name), None)
    if corner is None:
        raise DatasheetError(f"{corner_name}: not a corner of the spec file")
    return Inputs(command=command, design=design, specification=specification,
                  spec_labels=list(limits) + list(configs), runs=read_runs, views=views,
                  libs=list(libs), plots=plots, netlist=(netlist_path, netlist_label),
                  vdd=conditions.vdd, load_ff=conditions.data_out_load_ff, corner=corner)


def gather(inputs):
    """Every figure that the runs and views give, checked, ahead of the
    waveform run."""
    corners = [corner.name for corner in inputs.specification.corners]
    hold = butterflies(inputs.runs, corners, "hold", ("hold",), "hold_snm")
    read = butterflies(inputs.runs, corners, "read", ("read_high", "read_low"), "read_snm")
    if not hold or not read:
        raise DatasheetError("no run holds the hold and read butterflies")
    areas = {}
    for cell in (sizes.CELL, sizes.PEER_CELL):
        area, run = figure_of(inputs.runs, f"{cell}.area_um2")
        areas[cell] = (area, run)
    return Results(rows=row_figures(inputs.specification, inputs.runs),
                   goals=goal_figures(inputs.specification, inputs.runs), areas=areas,
                   tile=tile_size(inputs.runs), hold=hold, read=read,
                   access=access_table(inputs.views), bench=bench_access(inputs.runs))


def build(inputs, params, work):
    """The figures of the runs and of the generator's own waveform run."""
    results = gather(inputs)
    results.waveform = simulate(inputs.netlist[0], inputs.corner, params, Path(work))
    results.write_ns = write_times(results.waveform)
    results.read_ns = read_times(results.waveform)
    return results
