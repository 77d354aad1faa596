# ---------------------------------------------------------------------------
# test_libchar.py  Tile characterisation decks and their figures
# ---------------------------------------------------------------------------

import math
import re
import shutil

import pytest

from alybitsizer import batch, libchar
from alybitsizer.layout.array import TILE

SUPPLY = 1.2
TT = batch.Corner("tt", "tt", 27, SUPPLY)


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def _edges(line):
    """(time, level) of each completed ramp of a PWL line, at its midpoint."""
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(body[i].rstrip("n")), 0 if body[i + 1] == "0" else 1)
              for i in range(0, len(body), 2)]
    return [((points[i][0] + points[i + 1][0]) / 2, points[i + 1][1])
            for i in range(1, len(points) - 1, 2)]


def test_pwl_puts_each_edge_midpoint_at_its_time():
    line = libchar.pwl("vx", "x", 0, [(3.0, 1), (5.5, 0)])
    assert _edges(line) == [(3.0, 1), (5.5, 0)]


def test_pwl_refuses_edges_that_overlap():
    with pytest.raises(libchar.CharError, match="overlaps"):
        libchar.pwl("vx", "x", 0, [(3.0, 1), (3.05, 0)])


def test_pwl_skips_an_edge_to_the_level_it_holds():
    assert _edges(libchar.pwl("vx", "x", 1, [(3.0, 1), (4.0, 0)])) == [(4.0, 0)]


# ---------------------------------------------------------------------------
# Write grids
# ---------------------------------------------------------------------------

def _sources(text):
    return {line.split()[0]: _edges(line) for line in text.splitlines() if "pwl(" in line}


@pytest.mark.parametrize("search", libchar.SEARCHES, ids=lambda search: search.kind)
def test_every_cell_sees_its_own_offset(search):
    """The offset of each cell, taken back from the deck's edges."""
    text, offsets = libchar.write_deck(search, SUPPLY)
    sources = _sources(text)
    for (row, column), offset in offsets.items():
        (rise, _), (fall, _) = sources[f"vw{row}"]
        din = sources[f"vdin{column}"]
        if search.kind == "setup":
            seen = fall - din[0][0]
        elif search.kind == "hold":
            seen = din[1][0] - fall
        else:
            seen = fall - rise
        assert seen == pytest.approx(offset, abs=1e-3), (row, column)


@pytest.mark.parametrize("search", libchar.SEARCHES[:2], ids=lambda search: search.kind)
def test_each_edge_tests_32_different_offsets(search):
    offsets = libchar.write_grid(search)
    for parity in (0, 1):
        values = {round(offset, 6) for (row, column), offset in offsets.items()
                  if column % 2 == parity}
        assert len(values) == TILE * TILE // 2
        assert min(values) == pytest.approx(search.low)
        assert max(values) == pytest.approx(search.high)


@pytest.mark.parametrize("kind", ["setup", "hold", "width"])
def test_every_cell_of_a_verify_run_sees_its_edge_value(kind):
    values = {"rise": 0.31, "fall": 0.23} if kind != "hold" else {"rise": -0.2, "fall": -0.26}
    if kind == "width":
        values = {"rise": 0.31, "fall": 0.31}
    text, cells = libchar.verify_deck(kind, values, SUPPLY)
    sources = _sources(text)
    assert len(cells) == TILE * TILE
    for (row, column), edge in cells.items():
        (rise, _), (fall, _) = sources[f"vw{row}"]
        din = sources[f"vdin{column}"]
        # A setup or hold is named by the DIN edge that it moves, a width by
        # the bit that it writes
        moved = {"setup": lambda: din[0][1], "hold": lambda: din[1][1],
                 "width": lambda: 1 - column % 2}[kind]()
        assert edge == ("rise" if moved else "fall")
        seen = {"setup": lambda: fall - din[0][0], "hold": lambda: din[1][0] - fall,
                "width": lambda: fall - rise}[kind]()
        assert seen == pytest.approx(values[edge], abs=1e-3)


def test_complements_move_against_their_lines():
    text, _ = libchar.write_deck(libchar.SEARCHES[0], SUPPLY)
    sources = _sources(text)
    for row in range(TILE):
        assert [level for _, level in sources[f"vw{row}"]] == [1, 0]
        assert [level for _, level in sources[f"vwb{row}"]] == [0, 1]
        assert [at for at, _ in sources[f"vw{row}"]] == [at for at, _ in sources[f"vwb{row}"]]


def test_write_deck_refuses_an_unknown_kind():
    with pytest.raises(libchar.CharError, match="no such constraint"):
        libchar.write_deck(libchar.Search("recovery", 0.0, 1.0), SUPPLY)


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("results, least", [
    ([(0.1, False), (0.2, True), (0.3, True)], 0.2),
    ([(0.3, True), (0.2, True), (0.1, False)], 0.2),
    ([(0.1, True), (0.2, False), (0.3, True)], 0.3),
    ([(0.3, True), (0.2, False), (0.1, True)], 0.3),
    ([(0.1, True), (0.2, True)], 0.1),
    ([(0.1, True), (0.2, False)], None),
])
def test_boundary_is_the_least_offset_with_every_larger_passing(results, least):
    assert libchar.boundary(results) == least


def test_boundary_of_nothing_fails():
    with pytest.raises(libchar.CharError):
        libchar.boundary([])


@pytest.mark.parametrize("kind, even", [("setup", "rise"), ("width", "rise"), ("hold", "fall")])
def test_each_edge_is_judged_from_the_columns_that_move_din_so(kind, even):
    """Even columns write a 1: DIN rises ahead of W falling for a setup and
    falls after it for a hold."""
    offsets = {(0, 0): 0.1, (0, 1): 0.2}
    results = libchar.judge_write(libchar.Search(kind, 0.0, 1.0), offsets,
                                  {(0, 0): 1, (0, 1): 1})
    odd = "fall" if even == "rise" else "rise"
    assert results == {even: [(0.1, True)], odd: [(0.2, False)]}


@pytest.mark.parametrize("kind, bit, edge", [
    ("setup", 1, "rise"), ("setup", 0, "fall"), ("hold", 1, "fall"), ("hold", 0, "rise"),
    ("width", 1, "rise"), ("width", 0, "fall"),
])
def test_a_constraint_is_named_by_the_din_edge_that_it_moves(kind, bit, edge):
    assert libchar.edge_of(kind, bit) == edge


@pytest.mark.parametrize("kind, bit", [("recovery", 1), ("hold", 2), ("setup", None)])
def test_edge_of_refuses_another_kind_or_bit(kind, bit):
    with pytest.raises(libchar.CharError, match="no edge"):
        libchar.edge_of(kind, bit)


def test_a_read_word_differs_between_neighbouring_columns():
    for bit in (0, 1):
        values = libchar.word(bit)
        assert values[0] == bit and sorted(values) == list(range(TILE))
        assert all(values[column] != values[column + 1] for column in range(TILE - 1))


def _read_figures(delays, held=None):
    """Figures of a read of word(1), delays in ns by column."""
    figures = {}
    for column, delay in delays.items():
        bit = libchar.word(1)[column]
        figures.update({f"delay{column}": delay * 1e-9, f"slew{column}": 2 * delay * 1e-9,
                        f"left{column}": -0.1 if bit else 1.3,
                        f"held{column}": SUPPLY * (1 - bit)})
    figures.update(held or {})
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_column_of_each_edge_is_taken(order):
    delays = dict(zip(range(4), [4.0, 2.5, 4.3, 2.7][::order]))
    found = libchar.slowest(_read_figures(delays), {c: libchar.word(1)[c] for c in delays},
                            "tt")
    rise = max(delays[0], delays[2])
    fall = max(delays[1], delays[3])
    assert found["rise"] == (pytest.approx(rise), pytest.approx(2 * rise), -0.1)
    assert found["fall"] == (pytest.approx(fall), pytest.approx(2 * fall), 1.3)


def test_a_read_needs_every_figure_and_a_settled_read_before():
    values = {0: 1, 1: 0}
    figures = _read_figures({0: 4.0, 1: 2.5})
    for name in ("delay1", "slew0", "left1"):
        broken = {key: value for key, value in figures.items() if key != name}
        with pytest.raises(libchar.CharError, match=f"no {name}"):
            libchar.slowest(broken, values, "tt")
    with pytest.raises(libchar.CharError, match="no held0"):
        libchar.settled({key: value for key, value in figures.items() if key != "held0"},
                        values, SUPPLY, "tt")
    # DOUT 1% of vdd off its rail when the read before ended passes, past it fails
    for held, ok in ((SUPPLY - 0.011, True), (SUPPLY - 0.013, False)):
        unsettled = _read_figures({0: 4.0, 1: 2.5}, {"held1": held})
        if ok:
            libchar.settled(unsettled, values, SUPPLY, "tt")
        else:
            with pytest.raises(libchar.CharError, match="not yet at its rail"):
                libchar.settled(unsettled, values, SUPPLY, "tt")
    with pytest.raises(libchar.CharError, match="no column read a 0"):
        libchar.slowest(_read_figures({0: 4.0}), {0: 1}, "tt")


@pytest.mark.parametrize("loads, columns", [
    ({column: 5 for column in range(8)}, [1, 2, 3, 4, 5, 6]),
    ({column: 5 if column < 4 else 7 for column in range(8)}, [1, 2, 5, 6]),
    ({column: 7 if column < 4 else 5 for column in range(8)}, [1, 2, 5, 6]),
    ({column: column for column in range(8)}, []),
])
def test_a_column_is_judged_only_between_two_of_its_own_load(loads, columns):
    assert libchar.judged(loads) == columns


def test_read_tables_follow_the_order_of_the_loads():
    points = {load: {"rise": (load / 10, load / 5, -0.1), "fall": (load / 20, load / 10, 1.3)}
              for load in reversed(libchar.LOADS_FF)}
    table = libchar.read_table(points)
    assert table["rise"]["delay_ns"] == [load / 10 for load in libchar.LOADS_FF]
    assert table["fall"]["transition_ns"] == [load / 10 for load in libchar.LOADS_FF]
    assert table["rise"]["start_v"] == [-0.1] * len(libchar.LOADS_FF)
    with pytest.raises(KeyError):
        libchar.read_table({5: points[5]})


@pytest.mark.parametrize("kind", ["setup", "hold", "width"])
@pytest.mark.parametrize("failing_column", [None, 0, 1])
def test_a_verify_run_raises_only_the_edge_of_a_cell_that_lost_its_bit(
        tmp_path, kind, failing_column):
    """Even columns write a 1 and odd columns a 0 in every kind; the value
    raised is the one of the failing cell's edge."""
    job = libchar.Corner(TT, tmp_path / "none.spice", tmp_path)
    runs = []

    def run(name, text):
        runs.append(name)
        levels = {f"q_{row}_{column}": float(1 - column % 2)
                  for row in range(TILE) for column in range(TILE)}
        if len(runs) == 1 and failing_column is not None:
            levels[f"q_3_{failing_column}"] = float(failing_column % 2)
        return levels

    job._run = run
    values = {"rise": -0.2, "fall": -0.3} if kind == "hold" else {"rise": 0.3, "fall": 0.2}
    if kind == "width":
        values = {"rise": 0.3, "fall": 0.3}
    found = job._verify(kind, values, 0.01)
    if failing_column is None:
        assert found == values and len(runs) == 1
        return
    raised = libchar.edge_of(kind, 1 - failing_column % 2)
    assert len(runs) == 2
    for edge, value in values.items():
        step = 0.01 if edge == raised or kind == "width" else 0.0
        assert found[edge] == pytest.approx(value + step)


def test_levels_refuse_a_missing_or_garbled_level():
    with pytest.raises(libchar.CharError, match="no level"):
        libchar.levels({"q_0_0": 1.0}, [(0, 0), (0, 1)])
    with pytest.raises(libchar.CharError, match="not a level"):
        libchar.levels({"q_0_0": 0.5}, [(0, 0)])


def test_measure_lines_are_read_with_their_trailing_times():
    log = ("delay3              =  1.061066e-08 targ=  1.166066e-08 trig=  1.050000e-09\n"
           "q_0_0 = 1.000000e+00\n"
           "Warning: delay4 = failed\n")
    assert libchar.figures_of(log) == {"delay3": 1.061066e-08, "q_0_0": 1.0}


def test_a_gap_run_holds_at_most_one_test_a_row():
    with pytest.raises(libchar.CharError, match="at most"):
        libchar.gap_deck(SUPPLY, gaps=tuple(range(TILE + 1)))


# ---------------------------------------------------------------------------
# Measures against hand figures, on a stand-in for the tile
# ---------------------------------------------------------------------------
# Each DOUT is joined to the Q of the row read by a switch of RON when its
# R is past half of vdd, each Q holds its level on a large capacitor, each
# pin carries a known capacitor and the supply a known resistor. Where a
# row is read before, its Q is joined the same way, and a capacitor of
# KICK_FF from its R (columns of word(1) that read a 1) or RB (those that
# read a 0) moves DOUT away from the bit to come when that read ends, as
# MNR's channel charge does.

RON = 100e3
KICK_FF = 0.7
PIN_FF = {"din": 10, "w": 20, "wb": 30, "r": 40, "rb": 50}
SUPPLY_OHMS = 1.2e6


def _stand_in(path, row=0, before=None):
    from alybitsizer.layout.array import array_ports
    ports = array_ports(TILE, TILE)
    lines = [f".subckt sram10t_8x8 {' '.join(ports)}", ".model closer sw vt=0.6 vh=0 "
             f"ron={RON:g} roff=1e15"]
    for r in range(TILE):
        for column in range(TILE):
            lines += [f"cq{r}_{column} xcell_{r}_{column}_q 0 1u",
                      f"cqb{r}_{column} xcell_{r}_{column}_qb 0 1u"]
    for column in range(TILE):
        lines += [f"cdin{column} DIN{column} 0 {PIN_FF['din']}f",
                  f"sread{column} xcell_{row}_{column}_q DOUT{column} R{row} 0 closer"]
        if before is not None:
            kicker = f"R{before}" if libchar.word(1)[column] else f"RB{before}"
            lines += [f"sbefore{column} xcell_{before}_{column}_q DOUT{column} R{before} 0 "
                      "closer",
                      f"ckick{column} {kicker} DOUT{column} {KICK_FF}f"]
    for r in range(TILE):
        for pin in ("w", "wb", "r", "rb"):
            lines.append(f"c{pin}{r} {pin.upper()}{r} 0 {PIN_FF[pin]}f")
    lines += [f"rsupply VDD VSS {SUPPLY_OHMS:g}", ".ends"]
    path.write_text("* stand-in for the 8x8 tile\n" + "\n".join(lines) + "\n")
    return path


def kicked(load_ff, bit, vdd=SUPPLY):
    """Start level in V, and delay and transition in ns, of an RC read of
    bit from the level that the kick of the read before leaves."""
    load = (load_ff + KICK_FF) * 1e-15
    share = KICK_FF * 1e-15 / load
    left = -vdd * share if bit else vdd * (1 + share)
    target = vdd if bit else 0.0
    tau = RON * load * 1e9
    return left, tau * math.log((target - left) / (target - vdd / 2)), tau * math.log(9)


def test_read_delay_and_transition_against_hand(tmp_path):
    assert shutil.which("ngspice")
    netlist = _stand_in(tmp_path / "stand_in.spice")
    job = libchar.Corner(TT, netlist, tmp_path / "runs")
    loads = {0: 20, 1: 50}
    figures = job._run("read", libchar.read_deck({0: 1, 1: 0}, loads, SUPPLY, row=0))
    for column, load in loads.items():
        tau = RON * load * 1e-15
        # The switch closes as R0 crosses half of vdd, where the delay starts
        assert figures[f"delay{column}"] == pytest.approx(tau * math.log(2), rel=0.02)
        assert figures[f"slew{column}"] == pytest.approx(tau * math.log(9), rel=0.02)


def test_a_read_is_timed_from_the_level_that_the_read_before_left(tmp_path):
    """Row 1 is read first, and the kick of its R falling leaves DOUT past
    the rail that it read, where row 0's read starts."""
    netlist = _stand_in(tmp_path / "stand_in.spice", row=0, before=1)
    job = libchar.Corner(TT, netlist, tmp_path / "runs")
    loads = {0: 20, 1: 50}
    figures = job._run("read", libchar.read_deck({0: 1, 1: 0}, loads, SUPPLY, row=0,
                                                 before=1))
    for column, load in loads.items():
        left, delay, transition = kicked(load, 1 - column)
        assert figures[f"left{column}"] == pytest.approx(left, abs=0.003)
        assert figures[f"delay{column}"] == pytest.approx(delay * 1e-9, rel=0.02)
        assert figures[f"slew{column}"] == pytest.approx(transition * 1e-9, rel=0.02)
    libchar.settled(figures, {0: 1, 1: 0}, SUPPLY, "stand-in")


def test_a_read_deck_needs_two_rows_and_a_value_for_each_load():
    with pytest.raises(libchar.CharError, match="two rows"):
        libchar.read_deck(1, {0: 5}, SUPPLY, row=3, before=3)
    with pytest.raises(libchar.CharError, match="two rows"):
        libchar.read_deck(1, {0: 5}, SUPPLY, row=3, before=TILE)
    with pytest.raises(libchar.CharError, match="a value for each"):
        libchar.read_deck({0: 1}, {0: 5, 1: 5}, SUPPLY)


def test_the_read_before_ends_half_a_nanosecond_ahead_of_the_read():
    text = libchar.read_deck(1, {0: 50}, SUPPLY, row=5, before=4)
    sources = _sources(text)
    (first_on, _), (first_off, _) = sources["vr4"]
    assert [level for _, level in sources["vr4"]] == [1, 0]
    assert sources["vr5"] == [(pytest.approx(first_off + libchar.READ_GAP), 1)]
    assert first_off - first_on == pytest.approx(libchar.first_read(50))
    assert sources["vrb5"][0][1] == 0 and sources["vrb4"][0][1] == 0
    assert all(sources[f"vr{row}"] == [] for row in range(TILE) if row not in (4, 5))


def test_pin_capacitance_and_leakage_against_hand(tmp_path):
    assert shutil.which("ngspice")
    netlist = _stand_in(tmp_path / "stand_in.spice")
    job = libchar.Corner(TT, netlist, tmp_path / "runs")
    capacitance, leakage = job.static(column=3, row=4)
    for pin, farads in PIN_FF.items():
        assert capacitance[pin.upper()] == pytest.approx(farads / 1000, rel=0.02)
    assert leakage == pytest.approx(SUPPLY ** 2 / SUPPLY_OHMS * 1e9, rel=0.01)


def test_every_load_is_read_once_among_the_tasks():
    reads = [task for task in libchar.TASKS if task.startswith("read_")]
    assert sorted(int(task.removeprefix("read_")) for task in reads) == list(libchar.LOADS_FF)
    assert {"setup", "hold", "width", "gap", "static"} <= set(libchar.TASKS)
