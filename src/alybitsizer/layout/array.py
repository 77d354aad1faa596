# ---------------------------------------------------------------------------
# array.py  Mirrored arrays of a bitcell, their pins and netlists
# ---------------------------------------------------------------------------
# Even columns are mirrored about the vertical edge and odd rows about the
# horizontal edge, so neighbours share rails, supply met2 and data lines,
# and with an even count every edge of the array is a VSS edge of a cell.

from dataclasses import dataclass

import klayout.db as kdb

from .canvas import _nm
from .layers import LAYERS, LABEL_OF

TILE = 8

# Length of a line end that serves as a pin
PIN_LENGTH = 0.3


@dataclass(frozen=True)
class Port:
    name: str
    role: str        # column, row or supply
    layer: str
    track: str = ""  # plan.tracks key (column) or plan.lines key (row) at the VSS edge
    direction: str = "input"


# ---------------------------------------------------------------------------
# Port roles of each bitcell
# ---------------------------------------------------------------------------
# DOUT steps left below the VSS via1 of the cell, so its line end at a VSS
# edge is the DOUT_LOW track. Supplies are the met1 rails on the top (VDD)
# and bottom (VSS) edges and the met2 strips on the left (VDD) and right
# (VSS) edges.

PORTS = {
    "sram10t": (
        Port("DIN", "column", "met2", "DIN"),
        Port("DOUT", "column", "met2", "DOUT_LOW", "output"),
        Port("W", "row", "met3", "W"),
        Port("WB", "row", "met3", "WB"),
        Port("R", "row", "met3", "R"),
        Port("RB", "row", "met3", "RB"),
        Port("VDD", "supply", "met1", direction="inout"),
        Port("VSS", "supply", "met1", direction="inout"),
    ),
}

SUPPLY_EDGES = {"VDD": ("top", "left"), "VSS": ("bottom", "right")}


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: tuple       # x0, y0, x1, y1 in um


def roles(cell, role):
    try:
        table = PORTS[cell]
    except KeyError:
        raise ArrayError(f"no port table for cell {cell!r}; known: {', '.join(PORTS)}") from None
    return [port for port in table if port.role == role]


def array_name(rows, columns, cell="sram10t"):
    return f"{cell}_{rows}x{columns}"


def array_ports(rows, columns, cell="sram10t"):
    ports = []
    for column in range(columns):
        ports += [f"{port.name}{column}" for port in roles(cell, "column")]
    for row in range(rows):
        ports += [f"{port.name}{row}" for port in roles(cell, "row")]
    return ports + [port.name for port in roles(cell, "supply")]


def instance_name(row, column):
    return f"xcell_{row}_{column}"


def cell_nets(cell, row, column):
    """Net of the array on each port of the copy at row, column."""
    nets = {port.name: f"{port.name}{column}" for port in roles(cell, "column")}
    nets.update({port.name: f"{port.name}{row}" for port in roles(cell, "row")})
    nets.update({port.name: port.name for port in roles(cell, "supply")})
    return nets


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def mirrored(row, column):
    return column % 2 == 0, row % 2 == 1


def _x(column, width, x):
    mirror_x, _ = mirrored(0, column)
    return (column + 1) * width - x if mirror_x else column * width + x


def _y(row, height, y):
    _, mirror_y = mirrored(row, 0)
    return (row + 1) * height - y if mirror_y else row * height + y


def _placement(row, column, width, height):
    mirror_x, mirror_y = mirrored(row, column)
    dx = (column + 1) * width if mirror_x else column * width
    dy = (row + 1) * height if mirror_y else row * height
    if mirror_x and mirror_y:
        return kdb.Trans(2, False, _nm(dx), _nm(dy))
    if mirror_x:
        return kdb.Trans(2, True, _nm(dx), _nm(dy))
    if mirror_y:
        return kdb.Trans(0, True, _nm(dx), _nm(dy))
    return kdb.Trans(0, False, _nm(dx), _nm(dy))


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

def _line_ends(cell, port, box, first, last, shift):
    """Pins at both ends of a line, the far one moved by shift."""
    x0, y0, x1, y1 = box
    dx, dy = shift
    return [Pin(cell_nets(cell, *first)[port.name], port.layer, box),
            Pin(cell_nets(cell, *last)[port.name], port.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))]


def pins(plan, rows, columns, cell="sram10t"):
    """Line ends of column and row lines, and every rail and strip."""
    width, height = plan.width, plan.height
    top, right = rows * height, columns * width
    found = []

    # column lines end in met2 at the bottom and top edges, row lines in
    # met3 at the left and right, each on the net of the copy at its end
    for column in range(columns):
        for port in roles(cell, "column"):
            x = _x(column, width, plan.tracks[port.track])
            box = (x - plan.track_half, 0, x + plan.track_half, PIN_LENGTH)
            found += _line_ends(cell, port, box, (0, column), (rows - 1, column), (0, top - PIN_LENGTH))
    for row in range(rows):
        for port in roles(cell, "row"):
            y = _y(row, height, plan.lines[port.track])
            box = (0, y - plan.line_half, PIN_LENGTH, y + plan.line_half)
            found += _line_ends(cell, port, box, (row, 0), (row, columns - 1), (right - PIN_LENGTH, 0))

    # rails along every row edge, strips along every column edge
    for port in roles(cell, "supply"):
        rail_edge, strip_edge = SUPPLY_EDGES[port.name]
        rail_y = height if rail_edge == "top" else 0
        strip_x = width if strip_edge == "right" else 0
        for y in sorted({_y(row, height, rail_y) for row in range(rows)}):
            box = (0, max(y - plan.rail, 0), right, min(y + plan.rail, top))
            found.append(Pin(port.name, "met1", box))
        for x in sorted({_x(column, width, strip_x) for column in range(columns)}):
            box = (max(x - plan.strip, 0), 0, min(x + plan.strip, right), top)
            found.append(Pin(port.name, "met2", box))
    return found


def _label(layout, cell, pin):
    index = layout.layer(*LAYERS[LABEL_OF[pin.layer]])
    x0, y0, x1, y1 = pin.box
    cell.shapes(index).insert(kdb.Text(pin.net, kdb.Trans(_nm((x0 + x1) / 2), _nm((y0 + y1) / 2))))


def build_array(layout, bitcell, plan, rows, columns):
    """Place rows x columns mirrored copies of bitcell under a new top cell."""
    cell = bitcell.name
    top = layout.create_cell(array_name(rows, columns, cell))
    for row in range(rows):
        for column in range(columns):
            transform = _placement(row, column, plan.width, plan.height)
            top.insert(kdb.CellInstArray(bitcell.cell_index(), transform))
    for pin in pins(plan, rows, columns, cell):
        _label(layout, top, pin)
    return top


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist(rows, columns, cell="sram10t", cell_ports=None):
    """SPICE of the array as instances of the bitcell subcircuit."""
    order = cell_ports or [port.name for port in PORTS[cell]]
    name = array_name(rows, columns, cell)
    lines = [
        f"* {name}.spice  Mirrored {rows}x{columns} array of {cell}",
        "* Written by alybitsizer.layout.array (alybitsizer layout).",
        f".subckt {name} " + " ".join(array_ports(rows, columns, cell)),
    ]
    for row in range(rows):
        for column in range(columns):
            nets = cell_nets(cell, row, column)
            pins_text = " ".join(nets[port] for port in order)
            lines.append(f"{instance_name(row, column)} {pins_text} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
