# ---------------------------------------------------------------------------
# test_benches.py  Bench figures against hand figures
# ---------------------------------------------------------------------------
# Each bench runs once on the schematic of the committed sizes, at the corner
# where its row binds, and its figure is held to the hand model at the same
# corner. The tolerances catch a factor of 2 or a swapped edge or sense.

import numpy as np
import pytest

from alybitsizer import fit, model, sim, sizes, spec
from conftest import COMMITTED_SIZES, ROOT

CORNERS = {corner.name: corner for corner in spec.load().corners}


@pytest.fixture(scope="module")
def devices():
    return sizes.load(COMMITTED_SIZES).devices


@pytest.fixture(scope="module")
def fits():
    return fit.load(ROOT / "design" / "fits.json")


def run(name, netlist_path, corner, folder, params=None):
    bench = sim.Bench(name=name, deck=ROOT / "benches" / f"{name}.sp")
    return sim.run_bench(bench, netlist_path, corner, folder, params=params).figures


# ---------------------------------------------------------------------------
# Write against the TW current into the Q capacitance
# ---------------------------------------------------------------------------

def test_write_time_against_hand(tmp_path, schematic_netlist, devices, fits):
    corner = CORNERS["ss_cold"]
    figures = run("write", schematic_netlist, corner, tmp_path)
    edges = model.write_edges(model.Cell(devices, fits, corner))

    # The write of a 1 is the slower edge in both, and each edge agrees
    assert figures["t90_write1_ns"] > figures["t90_write0_ns"]
    assert edges[1]["t90_ns"] > edges[0]["t90_ns"]
    for value in (0, 1):
        assert edges[value]["t90_ns"] == pytest.approx(figures[f"t90_write{value}_ns"], rel=0.4)
    assert figures["t90_ns"] == max(figures["t90_write0_ns"], figures["t90_write1_ns"])
    assert figures["read_after_write_flips"] == 0


# ---------------------------------------------------------------------------
# Leakage against the sum of off currents
# ---------------------------------------------------------------------------

def test_leakage_against_off_currents(tmp_path, schematic_netlist, devices, fits):
    corner = CORNERS["tt"]
    figures = run("leakage", schematic_netlist, corner, tmp_path)
    cell = model.Cell(devices, fits, corner)
    hand = max(model.leakage_states(cell).values()) * 1e9
    assert figures["lost"] == 0
    assert figures["ileak_na"] == pytest.approx(hand, rel=0.25)


# ---------------------------------------------------------------------------
# Access against C times delta V over the read current
# ---------------------------------------------------------------------------

def test_access_against_hand(tmp_path, schematic_netlist, devices, fits):
    corner = CORNERS["tt"]
    figures = run("access", schematic_netlist, corner, tmp_path, {"cload": "250f"})
    hand = model.access(devices, fits, corner, 250.0)
    assert figures["t50_ns"] == pytest.approx(hand, rel=0.2)


# ---------------------------------------------------------------------------
# Read disturb against the hand model's read transient
# ---------------------------------------------------------------------------

def test_read_disturb_against_hand(tmp_path, schematic_netlist, devices, fits):
    corner = CORNERS["sf_cold"]
    figures = run("read_disturb", schematic_netlist, corner, tmp_path)
    cell = model.Cell(devices, fits, corner)
    hand = model.read_excursions(cell, 50.0)
    trip = model.inverter_one(cell, np.array([0.0]))[1]
    assert figures["flips"] == 0
    assert figures["q1_min_mv"] == pytest.approx(hand[1] * 1e3, abs=60)
    assert figures["q0_max_mv"] == pytest.approx(hand[0] * 1e3, abs=60)
    assert figures["trip_mv"] == pytest.approx(trip * 1e3, abs=30)
