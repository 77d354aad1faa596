# ---------------------------------------------------------------------------
# sim.py  Bench runs of one set of sizes on the schematic
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import batch, netlist, schematic, sizes

ROOT = Path(__file__).resolve().parents[2]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: str | None = None
    may_fail: tuple = ()


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    figures: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def _configuration(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SimError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: does not parse: {error}") from None


def benches(config, root=ROOT):
    """The [[bench]] entries of a signoff configuration, in order."""
    path = Path(config)
    data = _configuration(path)
    found = []
    for index, entry in enumerate(data.get("bench", [])):
        if "deck" not in entry or "name" not in entry:
            raise SimError(f"{path}: bench {index + 1} needs a name and a deck")
        deck = Path(root) / entry["deck"]
        if not deck.is_file():
            raise SimError(f"{path}: bench {entry['name']}: {deck} not found")
        found.append(Bench(name=entry["name"], deck=deck, post=entry.get("post"),
                           may_fail=tuple(entry.get("may_fail", ()))))
    return found


def config_rows(config):
    """The project's own [[spec]] rows of a signoff configuration."""
    from . import spec

    path = Path(config)
    data = _configuration(path)
    try:
        return [spec._locked_row(path, path.name, index, entry)
                for index, entry in enumerate(data.get("spec", []))]
    except spec.SpecError as error:
        raise SimError(str(error)) from None


# ---------------------------------------------------------------------------
# Sizes file
# ---------------------------------------------------------------------------

def render_sizes(devices, header, cell=sizes.CELL, file_name=None):
    """Text of a sizes file, with header lines given without their '#'."""
    table = sizes.cell_table(cell)
    rule = "# " + "-" * 75
    file_name = file_name or f"{cell}.sizes.yaml"
    lines = [rule, f"# {file_name}  Device sizes of the {table.title}", rule]
    lines += [f"# {line}".rstrip() for line in header]
    lines += [f"cell: {cell}", "devices:"]
    for name in table.device_names:
        device = devices[name]
        flavour = f"{device.flavour},"
        lines.append(f"  {name}: {{flavour: {flavour:<14} w: {device.w:.2f}, l: {device.l:.2f}}}")
    text = "\n".join(lines) + "\n"

    # The text must read back to the same sizes.
    back = sizes.parse(text, cell=cell)
    for name in table.device_names:
        if back[name] != devices[name]:
            raise SimError(f"{name}: sizes file does not read back as written")
    return text


# ---------------------------------------------------------------------------
# Schematic netlist of a candidate
# ---------------------------------------------------------------------------

def build_netlist(devices, folder, command, cell=sizes.CELL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = render_sizes(devices, ["Candidate of " + command], cell)
    (folder / "sizes.yaml").write_text(text)
    design = sizes.parse(text, folder / "sizes.yaml", cell)
    schematic.write(design, folder / "xschem", command)
    return netlist.build(folder / "xschem" / f"{cell}.sch", folder / "netlist", command)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[found.group(1)] = value
    return figures


def _post(bench, corner, folder, root):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name,
                       SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=str(corner.vdd),
                       SIGNOFF_TEMP=str(corner.temp))
    # The post line is a shell command, as signoff runs it
    result = subprocess.run(["bash", "-c", bench.post], cwd=root, env=environment,
                            capture_output=True, text=True)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"{bench.name} at {corner.name}: post script failed "
                       f"(exit {result.returncode}): {result.stderr.strip()[:300]}")
    return result.stdout


def run_bench(bench, netlist_path, corner, folder, root=ROOT, params=None, seed=None):
    """One bench at one corner, one mismatch sample where a seed is given;
    returns a Run with every printed figure."""
    folder = Path(folder)
    try:
        log = batch.run(bench.deck, [netlist_path], corner, folder, params, bench.may_fail,
                        seed)
    except batch.BatchError as error:
        raise SimError(f"{bench.name} at {corner.name}: {error}") from None
    figures = parse_figures(log)
    if bench.post:
        figures.update(parse_figures(_post(bench, corner, folder, root)))
    return Run(bench=bench.name, corner=corner.name, folder=folder, figures=figures)
