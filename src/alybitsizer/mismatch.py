# ---------------------------------------------------------------------------
# mismatch.py  Mismatch rows of one candidate on the schematic
# ---------------------------------------------------------------------------
# The spec file's count and seed set the samples, and a row's own count is
# not used. Sample i takes seed (spec seed + i - 1), so a spec seed of 1
# draws the same samples as signoff.

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alybitsizer import batch, sim, spec

EVERY_SAMPLE = (None, "worst")
STATISTICS = ("mean", "sigma")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    row: object
    bench: str
    name: str            # figure as the bench prints it
    corners: tuple       # batch.Corner at the row's vdd


@dataclass(frozen=True)
class Result:
    row: str
    statistic: str | None
    corner: str
    vdd: float
    seed: int            # seed of sample 1
    samples: int
    count: int           # samples that gave a figure
    failed: int          # samples whose run failed or printed no figure
    mean: float | None
    sigma: float | None
    least: float | None
    greatest: float | None
    beyond: int          # samples past the limit, every-sample rows only
    met: bool
    limit: str
    unit: str = ""
    note: str = ""


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def _limit_text(row):
    if row.statistic == "sigma":
        return "reported"
    parts = []
    if row.min is not None:
        parts.append(f"at least {row.min:g}")
    if row.max is not None:
        parts.append(f"at most {row.max:g}")
    return " and ".join(parts)


def _check_row(row, bench_names, corners):
    name = getattr(row, "name", None) or "unnamed row"

    def refuse(message):
        raise MismatchError(f"{name}: {message}")

    if not row.samples:
        refuse("no samples, so it is not a mismatch row")
    if row.statistic not in EVERY_SAMPLE + STATISTICS:
        refuse(f"statistic {row.statistic!r} is not one of mean, sigma or none")
    bench, dot, figure = (row.figure or "").partition(".")
    if not dot or not bench or not figure:
        refuse(f"figure {row.figure!r} is not bench.figure")
    if bench not in bench_names:
        refuse(f"bench {bench} is not listed ({', '.join(sorted(bench_names))})")
    for key in ("min", "max"):
        value = getattr(row, key)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            refuse(f"{key} {value!r} is not a number")
    if row.statistic != "sigma" and row.min is None and row.max is None:
        refuse("no min or max to hold it to")

    at = row.at or {}
    if not isinstance(at, dict) or set(at) - {"vdd"}:
        refuse(f"at {at!r} takes only vdd here")
    vdd = at.get("vdd")
    if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float))
                            or not 0 < vdd <= spec.VDD_MAX_V):
        refuse(f"at vdd {vdd!r} is not a supply in V")

    return Plan(row, bench, figure, row_corners(row, corners))


def row_corners(row, corners):
    """Corners of a mismatch row at the row's own vdd; a row without corners runs at tt."""
    name = getattr(row, "name", None) or "unnamed row"
    if row.corners:
        if isinstance(row.corners, str):
            raise MismatchError(f"{name}: corners {row.corners!r} is not a list")
        known = {corner.name: corner for corner in corners}
        unknown = [corner for corner in row.corners if corner not in known]
        if unknown:
            raise MismatchError(f"{name}: corner {', '.join(map(str, unknown))} "
                                "is not in the spec file")
        chosen = [known[corner] for corner in row.corners]
    else:
        chosen = [corner for corner in corners if corner.process == "tt"]
        if not chosen:
            raise MismatchError(f"{name}: no corners, and the spec file has no tt corner")

    vdd = (row.at or {}).get("vdd")
    return tuple(batch.Corner(corner.name, corner.process, corner.temp,
                              float(vdd) if vdd is not None else corner.vdd)
                 for corner in chosen)


def plan(rows, benches, corners):
    """Checked plans of the rows; a garbled row raises MismatchError."""
    names = {bench.name for bench in benches}
    return [_check_row(row, names, corners) for row in rows]


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def _within(row, value):
    if row.min is not None and value < row.min:
        return False
    if row.max is not None and value > row.max:
        return False
    return True


def judge(row, corner, values, seed, errors=()):
    """Result of a row at one corner from one value per sample, None where missing."""
    found = [value for value in values if value is not None and math.isfinite(value)]
    failed = len(values) - len(found)
    mean = statistics.fmean(found) if found else None
    sigma = statistics.stdev(found) if len(found) > 1 else None
    least = min(found) if found else None
    greatest = max(found) if found else None

    notes = []
    if failed:
        note = f"{failed} of {len(values)} samples failed or gave no figure"
        if errors:
            note += f" ({errors[0]})"
        notes.append(note)

    beyond = 0
    if row.statistic in EVERY_SAMPLE:
        beyond = sum(1 for value in found if not _within(row, value))
        if beyond:
            notes.append(f"{beyond} samples past the limit")
    else:
        # Equal figures in every sample mean that no mismatch was drawn
        if len(found) > 1 and len(set(found)) == 1:
            notes.append(f"all {len(found)} samples gave {found[0]:g}, so mismatch did not act")
        if row.statistic == "sigma" and sigma is None:
            notes.append("a sigma needs 2 samples or more")
        if row.statistic == "mean" and mean is not None and not _within(row, mean):
            notes.append(f"mean {mean:.4g} is past the limit")
    met = bool(found) and not notes

    return Result(row=row.name, statistic=row.statistic, corner=corner.name, vdd=corner.vdd,
                  seed=seed, samples=len(values), count=len(found), failed=failed,
                  mean=mean, sigma=sigma, least=least, greatest=greatest, beyond=beyond,
                  met=met, limit=_limit_text(row), unit=row.unit or "", note="; ".join(notes))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _folder_name(bench, corner, seed):
    return f"{bench}_{corner.name}_{corner.vdd:g}v_seed{seed}"


def run(rows, netlist, benches, corners, samples, seed, params, folder, workers=4,
        runner=sim.run_bench, report=None):
    """Results of the mismatch rows on one schematic netlist, one per row and corner.

    rows are spec.Row objects with samples; benches are sim.Bench entries;
    corners are the spec's corners; samples and seed are the spec's
    monte_carlo values; params go to every run. Each bench, corner, vdd
    and seed is run once, in its own folder under folder.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise MismatchError(f"{samples!r} samples: need a whole number of 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed {seed!r}: need a whole number of 1 or more")
    plans = plan(rows, benches, corners)
    by_name = {bench.name: bench for bench in benches}
    seeds = list(range(seed, seed + samples))

    wanted = {}
    for entry in plans:
        for corner in entry.corners:
            for sample_seed in seeds:
                wanted.setdefault((entry.bench, corner.name, corner.vdd, sample_seed), corner)

    def one(key):
        bench, _, _, sample_seed = key
        corner = wanted[key]
        where = Path(folder) / _folder_name(bench, corner, sample_seed)
        try:
            return runner(by_name[bench], netlist, corner, where, params=dict(params or {}),
                          seed=sample_seed).figures, None
        except sim.SimError as error:
            if report:
                report(f"mismatch run failed: {error}")
            return {}, str(error)

    keys = list(wanted)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        outcomes = dict(zip(keys, pool.map(one, keys)))

    results = []
    for entry in plans:
        for corner in entry.corners:
            values, errors = [], []
            for sample_seed in seeds:
                figures, error = outcomes[(entry.bench, corner.name, corner.vdd, sample_seed)]
                values.append(figures.get(entry.name))
                if error:
                    errors.append(error)
                elif entry.name not in figures:
                    errors.append(f"seed {sample_seed} printed no {entry.name}")
            results.append(judge(entry.row, corner, values, seed, errors))
    return results


def runs_needed(rows, benches, corners, samples):
    """Count of ngspice runs that run() will start for these rows."""
    found = set()
    for entry in plan(rows, benches, corners):
        found |= {(entry.bench, corner.name, corner.vdd) for corner in entry.corners}
    return len(found) * samples


def rows_met(results):
    """Row names, each with True when it is met at every corner."""
    met = {}
    for result in results:
        met[result.row] = met.get(result.row, True) and result.met
    return met


# ---------------------------------------------------------------------------
# Header lines
# ---------------------------------------------------------------------------

def _value(value, unit):
    return "none" if value is None else f"{value:.4g}{' ' + unit if unit else ''}"


def header_lines(results):
    """Aligned lines, one per row and corner, for a sizes-file header."""
    width = max((len(result.row) for result in results), default=0)
    lines = []
    for result in results:
        unit = result.unit
        if result.statistic == "mean":
            parts = [f"mean {_value(result.mean, unit)}", f"sigma {_value(result.sigma, unit)}"]
        elif result.statistic == "sigma":
            parts = [f"sigma {_value(result.sigma, unit)}", f"mean {_value(result.mean, unit)}"]
        else:
            parts = []
        if result.limit.startswith("at least") or result.statistic == "sigma":
            parts.append(f"least {_value(result.least, unit)}")
        if "at most" in result.limit or result.statistic == "sigma":
            parts.append(f"greatest {_value(result.greatest, unit)}")
        parts.append(f"{result.samples} samples at {result.corner} {result.vdd:g} V")
        parts.append(f"seed {result.seed}")
        if result.failed:
            parts.append(f"{result.failed} failed")
        if result.beyond:
            parts.append(f"{result.beyond} past the limit")
        parts.append(f"limit {result.limit}" if result.limit != "reported" else "reported")
        status = "" if result.met else "  MISSED"
        lines.append(f"{result.row:<{width}}  " + ", ".join(parts) + status)
    return lines
