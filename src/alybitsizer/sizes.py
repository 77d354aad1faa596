# ---------------------------------------------------------------------------
# sizes.py  Reader and checks for the bitcell sizes file
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import yaml

# ---------------------------------------------------------------------------
# Cell definition
# ---------------------------------------------------------------------------

CELL = "sram10t"

PORTS = ("DIN", "DOUT", "W", "WB", "R", "RB", "VDD", "VSS")

PORT_DIRECTIONS = {
    "DIN":  "in",
    "DOUT": "out",
    "W":    "in",
    "WB":   "in",
    "R":    "in",
    "RB":   "in",
    "VDD":  "inout",
    "VSS":  "inout",
}

INTERNAL_NETS = ("Q", "QB", "X")


class Terminals(NamedTuple):
    drain: str
    gate: str
    source: str
    body: str


# The layout generator and the fault patches read this table, so every
# connection of the cell is kept here and nowhere else.
CONNECTIVITY = {
    "MN1": Terminals(drain="QB", gate="Q",  source="VSS",  body="VSS"),
    "MP1": Terminals(drain="QB", gate="Q",  source="VDD",  body="VDD"),
    "MN2": Terminals(drain="X",  gate="QB", source="VSS",  body="VSS"),
    "MP2": Terminals(drain="X",  gate="QB", source="VDD",  body="VDD"),
    "MNH": Terminals(drain="Q",  gate="WB", source="X",    body="VSS"),
    "MPH": Terminals(drain="Q",  gate="W",  source="X",    body="VDD"),
    "MNW": Terminals(drain="Q",  gate="W",  source="DIN",  body="VSS"),
    "MPW": Terminals(drain="Q",  gate="WB", source="DIN",  body="VDD"),
    "MNR": Terminals(drain="Q",  gate="R",  source="DOUT", body="VSS"),
    "MPR": Terminals(drain="Q",  gate="RB", source="DOUT", body="VDD"),
}

DEVICE_NAMES = tuple(CONNECTIVITY)

# ---------------------------------------------------------------------------
# 6T peer cell
# ---------------------------------------------------------------------------

PEER_CELL = "sram6t"

PEER_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")

PEER_PORT_DIRECTIONS = {
    "BL":  "inout",
    "BLB": "inout",
    "WL":  "in",
    "VDD": "inout",
    "VSS": "inout",
}

PEER_INTERNAL_NETS = ("Q", "QB")

PEER_CONNECTIVITY = {
    "MN1": Terminals(drain="QB", gate="Q",  source="VSS", body="VSS"),
    "MP1": Terminals(drain="QB", gate="Q",  source="VDD", body="VDD"),
    "MN2": Terminals(drain="Q",  gate="QB", source="VSS", body="VSS"),
    "MP2": Terminals(drain="Q",  gate="QB", source="VDD", body="VDD"),
    "MA1": Terminals(drain="Q",  gate="WL", source="BL",  body="VSS"),
    "MA2": Terminals(drain="QB", gate="WL", source="BLB", body="VSS"),
}

PEER_KINDS = {
    "MN1": "nfet",
    "MP1": "pfet",
    "MN2": "nfet",
    "MP2": "pfet",
    "MA1": "nfet",
    "MA2": "nfet",
}

PEER_DEVICE_NAMES = tuple(PEER_CONNECTIVITY)

# ---------------------------------------------------------------------------
# Cell tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class CellTable:
    name: str
    title: str
    ports: tuple
    port_directions: dict
    internal_nets: tuple
    connectivity: dict
    kinds: dict

    @property
    def device_names(self):
        return tuple(self.connectivity)


CELLS = {
    CELL: CellTable(
        name=CELL, title="10T bitcell", ports=PORTS,
        port_directions=PORT_DIRECTIONS, internal_nets=INTERNAL_NETS,
        connectivity=CONNECTIVITY,
        kinds={name: "nfet" if name.startswith("MN") else "pfet"
               for name in CONNECTIVITY}),
    PEER_CELL: CellTable(
        name=PEER_CELL, title="6T peer cell", ports=PEER_PORTS,
        port_directions=PEER_PORT_DIRECTIONS, internal_nets=PEER_INTERNAL_NETS,
        connectivity=PEER_CONNECTIVITY, kinds=PEER_KINDS),
}

# ---------------------------------------------------------------------------
# Kit limits
# ---------------------------------------------------------------------------

FLAVOURS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
MODEL_PREFIX = "sky130_fd_pr__"

W_MIN_UM = 0.42
L_MIN_UM = 0.35
GRID_UM = 0.01
TOLERANCE_UM = 1e-9

# Far above anything a bitcell needs, so that nanometres typed as
# micrometres are refused. The sizer's own search stays well inside.
W_MAX_UM = 10.0
L_MAX_UM = 10.0

DEVICE_KEYS = ("flavour", "w", "l")
TOP_KEYS = ("cell", "devices")


class SizesError(ValueError):
    def __init__(self, message, path=None, device=None, key=None):
        self.path = path
        self.device = device
        self.key = key
        where = [str(part) for part in (path, device, key) if part is not None]
        super().__init__(": ".join(where + [message]))


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str
    w: float
    l: float
    cell: str = CELL

    @property
    def model(self):
        return MODEL_PREFIX + self.flavour

    @property
    def kind(self):
        return self.flavour[:4]

    @property
    def terminals(self):
        return CELLS[self.cell].connectivity[self.name]


@dataclass(frozen=True)
class Sizes:
    cell: str
    devices: dict
    path: Path | None = None

    def __iter__(self):
        return iter(self.devices.values())

    def __getitem__(self, name):
        return self.devices[name]


# ---------------------------------------------------------------------------
# YAML loading
# ---------------------------------------------------------------------------

class StrictLoader(yaml.SafeLoader):
    """A YAML loader that refuses duplicate keys and keys that are not plain values."""


def _mapping_without_duplicates(loader, node):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node)
        if not isinstance(key, (str, int, float, bool, type(None))):
            raise yaml.constructor.ConstructorError(
                None, None, "a key must be a plain value", key_node.start_mark)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node)


StrictLoader.add_constructor(
    yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_without_duplicates)


def cell_table(name, path=None):
    table = CELLS.get(name) if isinstance(name, str) else None
    if table is None:
        raise SizesError(f"{name!r} is not a known cell, expected one of "
                         f"{', '.join(CELLS)}", path, key="cell")
    return table


def expected_kind(name, cell=CELL):
    kinds = cell_table(cell).kinds
    if name in kinds:
        return kinds[name]
    return "nfet" if name.startswith("MN") else "pfet"


def _is_on_grid(value):
    return abs(value - round(value / GRID_UM) * GRID_UM) <= TOLERANCE_UM


def _check_length(path, name, key, value, minimum, maximum):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{value!r} is not a number", path, name, key)
    if not math.isfinite(value):
        raise SizesError(f"{value!r} is not a finite number", path, name, key)
    if value < minimum - TOLERANCE_UM:
        raise SizesError(
            f"{value} um is under the minimum of {minimum} um", path, name, key)
    if value > maximum + TOLERANCE_UM:
        raise SizesError(
            f"{value} um is over the maximum of {maximum} um", path, name, key)
    if not _is_on_grid(value):
        raise SizesError(
            f"{value} um is off the {GRID_UM} um grid", path, name, key)
    return float(value)


def _check_device(path, name, entry, table):
    if not isinstance(entry, dict):
        raise SizesError("expected a mapping of flavour, w and l", path, name)

    for key in entry:
        if key not in DEVICE_KEYS:
            raise SizesError(
                f"unknown key, expected one of {', '.join(DEVICE_KEYS)}",
                path, name, key)
    for key in DEVICE_KEYS:
        if key not in entry:
            raise SizesError("missing key", path, name, key)

    flavour = entry["flavour"]
    if flavour not in FLAVOURS:
        raise SizesError(
            f"{flavour!r} is not one of {', '.join(FLAVOURS)}",
            path, name, "flavour")
    kind = table.kinds[name]
    if not flavour.startswith(kind):
        raise SizesError(
            f"{flavour} on a {kind} position", path, name, "flavour")

    width = _check_length(path, name, "w", entry["w"], W_MIN_UM, W_MAX_UM)
    length = _check_length(path, name, "l", entry["l"], L_MIN_UM, L_MAX_UM)
    return Device(name=name, flavour=flavour, w=width, l=length, cell=table.name)


def parse(text, path=None, cell=None):
    try:
        data = yaml.load(text, Loader=StrictLoader)
    except yaml.YAMLError as error:
        raise SizesError(f"YAML does not parse: {error}", path) from None

    if not isinstance(data, dict):
        raise SizesError("expected a mapping with cell and devices", path)
    for key in data:
        if key not in TOP_KEYS:
            raise SizesError(
                f"unknown key, expected one of {', '.join(TOP_KEYS)}",
                path, key=key)
    for key in TOP_KEYS:
        if key not in data:
            raise SizesError("missing key", path, key=key)
    table = cell_table(data["cell"], path)
    if cell is not None and table.name != cell:
        raise SizesError(f"{table.name} where {cell} is needed", path, key="cell")

    entries = data["devices"]
    if not isinstance(entries, dict):
        raise SizesError("expected a mapping of device names", path,
                         key="devices")
    for name in entries:
        if name not in table.connectivity:
            raise SizesError(
                f"unknown device of {table.name}, expected "
                f"{' '.join(table.device_names)}", path, device=name)
    for name in table.device_names:
        if name not in entries:
            raise SizesError("missing device", path, device=name)

    devices = {name: _check_device(path, name, entries[name], table)
               for name in table.device_names}
    return Sizes(cell=table.name, devices=devices,
                 path=Path(path) if path is not None else None)


def load(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError("file not found", path) from None
    except OSError as error:
        raise SizesError(f"cannot read: {error.strerror}", path) from None
    return parse(text, path, cell)
