# ---------------------------------------------------------------------------
# test_layout.py  Bitcell layout generator and mirrored array
# ---------------------------------------------------------------------------

import copy

import klayout.db as kdb
import pytest

from alybitsizer import cli, sizes
from alybitsizer.layout import array, generate, lef, sram10t
from alybitsizer.layout.layers import LAYERS
from conftest import COMMITTED_SIZES, VALID_DEVICES
from test_implants import implant_misses

PORT_LAYERS = {
    "DIN": "met2_label", "DOUT": "met2_label",
    "W": "met3_label", "WB": "met3_label", "R": "met3_label", "RB": "met3_label",
    "VDD": "met1_label", "VSS": "met1_label",
    "Q": "met1_label", "QB": "li_label", "X": "li_label",
}


def _devices(table):
    return {name: sizes.Device(name=name, **values) for name, values in table.items()}


def _read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def _labels(layout, cell):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = name
    return found


# ---------------------------------------------------------------------------
# Bitcell
# ---------------------------------------------------------------------------

def test_area_of_plan_equals_gds_bounding_box(tmp_path):
    design = sizes.load(COMMITTED_SIZES)
    plan = generate.write_gds(design.devices, tmp_path)
    layout = _read(tmp_path / "sram10t.gds")
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == pytest.approx(plan.width, abs=1e-6)
    assert box.height() == pytest.approx(plan.height, abs=1e-6)
    assert plan.area == pytest.approx(box.width() * box.height(), rel=1e-9)


def test_every_port_is_labelled_on_its_metal(tmp_path):
    design = sizes.load(COMMITTED_SIZES)
    generate.write_gds(design.devices, tmp_path)
    layout = _read(tmp_path / "sram10t.gds")
    assert _labels(layout, layout.cell("sram10t")) == PORT_LAYERS


def test_shapes_stay_on_grid(tmp_path):
    design = sizes.load(COMMITTED_SIZES)
    layout, _ = sram10t.build(design.devices)
    cell = layout.cell("sram10t")
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("change", ["smallest", "largest", "mixed_flavours"])
def test_other_sizes_draw_and_grow_the_cell(change):
    table = copy.deepcopy(VALID_DEVICES)
    if change == "smallest":
        for values in table.values():
            values.update(w=0.42, l=0.35)
    elif change == "largest":
        for values in table.values():
            values.update(w=2.0, l=1.4)
    reference = sram10t.Plan(devices=_devices(VALID_DEVICES)).solve()
    plan = sram10t.Plan(devices=_devices(table)).solve()
    if change == "smallest":
        assert plan.area < reference.area
    elif change == "largest":
        assert plan.area > reference.area
    sram10t.build(_devices(table))


def test_wider_device_widens_its_row_only():
    table = copy.deepcopy(VALID_DEVICES)
    base = sram10t.Plan(devices=_devices(table)).solve()
    table["MP2"]["w"] = 1.6
    taller = sram10t.Plan(devices=_devices(table)).solve()
    assert taller.height == pytest.approx(base.height + 0.1, abs=0.006)
    assert taller.n_top == base.n_top


def test_layout_command_refuses_bad_sizes_and_writes_nothing(tmp_path, capsys, write_yaml, valid_sizes):
    valid_sizes["devices"]["MN1"]["l"] = 0.34
    out = tmp_path / "gds"
    status = cli.main(["layout", "--sizes", str(write_yaml(valid_sizes)), "--out", str(out)])
    assert status == 2
    assert "MN1" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_layout_command_writes_only_into_its_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["layout", "--sizes", str(COMMITTED_SIZES), "--out", "gds", "--lef", "lef"]) == 0
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    assert written == ["gds", "gds/sram10t.gds", "gds/sram10t_8x8.gds", "lef", "lef/sram10t_8x8.lef"]


# ---------------------------------------------------------------------------
# Mirrored array
# ---------------------------------------------------------------------------

def test_array_netlist_shares_lines_by_row_and_column():
    text = array.netlist(8, 8)
    ports = " ".join(array.array_ports(8, 8))
    assert ports.startswith("DIN0 DOUT0 DIN1 DOUT1") and ports.endswith("W7 WB7 R7 RB7 VDD VSS")
    assert f".subckt sram10t_8x8 {ports}" in text
    assert "xcell_1_0 DIN0 DOUT0 W1 WB1 R1 RB1 VDD VSS sram10t" in text
    assert "xcell_0_5 DIN5 DOUT5 W0 WB0 R0 RB0 VDD VSS sram10t" in text
    assert sum(line.startswith("xcell_") for line in text.splitlines()) == 64
    assert " m=" not in text


def test_port_table_refuses_an_unknown_cell():
    with pytest.raises(array.ArrayError, match="nokit_cell"):
        array.array_ports(2, 2, "nokit_cell")


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    out = tmp_path_factory.mktemp("tile")
    design = sizes.load(COMMITTED_SIZES)
    plan = generate.write_gds(design.devices, out / "gds", out / "lef")
    return plan, out


def test_tile_places_mirrored_copies_and_labels_every_port(tile):
    plan, out = tile
    layout = _read(out / "gds" / "sram10t_8x8.gds")
    top = layout.cell("sram10t_8x8")
    transforms = [(inst.trans.angle, inst.trans.is_mirror()) for inst in top.each_inst()]
    assert len(transforms) == 64
    assert all(transforms.count(kind) == 16 for kind in set(transforms)) and len(set(transforms)) == 4
    box = top.dbbox()
    assert box.width() == pytest.approx(8 * plan.width, abs=1e-6)
    assert box.height() == pytest.approx(8 * plan.height, abs=1e-6)
    assert set(_labels(layout, top)) == set(array.array_ports(8, 8))


def test_every_edge_of_the_tile_is_a_vss_edge(tile):
    plan, _ = tile
    pins = array.pins(plan, 8, 8)
    right, top = 8 * plan.width, 8 * plan.height
    rails = {(round(pin.box[1], 3), round(pin.box[3], 3)): pin.net
             for pin in pins if pin.layer == "met1"}
    strips = {(round(pin.box[0], 3), round(pin.box[2], 3)): pin.net
              for pin in pins if pin.net in ("VDD", "VSS") and pin.layer == "met2"}
    assert rails[(0, round(plan.rail, 3))] == "VSS"
    assert rails[(round(top - plan.rail, 3), round(top, 3))] == "VSS"
    assert strips[(0, round(plan.strip, 3))] == "VSS"
    assert strips[(round(right - plan.strip, 3), round(right, 3))] == "VSS"
    assert sorted(rails.values()) == ["VDD"] * 4 + ["VSS"] * 5
    assert sorted(strips.values()) == ["VDD"] * 4 + ["VSS"] * 5


def test_line_ends_are_pins_at_the_edges(tile):
    plan, _ = tile
    pins = [pin for pin in array.pins(plan, 8, 8) if pin.net in ("DIN3", "W5")]
    assert len(pins) == 4
    top, right = 8 * plan.height, 8 * plan.width
    din = sorted(pin.box[1] for pin in pins if pin.net == "DIN3")
    w = sorted(pin.box[0] for pin in pins if pin.net == "W5")
    assert din == [0, pytest.approx(top - array.PIN_LENGTH)]
    assert w == [0, pytest.approx(right - array.PIN_LENGTH)]


def test_lef_covers_the_tile_and_pins_every_port(tile):
    plan, out = tile
    text = (out / "lef" / "sram10t_8x8.lef").read_text()
    assert f"SIZE {8 * plan.width:.3f} BY {8 * plan.height:.3f} ;" in text
    assert {line.split()[1] for line in text.splitlines()
            if line.startswith("  PIN ")} == set(array.array_ports(8, 8))
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert "DIRECTION OUTPUT ;" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_lef_refuses_a_pin_off_its_metal():
    design = sizes.load(COMMITTED_SIZES)
    layout, plan = sram10t.build(design.devices)
    top = array.build_array(layout, layout.cell("sram10t"), plan, 2, 2)
    pins = array.pins(plan, 2, 2)
    moved = [array.Pin(pin.net, pin.layer, (pin.box[0] + 0.2, pin.box[1], pin.box[2] + 0.2, pin.box[3]))
             if pin.net == "DIN1" else pin for pin in pins]
    with pytest.raises(lef.LefError, match="DIN1"):
        lef.text(layout, top, moved, array.PORTS["sram10t"])
    assert "PIN DIN1" in lef.text(layout, top, pins, array.PORTS["sram10t"])


# ---------------------------------------------------------------------------
# Floorplan over the search space and at the seams
# ---------------------------------------------------------------------------

def test_every_candidate_of_the_search_space_is_planned_and_drawn():
    import numpy as np
    from alybitsizer import size
    space = size.make_space("sram10t", sizes.FLAVOURS)
    rng = np.random.default_rng(7)
    for _ in range(150):
        devices = space.decode(space.random(rng))
        layout, plan = sram10t.build(devices)
        box = layout.cell("sram10t").dbbox()
        assert box.width() == pytest.approx(plan.width, abs=1e-6)
        assert box.height() == pytest.approx(plan.height, abs=1e-6)
        assert implant_misses(layout, layout.cell("sram10t")) == []


def test_longest_and_shortest_read_nfet_are_planned():
    for length in (0.35, 0.36, 0.6, 3.0):
        table = copy.deepcopy(VALID_DEVICES)
        table["MNR"]["l"] = length
        plan = sram10t.Plan(devices=_devices(table)).solve()
        vss, drain = plan.contacts[1], plan.mnr_drain
        assert abs(vss - drain) >= sram10t.STRAP_CLEAR - 1e-9


# Shapes of these layers keep half their spacing rule and half the seam
# margin from the mirrored copy's.
SEAM_LAYERS = {"tap": "difftap.3", "licon": "licon.2", "mcon": "ct.2", "via1": "via.2",
               "via2": "via2.2"}


@pytest.mark.parametrize("table", ["committed", "valid"])
def test_same_net_shapes_at_the_seams_keep_margin(table):
    from alybitsizer.layout.rules import rule
    devices = sizes.load(COMMITTED_SIZES).devices if table == "committed" else _devices(VALID_DEVICES)
    layout, plan = sram10t.build(devices)
    cell = layout.cell("sram10t")
    for name, rule_name in SEAM_LAYERS.items():
        keep = (rule(rule_name) + sram10t.SEAM_MARGIN) / 2 - 1e-6
        index = layout.find_layer(*LAYERS[name])
        for shape in cell.shapes(index).each():
            box = shape.dbbox()
            for distance in (box.left, box.bottom, plan.width - box.right, plan.height - box.top):
                assert distance >= keep, (name, str(box))


def test_bands_and_parts_add_up_to_the_cell():
    plan = sram10t.Plan(devices=_devices(VALID_DEVICES)).solve()
    assert sum(value for _, value in plan.heights()) == pytest.approx(plan.height, abs=1e-6)
    assert sum(value for _, value in plan.widths()) == pytest.approx(plan.width, abs=1e-6)
    assert dict(plan.heights())["read strip"] == pytest.approx(VALID_DEVICES["MNR"]["w"])


@pytest.mark.parametrize("n_span, p_span, joins", [
    ([0.0, 2.0], [1.62, 3.0], True),      # overlap of exactly lvtn.1a
    ([0.0, 2.0], [1.625, 3.0], False),    # overlap just short of it
    ([0.0, 1.0], [1.385, 3.0], True),     # apart by just over lvtn.1a
    ([0.0, 1.0], [1.375, 3.0], False),    # apart by just less
])
def test_low_threshold_spans_join_across_the_gap_only_when_clean(n_span, p_span, joins):
    assert sram10t.lvtn_joins([n_span], [p_span]) is joins
    assert sram10t.lvtn_joins([p_span], [n_span]) is joins
    assert sram10t.lvtn_joins([], [p_span]) is True
