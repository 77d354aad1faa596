# ---------------------------------------------------------------------------
# test_implants.py  Implant enclosure of diffusion and taps
# ---------------------------------------------------------------------------
# signoff's drc check passes a tap whose psdm ends at the tap's edge, so
# the enclosure of every diffusion and tap by its nsdm or psdm (psd.5a and
# nsd.5a) is measured here on each drawn cell and on the tile. Butting
# junctions are not exempted, because no cell has one.

import klayout.db as kdb
import pytest

from alybitsizer import sizes
from alybitsizer.layout import array, sram6t, sram10t
from alybitsizer.layout.layers import LAYERS
from alybitsizer.layout.rules import rule
from conftest import COMMITTED_PEER_SIZES, COMMITTED_SIZES, VALID_DEVICES, VALID_PEER_DEVICES
from test_peer_layout import _devices as _hand_devices

IMPLANTS = {"psdm": "psd.5a", "nsdm": "nsd.5a"}


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def implant_misses(layout, cell):
    """Places where a diffusion or tap lacks its implant or its enclosure, in um."""
    enclosure = round(rule("nsd.enc") / layout.dbu)
    implants = {name: _region(layout, cell, name) for name in IMPLANTS}
    misses = []
    for layer in ("diff", "tap"):
        shapes = _region(layout, cell, layer)
        bare = shapes.not_interacting(implants["psdm"] + implants["nsdm"])
        misses += [("implant", layer, str(polygon.to_dtype(layout.dbu))) for polygon in bare.each()]
        for implant, name in IMPLANTS.items():
            inner = shapes.interacting(implants[implant])
            for polygon in (inner - implants[implant]).each():
                misses.append((name, layer, str(polygon.to_dtype(layout.dbu))))
            for pair in implants[implant].enclosing_check(inner, enclosure).each():
                misses.append((name, layer, str(pair.second.to_dtype(layout.dbu))))
    return misses


# Committed sizes file and legal hand-made sizes of each cell
SIZES = {"sram10t": (COMMITTED_SIZES, VALID_DEVICES), "sram6t": (COMMITTED_PEER_SIZES, VALID_PEER_DEVICES)}


def _devices(cell, table):
    path, valid = SIZES[cell]
    if table == "committed":
        return sizes.load(path).devices
    return _hand_devices(valid, cell)


# ---------------------------------------------------------------------------
# The check on hand-drawn boxes
# ---------------------------------------------------------------------------

def _lone_tap(implant, margin_um, layer="tap"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(0, 0, 1, 1))
    if implant:
        box = kdb.DBox(-margin_um, -margin_um, 1 + margin_um, 1 + margin_um)
        cell.shapes(layout.layer(*LAYERS[implant])).insert(box)
    return layout, cell


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
@pytest.mark.parametrize("layer", ["tap", "diff"])
def test_enclosure_at_the_rule_passes_and_just_short_of_it_fails(implant, layer):
    assert implant_misses(*_lone_tap(implant, 0.125, layer)) == []
    misses = implant_misses(*_lone_tap(implant, 0.12, layer))
    assert len(misses) == 4 and {miss[:2] for miss in misses} == {(IMPLANTS[implant], layer)}


def test_enclosure_of_one_edge_short_fails_on_that_edge_only():
    layout, cell = _lone_tap(None, 0)
    cell.shapes(layout.layer(*LAYERS["psdm"])).insert(kdb.DBox(-0.2, -0.2, 1.2, 1.0))
    misses = implant_misses(layout, cell)
    assert misses == [("psd.5a", "tap", "(0,1;1,1)")] or misses == [("psd.5a", "tap", "(1,1;0,1)")]


def test_tap_with_no_implant_fails():
    assert implant_misses(*_lone_tap(None, 0)) == [("implant", "tap", "(0,0;0,1;1,1;1,0)")]


def test_tap_reaching_past_its_implant_fails():
    layout, cell = _lone_tap(None, 0)
    cell.shapes(layout.layer(*LAYERS["psdm"])).insert(kdb.DBox(-0.2, -0.2, 0.5, 1.2))
    misses = implant_misses(layout, cell)
    assert ("psd.5a", "tap", "(0.5,0;0.5,1;1,1;1,0)") in misses


# ---------------------------------------------------------------------------
# Drawn cells and the tile
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table", ["committed", "valid"])
def test_10t_cell_and_tile_enclose_every_diffusion_and_tap(table):
    layout, plan = sram10t.build(_devices("sram10t", table))
    bitcell = layout.cell("sram10t")
    assert implant_misses(layout, bitcell) == []
    tile = array.build_array(layout, bitcell, plan, array.TILE, array.TILE)
    assert implant_misses(layout, tile) == []


@pytest.mark.parametrize("table", ["committed", "valid"])
def test_6t_cell_encloses_every_diffusion_and_tap(table):
    layout, _ = sram6t.build(_devices("sram6t", table))
    assert implant_misses(layout, layout.cell(sram6t.CELL_NAME)) == []
