# ---------------------------------------------------------------------------
# test_benches.py  Bench figures against hand figures and set levels
# ---------------------------------------------------------------------------
# Each bench runs on a schematic at the corner where its row binds, and its
# figure is held to the hand model at the same corner. The tolerances catch
# a factor of 2 or a swapped edge or sense. Stand-in cells with set levels
# hold the judgement of the read_disturb and write decks to each limit.

import dataclasses

import numpy as np
import pytest

from alybitsizer import fit, model, sim, sizes, spec
from conftest import COMMITTED_SIZES, ROOT

CORNERS = {corner.name: corner for corner in spec.load().corners}
VDD = 1.2
DOUT_LOAD = {"dout_load": "50f"}

CASES = ROOT / "tests" / "cases"
STUDIED = CASES / "studied.sizes.yaml"
UNSETTLED = CASES / "benches" / "unsettled_write.sizes.yaml"


@pytest.fixture(scope="module")
def devices():
    return sizes.load(COMMITTED_SIZES).devices


@pytest.fixture(scope="module")
def studied_devices():
    return sizes.load(STUDIED).devices


@pytest.fixture(scope="module")
def fits():
    return fit.load(ROOT / "design" / "fits.json")


@pytest.fixture(scope="module")
def studied_netlist(tmp_path_factory, studied_devices):
    return sim.build_netlist(studied_devices, tmp_path_factory.mktemp("studied"), "test_benches")


def run(name, netlist_path, corner, folder, params=None):
    bench = sim.Bench(name=name, deck=ROOT / "benches" / f"{name}.sp",
                      may_fail=("t_write1", "t_write0") if name == "write" else ())
    return sim.run_bench(bench, netlist_path, corner, folder, params=params).figures


def per_read(figures, name):
    return [figures[f"{name}_{number}_v"] for number in range(1, 17)]


# ---------------------------------------------------------------------------
# Write against the TW current into the Q capacitance
# ---------------------------------------------------------------------------

def test_write_time_against_hand(tmp_path, schematic_netlist, devices, fits):
    corner = CORNERS["ss_cold"]
    figures = run("write", schematic_netlist, corner, tmp_path, DOUT_LOAD)
    edges = model.write_edges(model.Cell(devices, fits, corner))

    # The write of a 1 is the slower edge in both, and each edge agrees
    assert figures["t90_write1_ns"] > figures["t90_write0_ns"]
    assert edges[1]["t90_ns"] > edges[0]["t90_ns"]
    for value in (0, 1):
        assert edges[value]["t90_ns"] == pytest.approx(figures[f"t90_write{value}_ns"], rel=0.4)
    assert figures["unsettled_bits"] == 0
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

@pytest.fixture(scope="module")
def studied_read(tmp_path_factory, studied_netlist):
    return run("read_disturb", studied_netlist, CORNERS["sf_cold"],
               tmp_path_factory.mktemp("read_disturb"), DOUT_LOAD)


@pytest.fixture(scope="module")
def studied_hand(studied_devices, fits):
    cell = model.Cell(studied_devices, fits, CORNERS["sf_cold"])
    trip = model.inverter_one(cell, np.array([0.0]))[1]
    return model.read_excursions(cell, 50.0), trip


def test_read_disturb_against_hand(studied_read, studied_hand):
    excursions, trip = studied_hand
    assert studied_read["reads_short"] == 0
    assert studied_read["flips"] == 0
    assert studied_read["q1_min_mv"] == pytest.approx(excursions[1] * 1e3, abs=60)
    assert studied_read["trip_mv"] == pytest.approx(trip * 1e3, abs=30)


@pytest.mark.xfail(reason="the hand model leaves out the kick that R's rising edge couples into "
                          "Q through the 0.42/2.50 um gate of MNR, which sets the highest Q of a "
                          "read of 0 (190 mV at sf_cold against 83 mV on the hand model)")
def test_read_disturb_of_a_zero_against_hand(studied_read, studied_hand):
    excursions, _ = studied_hand
    assert studied_read["q0_max_mv"] == pytest.approx(excursions[0] * 1e3, abs=60)


# ---------------------------------------------------------------------------
# Read window
# ---------------------------------------------------------------------------

# Into 250 fF at sf_cold the studied read gate takes Data_Out to 90% in
# 185.6 ns, more than twice the window of a read into 50 fF.
def test_read_window_scales_with_load(tmp_path, studied_netlist):
    figures = run("read_disturb", studied_netlist, CORNERS["sf_cold"], tmp_path,
                  {"dout_load": "250f"})
    assert figures["reads_short"] == 0
    assert figures["flips"] == 0
    assert figures["dout1_min_mv"] > 0.9 * VDD * 1e3
    assert figures["dout0_max_mv"] < 0.1 * VDD * 1e3


# A read of a 1 through MPR pfet_01v8 0.42/2.25 um reaches 90% in 75.4 ns
# at tt, inside the 80 ns window, and through 0.42/2.60 um in 84.7 ns.
@pytest.mark.parametrize("length, short", [(2.25, 0), (2.60, 16)])
def test_slow_read_prints_no_flips(tmp_path, studied_devices, length, short):
    devices = dict(studied_devices)
    devices["MPR"] = dataclasses.replace(devices["MPR"], w=0.42, l=length)
    netlist = sim.build_netlist(devices, tmp_path / "cell", "test_benches")
    figures = run("read_disturb", netlist, CORNERS["tt"], tmp_path / "bench", DOUT_LOAD)
    assert figures["reads_short"] == short
    assert ("flips" in figures) is (short == 0)
    assert (figures["dout1_min_mv"] > 0.9 * VDD * 1e3) is (short == 0)


# ---------------------------------------------------------------------------
# Stand-in cells
# ---------------------------------------------------------------------------

# Q follows Data_In, and Data_Out is driven through R to a set level that
# may drift with time, so each read ends at a known level.
FAKE_READ = """* fake_read.spice  Stand-in bitcell with set read levels
.subckt sram10t DIN DOUT W WB R RB VDD VSS
bq    qset  0     v = v(din) > 0.6 ? {q1} : {q0}
rq    qset  q     1k
bqb   qb    0     v = 1.2 - v(q)
bx    x     0     v = v(q)
bline line  0     v = v(din) > 0.6 ? {line1} + {drift1} * time : {line0} + {drift0} * time
sread dout  line  r 0 fake_read
.model fake_read sw vt=0.6 vh=0.1 ron=10 roff=1e12
.ends
"""

# Q and X rise to vdd in rise1 ns from 10 ns and settle to q1 and x1 by the
# check at 16 ns. They fall from there to 0 V in fall0 ns from 20 ns and
# settle to q0 and x0 by the check at 26 ns.
FAKE_WRITE = """* fake_write.spice  Stand-in bitcell with set write levels
.subckt sram10t DIN DOUT W WB R RB VDD VSS
vq q 0 pwl(0 0 10n 0 {rise_end}n 1.2 12n 1.2 13n {q1} 20n {q1} {fall_end}n 0 22n 0 23n {q0}
+ 30n {q0} 30.2n 1.2 50n 1.2 50.2n 0)
vx x 0 pwl(0 0 10n 0 {rise_end}n 1.2 12n 1.2 13n {x1} 20n {x1} {fall_end}n 0 22n 0 23n {x0}
+ 30n {x0} 30.2n 1.2 50n 1.2 50.2n 0)
.ends
"""

LEVELS = {"q1": 1.2, "q0": 0.0, "x1": 1.2, "x0": 0.0,
          "line1": 1.2, "drift1": 0.0, "line0": 0.0, "drift0": 0.0,
          "rise_end": 10.5, "fall_end": 20.3}


def write_fake(folder, text, levels):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "fake.spice"
    path.write_text(text.format(**{**LEVELS, **levels}))
    return path


def run_fake_read(folder, **levels):
    netlist = write_fake(folder / "cell", FAKE_READ, levels)
    return run("read_disturb", netlist, CORNERS["tt"], folder / "bench", DOUT_LOAD)


def run_fake_write(folder, rise1, fall0, **levels):
    netlist = write_fake(folder / "cell", FAKE_WRITE,
                         {"rise_end": 10 + rise1, "fall_end": 20 + fall0, **levels})
    return run("write", netlist, CORNERS["tt"], folder / "bench", DOUT_LOAD)


# ---------------------------------------------------------------------------
# Read disturb judgement on a stand-in cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line1, line0, short", [
    (1.081, 0.119, 0),
    (1.079, 0.121, 32),
])
def test_read_just_past_ninety_percent(tmp_path, line1, line0, short):
    figures = run_fake_read(tmp_path, line1=line1, line0=line0)
    assert figures["reads_short"] == short
    assert ("flips" in figures) is (short == 0)
    assert figures["dout1_min_mv"] == pytest.approx(line1 * 1e3, abs=0.1)
    assert figures["dout0_max_mv"] == pytest.approx(line0 * 1e3, abs=0.1)


# Data_Out drifts by 20 mV per us, so the least level of the reads of a 1
# and the greatest of the reads of a 0 fall on the first read or the last.
@pytest.mark.parametrize("line1, drift1, line0, drift0, q1, q0, first, flips", [
    (1.12,  2e4, 0.06, -2e4, 0.61, 0.59, True,  0),
    (1.15, -2e4, 0.03,  2e4, 0.59, 0.61, False, 32),
])
def test_read_levels_and_flips(tmp_path, line1, drift1, line0, drift0, q1, q0, first, flips):
    figures = run_fake_read(tmp_path, line1=line1, drift1=drift1, line0=line0, drift0=drift0,
                            q1=q1, q0=q0)
    ones, zeros = per_read(figures, "dout1"), per_read(figures, "dout0")
    assert len(set(ones)) == 16 and len(set(zeros)) == 16
    assert figures["dout1_min_mv"] == pytest.approx(1e3 * (ones[0] if first else ones[-1]), abs=0.01)
    assert figures["dout0_max_mv"] == pytest.approx(1e3 * (zeros[0] if first else zeros[-1]), abs=0.01)
    assert figures["dout1_min_mv"] == pytest.approx(1e3 * min(ones), abs=0.01)
    assert figures["dout0_max_mv"] == pytest.approx(1e3 * max(zeros), abs=0.01)
    assert figures["reads_short"] == 0
    assert figures["flips"] == flips
    assert flips == (sum(q < 0.6 for q in per_read(figures, "q1"))
                     + sum(q > 0.6 for q in per_read(figures, "q0")))
    assert figures["q1_min_mv"] == pytest.approx(q1 * 1e3, abs=0.1)
    assert figures["q0_max_mv"] == pytest.approx(q0 * 1e3, abs=0.1)
    assert figures["margin_mv"] == pytest.approx(10.0 if flips == 0 else -10.0, abs=0.5)


# ---------------------------------------------------------------------------
# Write judgement on a stand-in cell
# ---------------------------------------------------------------------------

# Each bit is held to Q within 0.12 V of its rail and X within 0.12 V of Q,
# with X on either side of Q. The worse edge is the write of a 1 in the
# first case and the write of a 0 in the second.
@pytest.mark.parametrize("levels, rise1, fall0, unsettled", [
    ({"q1": 1.09, "x1": 1.20, "q0": 0.11, "x0": 0.00},  0.5, 0.3, 0),
    ({"q1": 1.20, "x1": 1.09, "q0": 0.00, "x0": 0.11},  0.3, 0.5, 0),
    ({"q1": 1.07, "x1": 1.07, "q0": 0.11, "x0": -0.02}, 0.5, 0.3, 2),
    ({"q1": 1.20, "x1": 1.07, "q0": 0.13, "x0": 0.13},  0.5, 0.3, 2),
    ({"q1": 1.09, "x1": 1.22, "q0": 0.00, "x0": 0.13},  0.5, 0.3, 2),
], ids=["inside_x_above_q1", "inside_x_below_q1", "q1_and_x0_below", "x1_below_and_q0",
        "x1_and_x0_above"])
def test_write_settled_bits(tmp_path, levels, rise1, fall0, unsettled):
    figures = run_fake_write(tmp_path, rise1, fall0, **levels)
    assert figures["unsettled_bits"] == unsettled
    assert figures["t90_write1_ns"] == pytest.approx(0.9 * rise1, abs=0.005)
    assert figures["t90_write0_ns"] == pytest.approx((1 - 0.1 * VDD / levels["q1"]) * fall0, abs=0.005)
    if unsettled:
        assert "t90_ns" not in figures
    else:
        assert figures["t90_ns"] == max(figures["t90_write1_ns"], figures["t90_write0_ns"])
        assert figures["t90_ns"] == pytest.approx(0.9 * max(rise1, fall0), abs=0.005)


# ---------------------------------------------------------------------------
# Write that leaves a bit part-way
# ---------------------------------------------------------------------------

# At ss_cold the weak pull-ups leave a written 0 at 0.39 V, below vdd/2
# but far from its rail, so t90_ns must not be printed. The studied cell
# settles both bits and prints it.
@pytest.mark.parametrize("sizes_path, settled", [(STUDIED, True), (UNSETTLED, False)],
                         ids=["studied", "unsettled_write"])
def test_write_needs_settled_bits(tmp_path, sizes_path, settled):
    netlist = sim.build_netlist(sizes.load(sizes_path).devices, tmp_path / "cell", "test_benches")
    figures = run("write", netlist, CORNERS["ss_cold"], tmp_path / "bench", DOUT_LOAD)
    assert ("t90_ns" in figures) is settled
    assert figures["unsettled_bits"] == (0 if settled else 1)
    if not settled:
        assert 0.1 * VDD < figures["held0"] < 0.5 * VDD
        assert figures["held1"] > 0.9 * VDD


# ---------------------------------------------------------------------------
# Data_Out load
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, params", [
    ("read_disturb", None),
    ("write",        None),
    ("read_disturb", {"dout_load": "abc"}),
], ids=["read_disturb_missing", "write_missing", "read_disturb_garbled"])
def test_data_out_load_is_required(tmp_path, name, params):
    netlist = write_fake(tmp_path / "cell", FAKE_READ, {})
    with pytest.raises(sim.SimError):
        run(name, netlist, CORNERS["tt"], tmp_path / "bench", params)
    assert "dout_load" in (tmp_path / "bench" / "run.log").read_text()
