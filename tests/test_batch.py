# ---------------------------------------------------------------------------
# test_batch.py  Kit choice and mismatch samples of batch runs
# ---------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from alybitsizer import batch, kit, snm
from conftest import ROOT

TT = batch.Corner("tt", "tt", 27.0, 1.2)
TT_LOW = batch.Corner("tt", "tt", 27.0, 0.9)


def _deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nvvdd vdd 0 {vdd}\nrload vdd 0 1k\n"
                    ".control\nop\nlet current = -i(vvdd) * 1e6\nprint current\n.endc\n.end\n")
    return deck


# ---------------------------------------------------------------------------
# Kit choice
# ---------------------------------------------------------------------------

def test_unknown_kit_fails_on_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(batch.BatchError) as error:
        batch.run(_deck(tmp_path), [], TT, tmp_path / "run")
    message = str(error.value)
    assert "nokit" in message and "\n" not in message
    assert not (tmp_path / "run" / "run.sp").exists()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(batch.BatchError, match="PDK_ROOT"):
        batch.library()


def test_kit_defaults_to_sky130a(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert kit.name() == "sky130A"
    assert batch.library().parts[-4:] == ("sky130A", "libs.tech", "combined",
                                          "sky130.lib.spice")


# ---------------------------------------------------------------------------
# Model lines
# ---------------------------------------------------------------------------

def test_nominal_deck_keeps_its_header(tmp_path):
    batch.run(_deck(tmp_path), [], TT, tmp_path / "run")
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[:4] == ["* deck.sp at tt", f".lib {batch.library()} tt",
                         ".temp 27.0", ".param vdd=1.2"]
    assert not any("seed" in line or "_mm" in line for line in lines)


def test_seed_selects_the_mismatch_section():
    assert batch.models("sf", 18) == [f".lib {batch.library()} sf_mm", ".option seed=18"]


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "1"])
def test_bad_seed_is_refused(seed):
    with pytest.raises(batch.BatchError, match="seed"):
        batch.models("tt", seed)


def test_unknown_process_with_seed_fails():
    with pytest.raises(batch.BatchError, match="no such process"):
        batch.models("nokit", 1)


# ---------------------------------------------------------------------------
# Mismatch samples of the hold bench
# ---------------------------------------------------------------------------

def _hold_snm(schematic_netlist, folder, seed):
    batch.run(ROOT / "benches" / "hold.sp", [schematic_netlist], TT_LOW, folder,
              {"dout_load": "50f"}, seed=seed)
    return snm.snm(snm.read_wrdata(folder / "hold_forward.txt"),
                   snm.read_wrdata(folder / "hold_backward.txt")).snm_v


def test_seed_repeats_and_differs(schematic_netlist, tmp_path):
    seeds = {"first": 1, "again": 1, "other": 2, "nominal": None}
    with ThreadPoolExecutor(max_workers=4) as pool:
        found = dict(zip(seeds, pool.map(
            lambda name: _hold_snm(schematic_netlist, tmp_path / name, seeds[name]), seeds)))
    assert found["first"] == found["again"]
    assert abs(found["first"] - found["other"]) > 1e-3
    assert found["nominal"] not in (found["first"], found["other"])
