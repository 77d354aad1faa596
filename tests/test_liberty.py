# ---------------------------------------------------------------------------
# test_liberty.py  Liberty writer and reader of the 8x8 tile
# ---------------------------------------------------------------------------

import copy
import math
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from alybitsizer import cli, libchar, libcheck, liberty

from test_libchar import KICK_FF, RON, _stand_in, kicked

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "lef" / "sram10t_8x8.lef"

CORNER = {
    "process": "tt", "temp": 27, "vdd": 1.2,
    "loads_pf": [0.005, 0.05, 0.1],
    "read": {"rise": {"delay_ns": [3.0, 10.0, 18.0], "transition_ns": [7.0, 22.0, 38.0]},
             "fall": {"delay_ns": [2.0, 8.0, 15.0], "transition_ns": [5.0, 18.0, 33.0]}},
    "setup": {"rise": 0.2811, "fall": 0.2402},
    "hold": {"rise": -0.2133, "fall": -0.2508},
    "width": {"rise": 0.3112, "fall": 0.2601},
    "gap": {"tested_ns": [0.5, 0.0], "kept": [True, True]},
    "capacitance_pf": {"DIN": 0.0138, "W": 0.0326, "WB": 0.0357, "R": 0.0571, "RB": 0.0155},
    "leakage_nw": 41.6,
}


def _data(**changes):
    corner = copy.deepcopy(CORNER)
    corner.update(changes)
    return {"cell": "sram10t_8x8", "corners": {"tt": corner}}


def _write(tmp_path, data):
    path = tmp_path / "timing.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_written_liberty_reads_back(tmp_path):
    files = liberty.write_all(_write(tmp_path, _data()), LEF)
    lib = tmp_path / "sram10t_8x8_tt.lib"
    lib.write_text(files["sram10t_8x8_tt.lib"])
    figures = liberty.read(lib)
    assert figures["loads_pf"] == CORNER["loads_pf"]
    assert figures["read"]["rise"]["delay_ns"] == CORNER["read"]["rise"]["delay_ns"]
    assert figures["read"]["fall"]["transition_ns"] == CORNER["read"]["fall"]["transition_ns"]
    assert figures["capacitance_pf"] == CORNER["capacitance_pf"]
    assert figures["leakage_nw"] == CORNER["leakage_nw"]


def test_the_header_names_the_edges_and_the_read_behind_the_figures():
    header = liberty.write(_data(), "tt", 1.0, "x").split("*/")[0]
    assert "Every input edge was a straight ramp of 0.1 ns." in " ".join(header.split())
    assert "just after a read of the inverse word" in " ".join(header.split())


def test_constraints_are_rounded_up_to_the_picosecond(tmp_path):
    lib = tmp_path / "tile.lib"
    lib.write_text(liberty.write(_data(), "tt", 1284.864, "timing.yaml"))
    figures = liberty.read(lib)
    assert figures["setup"] == {"rise": 0.282, "fall": 0.241}
    assert figures["hold"] == {"rise": -0.213, "fall": -0.250}
    # The width is the larger edge's
    assert figures["width"] == 0.312


def test_width_takes_the_larger_edge_in_either_order(tmp_path):
    lib = tmp_path / "tile.lib"
    lib.write_text(liberty.write(_data(width={"rise": 0.25, "fall": 0.4}), "tt", 1.0, "x"))
    assert liberty.read(lib)["width"] == 0.4
    lib.write_text(liberty.write(_data(width={"rise": 0.4, "fall": 0.25}), "tt", 1.0, "x"))
    assert liberty.read(lib)["width"] == 0.4


def test_every_port_has_a_pin_and_each_read_arc_names_every_row(tmp_path):
    text = liberty.write(_data(), "tt", 1284.864, "timing.yaml")
    for index in range(8):
        for pin in ("DIN", "DOUT", "W", "WB", "R", "RB"):
            assert f"pin ({pin}{index})" in text
    assert text.count('related_pin : "R0 R1 R2 R3 R4 R5 R6 R7"') == 8
    assert text.count("timing_type : setup_falling") == 8
    assert "area : 1284.864;" in text


def test_area_comes_from_the_lef():
    assert liberty.lef_area(LEF) == pytest.approx(38.24 * 33.60)


@pytest.mark.parametrize("change, message", [
    ({"loads_pf": [0.05, 0.005, 0.1]}, "must rise"),
    ({"loads_pf": [0.0, 0.05, 0.1]}, "must rise"),
    ({"leakage_nw": 0}, "zero or less"),
    ({"leakage_nw": "many"}, "not a number"),
    ({"setup": {"rise": 0.2}}, "no fall"),
])
def test_bad_data_fails_clearly(tmp_path, change, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.load_data(_write(tmp_path, _data(**change)))


def test_a_table_of_the_wrong_length_fails(tmp_path):
    read = copy.deepcopy(CORNER["read"])
    read["rise"]["delay_ns"] = [3.0, 10.0]
    with pytest.raises(liberty.LibertyError, match="2 values against 3 loads"):
        liberty.load_data(_write(tmp_path, _data(read=read)))


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.load_data(tmp_path / "none.yaml")
    broken = tmp_path / "broken.yaml"
    broken.write_text("corners: [\n")
    with pytest.raises(liberty.LibertyError, match="does not parse"):
        liberty.load_data(broken)
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.read(tmp_path / "none.lib")
    cut = tmp_path / "cut.lib"
    cut.write_text(liberty.write(_data(), "tt", 1.0, "x").split("pin (DOUT0)")[0])
    with pytest.raises(liberty.LibertyError):
        liberty.read(cut)


def test_interpolation_is_linear_between_points():
    assert liberty.interpolate([0.01, 0.05], [4.0, 12.0], 0.03) == pytest.approx(8.0)
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.interpolate([0.01, 0.05], [4.0, 12.0], 0.06)


def test_committed_views_read_back():
    for corner in ("tt", "ss_cold", "ff_hot"):
        figures = liberty.read(ROOT / "views" / "liberty" / f"sram10t_8x8_{corner}.lib")
        assert figures["read"]["rise"]["delay_ns"][0] > 0


def test_committed_views_are_written_from_the_committed_data(tmp_path):
    files = liberty.write_all(ROOT / "design" / "sram10t_8x8.timing.yaml", LEF)
    for name, text in files.items():
        assert (ROOT / "views" / "liberty" / name).read_text() == text


def test_liberty_command_refuses_missing_data(tmp_path, capsys):
    status = cli.main(["liberty", "--data", str(tmp_path / "none.yaml"),
                       "--out", str(tmp_path / "out")])
    assert status == cli.EXIT_BAD_INPUT
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_opensta_reads_the_committed_views_without_warning():
    assert shutil.which("sta")
    script = "".join(f"read_liberty {ROOT / 'views' / 'liberty' / name}\n"
                     for name in ("sram10t_8x8_tt.lib", "sram10t_8x8_ss_cold.lib",
                                  "sram10t_8x8_ff_hot.lib")) + "exit\n"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=script,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert "Warning" not in output and "Error" not in output, output


# ---------------------------------------------------------------------------
# Bounds of the project's own arc check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("published, simulated, passed", [
    (10.0, 10.49, True), (10.49, 10.0, True), (10.0, 10.53, False), (10.53, 10.0, False),
    (0.010, 0.0119, True), (0.0119, 0.010, True), (0.010, 0.0125, False),
])
def test_delays_agree_within_five_percent_or_two_ps(published, simulated, passed):
    assert libcheck.within(published, simulated) is passed


@pytest.mark.parametrize("published, simulated, passed", [
    (1.0, 1.34, True), (1.34, 1.0, True), (1.0, 1.36, False), (1.36, 1.0, False),
    (0.0, 1.0, False), (1.0, -1.0, False),
])
def test_charge_and_leakage_agree_within_a_factor(published, simulated, passed):
    assert libcheck.within_factor(published, simulated) is passed


@pytest.mark.parametrize("value, short", [(0.3, 0.21), (-0.2, -0.26), (0.0, 0.0)])
def test_thirty_percent_short_leaves_less_time_either_side_of_zero(value, short):
    assert libcheck.short_of(value) == pytest.approx(short)


def test_check_points_need_a_grid_point_and_a_span():
    with pytest.raises(libcheck.CheckError):
        libcheck.check_loads({"loads_pf": [0.005, 0.02]})
    with pytest.raises(libcheck.CheckError):
        libcheck.check_loads({"loads_pf": [0.006, 0.05, 0.1]})
    libcheck.check_loads({"loads_pf": [0.005, 0.05, 0.1]})
    # Both bits at the least load, a grid point and a point between two,
    # each on a column whose neighbours carry its load
    seen = set()
    for run in libcheck.READ_RUNS:
        for column in libchar.judged(run):
            seen.add((run[column], libchar.word(1)[column]))
    assert seen == {(load, bit) for load in (libcheck.LEAST_PF, libcheck.GRID_PF,
                                              libcheck.BETWEEN_PF) for bit in (0, 1)}


# ---------------------------------------------------------------------------
# Listed misses of the project's own arc check
# ---------------------------------------------------------------------------

def _item(corner, name, passed):
    return libcheck.Item(corner, name, 1.0, 1.2, passed, "ns")


def test_an_item_key_is_its_corner_and_name():
    item = _item("ss_cold", "read rise delay at 5 fF", False)
    assert item.key == "ss_cold/read_rise_delay_at_5_ff"
    assert item.line(listed=True).startswith("miss")
    assert item.line().startswith("FAIL")
    assert _item("tt", "leakage", True).line(listed=True).startswith("pass")


def test_pending_rows_of_the_check_are_read_and_matched(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n"
                       "sram10t:faults:write_gate_long   not caught\n"
                       "alybitsizer:liberty_check:*/read_rise_delay_at_5_ff   lags\n")
    rows = libcheck.listed_rows(pending)
    assert rows == ["*/read_rise_delay_at_5_ff"]
    assert libcheck.is_listed(_item("tt", "read rise delay at 5 fF", False), rows)
    assert not libcheck.is_listed(_item("tt", "read fall delay at 5 fF", False), rows)


def test_a_row_without_a_reason_or_a_missing_list_is_an_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("alybitsizer:liberty_check:tt/leakage\n")
    with pytest.raises(libcheck.CheckError, match="no reason"):
        libcheck.listed_rows(pending)
    with pytest.raises(libcheck.CheckError, match="not found"):
        libcheck.listed_rows(tmp_path / "none")


@pytest.mark.parametrize("order", [1, -1])
def test_a_row_is_stale_only_when_nothing_under_it_fails(order):
    items = [_item("tt", "hold fall at its value", False),
             _item("ss_cold", "hold fall at its value", True)][::order]
    assert libcheck.stale_rows(items, ["*/hold_fall_at_its_value"]) == []
    assert libcheck.stale_rows(items, ["ss_cold/hold_fall_at_its_value"]) == \
        ["ss_cold/hold_fall_at_its_value"]
    assert libcheck.stale_rows(items, ["ff_hot/*"]) == ["ff_hot/*"]


def test_check_refuses_an_unknown_part_or_a_missing_input(tmp_path):
    from alybitsizer import batch

    corner = batch.Corner("tt", "tt", 27, 1.2)
    lib = tmp_path / "sram10t_8x8_tt.lib"
    lib.write_text(liberty.write(_data(), "tt", 1.0, "x"))
    netlist = tmp_path / "tile.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(libcheck.CheckError, match="no part"):
        libcheck.run([corner], {"tt": lib}, netlist, tmp_path, parts=("energy",))
    with pytest.raises(libcheck.CheckError, match="netlist not found"):
        libcheck.run([corner], {"tt": lib}, tmp_path / "none.spice", tmp_path)
    with pytest.raises(libcheck.CheckError, match="no Liberty for corner tt"):
        libcheck.run([corner], {}, netlist, tmp_path)
    with pytest.raises(libcheck.CheckError, match="Liberty not found"):
        libcheck.run([corner], {"tt": tmp_path / "none.lib"}, netlist, tmp_path)


def test_the_swapped_tables_differ_past_the_bound_where_the_fault_is_checked():
    """The fault's check reads at tt, where rise and fall differ by more
    than 5% at both points of the check."""
    figures = liberty.read(ROOT / "views" / "liberty" / "sram10t_8x8_tt.lib")
    for load in (libcheck.LEAST_PF, libcheck.GRID_PF, libcheck.BETWEEN_PF):
        for key in ("delay_ns", "transition_ns"):
            rise = liberty.interpolate(figures["loads_pf"], figures["read"]["rise"][key], load)
            fall = liberty.interpolate(figures["loads_pf"], figures["read"]["fall"][key], load)
            assert not libcheck.within(rise, fall) and not libcheck.within(fall, rise)


# ---------------------------------------------------------------------------
# The check's read against hand figures, on a stand-in for the tile
# ---------------------------------------------------------------------------

def _hand_figures(scale=1.0):
    loads = [0.005, 0.05, 0.1]
    read = {edge: {"delay_ns": [kicked(load * 1000, bit)[1] * scale for load in loads],
                   "transition_ns": [kicked(load * 1000, bit)[2] for load in loads]}
            for edge, bit in (("rise", 1), ("fall", 0))}
    return {"loads_pf": loads, "read": read}


def _check_job(tmp_path):
    from alybitsizer import batch
    corner = batch.Corner("tt", "tt", 27, 1.2)
    netlist = _stand_in(tmp_path / "stand_in.spice", libcheck.READ_ROW, libcheck.BEFORE_ROW)
    return corner, libchar.Corner(corner, netlist, tmp_path)


def test_the_check_reads_from_the_kicked_level_against_hand(tmp_path):
    assert shutil.which("ngspice")
    corner, job = _check_job(tmp_path)
    figures = _hand_figures()
    items = [item for run in libcheck.READ_RUNS
             for item in libcheck._read(corner, figures, job, run)]
    assert len(items) == 12
    assert all(item.passed for item in items), [item.line() for item in items if not item.passed]
    # The hand delay of a read from the rail is 14% short of the kicked one
    # into 5 fF, past the check's 5%
    preset = math.log(2) * RON * (5 + KICK_FF) * 1e-15 * 1e9
    rise = next(item for item in items if item.name == "read rise delay at 5 fF")
    assert not libcheck.within(preset, rise.simulated)


def test_the_check_fails_a_read_table_ten_percent_fast(tmp_path):
    corner, job = _check_job(tmp_path)
    figures = _hand_figures(scale=0.9)
    items = libcheck._read(corner, figures, job, libcheck.READ_RUNS[0])
    delays = [item for item in items if "delay" in item.name]
    assert delays and not any(item.passed for item in delays)
    assert all(item.passed for item in items if "transition" in item.name)
