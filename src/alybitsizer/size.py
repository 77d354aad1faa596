# ---------------------------------------------------------------------------
# size.py  Two-stage sizing of the 10T bitcell
# ---------------------------------------------------------------------------

import functools
import math
import threading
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

# Mean excess over the minimum of a random draw's W and L
RANDOM_W_UM = 0.25
RANDOM_L_UM = 0.2

# Gate area breaks ties between candidates of one cell area, um2 per um2
GATE_AREA_WEIGHT = 0.01
INFEASIBLE_COST = 1000.0

# ---------------------------------------------------------------------------
# Margins on the rows
# ---------------------------------------------------------------------------

# A candidate must clear each limit by these amounts, on the hand model in
# the first stage and on ngspice where a bench exists in the second. The
# schematic leaves out the wiring, which added 0.23 ns to the write at
# ss_cold and took 4 mV off the read SNM at sf_cold in a 28.08 um2 cell,
# and the write and read SNM margins leave room for that and for the
# spread under mismatch.
MARGINS = {
    "hold_snm":            25.0,     # mV
    "hold_snm_mc_mean":    40.0,     # mV, nominal run at the row's vdd
    "hold_snm_mc500_mean": 40.0,     # mV, the same
    "write_time":          0.35,     # ns
    "write_time_mc":       0.35,     # ns, nominal run at the row's corner
    "hold_leakage":        0.2,      # nA
    "read_margin_mc_mean": 80.0,     # mV, nominal run at the row's corner
    "read_snm_any_load":   80.0,     # mV
    "read_snm_mc_mean":    80.0,     # mV, nominal run at the row's corner
    "cell_area":           0.0,      # um2
}

# The hand model reads the leakage bench about 10% low, the read excursion
# at sf and -40 C about 40 mV high and the read SNM there about 17 mV high,
# so the first stage holds wider margins there, to keep its best candidates
# inside the margins of the second.
HAND_MARGINS = dict(MARGINS, hold_leakage=0.3, read_snm_any_load=100.0, read_snm_mc_mean=100.0)
HAND_READ_MARGIN_MV = 130.0

# Q must stay this far from the trip point of inverter 1 in a read, on the
# read_disturb bench where it is listed and on the hand model otherwise, so
# that a flip-free nominal cell also holds under mismatch. X must settle
# this long before TH closes, on the hand model.
READ_MARGIN_MV = 80.0
HANDOVER_MARGIN_NS = 0.2
READ_MARGIN_FIGURE = "read_disturb.margin_mv"

# Every binding row of this figure is a leakage row, whatever its name, and
# one that has no margin of its own takes that of hold_leakage.
LEAKAGE_FIGURE = "leakage.ileak_na"


def row_margin(margins, row):
    if row.name not in margins and row.figure == LEAKAGE_FIGURE:
        return margins["hold_leakage"]
    return margins.get(row.name, 0.0)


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
                       min(W_STEPS, int(rng.exponential(RANDOM_W_UM / sizes.GRID_UM))),
                       min(L_STEPS, int(rng.exponential(RANDOM_L_UM / sizes.GRID_UM)))]
        return np.array(vector, dtype=float)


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
        # A figure that is not a number never meets its row
        if math.isnan(self.value):
            return math.inf
        if self.sense == "min":
            need = self.limit + self.margin
            return max(0.0, need - self.value) / max(abs(need), 1e-12)
        need = self.limit - self.margin
        return max(0.0, self.value - need) / max(abs(self.limit), 1e-12)

    @property
    def met(self):
        return self.shortfall == 0.0


def _slack(check):
    if check.sense == "min":
        return check.value - check.limit - check.margin
    return check.limit - check.margin - check.value


def _worst(checks):
    """The check with the largest shortfall, or the one nearest its bound."""
    return min(checks, key=lambda check: (-check.shortfall, _slack(check)))


def _best(checks):
    """The check with the least shortfall, or the one furthest inside its bound."""
    return min(checks, key=lambda check: (check.shortfall, -_slack(check)))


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
    # run of its mismatch row at the row's corner. A butterfly with one lobe
    # reads as zero whatever the sizes, so there the search follows the DC
    # divider's distance past the trip point instead, which is negative.
    for name in ("read_snm_any_load", "read_snm_mc_mean"):
        row = problem.row(name)
        if row and "read" not in benched and row.min is not None:
            for corner in problem.corners_of(row):
                found = figures[corner.name]
                value = found["read_snm_mv"]
                if value <= 0:
                    value = min(found["read_margin_mv"], 0.0)
                checks.append(Check(name, "hand", value, corner.name, row.min, "min",
                                    HAND_MARGINS[name], "mV"))

    row = problem.row("write_time")
    if row:
        for corner in problem.corners_of(row):
            if "write" not in benched:
                checks.append(Check("write_time", "hand", figures[corner.name]["write_t90_ns"],
                                    corner.name, row.max, "max", HAND_MARGINS["write_time"], "ns"))
            checks.append(Check("write_time", "hand", figures[corner.name]["handover_margin_ns"],
                                corner.name, 0.0, "min", HANDOVER_MARGIN_NS, "ns",
                                "hand-over margin"))

    for row in problem.binding_rows:
        if row.figure == LEAKAGE_FIGURE and row.max is not None and "leakage" not in benched:
            for corner in problem.corners_of(row):
                checks.append(Check(row.name, "hand", figures[corner.name]["ileak_na"],
                                    corner.name, row.max, "max",
                                    row_margin(HAND_MARGINS, row), "nA"))

    at_vdd = {}
    for row in problem.binding_rows:
        if row.samples and row.at and "vdd" in row.at and "hold" not in benched \
                and row.figure == "hold.snm_mv" and row.min is not None:
            for corner in _mismatch_corners(problem, row):
                if (corner.name, corner.vdd) not in at_vdd:
                    at_vdd[corner.name, corner.vdd] = model.figures(
                        devices, problem.fits, corner, problem.spec.data_out_load_ff)
                value = at_vdd[corner.name, corner.vdd]["hold_snm_mv"]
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
    try:
        return list(mismatch.row_corners(row, problem.spec.corners))
    except mismatch.MismatchError as error:
        raise SizeError(str(error)) from None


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


# A candidate over the area row is scored on its area alone, without the
# hand model, and ranks behind every candidate that the model scored.
AREA_FIRST_PENALTY = 1000.0


def screen_by_area(problem, devices):
    """A cheap result for a candidate over the area row, or None."""
    row = problem.row("cell_area")
    if row is None:
        return None
    check = Check("cell_area", "layout", cell_area(devices), "-", row.max, "max",
                  MARGINS["cell_area"], "um2")
    if check.met:
        return None
    cost = check.value + INFEASIBLE_COST * (1.0 + AREA_FIRST_PENALTY + check.shortfall)
    return Scored(devices, cost, [check])


def area_screen(problem):
    return functools.partial(screen_by_area, problem)


_WORKER = {}


def _start_worker(score):
    _WORKER["score"] = score


def _score_in_worker(devices):
    return _WORKER["score"](devices)


# Random draws at most this many times the random share, where a screen
# turns most of them away
SCREEN_DRAWS = 100


def hand_search(space, score, count, seed, start=(), workers=1, report=None, members=40,
                random_share=0.25, screen=None):
    """Random draws, then differential evolution from the best, count evaluations in all.

    score(devices) gives a result with devices, cost and feasible, and it
    must pickle when workers > 1. screen(devices), where given, runs first
    and returns a cheap result for a candidate that needs no score, or
    None; screened candidates do not count, and are returned only where no
    candidate was scored. The result does not depend on workers.
    """
    report = report or progress
    rng = np.random.default_rng(seed)
    seen = {}
    screened = {}
    pool = None
    if workers > 1:
        pool = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                                   initargs=(score,))

    def evaluate(vectors):
        fresh = {}
        for vector in vectors:
            devices = space.decode(vector)
            found = key(devices)
            if found in seen or found in screened or found in fresh:
                continue
            cheap = screen(devices) if screen else None
            if cheap is not None:
                screened[found] = cheap
            elif len(seen) + len(fresh) < count:
                fresh[found] = devices
        if pool is not None and len(fresh) > 1:
            results = pool.map(_score_in_worker, fresh.values(),
                               chunksize=max(1, len(fresh) // (4 * workers)))
        else:
            results = (score(devices) for devices in fresh.values())
        for found, result in zip(fresh, results):
            seen[found] = result
        return len(fresh)

    try:
        evaluate([space.encode(devices) for devices in start])
        wanted = max(1, int(count * random_share))
        draws = 0
        while len(seen) < wanted and draws < SCREEN_DRAWS * wanted:
            batch_size = min(wanted - len(seen), SCREEN_DRAWS * wanted - draws)
            draws += batch_size
            evaluate([space.random(rng) for _ in range(batch_size)])
        report(f"hand stage: {len(seen)} random candidates of {draws} drawn, best cost "
               f"{min(result.cost for result in (seen or screened).values()):.2f}")
        evolve(space, seen, screened, evaluate, count, rng, members, report)
    finally:
        if pool is not None:
            pool.shutdown()

    # Where the screen turned every candidate away, its results show why
    return sorted((seen or screened).values(), key=lambda result: result.cost)


# Differential evolution on the snapped grid: rand/1/bin, with each trial
# rounded to the grid and held inside the bounds
DE_WEIGHT = 0.7
DE_CROSSOVER = 0.5
DE_STALE_ROUNDS = 5


def evolve(space, seen, screened, evaluate, count, rng, members, report):
    """Evolve the best distinct members of seen until count candidates are scored."""
    upper = np.array([high for _, high in space.bounds()], dtype=float)
    ranked = sorted(list(seen.values()) + list(screened.values()),
                    key=lambda result: result.cost)[:max(4, members)]
    population = np.array([space.encode(result.devices) for result in ranked])
    costs = np.array([result.cost for result in ranked])
    size, width = population.shape
    if size < 4:
        return

    stale = 0
    while len(seen) < count and stale < DE_STALE_ROUNDS:
        trials = []
        for index in range(size):
            others = rng.choice([other for other in range(size) if other != index], 3,
                                replace=False)
            mutant = population[others[0]] + DE_WEIGHT * (population[others[1]]
                                                          - population[others[2]])
            crossed = rng.random(width) < DE_CROSSOVER
            crossed[rng.integers(width)] = True
            trial = np.where(crossed, mutant, population[index])
            trials.append(np.clip(np.round(trial), 0, upper))
        stale = 0 if evaluate(trials) else stale + 1

        for index, trial in enumerate(trials):
            found = key(space.decode(trial))
            result = seen.get(found) or screened.get(found)
            if result is not None and result.cost <= costs[index]:
                population[index] = trial
                costs[index] = result.cost
        best = min((seen or screened).values(), key=lambda result: result.cost)
        report(f"hand stage: {len(seen)}/{count} candidates, best cost {best.cost:.2f}"
               f" ({'meets' if best.feasible else 'misses'} the hand rows)")
    if len(seen) < count:
        report(f"hand stage: no new candidate in {DE_STALE_ROUNDS} generations, "
               f"stopped after {len(seen)}")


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
        wanted.append((row.name, name, sense, limit, row_margin(MARGINS, row), row.unit or "",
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
                                Path(folder) / f"{bench}_{tag}",
                                params=params.bench_params(problem.spec))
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
    """Counts every ngspice run and keeps every evaluation in order.

    A candidate that is already being run by another worker waits for that
    run, so the count of candidates run does not depend on the workers.
    """

    def __init__(self, problem, name, count, report=None):
        report = report or progress
        self.problem = problem
        self.name = name
        self.count = count
        self.report = report
        self.cache = {}
        self.running = {}
        self.history = []
        self.runs = 0
        self.lock = threading.Lock()

    def __call__(self, vector):
        devices = self.problem.space.decode(vector)
        found = key(devices)
        with self.lock:
            if found in self.cache:
                return self.cache[found].cost
            underway = self.running.get(found)
            if underway is None:
                if len(self.history) >= self.count:
                    return INFEASIBLE_COST * 10
                index = len(self.history) + 1
                self.history.append(None)
                self.running[found] = threading.Event()
        if underway is not None:
            underway.wait()
            if found not in self.cache:
                raise SizeError(f"{self.name}: the run of a repeated candidate failed")
            return self.cache[found].cost

        try:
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
        finally:
            with self.lock:
                self.running.pop(found).set()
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


# ---------------------------------------------------------------------------
# Conflicting rows of the hand stage
# ---------------------------------------------------------------------------

def _meets(result, row):
    # A candidate without a figure of the row does not meet it
    checks = [check for check in result.checks if check.row == row]
    return bool(checks) and all(check.met for check in checks)


def _figure_text(check):
    if check is None:
        return "no figure"
    label = f", {check.label}" if check.label else ""
    return f"{check.value:.4g} {check.unit}".rstrip() + f" at {check.corner}{label}"


def _best_figure(results, row):
    """The best of the candidates' worst figures of one row."""
    worst = [_worst([check for check in result.checks if check.row == row])
             for result in results if any(check.row == row for check in result.checks)]
    return _best(worst) if worst else None


def conflict_lines(results):
    """For each row that the best candidate misses, the candidates that meet
    it and the other rows that they miss, with the best figure of each."""
    if not results:
        raise SizeError("no candidate of the hand stage was scored, so no row can be judged")
    for result in results:
        for check in result.checks:
            if check.sense not in ("min", "max"):
                raise SizeError(f"{check.row}: sense {check.sense!r} is not min or max")

    best = min(results, key=lambda result: result.cost)
    rows = list(dict.fromkeys(check.row for result in results for check in result.checks))
    lines = [f"conflicts among the {len(results)} candidates scored on the hand model:"]
    for row in unmet_rows(best.checks):
        meeting = [result for result in results if _meets(result, row)]
        if not meeting:
            lines.append(f"  {row} met by none, best {_figure_text(_best_figure(results, row))}")
            continue

        missed = []
        for other in rows:
            if other == row:
                continue
            count = sum(1 for result in meeting if not _meets(result, other))
            if count:
                missed.append((-count, rows.index(other), other, count))
        parts = []
        for _, _, other, count in sorted(missed):
            share = "all" if count == len(meeting) else f"{count} of {len(meeting)}"
            parts.append(f"{other} ({share}, best {_figure_text(_best_figure(meeting, other))})")
        lines.append(f"  {row} met by {len(meeting)}, which miss " + ", ".join(parts))
    return lines


def infeasible_report(results):
    """Text of the error when no candidate of the hand stage meets every row."""
    lines = conflict_lines(results)
    best = min(results, key=lambda result: result.cost)
    first = ("no candidate of the hand stage meets every row; unmet rows: "
             + ", ".join(unmet_rows(best.checks))
             + " (best candidate: " + "; ".join(
                 line.strip() for line in worst_lines(
                     [check for check in best.checks if not check.met])) + ")")
    return "\n".join([first] + lines)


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
    hand_count: int = 8000
    population: int = 8
    generations: int = 2
    seed: int = 1


def hand_ranked(problem, settings, start=(), report=None):
    """The hand stage's candidates, ranked by cost."""
    return hand_search(problem.space, hand_scorer(problem), settings.hand_count, settings.seed,
                       start, problem.workers, report, screen=area_screen(problem))


def hand_stage(problem, settings, start=(), report=None):
    """The hand stage's candidates, ranked, of which at least one meets every row."""
    ranked = hand_ranked(problem, settings, start, report)
    if not any(result.feasible for result in ranked):
        raise SizeError(infeasible_report(ranked))
    return ranked


def size(problem, settings, start=(), report=None):
    """Both stages; returns (best Evaluation, refiner, hand results)."""
    ranked = hand_stage(problem, settings, start, report)
    feasible = [result for result in ranked if result.feasible]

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
    hand = {"hold_snm", "read_no_flip", "write_time", "cell_area",
            "read_snm_any_load", "read_snm_mc_mean"}
    missing = []
    for row in problem.binding_rows:
        bench = row.figure.partition(".")[0]
        leakage = row.figure == LEAKAGE_FIGURE and row.max is not None
        if bench in names or row.name in hand or leakage or (row.samples and bench == "hold"):
            continue
        missing.append(row.name)
    return missing


def comparison_text(command, settings, guided, blind, hand_count, guided_seconds, blind_seconds,
                    cores):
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
        f"count of {settings.population * (settings.generations + 1)} candidates in ngspice, "
        "and neither search was given a start candidate. "
        f"The first search starts from the {settings.population} best candidates of "
        f"{hand_count} that the hand model scored on the fits, and the second from "
        f"{settings.population} seeded random candidates. A candidate meets a row on the "
        "ngspice figure of its bench where signoff lists one, at every corner of both "
        "locked files, and on the hand figure otherwise.",
        "",
        f"The ngspice runs that each search needed are given in the following table, with "
        f"the wall time of each on {cores} cores. The time of the first search includes "
        "its hand stage.",
        "",
        "| Search | Candidates run | ngspice runs | Runs to meet every binding row | Best area (um2) | Wall time (s) |",
        "|---|---:|---:|---:|---:|---:|",
        f"| hand model first | {len(guided.evaluations())} | {guided.runs} | {reached(guided)} | {best_area(guided)} | {guided_seconds:.0f} |",
        f"| black box | {len(blind.evaluations())} | {blind.runs} | {reached(blind)} | {best_area(blind)} | {blind_seconds:.0f} |",
        "",
        "A figure of runs to meet every row counts every ngspice run up to and "
        "including the first candidate that met the limits, margins aside.",
    ]
    return "\n".join(lines) + "\n"
