# ---------------------------------------------------------------------------
# test_datasheet.py  Datasheet generator of the cell and its tile
# ---------------------------------------------------------------------------

import copy
import json
import shutil
import subprocess
import tempfile
from functools import cache
from pathlib import Path

import pytest

from alybitsizer import batch, cli, datasheet, liberty, sim, spec

from test_liberty import CORNER

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = CASES / "ci"
LABEL = "CI run of 2026-12-26"


@cache
def _cell_netlist():
    """The cell extracted by signoff from the layout that make builds, as
    the datasheet's waveform run takes it. Extraction output is never
    committed, so each session extracts it again."""
    layout = ROOT / "build" / "gds" / "sram10t.gds"
    assert layout.is_file(), f"{layout} is not built; run make layout first"
    folder = Path(tempfile.mkdtemp(prefix="datasheet_extract_"))
    result = subprocess.run(["signoff", "extract", "signoff/sram10t.toml", "sram10t", "-j", "1",
                             "--out", str(folder / "log"), "--to", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "sram10t.spice"


def _liberty(folder, corner="tt"):
    data = {"cell": "sram10t_8x8", "corners": {corner: copy.deepcopy(CORNER)}}
    path = Path(folder) / f"sram10t_8x8_{corner}.lib"
    path.write_text(liberty.write(data, corner, 1284.864, "test data"))
    return path


def _copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def _arguments(tmp_path, run=RUN, out=None):
    lib = _liberty(tmp_path)
    out = out or tmp_path / "doc" / "datasheet.md"
    return ["datasheet",
            "--sizes", str(ROOT / "design" / "sram10t.sizes.yaml"), "alybitsizer size",
            "--sizes", str(ROOT / "design" / "sram6t.sizes.yaml"), "alybitsizer size --cell sram6t",
            "--limits", str(CASES / "locked_rows.toml"), "shared lock",
            "--config", str(CASES / "project_rows.toml"), "CI configuration",
            "--run", str(run), LABEL,
            "--liberty", str(lib), "test data",
            "--netlist", str(_cell_netlist()), "signoff extract",
            "--work", str(tmp_path / "work"), "--out", str(out)]


# ---------------------------------------------------------------------------
# Inputs that fail
# ---------------------------------------------------------------------------

def test_a_missing_run_folder_fails_and_writes_nothing(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="run folder not found"):
        datasheet.read_run(tmp_path / "none", LABEL)

    out = tmp_path / "doc" / "datasheet.md"
    assert cli.main(_arguments(tmp_path, run=tmp_path / "none", out=out)) == cli.EXIT_BAD_INPUT
    assert "run folder not found" in capsys.readouterr().err
    assert not out.parent.exists()
    assert not (tmp_path / "work").exists()


def test_a_garbled_line_of_values_fails(tmp_path):
    folder = _copy_run(tmp_path)
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[3] = "hold_snm,ff_hot,41x4.5,mV,layout"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"values.csv, line 4: value '41x4.5'"):
        datasheet.read_run(folder, LABEL)

    lines[3] = "hold_snm,ff_hot"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"line 4: 2 fields, expected 5"):
        datasheet.read_run(folder, LABEL)


def test_a_report_without_its_verdict_fails(tmp_path):
    folder = _copy_run(tmp_path)
    path = folder / "report.json"
    report = json.loads(path.read_text())
    del report["verdict"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.read_run(folder, LABEL)


# ---------------------------------------------------------------------------
# Worst figure and margin
# ---------------------------------------------------------------------------

def _values(*pairs):
    return [datasheet.Value("row", where, value, "ns", LABEL) for where, value in pairs]


@pytest.mark.parametrize("limits, expected", [
    ({"max": 1.0}, "ss_cold"),
    ({"min": 0.1}, "ff_hot"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_takes_the_right_corner_in_either_order(limits, expected, order):
    row = spec.Row(name="row", figure="bench.figure", unit="ns", **limits)
    values = _values(("ss_cold", 0.576), ("ff_hot", 0.383))[::order]
    assert datasheet.worst(row, values).where == expected


def test_margin_is_positive_inside_either_kind_of_limit():
    at_least = spec.Row(name="hold_snm", figure="hold.snm_mv", min=250)
    at_most = spec.Row(name="write_time", figure="write.t90_ns", max=1.0)
    assert datasheet.margin(at_least, 414.5) == pytest.approx(164.5)
    assert datasheet.margin(at_least, 200.0) == pytest.approx(-50.0)
    assert datasheet.margin(at_most, 0.576) == pytest.approx(0.424)
    assert datasheet.margin(at_most, 1.5) == pytest.approx(-0.5)


# ---------------------------------------------------------------------------
# Figures that signoff does not simulate again
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def waveform(tmp_path_factory):
    conditions = spec.load()
    corner = next(corner for corner in conditions.corners if corner.name == "tt")
    return datasheet.simulate(_cell_netlist(), corner,
                              {"dout_load": f"{conditions.data_out_load_ff:g}f"},
                              tmp_path_factory.mktemp("waveform"))


def _bench(name):
    return sim.parse_figures((RUN / "spec" / name / "log_figures.txt").read_text())


def test_write_time_of_the_waveform_run_matches_the_write_bench(waveform):
    times = datasheet.write_times(waveform)

    # The CI run's write bench at tt, each edge from its log and the worse
    # edge from values.csv
    bench = _bench("write/tt")
    assert times[1] == pytest.approx(bench["t90_write1_ns"], rel=0.02)
    assert times[0] == pytest.approx(bench["t90_write0_ns"], rel=0.02)
    worse = datasheet.value_at([datasheet.read_run(RUN, LABEL)], "write_time", "tt")
    assert max(times.values()) == pytest.approx(worse.value, rel=0.02)


def test_read_time_of_the_waveform_run_matches_the_access_bench(waveform):
    times = datasheet.read_times(waveform)

    # The access bench reads a 1 from R at 5 ns and a 0 from R at 415 ns. A
    # read grows linearly with the load, so each edge at 250 and 500 fF is
    # extrapolated to the 50 fF of the waveform run.
    edges = {load: {1: _bench(f"access/tt_cload_{load}f")["cross1"] * 1e9 - 5.0,
                    0: _bench(f"access/tt_cload_{load}f")["cross0"] * 1e9 - 415.0}
             for load in (250, 500)}
    for bit in (1, 0):
        slope = (edges[500][bit] - edges[250][bit]) / 250
        expected = edges[250][bit] - slope * 200
        assert times[bit] == pytest.approx(expected, rel=0.03)


def test_read_access_is_read_from_the_liberty_tables(tmp_path):
    views = datasheet.read_liberty([(_liberty(tmp_path), "test data")], ["tt", "ss_cold"])
    table = datasheet.access_table(views)
    assert [load for load, _ in table] == [5, 50, 100]
    # At 50 fF the hand values are 10 ns rising and 8 ns falling
    load, delays = table[1]
    assert delays["tt"] == pytest.approx((10.0, 8.0))


def test_area_per_bit_of_the_tile():
    tile = datasheet.tile_size([datasheet.read_run(RUN, LABEL)])
    assert (tile.width_um, tile.height_um) == (38.24, 33.6)
    assert tile.area_per_bit_um2 == pytest.approx(38.24 * 33.60 / 64, rel=1e-4)


# ---------------------------------------------------------------------------
# Whole command
# ---------------------------------------------------------------------------

def test_the_command_writes_the_document_and_its_plots(tmp_path):
    out = tmp_path / "doc" / "datasheet.md"
    assert cli.main(_arguments(tmp_path, out=out)) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by alybitsizer.datasheet with: alybitsizer datasheet ")
    assert "\n# sram10t Datasheet\n\nsram10t is a 10T" in text
    assert "| hold_snm | locked | at least 250 mV | 414.5 mV | ff_hot | CI run of 2026-12-26 " \
           "| 164.5 mV | met |" in text
    assert "| 50 | 10.00 | 8.00 |" in text
    assert "20.08 um2 a bit" in text
    # The conditions that every timing figure holds at
    assert "| Input edges (W, WB, R, RB, DIN) | straight ramps of 0.1 ns, 0 to 100%" in text
    assert "| Supply vdd | 1.2 V. No other supply is characterised" in text
    assert "Hold, DIN rising (ns)" in text
    for name in ("hold_butterflies", "read_butterflies", "write", "read", "read_access"):
        assert (out.parent / "datasheet" / f"{name}.png").read_bytes()[:4] == b"\x89PNG"
        assert f"](datasheet/{name}.png)" in text


def test_a_waveform_run_that_fails_writes_nothing(tmp_path, monkeypatch):
    def broken(*arguments, **options):
        raise batch.BatchError("ngspice failed")

    monkeypatch.setattr(batch, "run", broken)
    out = tmp_path / "doc" / "datasheet.md"
    assert cli.main(_arguments(tmp_path, out=out)) == cli.EXIT_FAILED
    assert not out.parent.exists()
