# ---------------------------------------------------------------------------
# study.py  Hot hold leakage study of the 10T bitcell
# ---------------------------------------------------------------------------

import dataclasses
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import params, sim, sizes
from . import size as sizing

GENERATOR = "alybitsizer.study"
HOT_ROW = "hold_leakage_hot"

# MP1, MP2 and MPW each see the full supply in some hold state, so the
# attempts put the standard pfet in all three. The first keeps the given W,
# and the others widen the three devices to the W given here.
HOLD_PFETS = ("MP1", "MP2", "MPW")
STANDARD_PFET = "pfet_01v8"
WIDTHS_UM = (None, 1.2, 1.7)

# Rows of the attempts' table, and the benches that feed them
TABLE_ROWS = ("hold_leakage_hot", "hold_leakage", "write_time", "read_no_flip", "hold_snm",
              "cell_area")
BENCHES = ("leakage", "write", "read_disturb", "hold")

# Settling band of the write bench, and the swing that a read of the
# read_disturb bench must reach, as fractions of vdd
WRITE_BAND = 0.1
READ_TOP = 0.9
READ_BOTTOM = 0.1


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Attempts
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Attempt:
    name: str
    about: str
    devices: dict


def attempts(devices):
    """The given sizes, then the three attempts derived from them."""
    missing = [name for name in HOLD_PFETS if name not in devices]
    if missing:
        raise StudyError(f"{', '.join(missing)}: not in the sizes given")

    found = [Attempt("given", "the sizes given", dict(devices))]
    for number, width in enumerate(WIDTHS_UM, start=1):
        changed = dict(devices)
        for name in HOLD_PFETS:
            device = devices[name]
            # A device already wider than the target keeps its W
            w = device.w if width is None else max(device.w, width)
            changed[name] = dataclasses.replace(device, flavour=STANDARD_PFET, w=round(w, 2))
        if width is None:
            about = f"MP1, MP2 and MPW as {STANDARD_PFET} at the given W and L"
        else:
            about = f"as attempt 1, with MP1, MP2 and MPW widened to {width:g} um"
        found.append(Attempt(str(number), about, changed))
    return found


def sizes_files(found, stem, sizes_name, command):
    """Text of each attempt's sizes file, by file name."""
    files = {}
    for attempt in found:
        if attempt.name == "given":
            continue
        header = [f"Written by {GENERATOR} with: {command}",
                  f"Attempt {attempt.name} of the hot hold leakage study, derived from "
                  f"{sizes_name}:",
                  f"{attempt.about}."]
        name = f"{stem}_attempt_{attempt.name}.sizes.yaml"
        files[name] = sim.render_sizes(attempt.devices, header, file_name=name)
    return files


# ---------------------------------------------------------------------------
# Hand stage with the hot row binding
# ---------------------------------------------------------------------------

def binding_spec(conditions):
    """The spec with hold_leakage_hot binding and every other row as given."""
    if not any(row.name == HOT_ROW for row in conditions.rows):
        raise StudyError(f"{HOT_ROW}: no such row in {conditions.limits_path}")
    rows = [dataclasses.replace(row, stretch=False) if row.name == HOT_ROW else row
            for row in conditions.rows]
    return dataclasses.replace(conditions, rows=rows)


def hand_problem(conditions, fits, config, folder, command, workers):
    """The sizer's problem, as the size command builds it, with the hot row binding."""
    binding = binding_spec(conditions)
    return sizing.Problem(spec=binding, fits=fits,
                          space=sizing.make_space(sizes.CELL, binding.flavours),
                          bench_list=sim.benches(config),
                          extra_rows=tuple(sim.config_rows(config)),
                          folder=Path(folder), command=command, workers=workers)


@dataclass(frozen=True)
class Conflict:
    candidates: int
    feasible: int
    report: str          # the sizer's error, empty where a candidate met every row
    seconds: float


def conflict(problem, settings, report=None):
    """The sizer's hand stage on the problem, and its report where no candidate met every row."""
    started = time.monotonic()
    ranked = sizing.hand_ranked(problem, settings, report=report)
    feasible = sum(1 for result in ranked if result.feasible)
    text = "" if feasible else sizing.infeasible_report(ranked)
    return Conflict(len(ranked), feasible, text, time.monotonic() - started)


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

class Runner:
    """Bench runs of one attempt on its schematic netlist in ngspice."""

    def __init__(self, conditions, bench_list, workers, command):
        self.benches = {bench.name: bench for bench in bench_list}
        missing = [name for name in BENCHES if name not in self.benches]
        if missing:
            raise StudyError(f"benches {', '.join(missing)} are not listed in the configuration")
        self.params = params.bench_params(conditions)
        self.workers = max(1, workers)
        self.command = command

    def __call__(self, devices, runs, folder):
        folder = Path(folder)
        netlist_path = sim.build_netlist(devices, folder, self.command)
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {(bench, corner.name): pool.submit(
                           sim.run_bench, self.benches[bench], netlist_path, corner,
                           folder / f"{bench}_{corner.name}", params=self.params)
                       for bench, corner in runs}
            return {found: future.result().figures for found, future in futures.items()}


def _rows(conditions):
    found = {row.name: row for row in conditions.rows}
    missing = [name for name in TABLE_ROWS if name not in found]
    if missing:
        raise StudyError(f"rows {', '.join(missing)} are not in {conditions.limits_path}")
    return found


def _corners(conditions, row):
    if not row.corners:
        return list(conditions.corners)
    found = [corner for corner in conditions.corners if corner.name in row.corners]
    if len(found) != len(row.corners):
        raise StudyError(f"{row.name}: corners {', '.join(row.corners)} are not all in the spec")
    return found


def plan(conditions):
    """The (bench, corner) runs that one attempt needs."""
    rows = _rows(conditions)
    runs = []
    for name in ("hold_leakage", HOT_ROW):
        runs += [("leakage", corner) for corner in _corners(conditions, rows[name])]
    for bench in ("write", "read_disturb", "hold"):
        runs += [(bench, corner) for corner in conditions.corners]
    return list(dict.fromkeys(runs))


@dataclass
class Measured:
    attempt: Attempt
    figures: dict        # bench figures by (bench, corner name)
    area: float


def measure(found, conditions, runner, folder, report=None):
    """Every attempt's bench figures and cell area; returns (list, run count, seconds)."""
    report = report or sizing.progress
    runs = plan(conditions)
    started = time.monotonic()
    measured = []
    for attempt in found:
        tag = "given" if attempt.name == "given" else f"attempt_{attempt.name}"
        try:
            figures = runner(attempt.devices, runs, Path(folder) / tag)
        except sim.SimError as error:
            raise StudyError(f"attempt {attempt.name}: {error}") from None
        measured.append(Measured(attempt, figures, sizing.cell_area(attempt.devices)))
        report(f"study: attempt {attempt.name}, {len(runs)} ngspice runs")
    return measured, len(runs) * len(found), time.monotonic() - started


# ---------------------------------------------------------------------------
# Figures of the table
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    text: str
    met: bool


def _bound(row):
    if row.max is not None:
        return f"at most {row.max:g}"
    return f"at least {row.min:g}"


def _leakage(entry, corner, row):
    figures = entry.figures.get(("leakage", corner.name), {})
    if "ileak_na" in figures:
        value = figures["ileak_na"]
        return Cell(f"{value:.3g}", value <= row.max)
    if figures.get("lost", 0) > 0:
        return Cell("bit lost", False)
    return Cell("no figure", False)


def _write(entry, conditions, edge, row):
    values = {corner.name: entry.figures.get(("write", corner.name), {}).get(
                  f"t90_write{edge}_ns")
              for corner in conditions.corners}
    reached = {name: value for name, value in values.items() if value is not None}
    short = [name for name in values if name not in reached]
    parts = []
    if reached:
        corner, value = max(reached.items(), key=lambda item: item[1])
        parts.append(f"{value:.3f} at {corner}")
    if short:
        parts.append("not reached at " + ", ".join(short))
    met = not short and max(reached.values()) <= row.max
    return Cell("; ".join(parts), met)


def _unsettled(entry, conditions):
    """The bits that the write bench found unsettled, as (bit, corner name)."""
    found = []
    for corner in conditions.corners:
        figures = entry.figures.get(("write", corner.name), {})
        band = WRITE_BAND * corner.vdd
        bits = []
        for bit, rail in ((1, corner.vdd), (0, 0.0)):
            held = figures.get(f"held{bit}")
            x_held = figures.get(f"x_held{bit}")
            if held is None or x_held is None or abs(held - rail) >= band \
                    or abs(x_held - held) >= band:
                bits.append(bit)
        # The bench's own count must agree, or its settling rule has changed
        count = figures.get("unsettled_bits")
        if count is not None and count != len(bits):
            raise StudyError(f"attempt {entry.attempt.name}: write at {corner.name}: "
                             f"unsettled_bits {count:g} disagrees with the held levels "
                             f"({len(bits)})")
        found += [(bit, corner.name) for bit in bits]
    return found


def _lost_after_write(entry, conditions):
    return [corner.name for corner in conditions.corners
            if entry.figures.get(("write", corner.name), {}).get("read_after_write_flips", 1)
            != 0]


def _flips(entry, corner, row):
    figures = entry.figures.get(("read_disturb", corner.name), {})
    if "flips" in figures:
        value = figures["flips"]
        return Cell(f"{value:g}", value <= row.max)
    if figures.get("reads_short", 0) > 0:
        # The value whose reads fell short, and Q after its reads
        parts = []
        if figures.get("dout1_min_mv", math.inf) < 1000 * READ_TOP * corner.vdd:
            levels = [figures.get(f"q1_{number}_v") for number in range(1, 17)]
            parts.append(_short("1", min, levels))
        if figures.get("dout0_max_mv", -math.inf) > 1000 * READ_BOTTOM * corner.vdd:
            levels = [figures.get(f"q0_{number}_v") for number in range(1, 17)]
            parts.append(_short("0", max, levels))
        return Cell("; ".join(parts) or "short read", False)
    return Cell("no figure", False)


def _short(bit, pick, levels):
    levels = [level for level in levels if level is not None]
    if not levels:
        return f"reads of a {bit} short"
    # Adding 0.0 turns a rounded -0.0 into 0.0
    return f"reads of a {bit} short, Q {round(pick(levels), 2) + 0.0:.2f} V"


def _hold_snm(entry, conditions, row):
    values = {corner.name: entry.figures.get(("hold", corner.name), {}).get("snm_mv")
              for corner in conditions.corners}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        return Cell("no figure at " + ", ".join(missing), False)
    corner, value = min(values.items(), key=lambda item: item[1])
    return Cell(f"{value:.1f} at {corner}", value >= row.min)


@dataclass(frozen=True)
class Line:
    attempt: Attempt
    hot: Cell
    leakage: Cell
    write1: Cell
    write0: Cell
    unsettled: list      # (bit, corner name)
    lost_after_write: list
    hold_snm: Cell
    area: Cell
    flips: dict          # Cell by corner name

    @property
    def missed(self):
        found = []
        if not self.hot.met:
            found.append(HOT_ROW)
        if not self.leakage.met:
            found.append("hold_leakage")
        if not (self.write1.met and self.write0.met) or self.unsettled:
            found.append("write_time")
        if self.lost_after_write:
            found.append("read_after_write")
        if not all(cell.met for cell in self.flips.values()):
            found.append("read_no_flip")
        if not self.hold_snm.met:
            found.append("hold_snm")
        if not self.area.met:
            found.append("cell_area")
        return found


def lines(measured, conditions):
    rows = _rows(conditions)
    hot_corner = _corners(conditions, rows[HOT_ROW])[0]
    tt_corner = _corners(conditions, rows["hold_leakage"])[0]
    found = []
    for entry in measured:
        found.append(Line(
            attempt=entry.attempt,
            hot=_leakage(entry, hot_corner, rows[HOT_ROW]),
            leakage=_leakage(entry, tt_corner, rows["hold_leakage"]),
            write1=_write(entry, conditions, 1, rows["write_time"]),
            write0=_write(entry, conditions, 0, rows["write_time"]),
            unsettled=_unsettled(entry, conditions),
            lost_after_write=_lost_after_write(entry, conditions),
            hold_snm=_hold_snm(entry, conditions, rows["hold_snm"]),
            area=Cell(f"{entry.area:.2f}", entry.area <= rows["cell_area"].max),
            flips={corner.name: _flips(entry, corner, rows["read_no_flip"])
                   for corner in conditions.corners}))
    return found


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Study:
    sizes_name: str
    attempts: list
    conflict: Conflict
    lines: list
    runs: int
    seconds: float
    workers: int
    seed: int
    config: str


def run(sizes_path, conditions, problem, settings, runner, folder, config, report=None):
    """The hand stage with the hot row binding, then the attempts in ngspice."""
    found = attempts(sizes.load(sizes_path).devices)

    # A missing row fails ahead of the hand stage
    _rows(conditions)
    hand = conflict(problem, settings, report)
    measured, runs, seconds = measure(found, conditions, runner, Path(folder) / "attempts",
                                      report)
    return Study(str(sizes_path), found, hand, lines(measured, conditions), runs, seconds,
                 problem.workers, settings.seed, str(config))


def _bits(unsettled):
    parts = []
    for bit in (1, 0):
        corners = [corner for found, corner in unsettled if found == bit]
        if corners:
            parts.append(f"{bit} at {', '.join(corners)}")
    return "; ".join(parts) or "none"


def _pfet(device):
    return f"{device.flavour} {device.w:.2f}/{device.l:.2f}"


def section(study, conditions, number, command, stem):
    rows = _rows(conditions)
    hot = rows[HOT_ROW]
    hot_corner = _corners(conditions, hot)[0]
    tt_corner = _corners(conditions, rows["hold_leakage"])[0]
    given = study.lines[0]
    hand = study.conflict
    out = [
        f"## {number}. Hot hold leakage",
        "",
        f"The row {HOT_ROW} limits the hold leakage of one cell to {hot.max:g} nA at "
        f"{hot_corner.name} ({hot_corner.process}, {hot_corner.temp:g} C). It is a "
        f"{'stretch' if hot.stretch else 'binding'} row of the specification, so the sizer "
        f"{'leaves it unchecked and it is measured only' if hot.stretch else 'checks it'}. "
        f"MP1, MP2 and MPW each see the full supply in some hold state, so their off "
        f"current sets most of this leakage. The sizes of {study.sizes_name} leak "
        f"{given.hot.text} nA at {hot_corner.name} and {given.leakage.text} nA at "
        f"{tt_corner.name}.",
        "",
        f"### {number}.1 Hand stage with the row binding",
        "",
        f"The hand stage of the sizer was run with {HOT_ROW} binding and every other row as "
        f"the specification gives it, on {hand.candidates} candidates from seed "
        f"{study.seed}, in {hand.seconds:.0f} s on {study.workers} cores.",
    ]
    if hand.feasible:
        out[-1] += (f" {hand.feasible} candidates met every row on the hand model, so the "
                    "conflict does not appear there, and the sizer's ngspice stage is not run here.")
    else:
        out[-1] += " No candidate met every row, and the sizer stopped with the report below."
        out += ["", "```text", hand.report, "```", "",
                "Each line after the first names an unmet row of the best candidate, the "
                "count of candidates that meet it, and the other rows that those candidates "
                "miss, with the best hand figure of each among them."]

    out += [
        "",
        f"### {number}.2 Standard pfets in the hold loop",
        "",
        f"Three attempts were derived from the sizes of {study.sizes_name}, with every "
        "other device as given. A device already wider than the target keeps its W. The "
        f"attempts are listed in the following table, and the sizes file of each is "
        f"written beside this document as {stem}_attempt_N.sizes.yaml.",
        "",
        "| Attempt | MP1 | MP2 | MPW | Change |",
        "|---|---|---|---|---|",
    ]
    for attempt in study.attempts:
        devices = attempt.devices
        out.append(f"| {attempt.name} | {_pfet(devices['MP1'])} | {_pfet(devices['MP2'])} | "
                   f"{_pfet(devices['MPW'])} | {attempt.about} |")

    out += [
        "",
        f"Every figure of the next two tables came from `{command}`, which ran the benches "
        f"of {study.config} in ngspice on the schematic netlist of each attempt "
        f"({study.runs} runs in {study.seconds:.0f} s on {study.workers} cores). The cell "
        "area alone comes from the layout plan of the generator. The figures of each "
        "attempt are given in the following table, with the limit of each row. A row is "
        "missed where its figure lies past the limit, margins aside. The write bench "
        "checks each bit 5 ns after W falls, and the write rows also need both bits "
        "settled there. A write whose Q never reaches 90% of its swing has no time at that "
        "corner, and the write of a 0 starts from the 1 written before it, so it has no "
        "time either where that 1 was not written. Rows missed also names "
        "read_after_write, a row of the sign-off configuration judged on the same write "
        "bench.",
        "",
        f"| Attempt | {HOT_ROW} at {hot_corner.name} (nA) | "
        f"hold_leakage at {tt_corner.name} (nA) | "
        "Write of a 1, worst (ns) | Write of a 0, worst (ns) | Bits unsettled | "
        "hold_snm, worst (mV) | cell_area (um2) | Rows missed |",
        "|---|---:|---:|---|---|---|---|---:|---|",
        f"| limit | {_bound(hot)} | {_bound(rows['hold_leakage'])} | "
        f"{_bound(rows['write_time'])} | {_bound(rows['write_time'])} | none | "
        f"{_bound(rows['hold_snm'])} | {_bound(rows['cell_area'])} | |",
    ]
    for line in study.lines:
        out.append(f"| {line.attempt.name} | {line.hot.text} | {line.leakage.text} | "
                   f"{line.write1.text} | {line.write0.text} | {_bits(line.unsettled)} | "
                   f"{line.hold_snm.text} | {line.area.text} | "
                   f"{', '.join(line.missed) or 'none'} |")

    names = [corner.name for corner in conditions.corners]
    out += [
        "",
        f"The flips of read_no_flip ({_bound(rows['read_no_flip'])} in 16 reads of each "
        f"value into {conditions.data_out_load_ff:g} fF) are given at every corner in the "
        "following table. Where the reads of a value leave Data_Out short of 90% of its "
        "swing, the bench prints no flips, and the table gives that value and the level "
        "of Q after its reads instead.",
        "",
        "| Attempt | " + " | ".join(names) + " |",
        "|---|" + "---:|" * len(names),
    ]
    for line in study.lines:
        out.append(f"| {line.attempt.name} | "
                   + " | ".join(line.flips[name].text for name in names) + " |")
    return "\n".join(out) + "\n"


def appended(text, section_text, number):
    """An existing document with the study added as its section number."""
    if not text.strip():
        raise StudyError("the document to append to is empty")
    if f"\n## {number}. " in "\n" + text:
        raise StudyError(f"the document already has a section {number}")
    return text.rstrip("\n") + "\n\n" + section_text


def document(study, conditions, command, stem):
    return (f"<!-- Generated by {GENERATOR} with: {command} -->\n\n"
            + section(study, conditions, 1, command, stem))
