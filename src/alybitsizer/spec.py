# ---------------------------------------------------------------------------
# spec.py  Reader and checks for the spec file
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from alybitsizer.batch import PROCESSES, Corner
from alybitsizer.sizes import FLAVOURS, StrictLoader

# ---------------------------------------------------------------------------
# File locations and keys
# ---------------------------------------------------------------------------

CHECKOUT = Path(__file__).resolve().parents[2]
CHECKOUT_SPEC = CHECKOUT / "specs" / "sram10t.yaml"
PACKAGED_SPEC = Path(__file__).resolve().parent / "data" / "sram10t.yaml"

TOP_KEYS = ("vdd", "corners", "data_out_load_ff", "monte_carlo", "flavours", "limits")
CORNER_KEYS = ("name", "process", "temp")
MONTE_CARLO_KEYS = ("samples", "seed", "vdd")
LOCKED_CORNER_KEYS = ("name", "process", "temp", "vdd")

# A supply above this was given in mV.
VDD_MAX_V = 5.0
TEMP_MIN_C = -55.0
TEMP_MAX_C = 150.0


class SpecError(ValueError):
    def __init__(self, message, path=None, key=None):
        self.path = path
        self.key = key
        where = [str(part) for part in (path, key) if part is not None]
        super().__init__(": ".join(where + [message]))


@dataclass(frozen=True)
class MonteCarlo:
    samples: int
    seed: int
    vdd: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str | None = None
    about: str | None = None
    min: float | None = None
    max: float | None = None
    unit: str | None = None
    stretch: bool = False
    corners: tuple | None = None
    samples: int | None = None
    statistic: str | None = None
    at: dict | None = None


@dataclass(frozen=True)
class Goal:
    figure: str
    value: str
    min: float | None = None
    max: float | None = None


@dataclass(frozen=True)
class Spec:
    vdd: float
    corners: list
    data_out_load_ff: float
    monte_carlo: MonteCarlo
    flavours: tuple
    limits_path: Path
    rows: list
    goals: list
    locked_corners: list
    path: Path | None = None

    @property
    def binding_rows(self):
        return [row for row in self.rows if not row.stretch]


def default_path():
    # A checkout reads its own specs folder, and an installed package reads
    # the copy shipped beside this module. A test holds the two equal.
    if CHECKOUT_SPEC.is_file():
        return CHECKOUT_SPEC
    return PACKAGED_SPEC


# ---------------------------------------------------------------------------
# Value checks
# ---------------------------------------------------------------------------

def _check_keys(path, prefix, entry, allowed):
    for key in entry:
        if key not in allowed:
            raise SpecError(f"unknown key, expected one of {', '.join(allowed)}",
                            path, f"{prefix}{key}")
    for key in allowed:
        if key not in entry:
            raise SpecError("missing key", path, f"{prefix}{key}")


def _mapping(path, key, value, contents):
    if not isinstance(value, dict):
        raise SpecError(f"expected a mapping of {contents}, not {value!r}", path, key)
    return value


def _list(path, key, value, contents):
    if not isinstance(value, list):
        raise SpecError(f"expected a list of {contents}, not {value!r}", path, key)
    return value


def _number(path, key, value, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"expected a bare number in {unit}, not {value!r}", path, key)
    if not math.isfinite(value):
        raise SpecError(f"{value!r} is not a finite number", path, key)
    return float(value)


def _integer(path, key, value, minimum):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"expected a whole number, not {value!r}", path, key)
    if value < minimum:
        raise SpecError(f"{value} is under the minimum of {minimum}", path, key)
    return value


def _text(path, key, value):
    if not isinstance(value, str) or not value:
        raise SpecError(f"expected a name, not {value!r}", path, key)
    return value


def _supply(path, key, value):
    volts = _number(path, key, value, "V")
    if volts <= 0:
        raise SpecError(f"{value} V is not a positive supply", path, key)
    if volts > VDD_MAX_V:
        raise SpecError(
            f"{value} V is above {VDD_MAX_V:g} V, give the supply in V and not in mV",
            path, key)
    return volts


def _temperature(path, key, value):
    celsius = _number(path, key, value, "C")
    if not TEMP_MIN_C <= celsius <= TEMP_MAX_C:
        raise SpecError(
            f"{value} C is outside {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C", path, key)
    return celsius


# ---------------------------------------------------------------------------
# Sections of the spec file
# ---------------------------------------------------------------------------

def _check_corners(path, value, vdd):
    entries = _list(path, "corners", value, "corners")
    if not entries:
        raise SpecError("no corners given", path, "corners")

    corners = []
    for index, entry in enumerate(entries):
        prefix = f"corners[{index}]"
        _mapping(path, prefix, entry, "name, process and temp")
        _check_keys(path, prefix + ".", entry, CORNER_KEYS)

        name = _text(path, prefix + ".name", entry["name"])
        if name in [corner.name for corner in corners]:
            raise SpecError(f"corner {name} is given twice", path, prefix + ".name")
        process = entry["process"]
        if process not in PROCESSES:
            raise SpecError(
                f"{process!r} is not a process of the kit ({', '.join(PROCESSES)})",
                path, prefix + ".process")
        temp = _temperature(path, prefix + ".temp", entry["temp"])
        corners.append(Corner(name=name, process=process, temp=temp, vdd=vdd))
    return corners


def _check_monte_carlo(path, value):
    entry = _mapping(path, "monte_carlo", value, "samples, seed and vdd")
    _check_keys(path, "monte_carlo.", entry, MONTE_CARLO_KEYS)
    return MonteCarlo(
        samples=_integer(path, "monte_carlo.samples", entry["samples"], 1),
        # ngspice seeds from the clock for 0, so the first sample takes 1 or more
        seed=_integer(path, "monte_carlo.seed", entry["seed"], 1),
        vdd=_supply(path, "monte_carlo.vdd", entry["vdd"]))


def _check_flavours(path, value):
    entries = _list(path, "flavours", value, "device flavours")
    if not entries:
        raise SpecError("no flavours given", path, "flavours")
    for index, flavour in enumerate(entries):
        key = f"flavours[{index}]"
        if flavour not in FLAVOURS:
            raise SpecError(f"{flavour!r} is not one of {', '.join(FLAVOURS)}", path, key)
        if flavour in entries[:index]:
            raise SpecError(f"{flavour} is given twice", path, key)
    return tuple(entries)


def _check_against_locked(path, corners, vdd, locked_corners):
    locked = {corner.name: corner for corner in locked_corners}

    for index, corner in enumerate(corners):
        prefix = f"corners[{index}]"
        if corner.name not in locked:
            raise SpecError(
                f"{corner.name} is not a corner of the locked limits "
                f"({', '.join(locked)})", path, prefix + ".name")
        reference = locked[corner.name]
        if corner.process != reference.process:
            raise SpecError(
                f"process {corner.process} disagrees with {reference.process} "
                f"of the locked corner {corner.name}", path, prefix + ".process")
        if not math.isclose(corner.temp, reference.temp):
            raise SpecError(
                f"{corner.temp:g} C disagrees with {reference.temp:g} C "
                f"of the locked corner {corner.name}", path, prefix + ".temp")

    missing = [name for name in locked if name not in [corner.name for corner in corners]]
    if missing:
        raise SpecError(f"locked corners {', '.join(missing)} are missing", path, "corners")

    # Every corner is run at the spec's vdd, so it must be the locked supply.
    for reference in locked_corners:
        if not math.isclose(vdd, reference.vdd):
            raise SpecError(
                f"{vdd:g} V disagrees with {reference.vdd:g} V "
                f"of the locked corner {reference.name}", path, "vdd")


# ---------------------------------------------------------------------------
# Locked limits files
# ---------------------------------------------------------------------------

def _resolve(name):
    # Relative names are taken from the project root, as signoff takes them.
    # The working folder is tried first, then the checkout of this package.
    relative = Path(name)
    if relative.is_absolute():
        return relative
    for base in (Path.cwd(), CHECKOUT):
        if (base / relative).is_file():
            return base / relative
    return relative


def _locked_corner(spec_path, source, index, entry):
    where = f"{source}: corner[{index}]"
    if not isinstance(entry, dict):
        raise SpecError(f"{where} is not a table", spec_path, "limits")
    for key in LOCKED_CORNER_KEYS:
        if key not in entry:
            raise SpecError(f"{where} has no {key}", spec_path, "limits")
    for key in ("temp", "vdd"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where}.{key} is not a number", spec_path, "limits")
    return Corner(name=str(entry["name"]), process=str(entry["process"]),
                  temp=float(entry["temp"]), vdd=float(entry["vdd"]))


def _locked_row(spec_path, source, index, entry):
    where = f"{source}: spec[{index}]"
    if not isinstance(entry, dict):
        raise SpecError(f"{where} is not a table", spec_path, "limits")
    for key in ("name", "figure"):
        if not isinstance(entry.get(key), str):
            raise SpecError(f"{where} has no {key}", spec_path, "limits")
    corners = entry.get("corners")
    return Row(name=entry["name"], figure=entry["figure"],
               cell=entry.get("cell"), about=entry.get("about"),
               min=entry.get("min"), max=entry.get("max"), unit=entry.get("unit"),
               stretch=bool(entry.get("stretch", False)),
               corners=tuple(corners) if corners is not None else None,
               samples=entry.get("samples"), statistic=entry.get("statistic"),
               at=entry.get("at"))


def _locked_goal(spec_path, source, index, entry):
    where = f"{source}: goal[{index}]"
    if not isinstance(entry, dict):
        raise SpecError(f"{where} is not a table", spec_path, "limits")
    for key in ("figure", "value"):
        if not isinstance(entry.get(key), str):
            raise SpecError(f"{where} has no {key}", spec_path, "limits")
    return Goal(figure=entry["figure"], value=entry["value"],
                min=entry.get("min"), max=entry.get("max"))


def _merge_corner(spec_path, source, corners, corner):
    for earlier in corners:
        if earlier.name == corner.name:
            if earlier != corner:
                raise SpecError(
                    f"{source}: corner {corner.name} differs from the included one",
                    spec_path, "limits")
            return
    corners.append(corner)


def _read_limits(spec_path, source, parents=()):
    if source.resolve() in parents:
        raise SpecError(f"{source} includes itself", spec_path, "limits")
    try:
        data = tomllib.loads(source.read_text())
    except FileNotFoundError:
        raise SpecError(f"{source} not found", spec_path, "limits") from None
    except OSError as error:
        raise SpecError(f"{source}: cannot read: {error.strerror}",
                        spec_path, "limits") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{source} does not parse: {error}",
                        spec_path, "limits") from None

    # Included files go first, as in signoff, so the CI corners lead.
    corners, rows, goals = [], [], []
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise SpecError(f"{source}: include is not a file name or a list of them",
                        spec_path, "limits")
    for name in included:
        other = _resolve(name)
        if not other.is_file():
            raise SpecError(f"{source}: included {name} not found", spec_path, "limits")
        part = _read_limits(spec_path, other, parents + (source.resolve(),))
        for corner in part[0]:
            _merge_corner(spec_path, other, corners, corner)
        rows += part[1]
        goals += part[2]

    for key, tables in (("corner", data.get("corner", [])),
                        ("spec", data.get("spec", [])),
                        ("goal", data.get("goal", []))):
        if not isinstance(tables, list):
            raise SpecError(f"{source}: {key} is not an array of tables",
                            spec_path, "limits")
    for index, entry in enumerate(data.get("corner", [])):
        _merge_corner(spec_path, source, corners,
                      _locked_corner(spec_path, source, index, entry))
    rows += [_locked_row(spec_path, source, index, entry)
             for index, entry in enumerate(data.get("spec", []))]
    goals += [_locked_goal(spec_path, source, index, entry)
              for index, entry in enumerate(data.get("goal", []))]
    return corners, rows, goals


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def parse(text, path=None):
    try:
        data = yaml.load(text, Loader=StrictLoader)
    except yaml.YAMLError as error:
        raise SpecError(f"YAML does not parse: {error}", path) from None

    if not isinstance(data, dict):
        raise SpecError(f"expected a mapping of {', '.join(TOP_KEYS)}", path)
    _check_keys(path, "", data, TOP_KEYS)

    vdd = _supply(path, "vdd", data["vdd"])
    load_ff = _number(path, "data_out_load_ff", data["data_out_load_ff"], "fF")
    if load_ff <= 0:
        raise SpecError(f"{load_ff:g} fF is not a positive load", path, "data_out_load_ff")
    monte_carlo = _check_monte_carlo(path, data["monte_carlo"])
    flavours = _check_flavours(path, data["flavours"])
    corners = _check_corners(path, data["corners"], vdd)

    limits_name = data["limits"]
    if not isinstance(limits_name, str) or not limits_name:
        raise SpecError(f"expected a file name, not {limits_name!r}", path, "limits")
    limits_path = _resolve(limits_name)
    if not limits_path.is_file():
        where = "" if Path(limits_name).is_absolute() else " in the project root"
        raise SpecError(f"{limits_name} not found{where}", path, "limits")
    locked_corners, rows, goals = _read_limits(path, limits_path)
    _check_against_locked(path, corners, vdd, locked_corners)

    return Spec(vdd=vdd, corners=corners, data_out_load_ff=load_ff,
                monte_carlo=monte_carlo, flavours=flavours,
                limits_path=limits_path, rows=rows, goals=goals,
                locked_corners=locked_corners,
                path=Path(path) if path is not None else None)


def load(path=None):
    path = default_path() if path is None else Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError("file not found", path) from None
    except OSError as error:
        raise SpecError(f"cannot read: {error.strerror}", path) from None
    return parse(text, path)


# ---------------------------------------------------------------------------
# Summary for the command line
# ---------------------------------------------------------------------------

def _limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.min is not None:
        return f">= {row.min:g}{unit}"
    if row.max is not None:
        return f"<= {row.max:g}{unit}"
    return "measured"


def _conditions(row):
    parts = []
    if row.corners:
        parts.append(" ".join(row.corners))
    if row.samples:
        parts.append(f"{row.statistic or 'all'} of {row.samples} samples")
    if row.at:
        parts.append(" ".join(f"{key}={value}" for key, value in row.at.items()))
    return ", ".join(parts) or "all corners"


def describe(spec):
    lines = [f"spec    {spec.path}",
             f"limits  {spec.limits_path}",
             f"vdd     {spec.vdd:g} V",
             f"load    {spec.data_out_load_ff:g} fF on Data_Out",
             f"mc      {spec.monte_carlo.samples} samples, seed {spec.monte_carlo.seed}, "
             f"{spec.monte_carlo.vdd:g} V",
             "",
             f"{'corner':<8} {'process':<7} {'temp (C)':>8} {'vdd (V)':>7}"]
    for corner in spec.corners:
        lines.append(f"{corner.name:<8} {corner.process:<7} "
                     f"{corner.temp:>8g} {corner.vdd:>7g}")

    lines += ["", "flavours  " + " ".join(spec.flavours), "",
              f"{'row':<22} {'figure':<20} {'limit':<12} conditions"]
    for row in spec.binding_rows:
        lines.append(f"{row.name:<22} {row.figure:<20} {_limit(row):<12} {_conditions(row)}")
    for goal in spec.goals:
        limit = _limit(Row(name=goal.figure, figure=goal.value, min=goal.min, max=goal.max))
        lines.append(f"{goal.figure:<22} {'goal':<20} {limit:<12} {goal.value}")
    return lines
