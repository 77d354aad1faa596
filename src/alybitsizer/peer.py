# ---------------------------------------------------------------------------
# peer.py  Hand model and sizing of the 6T peer
# ---------------------------------------------------------------------------

import math
import textwrap
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alybitsizer import fit, model, sim, sizes, snm
from alybitsizer.characterise import OFF_VDS_V

GENERATOR = "alybitsizer.peer"
CELL = sizes.PEER_CELL
DEVICE_NAMES = sizes.PEER_DEVICE_NAMES

# ---------------------------------------------------------------------------
# Criteria
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Criterion:
    name: str
    figure: str
    sense: str              # min or max
    bound: float
    unit: str
    corner: str | None      # None for every corner of the spec


# Project margins of the peer. The read SNM is also held in ngspice.
CRITERIA = (
    #         name            figure             sense  bound  unit  corner
    Criterion("hold_snm",     "hold_snm_mv",     "min", 275.0, "mV", None),
    Criterion("read_snm",     "read_snm_mv",     "min", 100.0, "mV", None),
    Criterion("write_margin", "write_margin_mv", "min", 100.0, "mV", None),
    Criterion("hold_leakage", "ileak_na",        "max", 0.8,   "nA", "tt"),
)
NGSPICE_CRITERION = "read_snm"

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

# The fits hold W up to 2.0 um and L up to 1.4 um, so the search stays there.
W_MAX_UM = 2.0
L_MAX_UM = 1.4
W_STEPS = round((W_MAX_UM - sizes.W_MIN_UM) / sizes.GRID_UM)
L_STEPS = round((L_MAX_UM - sizes.L_MIN_UM) / sizes.GRID_UM)

# The cell is kept symmetric, so each pair shares one flavour and size
PAIRS = (("MN1", "MN2"), ("MP1", "MP2"), ("MA1", "MA2"))

INFEASIBLE_COST = 1000.0
KEEP = 8                    # best candidates that the local moves start from
MOVES = 16                  # local moves from each of them per round
CONFIRM_COUNT = 6           # smallest hand-feasible candidates run in ngspice

CURVE_POINTS = 241          # as the bench, vdd / 240

READ_BENCH = sim.Bench(
    name="peer_read",
    deck=sim.ROOT / "benches" / "peer_read.sp",
    post=("PYTHONPATH=src .venv/bin/python -m alybitsizer.snm snm_mv "
          "peer_read_forward.txt peer_read_backward.txt"))


class PeerError(RuntimeError):
    pass


def progress(text):
    print(text, flush=True)


# ---------------------------------------------------------------------------
# Devices of one corner
# ---------------------------------------------------------------------------

class PeerCell(model.Devices):
    """The six devices with their fits at one corner."""

    NAMES = DEVICE_NAMES
    CELL = CELL


# Each inverter drives one storage node, where one access device loads it
SIDES = {
    #      down   up     access
    "QB": ("MN1", "MP1", "MA2"),
    "Q":  ("MN2", "MP2", "MA1"),
}


def inverter_current(cell, node, vin, vout):
    """Current into a storage node from the inverter that drives it."""
    down, up, _ = SIDES[node]
    vdd = cell.vdd
    return -(cell.current(up, vout, vin, vdd, vdd) + cell.current(down, vout, vin, 0.0, 0.0))


def access_current(cell, node, vout, line):
    """Current into a storage node through its access device, WL at vdd."""
    return -cell.current(SIDES[node][2], vout, cell.vdd, line, 0.0)


def solve_node(cell, node, sweep):
    """Hold and read curves of one inverter over sweep, its trip point and write level.

    The write level is the node voltage that the access device reaches
    against the pull-up, with its bit line at 0 V and the other node at 0 V.
    """
    vdd = cell.vdd
    count = sweep.size

    # Rows: the hold curve and the trip point, then with the access device
    # on, the read curve and the write level
    vin = np.concatenate([sweep, [0.0], sweep, [0.0]])
    trip = count
    loaded = slice(count + 1, None)
    line = np.concatenate([np.full(count, vdd), [0.0]])

    def residual(vout):
        inputs = vin.copy()
        inputs[trip] = vout[trip]
        current = inverter_current(cell, node, inputs, vout)
        current[loaded] += access_current(cell, node, vout[loaded], line)
        return current

    vout = model._bisect(residual, np.zeros(vin.size), np.full(vin.size, vdd),
                         f"node {node} at {cell.corner.name}")
    return {"hold": vout[:count], "trip": float(vout[trip]),
            "read": vout[count + 1:2 * count + 1], "write": float(vout[-1])}


def _snm(forward, backward, what):
    try:
        return snm.snm(forward, backward)
    except snm.SnmError as error:
        raise model.ModelError(f"{what}: {error}") from None


# ---------------------------------------------------------------------------
# Leakage and area
# ---------------------------------------------------------------------------

def leakage_states(cell):
    """Hold leakage in A of each stored value of Q, bit lines at vdd.

    The pull-down of the high node, the pull-up of the low node and the
    access device of the low node are off with vdd across them.
    """
    if cell.vdd > OFF_VDS_V + 1e-9:
        raise model.ModelError(f"corner {cell.corner.name}: vdd {cell.vdd} V is above the "
                               f"{OFF_VDS_V} V of the off-current fits")
    off = {name: cell.off(name) for name in DEVICE_NAMES}
    return {1: off["MN2"] + off["MP1"] + off["MA2"],
            0: off["MN1"] + off["MP2"] + off["MA1"]}


def gate_area(devices):
    return sum(devices[name].w * devices[name].l for name in DEVICE_NAMES)


# ---------------------------------------------------------------------------
# All figures of one corner
# ---------------------------------------------------------------------------

def figures(devices, fits, corner):
    cell = PeerCell(devices, fits, corner)
    sweep = np.linspace(0.0, cell.vdd, CURVE_POINTS)
    where = f"{CELL} at {corner.name}"

    # Inverter 1 drives QB from Q, inverter 2 drives Q from QB
    one = solve_node(cell, "QB", sweep)
    two = solve_node(cell, "Q", sweep)
    hold = _snm((sweep, one["hold"]), (sweep, two["hold"]), f"{where}, hold butterfly")
    read = _snm((sweep, one["read"]), (sweep, two["read"]), f"{where}, read butterfly")

    # A 0 written through BL pulls Q down against MP2, and the write takes
    # when Q falls below the trip point of inverter 1. The mirror write
    # through BLB covers a cell that is not symmetric.
    write_q = (one["trip"] - two["write"]) * 1e3
    write_qb = (two["trip"] - one["write"]) * 1e3

    return {
        "hold_snm_mv":     hold.snm_v * 1e3,
        "read_snm_mv":     read.snm_v * 1e3,
        "trip_v":          one["trip"],
        "write_q_v":       two["write"],
        "write_q_mv":      write_q,
        "write_margin_mv": min(write_q, write_qb),
        "ileak_na":        max(leakage_states(cell).values()) * 1e9,
        "gate_area_um2":   gate_area(devices),
    }


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

@dataclass
class Check:
    criterion: Criterion
    source: str             # hand or ngspice
    value: float
    corner: str

    @property
    def shortfall(self):
        """How far the figure falls short of its bound, as a fraction, 0 when met."""
        bound = self.criterion.bound
        if math.isnan(self.value):
            return 1.0
        if self.criterion.sense == "min":
            return max(0.0, bound - self.value) / max(abs(bound), 1e-12)
        return max(0.0, self.value - bound) / max(abs(bound), 1e-12)

    @property
    def met(self):
        return self.shortfall == 0.0

    @property
    def slack(self):
        if math.isnan(self.value):
            return -math.inf
        if self.criterion.sense == "min":
            return self.value - self.criterion.bound
        return self.criterion.bound - self.value


def worst(checks):
    return min(checks, key=lambda check: check.slack)


def corners_of(criterion, corners):
    if criterion.corner is None:
        return list(corners)
    found = [corner for corner in corners if corner.name == criterion.corner]
    if not found:
        raise PeerError(f"{criterion.name}: the spec has no corner {criterion.corner}")
    return found


def hand_checks(devices, fits, corners):
    found = {corner.name: figures(devices, fits, corner) for corner in corners}
    return [Check(criterion, "hand", found[corner.name][criterion.figure], corner.name)
            for criterion in CRITERIA for corner in corners_of(criterion, corners)]


# ---------------------------------------------------------------------------
# Hand search
# ---------------------------------------------------------------------------

@dataclass
class Scored:
    devices: dict
    area: float
    checks: list = field(default_factory=list)
    error: str = ""

    @property
    def feasible(self):
        return not self.error and all(check.met for check in self.checks)

    @property
    def cost(self):
        if self.error:
            return INFEASIBLE_COST * 10
        shortfall = sum(check.shortfall for check in self.checks)
        return self.area + (INFEASIBLE_COST * (1.0 + shortfall) if shortfall > 0 else 0.0)


def flavour_choices(allowed):
    """Allowed flavours of each pair, standard first."""
    choices = []
    for pair in PAIRS:
        kind = sizes.PEER_KINDS[pair[0]]
        found = tuple(flavour for flavour in sizes.FLAVOURS
                      if flavour.startswith(kind) and flavour in allowed)
        if not found:
            raise PeerError(f"{' and '.join(pair)}: no allowed {kind} flavour")
        choices.append(found)
    return choices


def decode(vector, choices):
    devices = {}
    for index, pair in enumerate(PAIRS):
        flavour_index, w_index, l_index = (int(value) for value in vector[3 * index: 3 * index + 3])
        flavour = choices[index][flavour_index]
        w = round(sizes.W_MIN_UM + sizes.GRID_UM * w_index, 2)
        l = round(sizes.L_MIN_UM + sizes.GRID_UM * l_index, 2)
        for name in pair:
            devices[name] = sizes.Device(name=name, flavour=flavour, w=w, l=l, cell=CELL)
    return {name: devices[name] for name in DEVICE_NAMES}


def encode(devices, choices):
    vector = []
    for index, pair in enumerate(PAIRS):
        device = devices[pair[0]]
        vector += [choices[index].index(device.flavour),
                   round((device.w - sizes.W_MIN_UM) / sizes.GRID_UM),
                   round((device.l - sizes.L_MIN_UM) / sizes.GRID_UM)]
    return np.array(vector, dtype=int)


def key(devices):
    return tuple((devices[name].flavour, devices[name].w, devices[name].l)
                 for name in DEVICE_NAMES)


def _random_vector(rng, choices):
    # Small devices are drawn more often, because area is the objective
    vector = []
    for options in choices:
        vector += [rng.integers(len(options)),
                   min(W_STEPS, int(rng.exponential(W_STEPS / 4))),
                   min(L_STEPS, int(rng.exponential(L_STEPS / 4)))]
    return np.array(vector, dtype=int)


def _neighbours(vector, rng, choices, count):
    found = []
    for _ in range(count):
        trial = vector.copy()
        index = int(rng.integers(len(vector)))
        if index % 3 == 0:
            trial[index] = (trial[index] + 1) % len(choices[index // 3])
        else:
            top = W_STEPS if index % 3 == 1 else L_STEPS
            step = int(rng.choice((1, 3, 10, 30))) * int(rng.choice((-1, 1)))
            trial[index] = min(max(trial[index] + step, 0), top)
        found.append(trial)
    return found


def score(devices, fits, corners):
    try:
        checks = hand_checks(devices, fits, corners)
    except model.ModelError as error:
        return Scored(devices, gate_area(devices), error=str(error))
    return Scored(devices, gate_area(devices), checks)


_WORKER = {}


def _start_worker(fits, corners):
    _WORKER.update(fits=fits, corners=corners)


def _score_in_worker(devices):
    return score(devices, _WORKER["fits"], _WORKER["corners"])


def hand_search(fits, corners, choices, count, seed, workers=1, report=progress):
    """Random draws, then local moves from the best, count evaluations in all.

    The result does not depend on the number of workers.
    """
    rng = np.random.default_rng(seed)
    seen = {}
    pool = None
    if workers > 1:
        pool = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                                   initargs=(fits, corners))

    def evaluate(vectors):
        fresh = {}
        for vector in vectors:
            devices = decode(vector, choices)
            if key(devices) not in seen and key(devices) not in fresh \
                    and len(seen) + len(fresh) < count:
                fresh[key(devices)] = devices
        if pool is not None:
            chunk = max(1, len(fresh) // (4 * workers))
            results = pool.map(_score_in_worker, fresh.values(), chunksize=chunk)
        else:
            results = (score(devices, fits, corners) for devices in fresh.values())
        for found, result in zip(fresh, results):
            seen[found] = result

    try:
        evaluate([_random_vector(rng, choices) for _ in range(max(1, count // 2))])
        report(f"hand search: {len(seen)} random candidates, best cost "
               f"{min(result.cost for result in seen.values()):.3f}")

        while len(seen) < count:
            ranked = sorted(seen.values(), key=lambda result: (result.cost, key(result.devices)))
            before = len(seen)
            vectors = []
            for result in ranked[:KEEP]:
                vectors += _neighbours(encode(result.devices, choices), rng, choices, MOVES)
            evaluate(vectors)
            if len(seen) == before:
                break
            best = min(seen.values(), key=lambda result: (result.cost, key(result.devices)))
            if best is not ranked[0]:
                report(f"hand search: {len(seen)}/{count} candidates, best gate area "
                       f"{best.area:.4f} um2 "
                       f"({'meets' if best.feasible else 'misses'} the criteria)")
    finally:
        if pool is not None:
            pool.shutdown()
    report(f"hand search: {len(seen)} candidates scored, no new ones left near the best"
           if len(seen) < count else f"hand search: {len(seen)} candidates scored")

    return sorted(seen.values(), key=lambda result: (result.cost, key(result.devices)))


# ---------------------------------------------------------------------------
# ngspice confirmation
# ---------------------------------------------------------------------------

@dataclass
class Confirmed:
    index: int
    scored: Scored
    checks: list

    @property
    def met(self):
        return all(check.met for check in self.checks)


def _read_criterion():
    for criterion in CRITERIA:
        if criterion.name == NGSPICE_CRITERION:
            return criterion
    raise PeerError(f"no criterion named {NGSPICE_CRITERION}")


def confirm(candidates, corners, folder, command, workers, report=progress):
    """peer_read at every corner for each candidate, on its schematic netlist."""
    criterion = _read_criterion()
    folder = Path(folder)
    names = [folder / f"candidate_{index:02d}" for index in range(1, len(candidates) + 1)]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        netlists = list(pool.map(
            lambda item: sim.build_netlist(item[0].devices, item[1], command, CELL),
            zip(candidates, names)))
        jobs = [(index, corner) for index in range(len(candidates)) for corner in corners]
        runs = list(pool.map(
            lambda job: sim.run_bench(READ_BENCH, netlists[job[0]], job[1],
                                      names[job[0]] / f"{READ_BENCH.name}_{job[1].name}"),
            jobs))

    confirmed = []
    for index, candidate in enumerate(candidates):
        # A run without the figure fails the criterion
        checks = [Check(criterion, "ngspice", run.figures.get("snm_mv", math.nan), run.corner)
                  for (job, _), run in zip(jobs, runs) if job == index]
        confirmed.append(Confirmed(index + 1, candidate, checks))
        low = worst(checks)
        report(f"ngspice: candidate {index + 1}/{len(candidates)}, gate area "
               f"{candidate.area:.4f} um2, read SNM {low.value:.1f} mV at {low.corner}")
    return confirmed, len(runs)


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass
class Result:
    chosen: Confirmed
    hand_count: int
    failed: int
    confirmed: list
    runs: int
    seed: int
    corners: list

    @property
    def devices(self):
        return self.chosen.scored.devices


def _unmet(checks):
    names = []
    for criterion in CRITERIA:
        own = [check for check in checks if check.criterion.name == criterion.name]
        if own and not all(check.met for check in own):
            low = worst(own)
            names.append(f"{criterion.name} ({low.source} {low.value:.4g} {criterion.unit} "
                         f"at {low.corner}, bound {_bound(criterion)})")
    return names


def _bound(criterion):
    return f"{'>=' if criterion.sense == 'min' else '<='} {criterion.bound:g} {criterion.unit}"


def size(spec, fits, hand_count, seed, folder, command, workers=1, report=progress):
    if hand_count < 1:
        raise PeerError(f"hand count {hand_count} is not a positive count")
    corners = list(spec.corners)
    for criterion in CRITERIA:
        corners_of(criterion, corners)
    choices = flavour_choices(spec.flavours)

    ranked = hand_search(fits, corners, choices, hand_count, seed, workers, report)
    failed = sum(1 for result in ranked if result.error)
    feasible = sorted((result for result in ranked if result.feasible),
                      key=lambda result: (result.area, key(result.devices)))
    if not feasible:
        best = ranked[0]
        reason = best.error or "; ".join(_unmet(best.checks))
        raise PeerError(f"no candidate of {len(ranked)} meets every hand criterion, "
                        f"unmet by the best: {reason}")

    candidates = feasible[:CONFIRM_COUNT]
    report(f"hand search: {len(feasible)} of {len(ranked)} candidates meet every criterion, "
           f"{failed} could not be evaluated; running the {len(candidates)} smallest in ngspice")
    confirmed, runs = confirm(candidates, corners, folder, command, workers, report)
    passing = [entry for entry in confirmed if entry.met]
    if not passing:
        best = max(confirmed, key=lambda entry: worst(entry.checks).slack)
        raise PeerError(f"none of the {len(confirmed)} candidates run in ngspice meets "
                        f"{'; '.join(_unmet(best.checks))}")
    return Result(chosen=passing[0], hand_count=len(ranked), failed=failed,
                  confirmed=confirmed, runs=runs, seed=seed, corners=corners)


# ---------------------------------------------------------------------------
# Sizes file header
# ---------------------------------------------------------------------------

def _figure(check):
    if check is None:
        return "-"
    unit = check.criterion.unit
    digits = 3 if unit == "nA" else 1
    return f"{check.value:.{digits}f} {unit} at {check.corner}"


def header(result, command):
    chosen = result.chosen
    text = (f"The hand model scored {result.hand_count} candidates on the fits at the "
            f"{len(result.corners)} corners of the spec (seed {result.seed}). The "
            f"{len(result.confirmed)} smallest that met every criterion were run in ngspice "
            f"with benches/peer_read.sp on the schematic netlist ({result.runs} runs), "
            "and this is the smallest whose ngspice read SNM met its criterion at every "
            "corner. The cell is kept symmetric. Only the read SNM has a bench, so the "
            "other criteria stand on the hand model. The worst figure of each criterion "
            "is given below.")
    lines = [f"Written by {GENERATOR} with: {command}"] + textwrap.wrap(text, 75)

    rows = [("criterion", "bound", "hand", "ngspice")]
    for criterion in CRITERIA:
        hand = worst([check for check in chosen.scored.checks
                      if check.criterion.name == criterion.name])
        spice = [check for check in chosen.checks if check.criterion.name == criterion.name]
        rows.append((criterion.name, _bound(criterion), _figure(hand),
                     _figure(worst(spice) if spice else None)))
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    for row in rows:
        lines.append("  " + "  ".join(text.ljust(width) for text, width in zip(row, widths))
                     + "  " + row[3])
    lines.append(f"Gate area {chosen.scored.area:.4f} um2, the sum of W L of the six devices.")
    return lines
