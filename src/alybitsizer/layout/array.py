# ---------------------------------------------------------------------------
# array.py  Mirrored arrays of the bitcell and their netlists
# ---------------------------------------------------------------------------
# Odd columns are mirrored about the vertical edge and odd rows about the
# horizontal edge, so neighbours share rails, supply met2 and data lines.

import klayout.db as kdb

from ..sizes import PORTS
from .canvas import _nm
from .layers import LAYERS, LABEL_OF

ROW_PORTS = ("W", "WB", "R", "RB")
COLUMN_PORTS = ("DIN", "DOUT")


def array_name(rows, columns):
    return f"sram10t_{rows}x{columns}"


def array_ports(rows, columns):
    ports = []
    for column in range(columns):
        ports += [f"{port}{column}" for port in COLUMN_PORTS]
    for row in range(rows):
        ports += [f"{port}{row}" for port in ROW_PORTS]
    return ports + ["VDD", "VSS"]


def _placement(row, column, width, height):
    mirror_x = column % 2 == 1
    mirror_y = row % 2 == 1
    dx = (column + 1) * width if mirror_x else column * width
    dy = (row + 1) * height if mirror_y else row * height
    if mirror_x and mirror_y:
        return kdb.Trans(2, False, _nm(dx), _nm(dy))
    if mirror_x:
        return kdb.Trans(2, True, _nm(dx), _nm(dy))
    if mirror_y:
        return kdb.Trans(0, True, _nm(dx), _nm(dy))
    return kdb.Trans(0, False, _nm(dx), _nm(dy))


def _label(layout, cell, layer, text, x, y):
    index = layout.layer(*LAYERS[LABEL_OF[layer]])
    cell.shapes(index).insert(kdb.Text(text, kdb.Trans(_nm(x), _nm(y))))


def build_array(layout, bitcell, plan, rows, columns):
    """Place rows x columns mirrored copies of bitcell under a new top cell."""
    top = layout.create_cell(array_name(rows, columns))
    width, height = plan.width, plan.height
    for row in range(rows):
        for column in range(columns):
            transform = _placement(row, column, width, height)
            top.insert(kdb.CellInstArray(bitcell.cell_index(), transform))

    # column and row labels on the first copy that carries each line
    for column in range(columns):
        for port in COLUMN_PORTS:
            x = plan.tracks[port]
            x = (column + 1) * width - x if column % 2 else column * width + x
            _label(layout, top, "met2", f"{port}{column}", x, height / 2)
    for row in range(rows):
        for port in ROW_PORTS:
            y = plan.lines[port]
            y = (row + 1) * height - y if row % 2 else row * height + y
            _label(layout, top, "met3", f"{port}{row}", width / 2, y)
    _label(layout, top, "met1", "VSS", width / 2, 0.13)
    _label(layout, top, "met1", "VDD", width / 2, height - 0.13)
    return top


def netlist(rows, columns):
    """SPICE of the array as instances of the bitcell subcircuit."""
    name = array_name(rows, columns)
    lines = [
        f"* {name}.spice  Mirrored {rows}x{columns} array of sram10t",
        f"* Written by alybitsizer.layout.array (alybitsizer layout).",
        f".subckt {name} " + " ".join(array_ports(rows, columns)),
    ]
    for row in range(rows):
        for column in range(columns):
            nets = {
                "DIN": f"DIN{column}", "DOUT": f"DOUT{column}",
                "W": f"W{row}", "WB": f"WB{row}", "R": f"R{row}", "RB": f"RB{row}",
                "VDD": "VDD", "VSS": "VSS",
            }
            pins = " ".join(nets[port] for port in PORTS)
            lines.append(f"xcell_{row}_{column} {pins} sram10t")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
