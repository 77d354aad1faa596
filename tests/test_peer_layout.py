# ---------------------------------------------------------------------------
# test_peer_layout.py  Layout generator of the 6T peer cell
# ---------------------------------------------------------------------------

import hashlib

import klayout.db as kdb
import pytest

from alybitsizer import cli, sizes
from alybitsizer.layout import generate, sram6t, sram10t
from alybitsizer.layout.layers import LABEL_OF, LAYERS
from alybitsizer.layout.rules import rule
from conftest import COMMITTED_PEER_SIZES, VALID_DEVICES, VALID_PEER_DEVICES

PEER_LABELS = {
    "BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met1", "VSS": "met1",
    "Q": "li", "QB": "li",
}

# Spacing rule of each layer to a mirrored copy of itself
SEAM_RULES = {
    "diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "npc": "npc.2",
    "licon": "licon.2", "li": "li.3", "mcon": "ct.2", "met1": "m1.2",
    "via1": "via.2", "met2": "m2.2", "lvtn": "lvtn.1a", "nsdm": "nsd.1", "psdm": "nsd.1",
}

# Digest of every box of sram10t drawn from VALID_DEVICES. It changes only
# when the 10T drawing itself changes, and must then be taken again on purpose.
SRAM10T_DIGEST = "90e8e37ab9431811"


def _devices(table, cell):
    return {name: sizes.Device(name=name, cell=cell, **values) for name, values in table.items()}


def _write_peer(tmp_path):
    design = sizes.load(COMMITTED_PEER_SIZES)
    plan = generate.write_peer_gds(design.devices, tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "sram6t.gds"))
    return layout, plan


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


# ---------------------------------------------------------------------------
# Peer cell
# ---------------------------------------------------------------------------

def test_peer_labels_sit_on_their_metal(tmp_path):
    layout, _ = _write_peer(tmp_path)
    top = layout.top_cell()
    assert top.name == "sram6t"
    found = {}
    for layer in set(PEER_LABELS.values()):
        index = layout.find_layer(*LAYERS[LABEL_OF[layer]])
        metal = _region(layout, top, layer)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                assert not probe.inside(metal).is_empty(), shape.text.string
                found[shape.text.string] = layer
    assert found == PEER_LABELS


def test_peer_area_equals_gds_bounding_box(tmp_path):
    layout, plan = _write_peer(tmp_path)
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == pytest.approx(plan.width, abs=1e-6)
    assert box.height() == pytest.approx(plan.height, abs=1e-6)
    assert plan.area == pytest.approx(box.width() * box.height(), rel=1e-9)


def test_peer_takes_flavour_and_size_from_the_sizes():
    devices = _devices(VALID_PEER_DEVICES, "sram6t")
    layout, plan = sram6t.build(devices)
    top = layout.cell("sram6t")
    gates = _region(layout, top, "poly") & _region(layout, top, "diff")
    lvtn = _region(layout, top, "lvtn")
    assert gates.count() == 6
    assert gates.inside(lvtn).count() == 2
    wider = sram6t.Plan(devices=devices).solve()
    committed = sram6t.Plan(devices=sizes.load(COMMITTED_PEER_SIZES).devices).solve()
    assert wider.area > committed.area


@pytest.mark.parametrize("table", ["committed", "valid"])
def test_peer_shapes_meet_mirrored_copies_shared_or_with_margin(table):
    devices = (sizes.load(COMMITTED_PEER_SIZES).devices if table == "committed"
               else _devices(VALID_PEER_DEVICES, "sram6t"))
    layout, plan = sram6t.build(devices)
    top = layout.cell("sram6t")
    width, height = round(plan.width * 1000), round(plan.height * 1000)
    shared = set()
    for name, rule_name in SEAM_RULES.items():
        for polygon in _region(layout, top, name).merged().each():
            box = polygon.bbox()
            for edge, gap in (("VSS", box.bottom), ("VDD", height - box.top),
                              ("left", box.left), ("right", width - box.right)):
                if gap == 0:
                    shared.add((name, edge))
                else:
                    assert 2 * gap >= round((rule(rule_name) + sram6t.SEAM_MARGIN) * 1000), (name, edge)
    assert {("li", "VSS"), ("met1", "VSS"), ("met1", "VDD")} <= shared
    assert not {("tap", edge) for edge in ("VSS", "VDD", "left", "right")} & shared


def test_lone_peer_keeps_its_own_taps():
    layout, _ = sram6t.build(sizes.load(COMMITTED_PEER_SIZES).devices)
    top = layout.cell("sram6t")
    taps = _region(layout, top, "tap")
    well = _region(layout, top, "nwell")
    assert not (taps & well).is_empty()
    assert not (taps - well).is_empty()
    assert (taps & well).inside(well.sized(-round(rule("difftap.10") * 1000))).count() == 1


def test_contact_nets_agree_with_the_cell_table():
    for nets, row in ((sram6t.CONTACT_NETS_N, sram6t.N_ROW), (sram6t.CONTACT_NETS_P, sram6t.P_ROW)):
        for column, name in enumerate(row):
            if name is None:
                continue
            terminals = sizes.PEER_CONNECTIVITY[name]
            assert {terminals.drain, terminals.source} == {nets[column], nets[column + 1]}


def test_layout_command_writes_the_peer_alone(tmp_path, capsys):
    out = tmp_path / "gds"
    assert cli.main(["layout", "--sizes", str(COMMITTED_PEER_SIZES), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["sram6t.gds"]
    assert capsys.readouterr().out.startswith("sram6t  ")


# ---------------------------------------------------------------------------
# 10T cell
# ---------------------------------------------------------------------------

def test_sram10t_drawing_is_unchanged():
    layout, _ = sram10t.build(_devices(VALID_DEVICES, "sram10t"))
    cell = layout.cell("sram10t")
    digest = hashlib.sha256()
    for index in sorted(layout.layer_indexes(), key=lambda index: str(layout.get_info(index))):
        boxes = sorted(str(shape.box) if shape.is_box() else str(shape.text)
                       for shape in cell.shapes(index).each())
        digest.update(f"{layout.get_info(index)}:{';'.join(boxes)}\n".encode())
    assert digest.hexdigest()[:16] == SRAM10T_DIGEST
