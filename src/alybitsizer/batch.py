# ---------------------------------------------------------------------------
# batch.py  ngspice runs of the project's decks on the schematic
# ---------------------------------------------------------------------------
# The bench decks carry no models and no cells, as signoff supplies them.
# A run here puts the kit's models, the temperature, vdd and the cell
# netlists ahead of the deck, in a folder of its own, with one thread.

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from alybitsizer import kit

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class BatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def library():
    try:
        path = kit.folder() / "libs.tech" / "combined" / "sky130.lib.spice"
    except kit.KitError as error:
        raise BatchError(str(error)) from None
    if not path.is_file():
        raise BatchError(f"{path}: kit model library not found")
    return path


def models(process, seed=None):
    """Lines that load the kit's models, with mismatch when a seed is given.

    A seed selects the kit's own mismatch section of the process (tt_mm for
    tt), as signoff does for a mismatch sample, and sample k takes seed k.
    """
    if process not in PROCESSES:
        raise BatchError(f"{process}: no such process corner in the kit")
    path = library()
    if seed is None:
        return [f".lib {path} {process}"]
    # ngspice draws a fresh seed from the clock for seed 0, so runs start at 1
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise BatchError(f"{seed!r}: a mismatch seed is a whole number of 1 or more")
    section = f"{process}_mm"
    if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE):
        raise BatchError(f"{path}: no mismatch section {section}")
    return [f".lib {path} {section}", f".option seed={seed}"]


def _body(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BatchError(f"{path}: empty deck")
    # the title line goes, and so does a closing .end
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def _is_error(line):
    # A control script that names a vector of another plot only warns, and
    # its comparisons then go silently wrong, so the warning counts too.
    text = line.strip().lower()
    return text.startswith("error") or "is not available" in text or "no such vector" in text


def _follows(line):
    # Lines of a control script that use a failed measure's missing vector
    text = line.strip().lower()
    return "is not available" in text or (text.startswith("error: rhs") and "invalid" in text)


def run(deck, netlists, corner, folder, params=None, may_fail=(), seed=None):
    """Run deck at corner in folder; returns the log text.

    params adds .param lines after vdd, as signoff adds a row's at values.
    A measure named in may_fail may fail, and so may the lines that then
    find its vector missing; any other error fails the run. A seed draws
    one mismatch sample, and no seed runs the nominal models.
    """
    model_lines = models(corner.process, seed)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = f"* {Path(deck).name} at {corner.name}"
    if seed is not None:
        title += f", mismatch seed {seed}"
    lines = [title, *model_lines,
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    for netlist in netlists:
        lines += _body(netlist)
    lines += _body(deck)
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if _is_error(line)]
    expected = [line for line in errors
                if any(re.search(rf"\bmeasure\s+{re.escape(name)}\b", line, re.IGNORECASE)
                       for name in may_fail)]
    if expected:
        errors = [line for line in errors if line not in expected and not _follows(line)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise BatchError(f"ngspice failed in {folder}: {first}")
    return log
