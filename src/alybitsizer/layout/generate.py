# ---------------------------------------------------------------------------
# generate.py  Layouts of the bitcells and the arrays
# ---------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from .. import sizes as sizes_module
from . import array, lef, sram6t, sram10t

ARRAYS = ((array.TILE, array.TILE),)


def _write_atomic(path, writer):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=path.suffix, dir=path.parent)
    os.close(handle)
    try:
        writer(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_gds(devices, out_dir, lef_dir=None):
    """Write the bitcell, each mirrored array and its LEF; returns the cell's plan."""
    layout, plan = sram10t.build(devices)
    bitcell = layout.cell("sram10t")
    _write_atomic(Path(out_dir) / "sram10t.gds", lambda path: _write_cell(layout, bitcell, path))

    for rows, columns in ARRAYS:
        top = array.build_array(layout, bitcell, plan, rows, columns)
        name = array.array_name(rows, columns)
        _write_atomic(Path(out_dir) / f"{name}.gds", lambda path: _write_cell(layout, top, path))
        if lef_dir is not None:
            pins = array.pins(plan, rows, columns)
            abstract = lef.text(layout, top, pins, array.PORTS[bitcell.name])
            _write_atomic(Path(lef_dir) / f"{name}.lef", lambda path: Path(path).write_text(abstract))
    return plan


def write_peer_gds(devices, out_dir):
    """Write the 6T peer cell; returns its plan."""
    layout, plan = sram6t.build(devices)
    cell = layout.cell(sram6t.CELL_NAME)
    _write_atomic(Path(out_dir) / f"{sram6t.CELL_NAME}.gds", lambda path: _write_cell(layout, cell, path))
    return plan


def _write_cell(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    options.format = "GDS2"
    layout.write(path, options)


def main(sizes_path, out_dir, lef_dir=None):
    sizes = sizes_module.load(sizes_path)
    if sizes.cell == sizes_module.PEER_CELL:
        plan = write_peer_gds(sizes.devices, out_dir)
    else:
        plan = write_gds(sizes.devices, out_dir, lef_dir)
    print(f"{sizes.cell}  {plan.width:.2f} x {plan.height:.2f} um  = {plan.area:.2f} um2")
    if hasattr(plan, "heights"):
        for label, parts in (("height", plan.heights()), ("width", plan.widths())):
            print(f"  {label}: " + ", ".join(f"{name} {value:.3f}" for name, value in parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
