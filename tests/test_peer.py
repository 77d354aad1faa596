# ---------------------------------------------------------------------------
# test_peer.py  Hand model and sizing of the 6T peer
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from alybitsizer import cli, fit, peer, sim, sizes, spec
from conftest import COMMITTED_PEER_SIZES, ROOT

VDD = 1.2

# Hand read SNM against the peer_read bench at tt, relative to the bench
READ_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def fits():
    return fit.load(ROOT / "design" / "fits.json")


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in spec.load().corners if corner.name == "tt")


@pytest.fixture(scope="module")
def devices():
    return sizes.load(COMMITTED_PEER_SIZES).devices


@pytest.fixture(scope="module")
def cell(devices, fits, tt):
    return peer.PeerCell(devices, fits, tt)


@pytest.fixture(scope="module")
def tt_figures(devices, fits, tt):
    return peer.figures(devices, fits, tt)


def current(fits, device, vgs, vds, vbs=0.0):
    return float(fit.predict_current(fit.lookup(fits, device.flavour, "tt"),
                                     device.w, device.l, vgs, vds, vbs))


def off(fits, device):
    return float(fit.predict_off(fit.lookup(fits, device.flavour, "tt"), device.w, device.l))


def resized(devices, **changes):
    found = dict(devices)
    for name, values in changes.items():
        found[name] = dataclasses.replace(found[name], **values)
    return found


# ---------------------------------------------------------------------------
# Hand equations at one point
# ---------------------------------------------------------------------------

def test_node_currents_by_hand(fits, devices, cell):
    q, qb = 0.3, 0.2
    pull_up = current(fits, devices["MP2"], qb - VDD, q - VDD)
    pull_down = current(fits, devices["MN2"], qb, q)
    assert float(peer.inverter_current(cell, "Q", qb, q)) == \
        pytest.approx(-(pull_up + pull_down), rel=1e-9)

    # MA1 carries current from BL at vdd into Q, with Q as its source
    through = current(fits, devices["MA1"], VDD - q, VDD - q, -q)
    assert through > 0
    assert float(peer.access_current(cell, "Q", q, VDD)) == pytest.approx(through, rel=1e-9)


def test_trip_read_and_write_levels_balance(fits, devices, cell):
    sweep = np.linspace(0.0, VDD, peer.CURVE_POINTS)
    one = peer.solve_node(cell, "QB", sweep)
    two = peer.solve_node(cell, "Q", sweep)

    # Trip point of inverter 1
    trip = one["trip"]
    assert -current(fits, devices["MP1"], trip - VDD, trip - VDD) == \
        pytest.approx(current(fits, devices["MN1"], trip, trip), rel=1e-5)

    # QB of a read with Q at vdd: MN1 sinks what MA2 brings from BLB
    level = one["read"][-1]
    sink = current(fits, devices["MN1"], VDD, level)
    source = (current(fits, devices["MA2"], VDD - level, VDD - level, -level)
              - current(fits, devices["MP1"], 0.0, level - VDD))
    assert sink == pytest.approx(source, rel=1e-5)
    assert 0.05 < level < trip

    # Q of a write of 0 through BL: MA1 and MN2 sink what MP2 supplies
    level = two["write"]
    supply = -current(fits, devices["MP2"], -VDD, level - VDD)
    sink = current(fits, devices["MA1"], VDD, level) + current(fits, devices["MN2"], 0.0, level)
    assert supply == pytest.approx(sink, rel=1e-5)


def test_write_margin_sign(fits, devices, tt, tt_figures):
    assert tt_figures["write_margin_mv"] > 0
    assert tt_figures["write_q_mv"] == pytest.approx(
        (tt_figures["trip_v"] - tt_figures["write_q_v"]) * 1e3)

    # A long access device against wide low-threshold pull-ups cannot write
    weak = resized(devices,
                   MA1={"l": 1.4}, MA2={"l": 1.4},
                   MP1={"flavour": "pfet_01v8_lvt", "w": 2.0},
                   MP2={"flavour": "pfet_01v8_lvt", "w": 2.0})
    assert peer.figures(weak, fits, tt)["write_margin_mv"] < 0


def test_leakage_is_the_sum_of_off_devices(fits, devices, cell, tt_figures):
    states = peer.leakage_states(cell)
    stored_one = sum(off(fits, devices[name]) for name in ("MN2", "MP1", "MA2"))
    stored_zero = sum(off(fits, devices[name]) for name in ("MN1", "MP2", "MA1"))
    assert states[1] == pytest.approx(stored_one, rel=1e-12)
    assert states[0] == pytest.approx(stored_zero, rel=1e-12)
    assert tt_figures["ileak_na"] == pytest.approx(max(stored_one, stored_zero) * 1e9)


def test_gate_area(devices, tt_figures):
    expected = sum(devices[name].w * devices[name].l for name in sizes.PEER_DEVICE_NAMES)
    assert tt_figures["gate_area_um2"] == pytest.approx(expected)


def test_read_snm_below_hold_snm(tt_figures):
    assert 0 < tt_figures["read_snm_mv"] < tt_figures["hold_snm_mv"]


# ---------------------------------------------------------------------------
# Against ngspice
# ---------------------------------------------------------------------------

def test_read_snm_against_peer_read_bench(tmp_path, devices, tt, tt_figures):
    netlist = sim.build_netlist(devices, tmp_path, "alybitsizer test", cell="sram6t")
    run = sim.run_bench(peer.read_bench(), netlist, tt, tmp_path / "peer_read_tt")
    bench = run.figures["snm_mv"]
    assert run.figures["monostable"] == 0
    assert tt_figures["read_snm_mv"] == pytest.approx(bench, rel=READ_TOLERANCE)


# ---------------------------------------------------------------------------
# Sizing and its files
# ---------------------------------------------------------------------------

def test_sizes_text_of_the_peer(devices):
    text = sim.render_sizes(devices, ["a header line"], "sram6t")
    assert text.splitlines()[1] == "# sram6t.sizes.yaml  Device sizes of the 6T peer cell"
    back = sizes.parse(text)
    assert back.cell == "sram6t" and back.devices == devices


def test_committed_sizes_name_their_generator():
    text = COMMITTED_PEER_SIZES.read_text()
    assert "# Written by alybitsizer.peer with: alybitsizer size --cell sram6t" in text


def test_infeasible_criterion_is_named_and_nothing_written(tmp_path, capsys, monkeypatch):
    strict = tuple(dataclasses.replace(criterion, bound=1000.0)
                   if criterion.name == "read_snm" else criterion
                   for criterion in peer.CRITERIA)
    monkeypatch.setattr(peer, "CRITERIA", strict)
    out = tmp_path / "sram6t.sizes.yaml"

    status = cli.main(["size", "--cell", "sram6t", "--hand-count", "8", "--jobs", "1",
                       "--fits", str(ROOT / "design" / "fits.json"),
                       "--work", str(tmp_path / "work"), "--out", str(out)])
    assert status == cli.EXIT_FAILED
    error = capsys.readouterr().err
    assert "read_snm" in error and "no sizes file written" in error
    assert not out.exists()


def test_10t_options_are_refused_for_the_peer(tmp_path, capsys):
    out = tmp_path / "sram6t.sizes.yaml"
    status = cli.main(["size", "--cell", "sram6t", "--population", "4", "--out", str(out)])
    assert status == cli.EXIT_BAD_INPUT
    assert "--population" in capsys.readouterr().err
    assert not out.exists()
