# ---------------------------------------------------------------------------
# lef.py  LEF abstract of an array, written from its layout
# ---------------------------------------------------------------------------

import klayout.db as kdb

from .canvas import _nm
from .layers import LAYERS

# GDS layer of each LEF routing layer
ROUTING = (("li1", "li"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"))

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def _um(value):
    return f"{value / 1000:.3f}"


def _shape_lines(region, indent):
    """RECT lines of a Manhattan region, cut into horizontal strips."""
    lines = []
    for polygon in region.each_merged():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"shape at {part.bbox()} is not Manhattan")
            box = part.bbox()
            lines.append(f"{indent}RECT {_um(box.left)} {_um(box.bottom)} "
                         f"{_um(box.right)} {_um(box.top)} ;")
    return lines


def _layer_region(layout, cell, gds_layer):
    index = layout.find_layer(*LAYERS[gds_layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _pin_region(pins):
    region = kdb.Region()
    for pin in pins:
        x0, y0, x1, y1 = pin.box
        region.insert(kdb.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)))
    return region.merged()


def text(layout, top, pins, ports):
    """LEF of top, with the given pins and the rest of each drawn layer as OBS."""
    box = top.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: the layout's origin must be its lower left corner")
    directions = {port.name: port.direction for port in ports}
    regions = {lef: _layer_region(layout, top, gds) for lef, gds in ROUTING}
    gds_of = dict((gds, lef) for lef, gds in ROUTING)

    # every pin must sit on drawn metal of its layer
    by_net = {}
    for pin in pins:
        if pin.layer not in gds_of:
            raise LefError(f"pin {pin.net} on {pin.layer}, which is not a routing layer")
        shape = _pin_region([pin])
        if not (shape - regions[gds_of[pin.layer]]).is_empty():
            raise LefError(f"pin {pin.net} at {pin.box} is not wholly on {pin.layer}")
        by_net.setdefault(pin.net, []).append(pin)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for net, net_pins in by_net.items():
        stem = net.rstrip("0123456789")
        if stem not in directions:
            raise LefError(f"pin {net} is not a port of the cell's table")
        lines += [f"  PIN {net}",
                  f"    DIRECTION {DIRECTIONS[directions[stem]]} ;",
                  f"    USE {USES.get(net, 'SIGNAL')} ;",
                  "    PORT"]
        for lef_layer, gds_layer in ROUTING:
            layer_pins = [pin for pin in net_pins if pin.layer == gds_layer]
            if layer_pins:
                lines.append(f"      LAYER {lef_layer} ;")
                lines += _shape_lines(_pin_region(layer_pins), "        ")
        lines += ["    END", f"  END {net}"]

    # everything that is not a pin is covered, on every layer that is drawn
    lines.append("  OBS")
    outline = kdb.Region(box)
    for lef_layer, gds_layer in ROUTING:
        if regions[lef_layer].is_empty():
            continue
        layer_pins = [pin for pin in pins if pin.layer == gds_layer]
        lines.append(f"    LAYER {lef_layer} ;")
        lines += _shape_lines(outline - _pin_region(layer_pins), "      ")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
