# ---------------------------------------------------------------------------
# test_model.py  Hand model against hand calculations and the hold bench
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from alybitsizer import fit, model, sizes, spec
from alybitsizer.batch import Corner
from alybitsizer.layout.sram10t import Plan
from conftest import COMMITTED_SIZES, ROOT

VDD = 1.2
TT = Corner("tt", "tt", 27, VDD)

# Schematic hold SNM of the first cut from benches/hold.sp, in mV
HOLD_BENCH = [
    (TT, 456.9),
    (Corner("ss_cold", "ss", -40, VDD), 503.7),
    (Corner("ff_hot", "ff", 85, VDD), 395.8),
]
HOLD_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def fits():
    return fit.load(ROOT / "design" / "fits.json")


@pytest.fixture(scope="module")
def devices():
    return sizes.load(COMMITTED_SIZES).devices


# The ngspice figures below were run on the first cut of the cell
@pytest.fixture(scope="module")
def first_cut():
    return sizes.load(ROOT / "tests" / "cases" / "first_cut.sizes.yaml").devices


@pytest.fixture(scope="module")
def cell(devices, fits):
    return model.Cell(devices, fits, TT)


@pytest.fixture(scope="module")
def tt_figures(devices, fits):
    return model.figures(devices, fits, TT)


def current(fits, device, vgs, vds, vbs=0.0):
    return fit.predict_current(fit.lookup(fits, device.flavour, "tt"),
                               device.w, device.l, vgs, vds, vbs)


def off(fits, device):
    return float(fit.predict_off(fit.lookup(fits, device.flavour, "tt"), device.w, device.l))


# Stand-in currents with ngspice signs, in A
def constant_currents(n_amps, p_amps):
    def predict(entry, w, l, vgs, vds, vbs=0.0):
        level = n_amps if entry["flavour"].startswith("nfet") else p_amps
        return level * np.sign(np.asarray(vds, float))
    return predict


# ---------------------------------------------------------------------------
# Capacitances
# ---------------------------------------------------------------------------

def hand_gate(device):
    return 2 / 3 * 8.4 * device.w * device.l + 2 * 0.25 * device.w


def hand_diffusion(device):
    return 0.7 * (1.0 * device.w * 0.29 + 0.1 * 2 * (device.w + 0.29)) + 0.25 * device.w


def hand_capacitances(devices):
    return {
        "Q": (hand_gate(devices["MN1"]) + hand_gate(devices["MP1"]) + 1.0
              + sum(hand_diffusion(devices[name])
                    for name in ("MNH", "MPH", "MNW", "MPW", "MNR", "MPR"))),
        "QB": (hand_diffusion(devices["MN1"]) + hand_diffusion(devices["MP1"])
               + hand_gate(devices["MN2"]) + hand_gate(devices["MP2"]) + 1.0),
        "X": (sum(hand_diffusion(devices[name]) for name in ("MN2", "MP2", "MNH", "MPH"))
              + 1.0),
    }


def test_node_capacitances(devices):
    found = model.node_capacitances(devices)
    for node, value in hand_capacitances(devices).items():
        assert found[node] == pytest.approx(value, rel=1e-9)


# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

def test_inverter_one_balances_at_one_input(cell, fits, devices):
    # An input 20 mV below the trip point keeps the output off the rails
    _, trip = model.inverter_one(cell, np.array([0.0]))
    vin = trip - 0.02
    vout, trip = model.inverter_one(cell, np.array([vin]))

    def net(out):
        return (current(fits, devices["MN1"], vin, out)
                + current(fits, devices["MP1"], vin - VDD, out - VDD))

    pull_down = current(fits, devices["MN1"], vin, vout[0])
    assert 0.05 < vout[0] < VDD - 0.05
    assert abs(net(vout[0])) < 1e-6 * pull_down
    assert net(vout[0] + 1e-3) > 0 > net(vout[0] - 1e-3)

    # the trip point balances with vin equal to vout
    assert abs(current(fits, devices["MN1"], trip, trip)
               + current(fits, devices["MP1"], trip - VDD, trip - VDD)) \
        < 1e-6 * current(fits, devices["MN1"], trip, trip)


@pytest.mark.parametrize("corner, bench_mv", HOLD_BENCH, ids=[c.name for c, _ in HOLD_BENCH])
def test_hold_snm_against_bench(first_cut, fits, corner, bench_mv):
    found = model.figures(first_cut, fits, corner)["hold_snm_mv"]
    assert found == pytest.approx(bench_mv, rel=HOLD_TOLERANCE)


# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------

def test_pass_gates_see_their_body_bias(cell, fits, devices):
    x, q = 0.7, 0.4
    hold_gate = -(current(fits, devices["MNH"], VDD - x, q - x, -x)
                  + current(fits, devices["MPH"], -x, q - x, VDD - x))
    assert cell.hold_gate(x, q) == pytest.approx(hold_gate, rel=1e-9)
    assert cell.hold_gate(x, q) > 0

    dout = 0.5
    read_gate = (current(fits, devices["MNR"], VDD - dout, q - dout, -dout)
                 + current(fits, devices["MPR"], -dout, q - dout, VDD - dout))
    assert cell.read_gate(q, dout) == pytest.approx(read_gate, rel=1e-9)
    assert cell.read_gate(q, dout) < 0


def test_read_divider_balances_and_holds(cell, fits, devices, tt_figures):
    q, x = model.ReadSolution(cell).divider(1)

    # QB = 0 V, R asserted, TH on, Data_Out held at 0 V
    pull_up = -current(fits, devices["MP2"], -VDD, x - VDD)
    hold_gate = -(current(fits, devices["MNH"], VDD - x, q - x, -x)
                  + current(fits, devices["MPH"], -x, q - x, VDD - x))
    read_gate = (current(fits, devices["MNR"], VDD, q)
                 + current(fits, devices["MPR"], 0.0, q, VDD))
    assert hold_gate == pytest.approx(read_gate, rel=0.02)
    assert pull_up == pytest.approx(hold_gate, rel=0.02)

    assert tt_figures["read_q1_v"] == pytest.approx(q)
    assert tt_figures["trip_v"] < q < VDD
    assert 0.0 < tt_figures["read_q0_v"] < tt_figures["trip_v"]
    assert tt_figures["read_margin_mv"] == pytest.approx(
        1e3 * min(q - tt_figures["trip_v"], tt_figures["trip_v"] - tt_figures["read_q0_v"]))


def test_access_with_constant_inverter(devices, fits, monkeypatch):
    n_amps, p_amps, siemens = 20e-6, 10e-6, 200e-6

    # Inverter 2 of standard devices sources a constant current and the
    # low-threshold gates are resistors, so the path current is constant.
    stand_in = dict(devices)
    stand_in["MN2"] = dataclasses.replace(devices["MN2"], flavour="nfet_01v8")
    stand_in["MP2"] = dataclasses.replace(devices["MP2"], flavour="pfet_01v8")
    for name in ("MNH", "MPH", "MNR", "MPR"):
        flavour = "nfet_01v8_lvt" if name.startswith("MN") else "pfet_01v8_lvt"
        stand_in[name] = dataclasses.replace(devices[name], flavour=flavour)

    def predict(entry, w, l, vgs, vds, vbs=0.0):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        pfet = entry["flavour"].startswith("pfet")
        on = (-vgs if pfet else vgs) >= VDD / 2
        if entry["flavour"].endswith("_lvt"):
            flowing = siemens * vds
        else:
            flowing = (p_amps if pfet else n_amps) * np.clip(vds / 0.05, -1.0, 1.0)
        return np.where(on, flowing, 0.0)

    monkeypatch.setattr(fit, "predict_current", predict)
    cell = model.Cell(stand_in, fits, TT)
    integrals = model.path_integrals(cell, model.ReadSolution(cell))
    assert integrals[1] == pytest.approx(0.5 * VDD / p_amps, rel=1e-3)
    assert integrals[0] == pytest.approx(0.5 * VDD / n_amps, rel=1e-3)
    assert model.access(stand_in, fits, TT, 250.0) == pytest.approx(
        250e-15 * 0.5 * VDD / p_amps * 1e9, rel=1e-3)


# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

def test_write_with_constant_currents(devices, fits, monkeypatch):
    n_amps, p_amps = 20e-6, 5e-6
    monkeypatch.setattr(fit, "predict_current", constant_currents(n_amps, p_amps))
    edges = model.write_edges(model.Cell(devices, fits, TT))
    farad = {node: value * 1e-15 for node, value in hand_capacitances(devices).items()}

    # TW carries both currents. QB rises on MP1 and X falls on MN2 after a
    # write of 0, and the other way round after a write of 1.
    for value, qb_amps, x_amps in ((0, p_amps, n_amps), (1, n_amps, p_amps)):
        t50 = farad["Q"] * 0.5 * VDD / (n_amps + p_amps) * 1e9
        t90 = farad["Q"] * 0.9 * VDD / (n_amps + p_amps) * 1e9
        handover = (t50 + farad["QB"] * 0.5 * VDD / qb_amps * 1e9
                    + farad["X"] * 0.5 * VDD / x_amps * 1e9)
        assert edges[value]["t50_ns"] == pytest.approx(t50, rel=1e-6)
        assert edges[value]["t90_ns"] == pytest.approx(t90, rel=1e-6)
        assert edges[value]["handover_ns"] == pytest.approx(handover, rel=1e-6)


def test_write_figures_take_the_worse_edge(tt_figures):
    assert tt_figures["write_t90_ns"] == max(tt_figures["write0_t90_ns"],
                                             tt_figures["write1_t90_ns"])
    assert tt_figures["handover_margin_ns"] == pytest.approx(1.0 - tt_figures["handover_ns"])


# ---------------------------------------------------------------------------
# Leakage and area
# ---------------------------------------------------------------------------

def test_leakage_of_one_state(cell, fits, devices, tt_figures):
    states = model.leakage_states(cell)

    # stored 1, Data_In at 0 V, Data_Out at vdd
    expected = sum(off(fits, devices[name]) for name in ("MP1", "MN2", "MNW", "MPW"))
    assert states[1, 0, 1] == pytest.approx(expected, rel=1e-9)
    assert len(states) == 8
    assert tt_figures["ileak_na"] == pytest.approx(max(states.values()) * 1e9)


def test_area_is_the_layout_plan(devices, tt_figures):
    assert tt_figures["area_um2"] == Plan(dict(devices)).solve().area


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_missing_flavour_fit_is_refused(devices, fits):
    without = dict(fits, fits={flavour: table for flavour, table in fits["fits"].items()
                               if flavour != "pfet_01v8"})
    with pytest.raises(model.ModelError, match="MPR.*pfet_01v8"):
        model.figures(devices, without, TT)


def test_missing_corner_is_refused(devices, fits):
    with pytest.raises(model.ModelError, match="tt_cold"):
        model.figures(devices, fits, Corner("tt_cold", "tt", -40, VDD))


def test_missing_device_is_refused(devices, fits):
    partial = {name: device for name, device in devices.items() if name != "MPW"}
    with pytest.raises(model.ModelError, match="MPW"):
        model.figures(partial, fits, TT)


# ---------------------------------------------------------------------------
# Read disturb
# ---------------------------------------------------------------------------

# Lowest Q of a stored 1 in one read into 50 fF, from an ngspice transient of
# the schematic (R asserted with a 100 ps edge, Data_Out from 0 V).
DISTURB_BENCH_V = {"tt": 0.919, "ss_cold": 0.884, "sf_cold": 0.667}


@pytest.mark.parametrize("name", sorted(DISTURB_BENCH_V))
def test_read_excursion_against_a_transient(first_cut, fits, name):
    corner = next(corner for corner in spec.load().corners if corner.name == name)
    found = model.read_excursions(model.Cell(first_cut, fits, corner), 50.0)
    assert found[1] == pytest.approx(DISTURB_BENCH_V[name], abs=0.06)
    assert found[0] < found[1]


def test_read_excursion_with_constant_currents(devices, fits, monkeypatch):
    # TH gives nothing and TR a constant 1 uA, so Q falls at I / C_Q until
    # Data_Out charges, and the extreme is where the read ends.
    cell = model.Cell(devices, fits, spec.load().corners[0])
    monkeypatch.setattr(model.Cell, "hold_gate", lambda self, x, q: np.zeros(np.broadcast(x, q).shape))
    monkeypatch.setattr(model.Cell, "read_gate", lambda self, q, dout: np.full(np.broadcast(q, dout).shape, 1e-6))
    monkeypatch.setattr(model, "READ_NS", 1.0)
    found = model.read_excursions(cell, 50.0)
    q_farad = model.node_capacitances(devices)["Q"] * 1e-15
    assert found[1] == pytest.approx(VDD - 1e-6 * 1e-9 / q_farad, abs=2e-3)

