# ---------------------------------------------------------------------------
# netlist.py  SPICE netlists of the bitcell and tile through xschem
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from alybitsizer import kit
from alybitsizer.atomic import write_files
from alybitsizer.sizes import CELL, CELLS

# Model and end lines are dropped because signoff and the testbenches
# supply the kit models themselves.
DROPPED_LINE = re.compile(r"^\s*\.(lib|include|inc|end)\b", re.IGNORECASE)
SCHEMATIC_PATH_LINE = re.compile(r"^\*\*\s*(sch|sym)_path:", re.IGNORECASE)
ERROR_LINE = re.compile(r"error|not found|failed", re.IGNORECASE)
TILE_NAME = re.compile(r"(?P<cell>\w+)_(?P<rows>\d+)x(?P<columns>\d+)")


class NetlistError(RuntimeError):
    pass


def rcfile():
    try:
        path = kit.folder() / "libs.tech" / "xschem" / "xschemrc"
    except kit.KitError as error:
        raise NetlistError(str(error)) from None
    if not path.is_file():
        raise NetlistError(f"{path}: kit xschemrc not found")
    return path


def tcl_word(text):
    return re.sub(r"([^\w/.-])", r"\\\1", text)


def xschem_command(schematic, out_dir, name):
    # The schematic's own folder goes first on the symbol path, so that a
    # tile finds the bitcell symbol generated beside it. --pipe keeps
    # xschem's stderr open for the error message.
    folder = tcl_word(str(Path(schematic).resolve().parent))
    setup = ("set undo_type memory; set top_is_subckt 1; "
             f"set XSCHEM_LIBRARY_PATH [string cat {folder} : $XSCHEM_LIBRARY_PATH]")
    return ["xschem", "-n", "-s", "-q", "-x", "--pipe",
            "--rcfile", str(rcfile()),
            "--tcl", setup,
            "-o", str(out_dir), "-N", name, str(schematic)]


def logical_lines(text):
    """Lines of the netlist with every + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell=CELL):
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" \
                and fields[1].lower() == cell.lower():
            return [field for field in fields[2:] if "=" not in field]
    return None


def subckt_instances(text, cell):
    """Fields of every instance line inside .subckt cell."""
    found, inside = [], False
    for line in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) >= 2 and fields[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[:1] == "x":
            found.append(fields)
    return found


def clean(text, note):
    lines = [f"* {note}"]
    for line in text.splitlines():
        if DROPPED_LINE.match(line) or SCHEMATIC_PATH_LINE.match(line):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def check(text, cell=CELL):
    tile = TILE_NAME.fullmatch(cell)
    if tile and tile["cell"] in CELLS:
        check_tile(text, tile["cell"], int(tile["rows"]), int(tile["columns"]))
        return

    table = CELLS.get(cell)
    if table is None:
        raise NetlistError(f"{cell} is not a known cell, expected one of {', '.join(CELLS)}")
    ports = subckt_ports(text, cell)
    if ports is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if [port.upper() for port in ports] != list(table.ports):
        raise NetlistError(
            f".subckt {cell} has ports {' '.join(ports)}, "
            f"expected {' '.join(table.ports)}")

    instances = {line.split()[0].upper() for line in text.splitlines()
                 if line[:1] in "xX" and line.split()}
    missing = [name for name in table.device_names if f"X{name}" not in instances]
    if missing:
        raise NetlistError(f"devices missing from the netlist: {' '.join(missing)}")


def check_tile(text, cell, rows, columns):
    # Imported here because array.py loads klayout
    from alybitsizer.layout import array

    if cell not in array.PORTS:
        raise NetlistError(f"{cell} has no tile, tiles are made of {', '.join(array.PORTS)}")
    name = array.array_name(rows, columns, cell)
    ports = subckt_ports(text, name)
    if ports is None:
        raise NetlistError(f"no .subckt {name} in the netlist")
    expected = array.array_ports(rows, columns, cell)
    if [port.upper() for port in ports] != expected:
        raise NetlistError(
            f".subckt {name} has ports {' '.join(ports) or '(none)'}, "
            f"expected {' '.join(expected)}")

    # xschem leaves a comment, not an instance, for a symbol it cannot find
    copies = {}
    for fields in subckt_instances(text, name):
        copies.setdefault(fields[0].lower(), []).append(fields[-1])
    wanted = [array.instance_name(row, column)
              for row in range(rows) for column in range(columns)]
    missing = [copy for copy in wanted if copy not in copies]
    if missing:
        raise NetlistError(
            f"{len(missing)} of {len(wanted)} copies of {cell} missing from "
            f".subckt {name}, first {missing[0]} (is {cell}.sym beside the schematic?)")
    extra = sorted(set(copies) - set(wanted))
    if extra:
        raise NetlistError(f".subckt {name} has instances other than the copies: {' '.join(extra)}")
    wrong = [copy for copy in wanted if copies[copy] != [cell]]
    if wrong:
        raise NetlistError(f"{wrong[0]} is not a single instance of {cell} in .subckt {name}")

    check(text, cell)


# ---------------------------------------------------------------------------
# xschem run
# ---------------------------------------------------------------------------

def _errors(stderr):
    # The startup banner and open-net warnings are dropped, which leaves
    # the line that names the cause.
    lines = [line for line in stderr.splitlines() if ERROR_LINE.search(line)]
    return "\n".join(lines) or stderr.strip()


def build(schematic, out_dir, command):
    schematic = Path(schematic)
    if not schematic.is_file():
        raise FileNotFoundError(f"{schematic}: schematic not found")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem not found on PATH")

    # xschem in batch mode stops early when the user folder is missing.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    name = f"{schematic.stem}.spice"
    with tempfile.TemporaryDirectory(prefix="alybitsizer-netlist-") as scratch:
        arguments = xschem_command(schematic, scratch, name)
        result = subprocess.run(arguments, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        raw = Path(scratch) / name
        if result.returncode != 0 or not raw.is_file():
            raise NetlistError(
                f"xschem failed (exit {result.returncode}):\n{_errors(result.stderr)}")
        text = raw.read_text()

    note = f"Generated by xschem from {schematic.as_posix()} with: {command}"
    text = clean(text, note)
    check(text, schematic.stem)
    return write_files({name: text}, out_dir)[0]
