# ---------------------------------------------------------------------------
# test_sizes.py  Sizes file reader and its refusals
# ---------------------------------------------------------------------------

import pytest

from alybitsizer import sizes
from alybitsizer.sizes import SizesError
from conftest import COMMITTED_PEER_SIZES, COMMITTED_SIZES


def refused(path, device=None, key=None):
    with pytest.raises(SizesError) as caught:
        sizes.load(path)
    error = caught.value
    assert isinstance(error, ValueError)
    assert error.device == device
    assert error.key == key
    for part in (device, key):
        if part is not None:
            assert part in str(error)
    return str(error)


# ---------------------------------------------------------------------------
# Accepted files
# ---------------------------------------------------------------------------

def test_committed_file_passes():
    design = sizes.load(COMMITTED_SIZES)
    assert [device.name for device in design] == list(sizes.DEVICE_NAMES)
    for device in design:
        assert device.model == "sky130_fd_pr__" + device.flavour
        assert device.flavour[:4] == ("nfet" if device.name[1] == "N" else "pfet")
        assert device.w >= sizes.W_MIN_UM and device.l >= sizes.L_MIN_UM


def test_valid_file_is_read(write_yaml, valid_sizes):
    design = sizes.load(write_yaml(valid_sizes))
    mpw = design["MPW"]
    assert (mpw.flavour, mpw.w, mpw.l) == ("pfet_01v8_lvt", 0.84, 0.50)
    assert mpw.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert mpw.terminals == ("Q", "WB", "DIN", "VDD")


def test_minimum_sizes_are_accepted(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN1"].update(w=0.42, l=0.35)
    design = sizes.load(write_yaml(valid_sizes))
    assert (design["MN1"].w, design["MN1"].l) == (0.42, 0.35)


def test_connectivity_matches_device_table():
    table = {
        "MN1": ("QB", "Q", "VSS", "VSS"),   "MP1": ("QB", "Q", "VDD", "VDD"),
        "MN2": ("X", "QB", "VSS", "VSS"),   "MP2": ("X", "QB", "VDD", "VDD"),
        "MNH": ("Q", "WB", "X", "VSS"),     "MPH": ("Q", "W", "X", "VDD"),
        "MNW": ("Q", "W", "DIN", "VSS"),    "MPW": ("Q", "WB", "DIN", "VDD"),
        "MNR": ("Q", "R", "DOUT", "VSS"),   "MPR": ("Q", "RB", "DOUT", "VDD"),
    }
    assert {name: tuple(terminals)
            for name, terminals in sizes.CONNECTIVITY.items()} == table


# ---------------------------------------------------------------------------
# File and syntax refusals
# ---------------------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    message = refused(tmp_path / "absent.yaml")
    assert "not found" in message


def test_unparsable_yaml_is_refused(write_yaml):
    message = refused(write_yaml("cell: sram10t\ndevices:\n  MN1: {flavour: nfet_01v8, w: [0.42\n"))
    assert "YAML" in message


def test_duplicate_device_is_refused(write_yaml, valid_sizes):
    text = write_yaml(valid_sizes).read_text()
    text += "  MN1: {flavour: nfet_01v8, w: 0.42, l: 0.35}\n"
    message = refused(write_yaml(text))
    assert "duplicate" in message


def test_missing_top_key_is_refused(write_yaml, valid_sizes):
    del valid_sizes["cell"]
    refused(write_yaml(valid_sizes), key="cell")


def test_unknown_top_key_is_refused(write_yaml, valid_sizes):
    valid_sizes["corner"] = "tt"
    refused(write_yaml(valid_sizes), key="corner")


# ---------------------------------------------------------------------------
# Device and key refusals
# ---------------------------------------------------------------------------

def test_missing_device_is_refused(write_yaml, valid_sizes):
    del valid_sizes["devices"]["MPR"]
    refused(write_yaml(valid_sizes), device="MPR")


def test_unknown_device_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN3"] = {"flavour": "nfet_01v8", "w": 0.42, "l": 0.35}
    refused(write_yaml(valid_sizes), device="MN3")


def test_missing_key_is_refused(write_yaml, valid_sizes):
    del valid_sizes["devices"]["MNH"]["l"]
    refused(write_yaml(valid_sizes), device="MNH", key="l")


def test_unknown_key_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MNH"]["nf"] = 2
    refused(write_yaml(valid_sizes), device="MNH", key="nf")


# ---------------------------------------------------------------------------
# Flavour refusals
# ---------------------------------------------------------------------------

def test_unknown_flavour_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN2"]["flavour"] = "nfet_g5v0d10v5"
    refused(write_yaml(valid_sizes), device="MN2", key="flavour")


def test_nfet_on_pfet_position_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MPW"]["flavour"] = "nfet_01v8_lvt"
    refused(write_yaml(valid_sizes), device="MPW", key="flavour")


def test_pfet_on_nfet_position_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MNR"]["flavour"] = "pfet_01v8"
    refused(write_yaml(valid_sizes), device="MNR", key="flavour")


# ---------------------------------------------------------------------------
# Size refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["wide", "0.84", True, None, [0.84]])
def test_width_that_is_no_number_is_refused(write_yaml, valid_sizes, value):
    valid_sizes["devices"]["MP1"]["w"] = value
    message = refused(write_yaml(valid_sizes), device="MP1", key="w")
    assert "not a number" in message


def test_length_that_is_no_number_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN2"]["l"] = "0.35um"
    message = refused(write_yaml(valid_sizes), device="MN2", key="l")
    assert "not a number" in message


def test_width_under_minimum_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MNW"]["w"] = 0.41
    message = refused(write_yaml(valid_sizes), device="MNW", key="w")
    assert "0.42" in message


def test_length_under_minimum_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MPH"]["l"] = 0.34
    message = refused(write_yaml(valid_sizes), device="MPH", key="l")
    assert "0.35" in message


@pytest.mark.parametrize("device, key", [("MPH", "w"), ("MNR", "l")])
def test_size_just_past_maximum_is_refused(write_yaml, valid_sizes, device, key):
    valid_sizes["devices"][device][key] = 10.01
    message = refused(write_yaml(valid_sizes), device=device, key=key)
    assert "maximum of 10.0 um" in message


def test_nanometres_typed_as_micrometres_are_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN1"]["w"] = 420
    message = refused(write_yaml(valid_sizes), device="MN1", key="w")
    assert "420 um" in message


def test_maximum_sizes_are_accepted(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN1"].update(w=sizes.W_MAX_UM, l=sizes.L_MAX_UM)
    valid_sizes["devices"]["MP1"].update(w=9.99, l=9.99)
    design = sizes.load(write_yaml(valid_sizes))
    assert (design["MN1"].w, design["MN1"].l) == (10.0, 10.0)
    assert (design["MP1"].w, design["MP1"].l) == (9.99, 9.99)


def test_sizer_searches_inside_the_reader_bounds():
    from alybitsizer import size

    assert sizes.W_MIN_UM < size.W_MAX_UM <= sizes.W_MAX_UM
    assert sizes.L_MIN_UM < size.L_MAX_UM <= sizes.L_MAX_UM


def test_width_off_grid_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MN1"]["w"] = 0.425
    message = refused(write_yaml(valid_sizes), device="MN1", key="w")
    assert "grid" in message


def test_length_off_grid_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MPW"]["l"] = 0.555
    message = refused(write_yaml(valid_sizes), device="MPW", key="l")
    assert "grid" in message


# ---------------------------------------------------------------------------
# 6T peer and cell names
# ---------------------------------------------------------------------------

def test_peer_file_is_read(write_yaml, valid_peer_sizes):
    for path in (COMMITTED_PEER_SIZES, write_yaml(valid_peer_sizes)):
        design = sizes.load(path)
        assert design.cell == "sram6t"
        assert [device.name for device in design] == list(sizes.PEER_DEVICE_NAMES)
    access = sizes.load(write_yaml(valid_peer_sizes))["MA2"]
    assert (access.flavour, access.w, access.l) == ("nfet_01v8_lvt", 0.42, 0.40)
    assert access.terminals == ("QB", "WL", "BLB", "VSS")


def test_peer_connectivity_matches_device_table():
    table = {
        "MN1": ("QB", "Q", "VSS", "VSS"),   "MP1": ("QB", "Q", "VDD", "VDD"),
        "MN2": ("Q", "QB", "VSS", "VSS"),   "MP2": ("Q", "QB", "VDD", "VDD"),
        "MA1": ("Q", "WL", "BL", "VSS"),    "MA2": ("QB", "WL", "BLB", "VSS"),
    }
    assert {name: tuple(terminals)
            for name, terminals in sizes.PEER_CONNECTIVITY.items()} == table
    assert sizes.CELLS["sram6t"].ports == ("BL", "BLB", "WL", "VDD", "VSS")
    assert [sizes.expected_kind(name, "sram6t") for name in table] == \
        ["nfet", "pfet", "nfet", "pfet", "nfet", "nfet"]


def test_unknown_cell_is_refused(write_yaml, valid_peer_sizes):
    valid_peer_sizes["cell"] = "sram8t"
    message = refused(write_yaml(valid_peer_sizes), key="cell")
    assert "sram8t" in message


def test_10t_device_in_peer_file_is_refused(write_yaml, valid_peer_sizes):
    valid_peer_sizes["devices"]["MNH"] = {"flavour": "nfet_01v8", "w": 0.42, "l": 0.35}
    refused(write_yaml(valid_peer_sizes), device="MNH")


def test_peer_device_in_10t_file_is_refused(write_yaml, valid_sizes):
    valid_sizes["devices"]["MA1"] = {"flavour": "nfet_01v8", "w": 0.42, "l": 0.35}
    refused(write_yaml(valid_sizes), device="MA1")


def test_pfet_on_access_position_is_refused(write_yaml, valid_peer_sizes):
    valid_peer_sizes["devices"]["MA1"]["flavour"] = "pfet_01v8"
    refused(write_yaml(valid_peer_sizes), device="MA1", key="flavour")


def test_cell_other_than_the_one_needed_is_refused(write_yaml, valid_peer_sizes):
    with pytest.raises(SizesError) as caught:
        sizes.load(write_yaml(valid_peer_sizes), cell="sram10t")
    assert caught.value.key == "cell"
