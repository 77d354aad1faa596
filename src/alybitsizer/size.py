# ---------------------------------------------------------------------------
# size.py  Two-stage sizing of the 10T bitcell
# ---------------------------------------------------------------------------

import functools
import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import batch, mismatch, model, params, sim, sizes
from .layout.sram10t import Plan

GENERATOR = "alybitsizer.size"

# ---------------------------------------------------------------------------
# Search space
# ---------------------------------------------------------------------------

# The fits hold W up to 2.0 um and L up to 1.4 um. L goes on to 3.0 um,
# because a read-stable cell wants a long read nfet, and test_characterise
# holds the nfet fits to ngspice there.
W_MAX_UM = 2.0
L_MAX_UM = 3.0
W_STEPS = round((W_MAX_UM - sizes.W_MIN_UM) / sizes.GRID_UM)
L_STEPS = round((L_MAX_UM - sizes.L_MIN_UM) / sizes.GRID_UM)

# Gate area breaks ties between candidates of one cell area, um2 per um2
GATE_AREA_WEIGHT = 0.01
INFEASIBLE_COST = 1000.0

# ---------------------------------------------------------------------------
# Margins on the rows
# ---------------------------------------------------------------------------

# A candidate must clear each limit by these amounts, on the hand model in
# the first stage and on ngspice where a bench exists in the second.
MARGINS = {
    "hold_snm":            25.0,     # mV
    "hold_snm_mc_mean":    40.0,     # mV, nominal run at the row's vdd
    "hold_snm_mc500_mean": 40.0,     # mV, the same
    "write_time":          0.2,      # ns
    "write_time_mc":       0.2,      # ns, nominal run at the row's corner
    "hold_leakage":        0.2,      # nA
    "read_margin_mc_mean": 80.0,     # mV, nominal run at the row's corner
    "read_snm_any_load":   70.0,     # mV
    "read_snm_mc_mean":    70.0,     # mV, nominal run at the row's corner
    "cell_area":           0.0,      # um2
}

# The hand model reads the leakage bench about 10% low, the read excursion
# at sf and -40 C about 40 mV high and the read SNM there about 17 mV high,
# so the first stage holds wider margins there, to keep its best candidates
# inside the margins of the second.
HAND_MARGINS = dict(MARGINS, hold_leakage=0.3, read_snm_any_load=90.0, read_snm_mc_mean=90.0)
HAND_READ_MARGIN_MV = 130.0

# Q must stay this far from the trip point of inverter 1 in a read, on the
# read_disturb bench where it is listed and on the hand model otherwise, so
# that a flip-free nominal cell also holds under mismatch. X must settle
# this long before TH closes, on the hand model.
READ_MARGIN_MV = 80.0
HANDOVER_MARGIN_NS = 0.2
READ_MARGIN_FIGURE = "read_disturb.margin_mv"


class SizeError(RuntimeError):
    pass


def progress(text):
    print(text, flush=True)


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Space:
    """Flavour, W and L of each slot, on the snapped grid.

    A slot is one device, or a group of devices that share one size, such
    as the matched pairs of the 6T peer.
    """

    cell: str
    slots: tuple
    choices: tuple       # allowed flavours of each slot, standard first

    def bounds(self):
        found = []
        for options in self.choices:
            found += [(0, len(options) - 1), (0, W_STEPS), (0, L_STEPS)]
        return found

    def decode(self, vector):
        devices = {}
        for index, slot in enumerate(self.slots):
            flavour_index, w_index, l_index = (int(round(value))
                                               for value in vector[3 * index: 3 * index + 3])
            options = self.choices[index]
            flavour = options[min(max(flavour_index, 0), len(options) - 1)]
            w = round(sizes.W_MIN_UM + sizes.GRID_UM * min(max(w_index, 0), W_STEPS), 2)
            l = round(sizes.L_MIN_UM + sizes.GRID_UM * min(max(l_index, 0), L_STEPS), 2)
            for name in slot:
                devices[name] = sizes.Device(name=name, flavour=flavour, w=w, l=l, cell=self.cell)
        return {name: devices[name] for name in sizes.cell_table(self.cell).device_names}

    def encode(self, devices):
        vector = []
        for options, slot in zip(self.choices, self.slots):
            device = devices[slot[0]]
            vector += [options.index(device.flavour),
                       round((device.w - sizes.W_MIN_UM) / sizes.GRID_UM),
                       round((device.l - sizes.L_MIN_UM) / sizes.GRID_UM)]
        return np.array(vector, dtype=float)

    def random(self, rng):
        # Small devices are drawn more often, because area is the objective
        vector = []
        for options in self.choices:
            vector += [rng.integers(len(options)),
                       min(W_STEPS, int(rng.exponential(W_STEPS / 4))),
                       min(L_STEPS, int(rng.exponential(L_STEPS / 4)))]
        return np.array(vector, dtype=float)

    def neighbours(self, vector, rng, count):
        found = []
        for _ in range(count):
            trial = vector.copy()
            index = rng.integers(len(vector))
            if index % 3 == 0:
                trial[index] = (trial[index] + 1) % len(self.choices[index // 3])
            else:
                top = W_STEPS if index % 3 == 1 else L_STEPS
                step = rng.choice((1, 3, 10, 30)) * rng.choice((-1, 1))
                trial[index] = min(max(trial[index] + step, 0), top)
            found.append(trial)
        return found


def make_space(cell, allowed, slots=None):
    """The space of a cell, one slot per device unless slots are given."""
    table = sizes.cell_table(cell)
    slots = tuple(slots) if slots else tuple((name,) for name in table.device_names)
    choices = []
    for slot in slots:
        kind = table.kinds[slot[0]]
        found = tuple(flavour for flavour in sizes.FLAVOURS
                      if flavour.startswith(kind) and flavour in allowed)
        if not found:
            raise SizeError(f"{' and '.join(slot)}: no allowed {kind} flavour")
        choices.append(found)
    return Space(cell, slots, tuple(choices))


def key(devices):
    return tuple((device.flavour, device.w, device.l) for device in devices.values())


def gate_area(devices):
    return sum(device.w * device.l for device in devices.values())


# ---------------------------------------------------------------------------
# Row checks
# ---------------------------------------------------------------------------

@dataclass
class Check:
    row: str
    source: str          # hand or ngspice
    value: float
    corner: str
    limit: float
    sense: str           # min or max
    margin: float
    unit: str = ""
    label: str = ""      # the figure, where it is not the row's own

    @property
    def shortfall(self):
        """How far the figure falls short of limit and margin, 0 when met."""
        if self.sense == "min":
            need = self.limit + self.margin
            return max(0.0, need - self.value) / max(abs(need), 1e-12)
        need = self.limit - self.margin
        return max(0.0, self.value - need) / max(abs(self.limit), 1e-12)

    @property
    def met(self):
        return self.shortfall == 0.0


def _worst(checks):
    """The check with the largest shortfall, or the one nearest its bound."""
    def slack(check):
        if check.sense == "min":
            return check.value - check.limit - check.margin
        return check.limit - check.margin - check.value
    return min(checks, key=lambda check: (-check.shortfall, slack(check)))


# ---------------------------------------------------------------------------
# The hand model's view of a candidate
# ---------------------------------------------------------------------------

@dataclass
class Problem:
    spec: object
    fits: dict
    space: Space
    bench_list: list = field(default_factory=list)
    folder: Path = Path("build/size")
    command: str = "alybitsizer size"
    workers: int = 1
    extra_rows: tuple = ()

    @property
    def rows(self):
        return list(self.spec.rows) + list(self.extra_rows)

    @property
    def binding_rows(self):
        return [row for row in self.rows if not row.stretch]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        return None

    def corners_of(self, row):
        if row.corners:
            return [corner for corner in self.spec.corners if corner.name in row.corners]
        return list(self.spec.corners)


def hand_checks(problem, devices, benched=()):
    """Checks of every binding row that the hand model answers."""
    checks = []
    figures = {}
    for corner in problem.spec.corners:
        figures[corner.name] = model.figures(devices, problem.fits, corner,
                                             problem.spec.data_out_load_ff)

    row = problem.row("hold_snm")
    if row and "hold" not in benched:
        for corner in problem.corners_of(row):
            checks.append(Check("hold_snm", "hand", figures[corner.name]["hold_snm_mv"],
                                corner.name, row.min, "min", HAND_MARGINS["hold_snm"], "mV"))

    row = problem.row("read_no_flip")
    if row and "read_disturb" not in benched:
        for corner in problem.corners_of(row):
            checks.append(Check("read_no_flip", "hand", figures[corner.name]["disturb_margin_mv"],
                                corner.name, 0.0, "min", HAND_READ_MARGIN_MV, "mV",
                                "Q from the trip point in a read"))

    # The read butterfly with Data_Out held at either rail, and the nominal
    # run of its mismatch row at the row's corner
    for name in ("read_snm_any_load", "read_snm_mc_mean"):
        row = problem.row(name)
        if row and "read" not in benched and row.min is not None:
            for corner in problem.corners_of(row):
                checks.append(Check(name, "hand", figures[corner.name]["read_snm_mv"],
                                    corner.name, row.min, "min", HAND_MARGINS[name], "mV"))

    row = problem.row("write_time")
    if row:
        for corner in problem.corners_of(row):
            if "write" not in benched:
                checks.append(Check("write_time", "hand", figures[corner.name]["write_t90_ns"],
                                    corner.name, row.max, "max", HAND_MARGINS["write_time"], "ns"))
            checks.append(Check("write_time", "hand", figures[corner.name]["handover_margin_ns"],
                                corner.name, 0.0, "min", HANDOVER_MARGIN_NS, "ns",
                                "hand-over margin"))

    row = problem.row("hold_leakage")
    if row and "leakage" not in benched:
        for corner in problem.corners_of(row):
            checks.append(Check("hold_leakage", "hand", figures[corner.name]["ileak_na"],
                                corner.name, row.max, "max", HAND_MARGINS["hold_leakage"], "nA"))

    for row in problem.binding_rows:
        if row.samples and row.at and "vdd" in row.at and "hold" not in benched \
                and row.figure == "hold.snm_mv" and row.min is not None:
            for corner in _mismatch_corners(problem, row):
                value = model.figures(devices, problem.fits, corner,
                                      problem.spec.data_out_load_ff)["hold_snm_mv"]
                checks.append(Check(row.name, "hand", value, corner.name, row.min, "min",
                                    HAND_MARGINS.get(row.name, 0.0), "mV"))

    row = problem.row("cell_area")
    if row:
        area = cell_area(devices)
        checks.append(Check("cell_area", "layout", area, "-", row.max, "max",
                            MARGINS["cell_area"], "um2"))
    return checks


def hand_checks_or_failure(problem, devices, benched=()):
    """Hand checks, or one unmet check where the hand model cannot solve the candidate."""
    try:
        return hand_checks(problem, devices, benched)
    except model.ModelError as error:
        return [Check("hand_model", "hand", math.inf, "-", 0.0, "max", 0.0, "",
                      f"no solution: {error}")]


def _mismatch_corners(problem, row):
    """Corners of a mismatch row's nominal run, at the row's own vdd."""
    if row.corners:
        found = [corner for corner in problem.spec.corners if corner.name in row.corners]
    else:
        found = [corner for corner in problem.spec.corners if corner.process == "tt"]
    vdd = float(row.at["vdd"]) if row.at and "vdd" in row.at else None
    return [batch.Corner(corner.name, corner.process, corner.temp, vdd or corner.vdd)
            for corner in found]


def cost(devices, checks):
    shortfall = sum(check.shortfall for check in checks)
    area = cell_area(devices)
    value = area + GATE_AREA_WEIGHT * gate_area(devices)
    if shortfall > 0:
        value += INFEASIBLE_COST * (1.0 + shortfall)
    return value


def cell_area(devices):
    return Plan(dict(devices)).solve().area


# ---------------------------------------------------------------------------
# Stage 1: the hand model
# ---------------------------------------------------------------------------

@dataclass
class Scored:
    devices: dict
    cost: float
    checks: list

    @property
    def feasible(self):
        return all(check.met for check in self.checks)


def score_by_hand(problem, devices):
    checks = hand_checks_or_failure(problem, devices)
    return Scored(devices, cost(devices, checks), checks)


def hand_scorer(problem):
    return functools.partial(score_by_hand, problem)


_WORKER = {}


def _start_worker(score):
    _WORKER["score"] = score


def _score_in_worker(devices):
    return _WORKER["score"](devices)


def hand_search(space, score, count, seed, start=(), workers=1, report=None, keep=8, moves=16):
    """Random draws, then local moves from the best, count evaluations in all.

    score(devices) gives a result with devices, cost and feasible, and it
    must pickle when workers > 1. The result does not depend on workers.
    """
    report = report or progress
    rng = np.random.default_rng(seed)
    seen = {}
    pool = None
    if workers > 1:
        pool = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                                   initargs=(score,))

    def evaluate(vectors):
        fresh = {}
        for vector in vectors:
            devices = space.decode(vector)
            found = key(devices)
            if found not in seen and found not in fresh and len(seen) + len(fresh) < count:
                fresh[found] = devices
        if pool is not None and len(fresh) > 1:
            results = pool.map(_score_in_worker, fresh.values(),
                               chunksize=max(1, len(fresh) // (4 * workers)))
        else:
            results = (score(devices) for devices in fresh.values())
        for found, result in zip(fresh, results):
            seen[found] = result

    try:
        evaluate([space.encode(devices) for devices in start]
                 + [space.random(rng) for _ in range(max(1, count // 2))])
        report(f"hand stage: {len(seen)} random candidates, best cost "
               f"{min(result.cost for result in seen.values()):.2f}")

        while len(seen) < count:
            ranked = sorted(seen.values(), key=lambda result: result.cost)[:keep]
            vectors = []
            for result in ranked:
                vectors += space.neighbours(space.encode(result.devices), rng, moves)
            before = len(seen)
            evaluate(vectors)
            if len(seen) == before:
                report(f"hand stage: no new candidate left near the best after {len(seen)}")
                break
            best = min(seen.values(), key=lambda result: result.cost)
            report(f"hand stage: {len(seen)}/{count} candidates, best cost {best.cost:.2f}"
                   f" ({'meets' if best.feasible else 'misses'} the hand rows)")
    finally:
        if pool is not None:
            pool.shutdown()

    return sorted(seen.values(), key=lambda result: result.cost)


# ---------------------------------------------------------------------------
# Stage 2: ngspice on the schematic
# ---------------------------------------------------------------------------

def bench_checks(problem, devices, folder, report=None):
    """Checks from the listed benches at the corners that rows need, and the count of runs.

    A bench that feeds only stretch rows is not run, and a mismatch row is
    judged on one nominal run at its corner.
    """
    netlist_path = sim.build_netlist(devices, folder, problem.command)
    names = {bench.name for bench in problem.bench_list}
    planned = {}
    wanted = []

    def plan(bench, corners):
        keys = []
        for corner in corners:
            key = (bench, corner.name, corner.vdd)
            planned.setdefault(key, corner)
            keys.append(key)
        return keys

    for row in problem.binding_rows:
        bench, _, name = row.figure.partition(".")
        if bench not in names or row.statistic == "sigma":
            continue
        sense, limit = ("min", row.min) if row.min is not None else ("max", row.max)
        if limit is None:
            continue
        corners = _mismatch_corners(problem, row) if row.samples else problem.corners_of(row)
        wanted.append((row.name, name, sense, limit, MARGINS.get(row.name, 0.0), row.unit or "",
                       "", plan(bench, corners)))

    bench, _, name = READ_MARGIN_FIGURE.partition(".")
    if bench in names:
        wanted.append(("read_no_flip", name, "min", 0.0, READ_MARGIN_MV, "mV",
                       "Q from the trip point in a read", plan(bench, problem.spec.corners)))

    # A run that ngspice cannot finish leaves its figures missing, which
    # fails the rows that need them
    figures = {}
    for (bench, corner_name, vdd), corner in planned.items():
        tag = corner_name if vdd == problem.spec.vdd else f"{corner_name}_{vdd:g}v"
        try:
            run = sim.run_bench(bench_named(problem, bench), netlist_path, corner,
                                Path(folder) / f"{bench}_{tag}", params=params.bench_params(problem.spec))
            figures[(bench, corner_name, vdd)] = run.figures
        except sim.SimError as error:
            (report or progress)(f"run failed: {error}")
            figures[(bench, corner_name, vdd)] = {}

    checks = []
    for row_name, name, sense, limit, margin, unit, label, keys in wanted:
        for key in keys:
            value = figures[key].get(name)
            checks.append(Check(row_name, "ngspice", math.nan if value is None else value,
                                key[1], limit, sense, margin, unit, label))
    return checks, len(planned)


def bench_named(problem, name):
    for bench in problem.bench_list:
        if bench.name == name:
            return bench
    raise SizeError(f"no bench named {name}")


@dataclass
class Evaluation:
    index: int
    devices: dict
    cost: float
    checks: list
    runs: int

    @property
    def feasible(self):
        return all(check.met for check in self.checks)

    @property
    def meets_limits(self):
        return all(_within_limit(check) for check in self.checks)


def _within_limit(check):
    if math.isnan(check.value):
        return False
    if check.sense == "min":
        return check.value >= check.limit
    return check.value <= check.limit


def _nan_safe(checks):
    for check in checks:
        if math.isnan(check.value):
            check.value = -math.inf if check.sense == "min" else math.inf
    return checks


class Refiner:
    """Counts every ngspice run and keeps every evaluation in order."""

    def __init__(self, problem, name, count, report=None):
        report = report or progress
        self.problem = problem
        self.name = name
        self.count = count
        self.report = report
        self.cache = {}
        self.history = []
        self.runs = 0
        import threading
        self.lock = threading.Lock()

    def __call__(self, vector):
        devices = self.problem.space.decode(vector)
        found = key(devices)
        with self.lock:
            if found in self.cache:
                return self.cache[found].cost
            if len(self.history) >= self.count:
                return INFEASIBLE_COST * 10
            index = len(self.history) + 1
            self.history.append(None)

        folder = Path(self.problem.folder) / self.name / f"candidate_{index:03d}"
        benched = {bench.name for bench in self.problem.bench_list}
        checks, runs = bench_checks(self.problem, devices, folder, self.report)
        checks = _nan_safe(checks + hand_checks_or_failure(self.problem, devices, benched))
        result = Evaluation(index, devices, cost(devices, checks), checks, runs)

        with self.lock:
            self.runs += runs
            result.runs = self.runs
            self.history[index - 1] = result
            self.cache[found] = result
            worst = _worst(checks)
            self.report(f"{self.name}: candidate {index}/{self.count}, {self.runs} ngspice runs, "
                        f"area {cell_area(devices):.2f} um2, "
                        f"{'meets every row' if result.feasible else 'misses ' + worst.row}"
                        f" (worst {worst.row}{' ' + worst.label if worst.label else ''} "
                        f"{worst.value:.4g} {worst.unit} at {worst.corner})")
        return result.cost

    def evaluations(self):
        return [entry for entry in self.history if entry is not None]

    def first_meeting(self):
        for entry in self.evaluations():
            if entry.meets_limits:
                return entry
        return None

    def best(self):
        feasible = [entry for entry in self.evaluations() if entry.feasible]
        if not feasible:
            return None
        return min(feasible, key=lambda entry: entry.cost)


def refine(problem, name, population, generations, seed, report=None):
    """Differential evolution over the snapped grid, from the given population."""
    refiner = Refiner(problem, name, len(population) * (generations + 1), report)
    with ThreadPoolExecutor(max_workers=max(1, problem.workers)) as pool:
        differential_evolution(
            refiner, problem.space.bounds(), init=np.array(population),
            integrality=[True] * len(population[0]), maxiter=generations,
            seed=seed, polish=False, updating="deferred", workers=pool.map,
            tol=0.0, atol=0.0)
    return refiner


def random_population(problem, size, seed):
    rng = np.random.default_rng(seed)
    upper = np.array([high for _, high in problem.space.bounds()], dtype=float)
    return [np.floor(rng.uniform(0, upper + 1)).clip(0, upper) for _ in range(size)]


def distinct_population(ranked, size, space):
    population = []
    seen = set()
    for result in ranked:
        if key(result.devices) in seen:
            continue
        seen.add(key(result.devices))
        population.append(space.encode(result.devices))
        if len(population) == size:
            break
    # DE needs at least five members; pad with copies of the best
    while len(population) < max(5, size) and population:
        population.append(population[0].copy())
    return population


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------

def unmet_rows(checks):
    return sorted({check.row for check in checks if not check.met})


def worst_lines(checks):
    lines = []
    for group in dict.fromkeys((check.row, check.label) for check in checks):
        worst = _worst([check for check in checks if (check.row, check.label) == group])
        bound = f"{'at least' if worst.sense == 'min' else 'at most'} {worst.limit:g}"
        name = worst.row + (f", {worst.label}" if worst.label else "")
        lines.append(f"  {name:<20} {worst.value:9.4g} {worst.unit:<4} at {worst.corner:<8} "
                     f"({worst.source}, limit {bound}, margin {worst.margin:g})")
    return lines


def mismatch_runs(problem, devices, report=None):
    """The mismatch rows of one candidate, with the spec file's count and seed.

    Returns the results and the names of rows whose bench is not listed.
    """
    names = {bench.name for bench in problem.bench_list}
    rows = [row for row in problem.rows if row.samples]
    runnable = [row for row in rows if row.figure.partition(".")[0] in names]
    folder = Path(problem.folder) / "mismatch"
    netlist_path = sim.build_netlist(devices, folder, problem.command)
    monte_carlo = problem.spec.monte_carlo
    results = mismatch.run(runnable, netlist_path, problem.bench_list, problem.spec.corners,
                           monte_carlo.samples, monte_carlo.seed,
                           params.bench_params(problem.spec), folder, problem.workers,
                           report=report or progress)
    return results, [row.name for row in rows if row not in runnable]


def header(result, command, hand_count, refiner, seed, not_judged, mismatch_results=(),
           mismatch_skipped=(), monte_carlo=None):
    lines = [
        f"Written by {GENERATOR} with: {command}",
        f"The hand model scored {hand_count} candidates on the fits, and",
        f"{len(refiner.evaluations())} of them were run in ngspice on the schematic netlist",
        f"({refiner.runs} runs at the seven corners of both locked files, seed {seed}).",
        "Worst figure of each row for this result, with the margin that the",
        "search held it to:",
    ]
    lines += worst_lines(result.checks)
    if not_judged:
        lines.append("Not judged here, because neither bench nor hand figure exists: "
                     + ", ".join(not_judged) + ".")
    if mismatch_results:
        lines.append(f"Mismatch rows of this result on the schematic netlist, "
                     f"{monte_carlo.samples} samples from seed {monte_carlo.seed}:")
        lines += ["  " + line for line in mismatch.header_lines(mismatch_results)]
    if mismatch_skipped:
        lines.append("Not run under mismatch, because no bench is listed: "
                     + ", ".join(mismatch_skipped) + ".")
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

@dataclass
class Settings:
    hand_count: int = 3000
    population: int = 8
    generations: int = 2
    seed: int = 1


def size(problem, settings, start=(), report=None):
    """Both stages; returns (best Evaluation, refiner, hand results)."""
    ranked = hand_search(problem.space, hand_scorer(problem), settings.hand_count, settings.seed,
                         start, problem.workers, report)
    feasible = [result for result in ranked if result.feasible]
    if not feasible:
        best = ranked[0]
        raise SizeError("no candidate of the hand stage meets every row; unmet rows: "
                        + ", ".join(unmet_rows(best.checks))
                        + " (best candidate: " + "; ".join(
                            line.strip() for line in worst_lines(
                                [check for check in best.checks if not check.met])) + ")")

    population = distinct_population(feasible, settings.population, problem.space)
    refiner = refine(problem, "hand_first", population, settings.generations,
                     settings.seed, report)
    best = refiner.best()
    if best is None:
        last = min(refiner.evaluations(), key=lambda entry: entry.cost)
        raise SizeError("no candidate of the ngspice stage meets every row; unmet rows: "
                        + ", ".join(unmet_rows(last.checks)))
    return best, refiner, ranked


def black_box(problem, settings, report=None):
    population = random_population(problem, max(5, settings.population), settings.seed)
    return refine(problem, "black_box", population, settings.generations,
                  settings.seed, report)


def not_judged(problem):
    names = {bench.name for bench in problem.bench_list}
    hand = {"hold_snm", "read_no_flip", "write_time", "hold_leakage", "cell_area",
            "read_snm_any_load", "read_snm_mc_mean"}
    missing = []
    for row in problem.binding_rows:
        bench = row.figure.partition(".")[0]
        if bench in names or row.name in hand or (row.samples and bench == "hold"):
            continue
        missing.append(row.name)
    return missing


def comparison_text(command, settings, guided, blind, hand_count):
    def reached(refiner):
        entry = refiner.first_meeting()
        if entry is None:
            return f"not reached in {refiner.runs}"
        return str(entry.runs)

    def best_area(refiner):
        entry = refiner.best()
        return "-" if entry is None else f"{cell_area(entry.devices):.2f}"

    lines = [
        f"<!-- Generated by {GENERATOR} with: {command} -->",
        "",
        "# Sizing Comparison",
        "",
        "## 1. Searches",
        "",
        "The 10T cell was sized twice for the same spec, with the same optimiser "
        "(differential evolution over the snapped grid), the same seed and the same "
        f"count of {settings.population * (settings.generations + 1)} candidates in ngspice. "
        f"The first search starts from the {settings.population} best candidates of "
        f"{hand_count} that the hand model scored on the fits, and the second from "
        f"{settings.population} seeded random candidates. A candidate meets a row on the "
        "ngspice figure of its bench where signoff lists one, at every corner of both "
        "locked files, and on the hand figure otherwise.",
        "",
        "The ngspice runs that each search needed are given in the following table.",
        "",
        "| Search | Candidates run | ngspice runs | Runs to meet every binding row | Best area (um2) |",
        "|---|---:|---:|---:|---:|",
        f"| hand model first | {len(guided.evaluations())} | {guided.runs} | {reached(guided)} | {best_area(guided)} |",
        f"| black box | {len(blind.evaluations())} | {blind.runs} | {reached(blind)} | {best_area(blind)} |",
        "",
        "A figure of runs to meet every row counts every ngspice run up to and "
        "including the first candidate that met the limits, margins aside.",
    ]
    return "\n".join(lines) + "\n"
