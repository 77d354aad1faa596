# ---------------------------------------------------------------------------
# conftest.py  Shared fixtures of the unit tests
# ---------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
COMMITTED_SIZES = ROOT / "design" / "sram10t.sizes.yaml"

# Legal sizes of every device, independent of the committed file
VALID_DEVICES = {
    "MN1": {"flavour": "nfet_01v8",     "w": 0.84, "l": 0.35},
    "MP1": {"flavour": "pfet_01v8_lvt", "w": 1.00, "l": 0.60},
    "MN2": {"flavour": "nfet_01v8",     "w": 0.84, "l": 0.35},
    "MP2": {"flavour": "pfet_01v8_lvt", "w": 1.00, "l": 0.60},
    "MNH": {"flavour": "nfet_01v8_lvt", "w": 0.84, "l": 0.35},
    "MPH": {"flavour": "pfet_01v8",     "w": 1.50, "l": 0.35},
    "MNW": {"flavour": "nfet_01v8",     "w": 0.42, "l": 0.40},
    "MPW": {"flavour": "pfet_01v8_lvt", "w": 0.84, "l": 0.50},
    "MNR": {"flavour": "nfet_01v8",     "w": 0.42, "l": 1.00},
    "MPR": {"flavour": "pfet_01v8",     "w": 0.42, "l": 0.35},
}


@pytest.fixture
def valid_sizes():
    return {"cell": "sram10t", "devices": copy.deepcopy(VALID_DEVICES)}


@pytest.fixture
def write_yaml(tmp_path):
    def write(data, name="input.yaml"):
        path = tmp_path / name
        if isinstance(data, str):
            path.write_text(data)
        else:
            path.write_text(yaml.safe_dump(data, sort_keys=False))
        return path
    return write


# ---------------------------------------------------------------------------
# 6T peer
# ---------------------------------------------------------------------------

COMMITTED_PEER_SIZES = ROOT / "design" / "sram6t.sizes.yaml"

VALID_PEER_DEVICES = {
    "MN1": {"flavour": "nfet_01v8",     "w": 0.84, "l": 0.35},
    "MP1": {"flavour": "pfet_01v8",     "w": 0.42, "l": 0.35},
    "MN2": {"flavour": "nfet_01v8",     "w": 0.84, "l": 0.35},
    "MP2": {"flavour": "pfet_01v8",     "w": 0.42, "l": 0.35},
    "MA1": {"flavour": "nfet_01v8_lvt", "w": 0.42, "l": 0.40},
    "MA2": {"flavour": "nfet_01v8_lvt", "w": 0.42, "l": 0.40},
}


@pytest.fixture
def valid_peer_sizes():
    return {"cell": "sram6t", "devices": copy.deepcopy(VALID_PEER_DEVICES)}


# ---------------------------------------------------------------------------
# Schematic netlist of the committed sizes
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def schematic_netlist(tmp_path_factory):
    from alybitsizer import netlist, schematic, sizes

    folder = tmp_path_factory.mktemp("views")
    design = sizes.load(COMMITTED_SIZES)
    schematic.write(design, folder / "xschem", "alybitsizer schematic")
    return netlist.build(folder / "xschem" / "sram10t.sch", folder / "netlist", "alybitsizer netlist")

