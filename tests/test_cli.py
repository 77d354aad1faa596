# ---------------------------------------------------------------------------
# test_cli.py  Command line and its exit codes
# ---------------------------------------------------------------------------

import pytest

from alybitsizer import cli
from conftest import COMMITTED_SIZES


def test_check_sizes_accepts_committed_file(capsys):
    assert cli.main(["check-sizes", str(COMMITTED_SIZES)]) == 0
    assert "ok" in capsys.readouterr().out


def test_check_sizes_refuses_bad_file(capsys, write_yaml, valid_sizes):
    valid_sizes["devices"]["MNW"]["w"] = 0.41
    assert cli.main(["check-sizes", str(write_yaml(valid_sizes))]) == 2
    error = capsys.readouterr().err
    assert "MNW" in error and "w" in error


def test_check_sizes_refuses_nanometres(capsys, write_yaml, valid_sizes):
    valid_sizes["devices"]["MNW"]["w"] = 420
    assert cli.main(["check-sizes", str(write_yaml(valid_sizes))]) == 2
    captured = capsys.readouterr()
    assert "MNW: w: 420 um is over the maximum" in captured.err
    assert "ok" not in captured.out


def test_schematic_writes_views(tmp_path):
    out = tmp_path / "views"
    assert cli.main(["schematic", "--sizes", str(COMMITTED_SIZES), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["sram10t.sch", "sram10t.sym",
                                                           "sram10t_8x8.sch", "sram10t_8x8.sym"]


def test_schematic_without_out_writes_only_into_build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["schematic", "--sizes", str(COMMITTED_SIZES)]) == 0
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    assert written == ["build", "build/xschem", "build/xschem/sram10t.sch",
                       "build/xschem/sram10t.sym", "build/xschem/sram10t_8x8.sch",
                       "build/xschem/sram10t_8x8.sym"]


@pytest.mark.parametrize("change", ["short_length", "missing_file", "garbled"])
def test_schematic_refuses_bad_sizes_and_writes_nothing(
        tmp_path, capsys, write_yaml, valid_sizes, change):
    if change == "short_length":
        valid_sizes["devices"]["MPH"]["l"] = 0.34
        path = write_yaml(valid_sizes)
    elif change == "missing_file":
        path = tmp_path / "absent.yaml"
    else:
        path = write_yaml("devices: [MN1\n")
    out = tmp_path / "views"

    assert cli.main(["schematic", "--sizes", str(path), "--out", str(out)]) == 2
    assert str(path) in capsys.readouterr().err
    assert not out.exists()


def test_schematic_keeps_old_views_on_bad_sizes(tmp_path, write_yaml, valid_sizes):
    out = tmp_path / "views"
    assert cli.main(["schematic", "--sizes", str(COMMITTED_SIZES), "--out", str(out)]) == 0
    before = {path.name: path.read_text() for path in out.iterdir()}

    valid_sizes["devices"]["MN1"]["w"] = 0.425
    assert cli.main(["schematic", "--sizes", str(write_yaml(valid_sizes)),
                     "--out", str(out)]) == 2
    assert {path.name: path.read_text() for path in out.iterdir()} == before


def test_netlist_refuses_missing_schematic(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert cli.main(["netlist", "--schematic", str(tmp_path / "absent.sch"),
                     "--out", str(out)]) == 2
    assert "absent.sch" in capsys.readouterr().err
    assert not out.exists()
