# ---------------------------------------------------------------------------
# test_mismatch.py  Mismatch rows of a candidate
# ---------------------------------------------------------------------------

import dataclasses
import threading
from pathlib import Path

import pytest

from alybitsizer import batch, mismatch, sim, spec
from alybitsizer.spec import Row
from conftest import ROOT

CORNERS = [batch.Corner("tt", "tt", 27.0, 1.2),
           batch.Corner("ff_hot", "ff", 85.0, 1.2),
           batch.Corner("sf_cold", "sf", -40.0, 1.2)]
BENCHES = [sim.Bench("hold", Path("hold.sp")), sim.Bench("read", Path("read.sp")),
           sim.Bench("read_disturb", Path("read_disturb.sp")), sim.Bench("write", Path("write.sp"))]

HOLD_MEAN = Row(name="hold_snm_mc_mean", figure="hold.snm_mv", samples=40, statistic="mean",
                at={"vdd": 0.9}, min=80, unit="mV")
HOLD_SIGMA = Row(name="hold_snm_mc_sigma", figure="hold.snm_mv", samples=40,
                 statistic="sigma", at={"vdd": 0.9}, stretch=True, unit="mV")
WRITE_ALL = Row(name="write_time_mc", figure="write.t90_ns", samples=40,
                corners=("ff_hot",), max=1.0, unit="ns")
READ_SNM_MEAN = Row(name="read_snm_mc_mean", figure="read.snm_mv", samples=40,
                    statistic="mean", corners=("sf_cold",), min=0, unit="mV")

# Signoff's hold SNM of the extracted cell at tt and 0.9 V, 40 samples
SIGNOFF_HOLD_SIGMA_MV = 8.3
SIGNOFF_HOLD_MEAN_MV = 346.8


class FakeRunner:
    """Figures by seed in place of ngspice; a seed listed in fail raises."""

    def __init__(self, figures, fail=()):
        self.figures = figures
        self.fail = set(fail)
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, bench, netlist, corner, folder, params=None, seed=None):
        with self.lock:
            self.calls.append((bench.name, corner.name, corner.vdd, seed, dict(params)))
        if seed in self.fail:
            raise sim.SimError(f"{bench.name} at {corner.name}: ngspice failed")
        return sim.Run(bench.name, corner.name, Path(folder), dict(self.figures(seed)))


def _run(rows, values, name, fail=(), seed=1):
    def figures(sample):
        value = values[sample - seed]
        return {"other": 1.0} if value is None else {name: value}

    runner = FakeRunner(figures, fail)
    results = mismatch.run(rows, "cell.spice", BENCHES, CORNERS, len(values), seed,
                           {"dout_load": "50f"}, "unused", workers=2, runner=runner)
    return results, runner


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, met", [([79.8, 80.0], False), ([80.0, 80.2], True)],
                         ids=["past", "inside"])
def test_mean_row_at_its_limit(values, met):
    results, _ = _run([HOLD_MEAN], values, "snm_mv")
    assert results[0].met is met


@pytest.mark.parametrize("worst, met", [(1.001, False), (0.999, True)], ids=["past", "inside"])
@pytest.mark.parametrize("first", [True, False], ids=["worst_first", "worst_last"])
def test_every_sample_row_at_its_limit(worst, met, first):
    values = [worst, 0.4, 0.5] if first else [0.4, 0.5, worst]
    results, _ = _run([WRITE_ALL], values, "t90_ns")
    assert results[0].met is met
    assert results[0].greatest == worst and results[0].least == 0.4
    assert results[0].beyond == (0 if met else 1)


@pytest.mark.parametrize("values", [[310.0, 352.0, 331.0], [352.0, 331.0, 310.0]],
                         ids=["rising", "falling"])
def test_least_and_greatest_in_either_order(values):
    result = _run([HOLD_SIGMA], values, "snm_mv")[0][0]
    assert (result.least, result.greatest) == (310.0, 352.0)
    assert result.mean == pytest.approx(331.0)
    assert result.sigma == pytest.approx(21.0)


def test_sigma_row_only_reports():
    row = Row(name="sigma_with_limit", figure="hold.snm_mv", samples=40, statistic="sigma",
              at={"vdd": 0.9}, max=0.1, unit="mV")
    assert _run([row], [300.0, 360.0], "snm_mv")[0][0].met


def test_equal_samples_fail_a_statistic_row():
    result = _run([HOLD_SIGMA], [340.0, 340.0, 340.0], "snm_mv")[0][0]
    assert not result.met and "did not act" in result.note


# ---------------------------------------------------------------------------
# Missing figures
# ---------------------------------------------------------------------------

def test_missing_figure_fails_and_is_no_zero():
    results, _ = _run([HOLD_MEAN, HOLD_SIGMA], [340.0, None, 350.0], "snm_mv")
    for result in results:
        assert not result.met
        assert (result.count, result.failed) == (2, 1)
        assert result.least == 340.0 and result.mean == pytest.approx(345.0)


def test_failed_run_fails_every_sample_row():
    results, _ = _run([WRITE_ALL], [0.4, 0.5, 0.6], "t90_ns", fail={2})
    assert not results[0].met and results[0].failed == 1
    assert "ngspice failed" in results[0].note


def test_all_runs_failed_gives_no_figures():
    result = _run([HOLD_MEAN], [340.0, 350.0], "snm_mv", fail={1, 2})[0][0]
    assert not result.met and result.mean is None and result.count == 0


# ---------------------------------------------------------------------------
# Garbled rows and inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"figure": "hold"},
    {"figure": "pattern.errors"},
    {"statistic": "median"},
    {"min": "80 mV"},
    {"min": None},
    {"samples": None},
    {"corners": ("nokit_hot",)},
    {"at": {"cload": ["250f", "500f"]}},
    {"at": {"vdd": "0.9"}},
], ids=["no_bench", "unlisted_bench", "statistic", "text_limit", "no_limit", "no_samples",
        "unknown_corner", "other_at", "text_vdd"])
def test_garbled_row_fails(change):
    row = dataclasses.replace(HOLD_MEAN, **change)
    runner = FakeRunner(lambda seed: {"snm_mv": 340.0})
    with pytest.raises(mismatch.MismatchError, match="hold_snm_mc_mean"):
        mismatch.run([row], "cell.spice", BENCHES, CORNERS, 2, 1, {}, "unused", runner=runner)
    assert not runner.calls


@pytest.mark.parametrize("samples, seed", [(0, 1), (2, 0)])
def test_bad_count_or_seed_fails(samples, seed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.run([HOLD_MEAN], "cell.spice", BENCHES, CORNERS, samples, seed, {}, "unused",
                     runner=FakeRunner(lambda sample: {}))


# ---------------------------------------------------------------------------
# Plan of the runs
# ---------------------------------------------------------------------------

def test_runs_are_shared_and_seeded():
    results, runner = _run([HOLD_MEAN, HOLD_SIGMA, READ_SNM_MEAN], [340.0, 350.0, 345.0],
                           "snm_mv", seed=5)
    calls = sorted(runner.calls, key=lambda call: (call[0], call[3]))
    assert [call[:4] for call in calls] == [
        ("hold", "tt", 0.9, 5), ("hold", "tt", 0.9, 6), ("hold", "tt", 0.9, 7),
        ("read", "sf_cold", 1.2, 5), ("read", "sf_cold", 1.2, 6), ("read", "sf_cold", 1.2, 7)]
    assert all(call[4] == {"dout_load": "50f"} for call in calls)
    assert [(result.row, result.corner, result.vdd, result.seed) for result in results] == [
        ("hold_snm_mc_mean", "tt", 0.9, 5), ("hold_snm_mc_sigma", "tt", 0.9, 5),
        ("read_snm_mc_mean", "sf_cold", 1.2, 5)]
    assert mismatch.runs_needed([HOLD_MEAN, HOLD_SIGMA, READ_SNM_MEAN], BENCHES, CORNERS, 3) == 6


def test_rows_of_the_limits_files_are_planned():
    config = ROOT / "signoff" / "sram10t_full.toml"
    loaded = spec.load()
    rows = [row for row in loaded.rows + sim.config_rows(config) if row.samples]
    plans = {entry.row.name: entry
             for entry in mismatch.plan(rows, sim.benches(config), loaded.corners)}
    assert {"hold_snm_mc_mean", "hold_snm_mc500_sigma", "read_margin_mc_mean"} <= set(plans)
    assert [corner.name for corner in plans["read_no_flip_mc"].corners] == ["sf_hot"]
    assert plans["hold_snm_mc_sigma"].corners[0].vdd == 0.9
    assert plans["write_time_mc"].corners[0].name == "ss_cold"


def test_row_is_met_only_at_every_corner():
    row = dataclasses.replace(WRITE_ALL, corners=("ff_hot", "sf_cold"))

    def runner(bench, netlist, corner, folder, params=None, seed=None):
        value = 0.5 if corner.name == "ff_hot" else 1.5
        return sim.Run(bench.name, corner.name, Path(folder), {"t90_ns": value})

    results = mismatch.run([row], "cell.spice", BENCHES, CORNERS, 2, 1, {}, "unused",
                           runner=runner)
    assert [result.met for result in results] == [True, False]
    assert mismatch.rows_met(results) == {"write_time_mc": False}
    assert "greatest 1.5 ns" in mismatch.header_lines(results)[1]


def test_header_lines_are_aligned():
    results = _run([HOLD_MEAN, WRITE_ALL], [0.5, 0.6], "snm_mv")[0]
    lines = mismatch.header_lines(results)
    assert lines[0].startswith("hold_snm_mc_mean  mean 0.55 mV, sigma 0.07071 mV, least 0.5 mV")
    assert lines[0][len("hold_snm_mc_mean  "):].startswith("mean ")
    assert lines[1].startswith("write_time_mc     ")
    assert "limit at least 80" in lines[0] and lines[0].endswith("MISSED")


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

# 12 samples keep the run near 30 s on 4 workers. The sigma of 12 samples
# scatters by about 20 %, so the bounds are a factor of 1.5 either side of
# signoff's figure, which still fails a sigma half or twice as large.
SAMPLES = 12
SIGMA_FACTOR = 1.5
MEAN_TOLERANCE_MV = 15.0


def test_hold_sigma_near_signoff(schematic_netlist, tmp_path):
    rows = [HOLD_MEAN, HOLD_SIGMA]
    benches = sim.benches(ROOT / "signoff" / "sram10t.toml")
    results = mismatch.run(rows, schematic_netlist, benches, CORNERS, SAMPLES, 1,
                           {"dout_load": "50f"}, tmp_path, workers=4)
    sigma = results[1]
    assert sigma.count == SAMPLES and sigma.met
    assert SIGNOFF_HOLD_SIGMA_MV / SIGMA_FACTOR < sigma.sigma < \
        SIGNOFF_HOLD_SIGMA_MV * SIGMA_FACTOR
    assert sigma.mean == pytest.approx(SIGNOFF_HOLD_MEAN_MV, abs=MEAN_TOLERANCE_MV)
    assert results[0].met
