# ---------------------------------------------------------------------------
# test_spec.py  Spec file reader and its refusals
# ---------------------------------------------------------------------------

import tomllib

import pytest
import yaml

from alybitsizer import cli, spec
from alybitsizer.batch import Corner
from alybitsizer.spec import SpecError
from conftest import ROOT

DEFAULT_SPEC = ROOT / "specs" / "sram10t.yaml"
FULL_LIMITS = ROOT / "signoff" / "sram10t_full.limits.toml"
CI_LIMITS = ROOT / "signoff" / "sram10t.limits.toml"


def locked_tables(kind):
    full = tomllib.loads(FULL_LIMITS.read_text())
    included = tomllib.loads((ROOT / full["include"]).read_text())
    return included.get(kind, []) + full.get(kind, [])


@pytest.fixture
def conditions():
    return yaml.safe_load(DEFAULT_SPEC.read_text())


def refused(path, key=None):
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    error = caught.value
    assert isinstance(error, ValueError)
    assert error.key == key
    assert str(path) in str(error)
    if key is not None:
        assert key in str(error)
    return str(error)


def corner_index(data, name):
    return [corner["name"] for corner in data["corners"]].index(name)


# ---------------------------------------------------------------------------
# Embedded default
# ---------------------------------------------------------------------------

def test_default_spec_loads():
    conditions = spec.load()
    assert conditions.path == DEFAULT_SPEC
    assert conditions.vdd == 1.2
    assert conditions.data_out_load_ff == 50
    assert conditions.monte_carlo == spec.MonteCarlo(samples=40, seed=1, vdd=0.9)
    assert conditions.flavours == ("nfet_01v8", "pfet_01v8",
                                   "nfet_01v8_lvt", "pfet_01v8_lvt")
    assert conditions.limits_path.resolve() == FULL_LIMITS.resolve()


def test_default_corners_are_the_union_of_the_locked_corners():
    locked = {(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]))
              for entry in locked_tables("corner")}
    assert len(locked) == 7

    conditions = spec.load()
    assert {(corner.name, corner.process, corner.temp, corner.vdd)
            for corner in conditions.corners} == locked
    assert {(corner.name, corner.process, corner.temp, corner.vdd)
            for corner in conditions.locked_corners} == locked
    assert all(isinstance(corner, Corner) for corner in conditions.corners)
    assert len(conditions.corners) == len(locked)


def test_rows_and_goals_of_both_locked_files_are_read():
    conditions = spec.load()
    assert [row.name for row in conditions.rows] == [entry["name"] for entry in locked_tables("spec")]
    assert [goal.figure for goal in conditions.goals] == [entry["figure"] for entry in locked_tables("goal")]

    rows = {row.name: row for row in conditions.rows}
    mean = rows["hold_snm_mc_mean"]
    assert (mean.figure, mean.min, mean.unit) == ("hold.snm_mv", 80, "mV")
    assert (mean.samples, mean.statistic, mean.at) == (40, "mean", {"vdd": 0.9})
    assert rows["hold_leakage"].corners == ("tt",)
    assert rows["write_time"].max == 1.0
    assert rows["hold_snm_mc500_mean"].samples == 500
    assert rows["read_access"].stretch and not rows["hold_snm"].stretch


def test_binding_rows_leave_out_stretch_rows():
    binding = [row.name for row in spec.load().binding_rows]
    expected = [entry["name"] for entry in locked_tables("spec") if not entry.get("stretch")]
    assert binding == expected
    assert "hold_snm" in binding and "read_access" not in binding


def test_packaged_copy_equals_the_checkout_spec():
    assert spec.PACKAGED_SPEC.read_bytes() == DEFAULT_SPEC.read_bytes()
    assert spec.load(spec.PACKAGED_SPEC).corners == spec.load().corners


def test_default_loads_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    conditions = spec.load()
    assert conditions.limits_path.resolve() == FULL_LIMITS.resolve()
    assert list(tmp_path.iterdir()) == []


def test_corner_order_is_free(write_yaml, conditions):
    conditions["corners"].reverse()
    names = [corner.name for corner in spec.load(write_yaml(conditions)).corners]
    assert names[0] == "fs_hot" and names[-1] == "tt"


def test_ci_limits_alone_take_their_three_corners(write_yaml, conditions):
    conditions["limits"] = "signoff/sram10t.limits.toml"
    conditions["corners"] = conditions["corners"][:3]
    conditions = spec.load(write_yaml(conditions))
    assert [corner.name for corner in conditions.locked_corners] == ["tt", "ss_cold", "ff_hot"]
    assert "hold_snm_mc500_mean" not in [row.name for row in conditions.rows]


# ---------------------------------------------------------------------------
# File and syntax refusals
# ---------------------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    assert "not found" in refused(tmp_path / "absent.yaml")


def test_garbled_yaml_is_refused(write_yaml):
    message = refused(write_yaml("vdd: 1.2\ncorners:\n  - {name: tt, process: [tt\n"))
    assert "YAML" in message


def test_duplicate_key_is_refused(write_yaml):
    text = DEFAULT_SPEC.read_text() + "vdd: 1.8\n"
    assert "duplicate" in refused(write_yaml(text))


def test_list_in_place_of_the_top_mapping_is_refused(write_yaml):
    refused(write_yaml("- vdd: 1.2\n"))


@pytest.mark.parametrize("key", spec.TOP_KEYS)
def test_missing_key_is_refused(write_yaml, conditions, key):
    del conditions[key]
    assert "missing" in refused(write_yaml(conditions), key=key)


def test_unknown_key_is_refused(write_yaml, conditions):
    conditions["vss"] = 0
    assert "unknown" in refused(write_yaml(conditions), key="vss")


def test_unknown_corner_key_is_refused(write_yaml, conditions):
    conditions["corners"][0]["vdd"] = 1.2
    refused(write_yaml(conditions), key="corners[0].vdd")


def test_missing_corner_key_is_refused(write_yaml, conditions):
    del conditions["corners"][1]["temp"]
    refused(write_yaml(conditions), key="corners[1].temp")


def test_unknown_monte_carlo_key_is_refused(write_yaml, conditions):
    conditions["monte_carlo"]["sigma"] = 4
    refused(write_yaml(conditions), key="monte_carlo.sigma")


def test_missing_monte_carlo_key_is_refused(write_yaml, conditions):
    del conditions["monte_carlo"]["seed"]
    refused(write_yaml(conditions), key="monte_carlo.seed")


# ---------------------------------------------------------------------------
# Type and unit refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["1.2V", "1.2", True, None, [1.2]])
def test_supply_that_is_no_number_is_refused(write_yaml, conditions, value):
    conditions["vdd"] = value
    assert "number" in refused(write_yaml(conditions), key="vdd")


def test_supply_in_millivolts_is_refused(write_yaml, conditions):
    conditions["vdd"] = 1200
    assert "mV" in refused(write_yaml(conditions), key="vdd")


def test_negative_supply_is_refused(write_yaml, conditions):
    conditions["vdd"] = -1.2
    refused(write_yaml(conditions), key="vdd")


def test_mismatch_supply_in_millivolts_is_refused(write_yaml, conditions):
    conditions["monte_carlo"]["vdd"] = 900
    refused(write_yaml(conditions), key="monte_carlo.vdd")


def test_mismatch_supply_with_unit_is_refused(write_yaml, conditions):
    conditions["monte_carlo"]["vdd"] = "0.9V"
    refused(write_yaml(conditions), key="monte_carlo.vdd")


@pytest.mark.parametrize("value", ["27C", "27"])
def test_temperature_that_is_no_number_is_refused(write_yaml, conditions, value):
    conditions["corners"][0]["temp"] = value
    refused(write_yaml(conditions), key="corners[0].temp")


@pytest.mark.parametrize("value", [-56, 151, 300.15])
def test_temperature_outside_range_is_refused(write_yaml, conditions, value):
    conditions["corners"][2]["temp"] = value
    assert "-55" in refused(write_yaml(conditions), key="corners[2].temp")


@pytest.mark.parametrize("value", ["50f", "50fF", -50, 0])
def test_bad_load_is_refused(write_yaml, conditions, value):
    conditions["data_out_load_ff"] = value
    refused(write_yaml(conditions), key="data_out_load_ff")


def test_list_in_place_of_monte_carlo_mapping_is_refused(write_yaml, conditions):
    conditions["monte_carlo"] = [40, 1, 0.9]
    assert "mapping" in refused(write_yaml(conditions), key="monte_carlo")


def test_mapping_in_place_of_corner_list_is_refused(write_yaml, conditions):
    conditions["corners"] = {"tt": {"process": "tt", "temp": 27}}
    assert "list" in refused(write_yaml(conditions), key="corners")


def test_list_in_place_of_corner_mapping_is_refused(write_yaml, conditions):
    conditions["corners"][3] = ["sf_cold", "sf", -40]
    assert "mapping" in refused(write_yaml(conditions), key="corners[3]")


@pytest.mark.parametrize("value", ["40", 2.5, True, 0])
def test_bad_sample_count_is_refused(write_yaml, conditions, value):
    conditions["monte_carlo"]["samples"] = value
    refused(write_yaml(conditions), key="monte_carlo.samples")


@pytest.mark.parametrize("seed, accepted", [(0, False), (1, True)])
def test_seed_just_under_one_is_refused(write_yaml, conditions, seed, accepted):
    conditions["monte_carlo"]["seed"] = seed
    if accepted:
        assert spec.load(write_yaml(conditions)).monte_carlo.seed == seed
    else:
        message = refused(write_yaml(conditions), key="monte_carlo.seed")
        assert "minimum of 1" in message


def test_seed_that_is_no_whole_number_is_refused(write_yaml, conditions):
    conditions["monte_carlo"]["seed"] = "one"
    refused(write_yaml(conditions), key="monte_carlo.seed")


def test_flavours_as_text_are_refused(write_yaml, conditions):
    conditions["flavours"] = "nfet_01v8 pfet_01v8"
    refused(write_yaml(conditions), key="flavours")


def test_limits_that_is_no_file_name_is_refused(write_yaml, conditions):
    conditions["limits"] = ["signoff/sram10t_full.limits.toml"]
    refused(write_yaml(conditions), key="limits")


# ---------------------------------------------------------------------------
# Kit refusals
# ---------------------------------------------------------------------------

def test_unknown_flavour_is_refused(write_yaml, conditions):
    conditions["flavours"][1] = "nokit"
    assert "nokit" in refused(write_yaml(conditions), key="flavours[1]")


def test_flavour_given_twice_is_refused(write_yaml, conditions):
    conditions["flavours"].append("nfet_01v8")
    refused(write_yaml(conditions), key="flavours[4]")


def test_unknown_process_is_refused(write_yaml, conditions):
    conditions["corners"][0]["process"] = "nokit"
    message = refused(write_yaml(conditions), key="corners[0].process")
    assert "nokit" in message and "kit" in message


# ---------------------------------------------------------------------------
# Corner refusals against the locked limits
# ---------------------------------------------------------------------------

def test_process_that_disagrees_with_locked_corner_is_refused(write_yaml, conditions):
    index = corner_index(conditions, "sf_cold")
    conditions["corners"][index]["process"] = "fs"
    assert "sf_cold" in refused(write_yaml(conditions), key=f"corners[{index}].process")


def test_temperature_that_disagrees_with_locked_corner_is_refused(write_yaml, conditions):
    index = corner_index(conditions, "tt")
    conditions["corners"][index]["temp"] = 25
    assert "27" in refused(write_yaml(conditions), key=f"corners[{index}].temp")


def test_supply_that_disagrees_with_locked_corners_is_refused(write_yaml, conditions):
    conditions["vdd"] = 1.1
    assert "1.2" in refused(write_yaml(conditions), key="vdd")


def test_missing_corner_is_refused(write_yaml, conditions):
    del conditions["corners"][corner_index(conditions, "fs_hot")]
    assert "fs_hot" in refused(write_yaml(conditions), key="corners")


def test_extra_corner_is_refused(write_yaml, conditions):
    conditions["corners"].append({"name": "tt_hot", "process": "tt", "temp": 85})
    assert "tt_hot" in refused(write_yaml(conditions), key="corners[7].name")


def test_corner_given_twice_is_refused(write_yaml, conditions):
    conditions["corners"].append(dict(conditions["corners"][0]))
    refused(write_yaml(conditions), key="corners[7].name")


def test_full_corners_against_ci_limits_are_refused(write_yaml, conditions):
    conditions["limits"] = "signoff/sram10t.limits.toml"
    assert "sf_cold" in refused(write_yaml(conditions), key="corners[3].name")


# ---------------------------------------------------------------------------
# Limits file refusals
# ---------------------------------------------------------------------------

def test_missing_limits_file_is_refused(write_yaml, conditions):
    conditions["limits"] = "signoff/absent.limits.toml"
    assert "absent.limits.toml" in refused(write_yaml(conditions), key="limits")


def test_garbled_limits_file_is_refused(tmp_path, write_yaml, conditions):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kind = "analog"\n[[corner]\nname = "tt"\n')
    conditions["limits"] = str(limits)
    message = refused(write_yaml(conditions), key="limits")
    assert str(limits) in message and "parse" in message


def test_missing_included_limits_file_is_refused(tmp_path, write_yaml, conditions):
    limits = tmp_path / "broken.limits.toml"
    limits.write_text(FULL_LIMITS.read_text().replace(
        "signoff/sram10t.limits.toml", "signoff/absent.limits.toml"))
    conditions["limits"] = str(limits)
    assert "absent.limits.toml" in refused(write_yaml(conditions), key="limits")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_spec_command_prints_corners_flavours_and_rows(capsys):
    assert cli.main(["spec"]) == 0
    out = capsys.readouterr().out
    for name in ("tt", "ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot",
                 "pfet_01v8_lvt", "hold_snm", "write_time", "hold_snm_mc500_mean"):
        assert name in out
    assert "read_access" not in out


@pytest.mark.parametrize("change", ["nokit", "unit", "garbled", "missing_limits"])
def test_refused_spec_exits_2_and_writes_nothing(
        tmp_path, monkeypatch, capsys, conditions, change):
    inputs = tmp_path / "inputs"
    work = tmp_path / "work"
    inputs.mkdir()
    work.mkdir()
    path = inputs / "spec.yaml"
    if change == "nokit":
        conditions["corners"][1]["process"] = "nokit"
    elif change == "unit":
        conditions["vdd"] = "1.2V"
    elif change == "missing_limits":
        conditions["limits"] = "signoff/absent.limits.toml"
    path.write_text("vdd: [1.2\n" if change == "garbled"
                    else yaml.safe_dump(conditions, sort_keys=False))
    monkeypatch.chdir(work)

    assert cli.main(["spec", "--spec", str(path)]) == 2
    assert str(path) in capsys.readouterr().err
    assert list(work.iterdir()) == []
    assert list(inputs.iterdir()) == [path]
