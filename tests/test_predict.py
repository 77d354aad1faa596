# ---------------------------------------------------------------------------
# test_predict.py  Prediction table against ngspice and extraction
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from alybitsizer import cli, fit, predict, sim, sizes, spec
from conftest import COMMITTED_PEER_SIZES, COMMITTED_SIZES, ROOT

CASES = ROOT / "tests" / "cases" / "predict"
SHORT = ROOT / "tests" / "cases" / "size"
FITS = ROOT / "design" / "fits.json"
CONFIG = ROOT / "signoff" / "sram10t.toml"


def test_values_of_a_signoff_run():
    values = predict.read_values(f"{CASES}/values.csv")
    assert values[("hold_snm", "ss_cold")] == 507.4
    assert ("hold_snm", "sf_cold") not in values


def test_missing_values_file_is_none(tmp_path):
    assert predict.read_values(tmp_path / "values.csv") is None


def test_garbled_values_file_fails():
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.read_values(f"{CASES}/garbled.csv")


def test_values_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(predict.PredictError, match="columns"):
        predict.read_values(path)


@pytest.mark.parametrize("hand, ngspice, miss", [
    (115.1, 100.0, True),      # just past 15% above
    (114.9, 100.0, False),
    (84.9,  100.0, True),      # just past 15% below
    (85.1,  100.0, False),
])
def test_hold_miss_just_past_the_limit(hand, ngspice, miss):
    line = predict.Line("sram10t", "hold_snm", "tt", "mV", hand, ngspice)
    assert line.miss is miss


def test_only_hold_snm_is_a_miss():
    line = predict.Line("sram10t", "write_time", "tt", "ns", 2.0, 1.0)
    assert not line.miss


def test_difference_sign():
    line = predict.Line("sram10t", "hold_snm", "tt", "mV", 110.0, 100.0, 120.0)
    assert line.schematic_pct == pytest.approx(10.0)
    assert line.extracted_pct == pytest.approx(-100 / 12)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_predict_prints_the_table(tmp_path, capsys):
    status = cli.main(["predict", "--sizes", str(COMMITTED_SIZES), "--spec", f"{SHORT}/short.yaml",
                       "--config", f"{SHORT}/short.toml", "--fits", str(FITS),
                       "--values", f"{CASES}/values.csv", "--work", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 0
    hold = [line.split() for line in printed.splitlines() if line.startswith("sram10t  hold_snm")]
    assert [fields[2] for fields in hold] == ["tt", "ss_cold", "ff_hot"]

    # hand, schematic and extracted hold SNM at tt, each within 15%
    hand, schematic, extracted = float(hold[0][4]), float(hold[0][5]), float(hold[0][7])
    assert extracted == 461.9
    assert abs(hand - schematic) < 0.15 * schematic
    assert "0 hold SNM misses" in printed

    # the leakage bench is listed, so its figure stands beside the hand one
    leakage = [line.split() for line in printed.splitlines() if line.startswith("sram10t  hold_leakage  tt")]
    assert leakage and leakage[0][5] != "-"


def test_predict_of_the_peer(tmp_path, capsys):
    status = cli.main(["predict", "--sizes", str(COMMITTED_PEER_SIZES),
                       "--spec", f"{SHORT}/short.yaml", "--config", str(CONFIG),
                       "--fits", str(FITS), "--values", str(tmp_path / "none.csv"),
                       "--work", str(tmp_path / "work"), "--jobs", "3"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    table = [line.split() for line in captured.out.splitlines() if line.startswith("sram6t")]
    assert not [line for line in captured.out.splitlines() if line.startswith("sram10t")]

    # read SNM beside peer_read at each corner, hold SNM from the hand model alone
    read = [fields for fields in table if fields[1] == "peer_read_snm"]
    assert [fields[2] for fields in read] == ["tt", "ss_cold", "ff_hot"]
    for fields in read:
        hand, schematic = float(fields[4]), float(fields[5])
        assert abs(hand - schematic) < 0.15 * schematic
    hold = [fields for fields in table if fields[1] == "hold_snm"]
    assert len(hold) == 3 and all(fields[5] == "-" for fields in hold)
    assert sorted(path.name for path in (tmp_path / "work").iterdir()) == \
        ["netlist", "peer_read_ff_hot", "peer_read_ss_cold", "peer_read_tt", "sizes.yaml", "xschem"]


def test_unknown_cell_fails():
    conditions = spec.load(SHORT / "short.yaml")
    with pytest.raises(predict.PredictError, match="nocell"):
        predict.lines({}, {}, conditions, [], "unused", cell="nocell")


# ---------------------------------------------------------------------------
# Bench parameters of the spec file
# ---------------------------------------------------------------------------

def _predicted(monkeypatch, tmp_path, load_ff):
    """predict.lines with every bench run recorded, not run."""
    passed = {}

    def run_bench(bench, netlist_path, corner, folder, root=sim.ROOT, params=None, **extra):
        passed[(bench.name, corner.name)] = dict(params or {})
        figure = float(params["dout_load"].rstrip("f"))
        return sim.Run(bench.name, corner.name, folder, {"margin_mv": figure, "t90_ns": figure})

    monkeypatch.setattr(sim, "build_netlist", lambda *arguments: tmp_path / "sram10t.spice")
    monkeypatch.setattr(sim, "run_bench", run_bench)
    conditions = dataclasses.replace(spec.load(SHORT / "short.yaml"), data_out_load_ff=load_ff)
    devices = sizes.load(COMMITTED_SIZES).devices
    found = predict.lines(devices, fit.load(FITS), conditions, sim.benches(CONFIG), tmp_path)
    return passed, {(line.row, line.corner): line for line in found}


def test_every_bench_run_gets_the_spec_load(monkeypatch, tmp_path):
    passed, _ = _predicted(monkeypatch, tmp_path, 250.0)
    assert passed
    for (bench, corner), params in passed.items():
        own = {"cload": "250f"} if bench == "access" else {}
        assert params == {"dout_load": "250f", **own}, (bench, corner)
    assert {bench for bench, _ in passed} >= {"read_disturb", "write", "access"}


def test_bench_own_params_go_over_the_spec_file(monkeypatch, tmp_path):
    _, hand_only, hand = predict.ROWS[sizes.CELL]
    compared = (("read_access", "access_t50_ns", "access.t50_ns", "ns",
                 {"dout_load": "1f", "cload": "250f"}),)
    monkeypatch.setitem(predict.ROWS, sizes.CELL, (compared, hand_only, hand))
    passed, _ = _predicted(monkeypatch, tmp_path, 50.0)
    assert passed == {("access", corner): {"dout_load": "1f", "cload": "250f"}
                      for corner in ("tt", "ss_cold", "ff_hot")}


def test_heavier_load_moves_hand_and_schematic_columns(monkeypatch, tmp_path):
    _, light = _predicted(monkeypatch, tmp_path, 50.0)
    _, heavy = _predicted(monkeypatch, tmp_path, 250.0)
    for corner in ("tt", "ss_cold", "ff_hot"):
        for row in ("read_margin", "write_time"):
            assert (light[(row, corner)].schematic, heavy[(row, corner)].schematic) == (50.0, 250.0)
        assert heavy[("read_margin", corner)].hand < light[("read_margin", corner)].hand
