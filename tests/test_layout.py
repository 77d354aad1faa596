# ---------------------------------------------------------------------------
# test_layout.py  Bitcell layout generator and mirrored array
# ---------------------------------------------------------------------------

import copy

import klayout.db as kdb
import pytest

from alybitsizer import cli, sizes
from alybitsizer.layout import array, generate, sram10t
from alybitsizer.layout.layers import LAYERS
from conftest import COMMITTED_SIZES, VALID_DEVICES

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
    assert cli.main(["layout", "--sizes", str(COMMITTED_SIZES), "--out", "gds"]) == 0
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    assert written == ["gds", "gds/sram10t.gds", "gds/sram10t_2x2.gds", "gds/sram10t_2x2.spice",
                       "gds/sram10t_3x3.gds", "gds/sram10t_3x3.spice"]


# ---------------------------------------------------------------------------
# Mirrored array
# ---------------------------------------------------------------------------

def test_array_netlist_shares_lines_by_row_and_column():
    text = array.netlist(2, 2)
    assert ".subckt sram10t_2x2 DIN0 DOUT0 DIN1 DOUT1 W0 WB0 R0 RB0 W1 WB1 R1 RB1 VDD VSS" in text
    assert "xcell_1_0 DIN0 DOUT0 W1 WB1 R1 RB1 VDD VSS sram10t" in text
    assert "xcell_0_1 DIN1 DOUT1 W0 WB0 R0 RB0 VDD VSS sram10t" in text
    assert sum(line.startswith("xcell_") for line in text.splitlines()) == 4
    assert " m=" not in text


def test_array_gds_places_mirrored_copies_and_labels_ports(tmp_path):
    design = sizes.load(COMMITTED_SIZES)
    plan = generate.write_gds(design.devices, tmp_path)
    layout = _read(tmp_path / "sram10t_2x2.gds")
    top = layout.cell("sram10t_2x2")
    transforms = sorted((inst.trans.angle, inst.trans.is_mirror()) for inst in top.each_inst())
    assert transforms == [(0, False), (0, True), (2, False), (2, True)]
    box = top.dbbox()
    assert box.width() == pytest.approx(2 * plan.width, abs=1e-6)
    assert box.height() == pytest.approx(2 * plan.height, abs=1e-6)
    assert set(_labels(layout, top)) == set(array.array_ports(2, 2))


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


def test_longest_and_shortest_read_nfet_are_planned():
    for length in (0.35, 0.36, 0.6, 3.0):
        table = copy.deepcopy(VALID_DEVICES)
        table["MNR"]["l"] = length
        plan = sram10t.Plan(devices=_devices(table)).solve()
        vss, drain = plan.contacts[1], plan.mnr_drain
        assert abs(vss - drain) >= sram10t.STRAP_CLEAR - 1e-9


# Shapes of these layers either touch a cell edge, and join the mirrored
# copy's, or keep half their spacing rule and half the seam margin from it.
SEAM_LAYERS = {"tap": "difftap.3", "licon": "licon.2", "mcon": "ct.2", "via1": "via.2",
               "via2": "via2.2"}


@pytest.mark.parametrize("table", ["committed", "valid"])
def test_same_net_shapes_at_the_seams_are_shared_or_keep_margin(table):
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
                shared = name == "tap" and distance < 1e-6
                assert shared or distance >= keep, (name, str(box))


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
