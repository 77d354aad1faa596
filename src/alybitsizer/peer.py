# ---------------------------------------------------------------------------
# peer.py  Hand model and sizing of the 6T peer
# ---------------------------------------------------------------------------

import functools
import math
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alybitsizer import fit, model, sim, sizes, snm
from alybitsizer import size as search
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

# The cell is kept symmetric, so each pair shares one flavour and size
PAIRS = (("MN1", "MN2"), ("MP1", "MP2"), ("MA1", "MA2"))

CONFIRM_COUNT = 6           # smallest hand-feasible candidates run in ngspice

CURVE_POINTS = 241          # as the bench, vdd / 240

# The peer_read bench as the sign-off configuration lists it
CONFIG = sim.ROOT / "signoff" / "sram10t.toml"
READ_BENCH_NAME = "peer_read"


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
            return search.INFEASIBLE_COST * 10
        shortfall = sum(check.shortfall for check in self.checks)
        return self.area + (search.INFEASIBLE_COST * (1.0 + shortfall) if shortfall > 0 else 0.0)


def score(devices, fits, corners):
    try:
        checks = hand_checks(devices, fits, corners)
    except model.ModelError as error:
        return Scored(devices, gate_area(devices), error=str(error))
    return Scored(devices, gate_area(devices), checks)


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


def read_bench(config=CONFIG):
    for bench in sim.benches(config):
        if bench.name == READ_BENCH_NAME:
            return bench
    raise PeerError(f"{config}: no bench named {READ_BENCH_NAME}")


def _read_criterion():
    for criterion in CRITERIA:
        if criterion.name == NGSPICE_CRITERION:
            return criterion
    raise PeerError(f"no criterion named {NGSPICE_CRITERION}")


def confirm(candidates, corners, folder, command, workers, report=progress):
    """peer_read at every corner for each candidate, on its schematic netlist."""
    criterion = _read_criterion()
    bench = read_bench()
    folder = Path(folder)
    names = [folder / f"candidate_{index:02d}" for index in range(1, len(candidates) + 1)]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        netlists = list(pool.map(
            lambda item: sim.build_netlist(item[0].devices, item[1], command, CELL),
            zip(candidates, names)))
        jobs = [(index, corner) for index in range(len(candidates)) for corner in corners]
        runs = list(pool.map(
            lambda job: sim.run_bench(bench, netlists[job[0]], job[1],
                                      names[job[0]] / f"{bench.name}_{job[1].name}"),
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
    try:
        space = search.make_space(CELL, spec.flavours, PAIRS)
    except search.SizeError as error:
        raise PeerError(str(error)) from None

    scorer = functools.partial(score, fits=fits, corners=corners)
    ranked = search.hand_search(space, scorer, hand_count, seed, workers=workers, report=report)
    failed = sum(1 for result in ranked if result.error)
    feasible = sorted((result for result in ranked if result.feasible),
                      key=lambda result: (result.area, search.key(result.devices)))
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
