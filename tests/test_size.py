# ---------------------------------------------------------------------------
# test_size.py  Two-stage sizing
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from alybitsizer import cli, sizes
from alybitsizer import size as sizing
from conftest import COMMITTED_SIZES, ROOT

CASES = ROOT / "tests" / "cases" / "size"
FITS = ROOT / "design" / "fits.json"
CONFIG = ROOT / "signoff" / "sram10t.toml"
SPACE = sizing.make_space(sizes.CELL, sizes.FLAVOURS)


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

def test_decode_snaps_to_the_grid_and_limits():
    vector = np.array([0.4, -3.0, 2.6] * 10)
    devices = SPACE.decode(vector)
    for slot, options in zip(SPACE.slots, SPACE.choices):
        device = devices[slot[0]]
        assert device.w == sizes.W_MIN_UM
        assert device.l == pytest.approx(sizes.L_MIN_UM + 0.03)
        assert device.flavour in options

    top = np.array([9, 10_000, 10_000] * 10, dtype=float)
    for device in SPACE.decode(top).values():
        assert device.w == sizing.W_MAX_UM and device.l == sizing.L_MAX_UM


def test_encode_decode_round_trip():
    devices = sizes.load(COMMITTED_SIZES).devices
    assert SPACE.decode(SPACE.encode(devices)) == devices


def test_flavours_follow_the_kind():
    space = sizing.make_space(sizes.CELL, ("nfet_01v8", "pfet_01v8_lvt"))
    choices = dict(zip((slot[0] for slot in space.slots), space.choices))
    assert choices["MN1"] == ("nfet_01v8",) and choices["MP1"] == ("pfet_01v8_lvt",)
    with pytest.raises(sizing.SizeError, match="no allowed pfet"):
        sizing.make_space(sizes.CELL, ("nfet_01v8",))


def test_slots_size_their_devices_alike():
    space = sizing.make_space(sizes.PEER_CELL, sizes.FLAVOURS, (("MN1", "MN2"), ("MP1", "MP2"),
                                                                ("MA1", "MA2")))
    devices = space.decode(np.array([0, 5, 7, 1, 0, 0, 0, 20, 3], dtype=float))
    assert devices["MN1"] == dataclasses.replace(devices["MN2"], name="MN1")
    assert (devices["MA2"].w, devices["MA2"].l) == (0.62, 0.38)
    assert devices["MP2"].flavour == "pfet_01v8_lvt"
    assert list(devices) == list(sizes.PEER_DEVICE_NAMES)


def test_hand_search_counts_and_ranks():
    # A stand-in score: cost is the gate area, and every candidate is feasible
    def score(devices):
        return sizing.Scored(devices, sizing.gate_area(devices), [])

    ranked = sizing.hand_search(SPACE, score, 50, 3, report=lambda text: None)
    assert len(ranked) == 50
    assert len({sizing.key(result.devices) for result in ranked}) == 50
    costs = [result.cost for result in ranked]
    assert costs == sorted(costs)
    again = sizing.hand_search(SPACE, score, 50, 3, report=lambda text: None)
    assert [sizing.key(result.devices) for result in again] == \
        [sizing.key(result.devices) for result in ranked]


# ---------------------------------------------------------------------------
# Row checks
# ---------------------------------------------------------------------------

def test_min_row_just_past_its_margin():
    assert sizing.Check("hold_snm", "hand", 274.9, "tt", 250, "min", 25).shortfall > 0
    assert sizing.Check("hold_snm", "hand", 275.0, "tt", 250, "min", 25).met


def test_max_row_just_past_its_margin():
    assert sizing.Check("write_time", "hand", 0.801, "tt", 1.0, "max", 0.2).shortfall > 0
    assert sizing.Check("write_time", "hand", 0.8, "tt", 1.0, "max", 0.2).met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_in_either_order(order):
    small = sizing.Check("hold_snm", "hand", 260.0, "tt", 250, "min", 25)
    large = sizing.Check("hold_snm", "hand", 200.0, "ss_cold", 250, "min", 25)
    assert sizing._worst([small, large][::order]) is large

    near = sizing.Check("write_time", "hand", 0.7, "tt", 1.0, "max", 0.2)
    far = sizing.Check("write_time", "hand", 0.3, "ff_hot", 1.0, "max", 0.2)
    assert sizing._worst([near, far][::order]) is near


def test_missing_figure_fails_its_row():
    checks = sizing._nan_safe([sizing.Check("hold_snm", "ngspice", math.nan, "tt", 250, "min", 0)])
    assert not checks[0].met and not sizing._within_limit(checks[0])


def test_figure_that_is_not_a_number_never_meets_its_row():
    for sense in ("min", "max"):
        assert not sizing.Check("hold_leakage", "hand", math.nan, "tt", 1.0, sense, 0.3).met


# ---------------------------------------------------------------------------
# Conflicting rows
# ---------------------------------------------------------------------------

def _scored(cost, leakage_na, write_ns, write_corner="ss_cold"):
    return sizing.Scored({}, cost, [
        sizing.Check("hold_leakage_hot", "hand", leakage_na, "ff_hot", 1.0, "max", 0.3, "nA"),
        sizing.Check("write_time", "hand", write_ns, write_corner, 1.0, "max", 0.35, "ns")])


@pytest.mark.parametrize("order", [1, -1])
def test_conflict_of_two_rows_names_the_best_of_each(order):
    results = [_scored(5.0, 3.0, 1.8),
               _scored(10.0, 0.5, 2.0),
               _scored(11.0, 0.6, 1.5, "sf_cold"),
               _scored(12.0, 40.0, 0.4),
               _scored(13.0, 9.0, 0.5)][::order]
    report = sizing.infeasible_report(results)
    lines = report.splitlines()
    assert lines[0].startswith("no candidate of the hand stage meets every row; unmet rows: "
                               "hold_leakage_hot, write_time (best candidate: hold_leakage_hot")
    assert lines[1:] == [
        "conflicts among the 5 candidates scored on the hand model:",
        "  hold_leakage_hot met by 2, which miss write_time (all, best 1.5 ns at sf_cold)",
        "  write_time met by 2, which miss hold_leakage_hot (all, best 9 nA at ff_hot)",
    ]


def test_row_met_by_no_candidate_gives_its_best_figure():
    lines = sizing.conflict_lines([_scored(1.0, 30.0, 0.5), _scored(2.0, 4.0, 0.5)])
    assert lines[1] == "  hold_leakage_hot met by none, best 4 nA at ff_hot"


def test_conflicts_of_no_candidates_or_a_garbled_check_fail():
    with pytest.raises(sizing.SizeError, match="no candidate of the hand stage was scored"):
        sizing.conflict_lines([])
    garbled = _scored(1.0, 3.0, 0.5)
    garbled.checks[1].sense = "below"
    with pytest.raises(sizing.SizeError, match="write_time: sense 'below'"):
        sizing.conflict_lines([garbled])


def test_candidate_without_a_figure_does_not_meet_its_row():
    lines = sizing.conflict_lines([_scored(1.0, 3.0, 0.5), _scored(2.0, math.nan, 0.5)])
    assert lines[1] == "  hold_leakage_hot met by none, best 3 nA at ff_hot"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_infeasible_spec_names_its_rows_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sizes.yaml"
    status = cli.main(["size", "--spec", f"{CASES}/infeasible.yaml", "--hand-count", "20",
                       "--fits", str(FITS), "--config", str(CONFIG),
                       "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1"])
    error = capsys.readouterr().err
    assert status == cli.EXIT_FAILED
    assert "cell_area" in error and "no sizes file written" in error
    assert "\n  cell_area met by none, best" in error
    assert not out.exists()


def test_missing_fits_file_fails(tmp_path, capsys):
    status = cli.main(["size", "--fits", str(tmp_path / "none.json"),
                       "--out", str(tmp_path / "sizes.yaml")])
    assert status == cli.EXIT_BAD_INPUT
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "sizes.yaml").exists()


def test_short_sizing(tmp_path, capsys):
    out = tmp_path / "sizes.yaml"
    status = cli.main(["size", "--spec", f"{CASES}/short.yaml", "--config", f"{CASES}/short.toml",
                       "--start", f"{CASES}/start.sizes.yaml", "--fits", str(FITS),
                       "--hand-count", "40", "--population", "5", "--generations", "0",
                       "--out", str(out), "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    result = sizes.load(out)
    text = out.read_text()
    assert "Written by alybitsizer.size with: alybitsizer size" in text
    assert "hold_snm" in text and "cell_area" in text
    for device in result:
        assert device.w >= sizes.W_MIN_UM and device.l >= sizes.L_MIN_UM
    indices = sorted(int(index) for index in re.findall(r"hand_first: candidate (\d+)/5", printed.out))
    assert indices == list(range(1, len(indices) + 1)) and 1 <= len(indices) <= 5


def test_refiner_runs_a_repeated_candidate_once(monkeypatch, tmp_path):
    started = []

    def slow_bench(problem, devices, folder, report):
        started.append(folder)
        time.sleep(0.3)
        return [sizing.Check("cell_area", "ngspice", 20.0, "-", 30.0, "max", 0.0)], 5

    monkeypatch.setattr(sizing, "bench_checks", slow_bench)
    monkeypatch.setattr(sizing, "hand_checks_or_failure", lambda problem, devices, benched: [])
    design = sizes.load(COMMITTED_SIZES)
    problem = type("Problem", (), {
        "space": type("Space", (), {"decode": staticmethod(lambda vector: design.devices)})(),
        "folder": tmp_path, "bench_list": []})()
    refiner = sizing.Refiner(problem, "twice", 4, report=lambda text: None)
    with ThreadPoolExecutor(max_workers=4) as pool:
        costs = list(pool.map(refiner, [np.zeros(3)] * 4))
    assert len(started) == 1 and refiner.runs == 5
    assert len(set(costs)) == 1 and len(refiner.evaluations()) == 1


# ---------------------------------------------------------------------------
# Hand stage
# ---------------------------------------------------------------------------

def _area_problem(limit):
    row = dataclasses.replace(spec_row("cell_area"), max=limit)
    return type("AreaOnly", (), {"row": staticmethod(lambda name: row)})()


def spec_row(name):
    from alybitsizer import spec
    return next(row for row in spec.load().rows if row.name == name)


def test_screen_turns_away_a_cell_just_over_the_area_row():
    devices = sizes.load(CASES.parent / "studied.sizes.yaml").devices
    area = sizing.cell_area(devices)
    assert sizing.screen_by_area(_area_problem(area), devices) is None
    screened = sizing.screen_by_area(_area_problem(area - 0.01), devices)
    assert screened is not None and not screened.feasible
    assert screened.cost > sizing.INFEASIBLE_COST * (1 + sizing.AREA_FIRST_PENALTY)


def test_evolution_improves_on_the_random_draws():
    # A stand-in score with its least at W = L = 1.0 um, away from the
    # small devices that the random draws favour
    def score(devices):
        cost = sum((device.w - 1.0) ** 2 + (device.l - 1.0) ** 2 for device in devices.values())
        return sizing.Scored(devices, cost, [])

    drawn = sizing.hand_search(SPACE, score, 100, 5, report=lambda text: None, random_share=1.0)
    evolved = sizing.hand_search(SPACE, score, 400, 5, report=lambda text: None)
    assert evolved[0].cost < 0.5 * drawn[0].cost


def test_screened_candidates_do_not_count():
    def score(devices):
        return sizing.Scored(devices, sizing.gate_area(devices), [])

    def screen(devices):
        if devices["MNR"].l > 0.5:
            return sizing.Scored(devices, 1e9, [])
        return None

    ranked = sizing.hand_search(SPACE, score, 60, 3, report=lambda text: None, screen=screen)
    assert len(ranked) == 60
    assert all(result.devices["MNR"].l <= 0.5 for result in ranked)


@pytest.fixture(scope="module")
def read_problem():
    from alybitsizer import fit, sim, spec
    conditions = spec.load()
    return sizing.Problem(spec=conditions, fits=fit.load(FITS), space=SPACE,
                          extra_rows=tuple(sim.config_rows(CONFIG)))


def test_read_guide_below_a_one_lobe_butterfly(read_problem):
    one_lobe = sizes.load(CASES / "one_lobe.sizes.yaml").devices
    studied = sizes.load(CASES.parent / "studied.sizes.yaml").devices

    guided = [check for check in sizing.hand_checks(read_problem, one_lobe)
              if check.row == "read_snm_any_load"]
    assert len(guided) == len(read_problem.spec.corners)
    assert not any(check.met for check in guided)
    by_corner = {check.corner: check.value for check in guided}
    assert by_corner["ss_cold"] < -100 and by_corner["sf_cold"] < -100

    stable = [check for check in sizing.hand_checks(read_problem, studied)
              if check.row == "read_snm_any_load"]
    assert all(check.value > 0 for check in stable)
    assert min(stable, key=lambda check: check.value).corner in ("sf_cold", "fs_hot")


def test_leakage_binding_case_is_the_full_limits_with_the_hot_row_binding():
    from alybitsizer import spec
    project = spec.load()
    case = spec.load(CASES / "leakage_binding.yaml")
    assert case.locked_corners == project.locked_corners and case.goals == project.goals
    assert case.rows == [dataclasses.replace(row, stretch=False) if row.name == "hold_leakage_hot"
                         else row for row in project.rows]
    assert not next(row for row in case.rows if row.name == "hold_leakage_hot").stretch


def test_every_binding_leakage_row_is_checked_by_hand(read_problem):
    from alybitsizer import spec
    devices = sizes.load(COMMITTED_SIZES).devices
    assert not [check for check in sizing.hand_checks(read_problem, devices)
                if check.row == "hold_leakage_hot"]

    binding = dataclasses.replace(read_problem, spec=spec.load(CASES / "leakage_binding.yaml"))
    checks = sizing.hand_checks(binding, devices)
    found = [(check.row, check.corner, check.limit, check.margin) for check in checks
             if check.unit == "nA"]
    margin = sizing.HAND_MARGINS["hold_leakage"]
    assert found == [("hold_leakage", "tt", 1.0, margin),
                     ("hold_leakage_hot", "ff_hot", 1.0, margin)]
    hot = next(check for check in checks if check.row == "hold_leakage_hot")
    assert not hot.met and hot.value > 10.0

    row = next(row for row in binding.rows if row.name == "hold_leakage_hot")
    assert sizing.row_margin(sizing.MARGINS, row) == sizing.MARGINS["hold_leakage"]
    assert "hold_leakage_hot" not in sizing.not_judged(binding)


def test_settings_defaults_match_the_command_line():
    defaults = cli.SIZE_DEFAULTS[sizes.CELL]
    settings = sizing.Settings()
    assert (settings.hand_count, settings.population, settings.generations) == \
        (defaults["hand_count"], defaults["population"], defaults["generations"])


def test_mismatch_row_at_an_unknown_corner_is_refused(read_problem):
    row = dataclasses.replace(spec_row("hold_snm_mc_mean"), corners=("tt", "hot_nowhere"))
    with pytest.raises(sizing.SizeError, match="hot_nowhere"):
        sizing._mismatch_corners(read_problem, row)
    corners = sizing._mismatch_corners(read_problem, spec_row("hold_snm_mc_mean"))
    assert [(corner.name, corner.vdd) for corner in corners] == [("tt", 0.9)]
