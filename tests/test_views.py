# ---------------------------------------------------------------------------
# test_views.py  Models configuration and the tile's arc check decks
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from alybitsizer import libcheck
from alybitsizer.layout.array import TILE

from test_libchar import _edges

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "signoff" / "sram10t_8x8.toml"
LIMITS = ROOT / "signoff" / "sram10t.limits.toml"

FIGURES = {"setup": {"rise": 0.3, "fall": 0.25}, "hold": {"rise": -0.2, "fall": -0.25},
           "width": 0.35}


def _config():
    return tomllib.loads(MODELS.read_text())


# ---------------------------------------------------------------------------
# Models configuration
# ---------------------------------------------------------------------------

def test_models_corners_are_the_locked_ci_corners():
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    ours = _config()["corner"]
    keys = ("name", "process", "vdd", "temp")
    assert [{key: corner[key] for key in keys} for corner in ours] == \
           [{key: corner[key] for key in keys} for corner in locked]
    for corner in ours:
        assert corner["lib"] == [f"build/liberty/sram10t_8x8_{corner['name']}.lib"]


def test_every_cell_starts_with_q_low():
    start = _config()["library"]["start"]
    assert len(start) == 2 * TILE * TILE
    for row in range(TILE):
        for column in range(TILE):
            assert start[f"xcell_{row}_{column}_q"] == "0"
            assert start[f"xcell_{row}_{column}_qb"] == "vdd"


def test_legal_pairs_every_row_line_with_its_complement():
    legal = _config()["library"]["legal"]
    pairs = re.findall(r"\((\w+) \^ (\w+)\)", legal)
    expected = [(f"{line}{row}", f"{line}B{row}") for row in range(TILE) for line in ("W", "R")]
    assert sorted(pairs) == sorted(expected)


def test_the_fault_patch_of_the_views_exists():
    for fault in _config()["fault"]:
        assert (ROOT / fault["patch"]).is_file()


# ---------------------------------------------------------------------------
# Decks of the arc check
# ---------------------------------------------------------------------------

def test_each_checked_cell_sees_its_published_or_short_value():
    text, plan = libcheck.constraint_deck(FIGURES, 1.2)
    sources = {line.split()[0]: _edges(line) for line in text.splitlines() if "pwl(" in line}
    for (row, column), (kind, edge, offset, at_published, new) in plan.items():
        (rise, _), (fall, _) = sources[f"vw{row}"]
        din = sources[f"vdin{column}"]
        if kind == "setup":
            seen = fall - din[0][0]
            published = FIGURES["setup"][edge]
        elif kind == "hold":
            seen = din[1][0] - fall
            published = FIGURES["hold"][edge]
        else:
            seen = fall - rise
            published = FIGURES["width"]
        expected = published if at_published else libcheck.short_of(published)
        assert seen == pytest.approx(expected, abs=1e-3), (row, column, kind)
        # A setup or hold is named by the DIN edge that it moves, as in
        # Liberty, and a width by the bit that it writes
        if kind == "setup":
            assert edge == ("rise" if din[0][1] else "fall")
        elif kind == "hold":
            assert edge == ("rise" if din[1][1] else "fall")
        else:
            assert edge == ("rise" if new else "fall")


def test_a_hold_of_a_written_one_takes_the_falling_din_edge():
    figures = {**FIGURES, "hold": {"rise": -0.1, "fall": -0.3}}
    text, plan = libcheck.constraint_deck(figures, 1.2)
    sources = {line.split()[0]: _edges(line) for line in text.splitlines() if "pwl(" in line}
    fall = sources["vw0"][1][0]
    held = {new: sources[f"vdin{column}"][1][0] - fall
            for (row, column), (kind, _, _, at, new) in plan.items()
            if kind == "hold" and at and row == 0}
    assert held == {1: pytest.approx(-0.3, abs=1e-3), 0: pytest.approx(-0.1, abs=1e-3)}


def test_checked_cells_start_at_the_other_level():
    text, plan = libcheck.constraint_deck(FIGURES, 1.2)
    for (row, column), (_, _, _, _, new) in plan.items():
        level = 1.2 * (1 - new)
        assert f".ic v(xdut.xcell_{row}_{column}_q)={level:g} " in text


def test_both_edges_of_each_kind_are_checked_at_and_short_of_their_value():
    _, plan = libcheck.constraint_deck(FIGURES, 1.2)
    seen = {(kind, edge, at) for kind, edge, _, at, _ in plan.values()}
    for kind in ("setup", "hold", "width"):
        for edge in ("rise", "fall"):
            for at in (True, False):
                assert (kind, edge, at) in seen
