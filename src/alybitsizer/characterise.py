# ---------------------------------------------------------------------------
# characterise.py  DC sweeps of the four flavours on a W by L grid
# ---------------------------------------------------------------------------

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alybitsizer import batch
from alybitsizer.atomic import write_files
from alybitsizer.sizes import FLAVOURS, MODEL_PREFIX

GENERATOR = "alybitsizer.characterise"
MANIFEST = "manifest.json"
DECK = "grid.sp"

# ---------------------------------------------------------------------------
# Grid and biases
# ---------------------------------------------------------------------------

WIDTHS_UM  = (0.42, 0.84, 2.0)
LENGTHS_UM = (0.35, 0.40, 0.45, 0.50, 0.60, 0.70, 1.0, 1.4)

SWEEP_STOP_V  = 1.2
SWEEP_STEP_V  = 0.02
VDS_STEPS_V   = (0.05, 0.6, 1.2)
VSB_STEPS_V   = (0.0, 0.2, 0.4)
VGS_STEPS_V   = (0.4, 0.6, 0.8, 1.0, 1.2)
OFF_VDS_V     = 1.2

INSTANCE = ("L={l} W={w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
            "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
            "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' "
            "sa=0 sb=0 sd=0 mult=1 m=1")

SIGNS = ("Every voltage and current is a magnitude: VGS, VDS and the reverse "
         "body bias VSB are taken from the source, and ID is the current into "
         "the drain of an nfet or out of the drain of a pfet, in A. A pfet's "
         "own voltages and currents are the negatives of these.")


class CharacteriseError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    file: str
    swept: str          # vgs, vds or none for the off current
    vgs: float | None
    vds: float | None
    vsb: float
    start: float
    stop: float
    points: int

    def scale(self):
        return np.linspace(self.start, self.stop, self.points)


def polarity(flavour):
    return -1 if flavour.startswith("pfet") else 1


def run_name(flavour, corner_name):
    return f"{flavour}_{corner_name}"


def _millivolts(value):
    return f"{round(value * 1000):04d}"


def sweeps():
    points = round(SWEEP_STOP_V / SWEEP_STEP_V) + 1
    plan = []
    for vds in VDS_STEPS_V:
        for vsb in VSB_STEPS_V:
            plan.append(Sweep(f"idvg_vds{_millivolts(vds)}_vsb{_millivolts(vsb)}.dat",
                              "vgs", None, vds, vsb, 0.0, SWEEP_STOP_V, points))
    for vgs in VGS_STEPS_V:
        plan.append(Sweep(f"idvd_vgs{_millivolts(vgs)}.dat",
                          "vds", vgs, None, 0.0, 0.0, SWEEP_STOP_V, points))
    plan.append(Sweep("ioff.dat", "none", 0.0, OFF_VDS_V, 0.0,
                      OFF_VDS_V, OFF_VDS_V, 1))
    return plan


def devices(widths=WIDTHS_UM, lengths=LENGTHS_UM):
    return [(w, l) for w in widths for l in lengths]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(flavour, grid, plan):
    """Grid deck of one flavour, without models or .temp (batch adds them)."""
    sign = polarity(flavour)
    model = MODEL_PREFIX + flavour

    # The three sources hold magnitudes and the E sources turn them into the
    # device's own polarity, so the swept scale is always positive.
    lines = [f"* {flavour} grid of {len(grid)} devices",
             "vgate  gm 0 dc 0",
             f"vdrive dm 0 dc {OFF_VDS_V}",
             "vbody  bm 0 dc 0",
             f"egate  g 0 gm 0 {sign}",
             f"edrive d 0 dm 0 {sign}",
             f"ebody  b 0 bm 0 {-sign}"]
    for index, (w, l) in enumerate(grid):
        lines.append(f"vm{index:02d} d d{index:02d} 0")
        lines.append(f"xm{index:02d} d{index:02d} g 0 b {model} " + INSTANCE.format(w=w, l=l))

    # A bare "-i(a) -i(b)" on a wrdata line is read as one subtraction, so
    # every current gets its own vector first.
    lets = [f"let id{index:02d} = {sign}*i(vm{index:02d})" for index in range(len(grid))]
    names = " ".join(f"id{index:02d}" for index in range(len(grid)))

    lines += [".control", "set wr_singlescale"]
    for sweep in plan:
        if sweep.swept == "vgs":
            lines += [f"alter vdrive dc = {sweep.vds}",
                      f"alter vbody dc = {sweep.vsb}",
                      f"dc vgate {sweep.start} {sweep.stop} {SWEEP_STEP_V}"]
        elif sweep.swept == "vds":
            lines += [f"alter vgate dc = {sweep.vgs}",
                      f"alter vbody dc = {sweep.vsb}",
                      f"dc vdrive {sweep.start} {sweep.stop} {SWEEP_STEP_V}"]
        else:
            lines += ["alter vgate dc = 0",
                      f"alter vbody dc = {sweep.vsb}",
                      f"dc vdrive {sweep.start} {sweep.stop} {SWEEP_STEP_V}"]
        lines += lets
        lines.append(f"wrdata {sweep.file} {names}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def manifest(flavour, corner, grid, plan, command):
    columns = ["scale"] + [f"id_w{w}_l{l}" for w, l in grid]
    return {
        "generator": GENERATOR,
        "command": command,
        "flavour": flavour,
        "model": MODEL_PREFIX + flavour,
        "corner": {"name": corner.name, "process": corner.process,
                   "temp": corner.temp, "vdd": corner.vdd},
        "signs": SIGNS,
        "units": {"voltage": "V", "current": "A", "w": "um", "l": "um"},
        "devices": [{"w": w, "l": l} for w, l in grid],
        "columns": columns,
        "sweeps": [{"file": sweep.file, "swept": sweep.swept, "vgs": sweep.vgs,
                    "vds": sweep.vds, "vsb": sweep.vsb, "start": sweep.start,
                    "stop": sweep.stop, "points": sweep.points}
                   for sweep in plan],
    }


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

def run_one(flavour, corner, out_dir, command, grid=None):
    grid = grid or devices()
    plan = sweeps()
    folder = Path(out_dir) / run_name(flavour, corner.name)
    folder.mkdir(parents=True, exist_ok=True)

    # A stale manifest would vouch for sweeps of an earlier run.
    (folder / MANIFEST).unlink(missing_ok=True)
    for sweep in plan:
        (folder / sweep.file).unlink(missing_ok=True)

    (folder / DECK).write_text(deck(flavour, grid, plan))
    started = time.monotonic()
    batch.run(folder / DECK, [], corner, folder)
    seconds = time.monotonic() - started

    data = manifest(flavour, corner, grid, plan, command)
    read_folder(folder, data)
    write_files({MANIFEST: json.dumps(data, indent=1) + "\n"}, folder)
    return folder, seconds


def run_all(flavours, corners, out_dir, command, jobs=None, grid=None):
    """Run every flavour at every corner, one folder and one thread a run."""
    jobs = jobs or os.cpu_count() or 1
    tasks = [(flavour, corner) for flavour in flavours for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, flavour, corner, out_dir, command, grid)
                   for flavour, corner in tasks]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    flavour: str
    corner: dict
    folder: Path
    w: np.ndarray       # one entry a point, um
    l: np.ndarray
    vgs: np.ndarray     # magnitudes, V
    vds: np.ndarray
    vsb: np.ndarray
    id: np.ndarray      # magnitude, A
    off: np.ndarray     # one entry a device, A at VGS = 0
    devices: list


def _table(path, columns, sweep):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: sweep file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise CharacteriseError(f"{path}, line {number}: {len(fields)} columns, "
                                    f"the manifest names {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}, line {number}: not a row of numbers: "
                                    f"{line.strip()[:60]!r}") from None

    if len(rows) != sweep.points:
        raise CharacteriseError(f"{path}: {len(rows)} rows, the manifest "
                                f"names {sweep.points}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: values that are not finite")
    if not np.allclose(table[:, 0], sweep.scale(), atol=1e-6):
        raise CharacteriseError(f"{path}: swept column does not run from "
                                f"{sweep.start} to {sweep.stop} V as the manifest says")
    return table


def _load_manifest(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no sweep, manifest not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read: {error}") from None


def read_folder(folder, data=None):
    folder = Path(folder)
    path = folder / MANIFEST
    data = data if data is not None else _load_manifest(path)

    try:
        grid = [(float(entry["w"]), float(entry["l"])) for entry in data["devices"]]
        plan = [Sweep(**entry) for entry in data["sweeps"]]
        flavour = data["flavour"]
        corner = dict(data["corner"])
        columns = len(data["columns"])
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: malformed manifest: {error!r}") from None
    if flavour not in FLAVOURS:
        raise CharacteriseError(f"{path}: {flavour!r} is not one of {', '.join(FLAVOURS)}")
    if columns != len(grid) + 1:
        raise CharacteriseError(f"{path}: {columns} columns for {len(grid)} devices")

    width = np.array([w for w, _ in grid])
    length = np.array([l for _, l in grid])
    parts = {key: [] for key in ("w", "l", "vgs", "vds", "vsb", "id")}
    off = None
    for sweep in plan:
        table = _table(folder / sweep.file, columns, sweep)
        if sweep.swept == "none":
            off = table[0, 1:]
            continue
        scale = table[:, 0]
        for index in range(len(grid)):
            parts["w"].append(np.full(scale.size, width[index]))
            parts["l"].append(np.full(scale.size, length[index]))
            parts["vgs"].append(scale if sweep.swept == "vgs" else np.full(scale.size, sweep.vgs))
            parts["vds"].append(scale if sweep.swept == "vds" else np.full(scale.size, sweep.vds))
            parts["vsb"].append(np.full(scale.size, sweep.vsb))
            parts["id"].append(table[:, index + 1])
    if off is None:
        raise CharacteriseError(f"{path}: no off-current sweep")

    arrays = {key: np.concatenate(value) for key, value in parts.items()}
    return Run(flavour=flavour, corner=corner, folder=folder, off=off,
               devices=grid, **arrays)


def read_all(in_dir, flavours, corner_names):
    """Every expected run under in_dir, keyed by (flavour, corner name)."""
    in_dir = Path(in_dir)
    if not in_dir.is_dir():
        raise CharacteriseError(f"{in_dir}: characterisation folder not found")
    runs = {}
    for flavour in flavours:
        for name in corner_names:
            folder = in_dir / run_name(flavour, name)
            if not folder.is_dir():
                raise CharacteriseError(f"{folder}: no sweep of {flavour} at {name}")
            run = read_folder(folder)
            if run.flavour != flavour or run.corner.get("name") != name:
                raise CharacteriseError(
                    f"{folder / MANIFEST}: holds {run.flavour} at "
                    f"{run.corner.get('name')}, expected {flavour} at {name}")
            runs[flavour, name] = run
    return runs
