# ---------------------------------------------------------------------------
# test_pattern.py  Pattern plan, schedule and bench of the 8x8 tile
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alybitsizer import cli, pattern
from alybitsizer.layout import array

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_plan_of_the_tile():
    patterns = pattern.plan()
    names = [p.name for p in patterns]
    assert names[:2] == ["checkerboard", "inverse"]
    assert names[2:] == ["diagonal_ones_0", "diagonal_zeros_4", "diagonal_ones_1", "diagonal_zeros_5",
                         "diagonal_ones_2", "diagonal_zeros_6", "diagonal_ones_3", "diagonal_zeros_7"]
    assert pattern.bits_planned(patterns) == 640
    assert pattern.uncovered_pairs(patterns) == []
    assert pattern.rows_without_gap_read(patterns) == []


def test_fixed_diagonals_leave_pairs_equal():
    fixed = pattern.plan(passes=0) + [
        pattern.Pattern("ones", pattern.diagonal(8, 8, 0, 1), tuple(range(8)), tuple(range(8))),
        pattern.Pattern("zeros", pattern.diagonal(8, 8, 0, 0), tuple(range(8)), tuple(range(8)))]
    missing = pattern.uncovered_pairs(fixed)
    assert len(missing) == 72
    assert (0, 2, 4) in missing


def test_one_pass_short_leaves_rows_or_pairs_uncovered():
    short = pattern.plan(passes=3)
    assert pattern.uncovered_pairs(short) == []
    assert pattern.rows_without_gap_read(short) == [6, 7]
    assert pattern.uncovered_pairs(pattern.plan(passes=2))


def test_diagonals_hold_one_odd_bit_a_row():
    ones = pattern.diagonal(8, 8, 3, 1)
    zeros = pattern.diagonal(8, 8, 3, 0)
    assert all(sum(row) == 1 for row in ones) and all(sum(row) == 7 for row in zeros)
    assert ones[6][1] == 1 and zeros[6][1] == 0


def test_plan_refuses_a_tile_too_small():
    with pytest.raises(pattern.PatternError, match="1x8"):
        pattern.plan(1, 8)


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def _pulses(schedule, lines):
    return sorted((start, stop, row) for row, edges in lines.items() for start, stop in edges)


def test_write_pulses_last_exactly_one_nanosecond():
    schedule = pattern.Schedule(pattern.plan())
    widths = {round(fall - rise, 9) for edges in schedule.w.values() for rise, fall in edges}
    assert widths == {pattern.PULSE} == {1.0}
    assert sum(len(edges) for edges in schedule.w.values()) == 80


def test_reads_follow_writes_by_the_gap_and_never_overlap():
    schedule = pattern.Schedule(pattern.plan())
    writes = _pulses(schedule, schedule.w)
    reads = _pulses(schedule, schedule.r)
    falls = [fall for _, fall, _ in writes]
    gaps = [min(start - fall for fall in falls if fall < start) for start, _, _ in reads]
    assert min(gaps) == pytest.approx(pattern.GAP)
    for (_, stop, _), (start, _, _) in zip(reads, reads[1:]):
        assert start - stop >= pattern.READ_GAP - 1e-9
    for (_, stop, _), (start, _, _) in zip(writes, writes[1:]):
        assert start > stop


def test_each_row_is_read_at_the_gap_after_its_own_write():
    schedule = pattern.Schedule(pattern.plan())
    at_gap = set()
    for read in schedule.reads:
        falls = [fall for _, fall in schedule.w[read.row] if fall < read.start]
        if falls and read.start - max(falls) == pytest.approx(pattern.GAP):
            at_gap.add(read.row)
    assert at_gap == set(range(8))


def test_samples_fall_inside_their_read():
    schedule = pattern.Schedule(pattern.plan())
    for read in schedule.reads:
        assert read.sample - read.start == pytest.approx(pattern.READ)
        edges = [edge for edge in schedule.r[read.row] if edge[0] == read.start]
        assert len(edges) == 1
        assert edges[0][1] - pattern.EDGE == pytest.approx(read.sample)
        assert read.sample in schedule.marks


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_samples_every_planned_bit():
    text = pattern.deck(pattern.plan())
    assert text.startswith("* pattern.sp ")
    assert len(re.findall(r"^let errors = errors \+ \(v\(dout\d\)\[at\] [lg]t (high|low)\)$",
                          text, re.MULTILINE)) == 640
    assert text.count("let bits_read = bits_read + found") == 640
    assert "meas " not in text
    assert "print errors bits_read settle_ns" in text
    assert " m=" not in text
    ports = " ".join(port.lower() for port in array.array_ports(8, 8)).replace(" vss", " 0")
    assert re.search(r"^xdut " + re.escape(ports) + r"\n\+ sram10t_8x8$", text, re.MULTILINE)


def test_committed_bench_is_the_generated_one():
    committed = (ROOT / "benches" / "pattern.sp").read_text()
    assert committed == pattern.deck(pattern.plan())


def test_pattern_command_writes_the_deck(tmp_path, capsys):
    out = tmp_path / "benches" / "pattern.sp"
    assert cli.main(["pattern", "--out", str(out)]) == 0
    assert out.read_text() == pattern.deck(pattern.plan())
    assert "640 bits read" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Comparison in ngspice, on a stand-in for the tile
# ---------------------------------------------------------------------------
# The stand-in holds each Data_Out line at a fixed level, or drives it
# through an RC to each read's expected bit, so that the deck's counts and
# times can be compared with a hand calculation.

SUPPLY = 1.2


def _ngspice(tmp_path, patterns, stand_in, stop=None, max_step=pattern.MAX_STEP, stuck=None):
    deck = pattern.deck(patterns, max_step=max_step)
    if stuck is not None:
        deck = re.sub(rf"^br{stuck} .*\n(\+.*\n)*", f"vr{stuck} r{stuck} 0 {{vdd}}\n", deck, flags=re.MULTILINE)
    if stop is not None:
        deck = re.sub(r"^tran (\S+) \S+ ", rf"tran \1 {stop}n ", deck, flags=re.MULTILINE)
    title, rest = deck.split("\n", 1)
    text = "\n".join([title, f".param vdd={SUPPLY}", ".param dout_load=50f", stand_in, rest])
    path = tmp_path / "pattern.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def _run(tmp_path, patterns, stand_in, **options):
    output = _ngspice(tmp_path, patterns, stand_in, **options)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE))
    return {name: float(figures[name]) for name in ("errors", "bits_read", "settle_ns")}


def _samples(output):
    return [line.split()[1:] for line in output.splitlines() if line.startswith("sample ")]


def _stand_in(rows, columns, body):
    ports = " ".join(array.array_ports(rows, columns))
    return "\n".join([f".subckt {array.array_name(rows, columns)} {ports}", *body, ".ends"])


@pytest.mark.parametrize("level, wrong_when", [
    (0.9 * SUPPLY + 0.01, 0), (0.9 * SUPPLY - 0.01, None),
    (0.1 * SUPPLY - 0.01, 1), (0.1 * SUPPLY + 0.01, None)])
def test_levels_just_past_each_threshold(tmp_path, level, wrong_when):
    assert shutil.which("ngspice")
    patterns = pattern.plan(2, 2)
    body = [f"vd{column} DOUT{column} VSS {level:.4f}" for column in range(2)]
    figures = _run(tmp_path, patterns, _stand_in(2, 2, body))
    bits = [bit for p in patterns for row in p.read_order for bit in p.data[row]]
    expected = len(bits) if wrong_when is None else bits.count(wrong_when)
    assert figures["bits_read"] == len(bits) == pattern.bits_planned(patterns)
    assert figures["errors"] == expected


def test_a_run_cut_short_reads_fewer_bits(tmp_path):
    patterns = pattern.plan(2, 2)
    schedule = pattern.Schedule(patterns)
    stop = schedule.reads[5].sample + 1
    body = [f"vd{column} DOUT{column} VSS 0.6" for column in range(2)]
    figures = _run(tmp_path, patterns, _stand_in(2, 2, body), stop=stop)
    assert figures["bits_read"] == 6 * 2 < pattern.bits_planned(patterns)


def test_a_read_with_another_row_asserted_is_not_counted(tmp_path):
    patterns = pattern.plan(2, 2)
    body = [f"vd{column} DOUT{column} VSS 0.6" for column in range(2)]
    figures = _run(tmp_path, patterns, _stand_in(2, 2, body), stuck=1)
    rows = [row for p in patterns for row in p.read_order]
    assert figures["bits_read"] == 2 * rows.count(1) < pattern.bits_planned(patterns)


def _rc_lines(schedule, kilohms):
    """Each Data_Out line driven through an RC to every read's expected bit."""
    body = []
    for column, resistance in enumerate(kilohms):
        points = ["0 0"]
        for read in schedule.reads:
            level = SUPPLY if read.expected[column] else 0
            points.append(f"{read.start:.2f}n {points[-1].split()[-1]} {read.start + 0.01:.2f}n {level}")
        body.append(f"vs{column} drive{column} VSS pwl({' '.join(points)})")
        body.append(f"rs{column} drive{column} DOUT{column} {resistance}k")
    return body


@pytest.mark.parametrize("resistances", [(200, 400), (400, 200)])
def test_settle_time_of_the_slower_rc_line_against_hand(tmp_path, resistances):
    assert shutil.which("ngspice")
    patterns = pattern.plan(2, 2)
    body = _rc_lines(pattern.Schedule(patterns), resistances)
    figures = _run(tmp_path, patterns, _stand_in(2, 2, body), max_step=0.5)

    # 400 kohm into 50 fF is 20 ns, so the slower line reaches 90% in 20 ln 10 ns
    hand = 20 * math.log(10)
    assert figures["errors"] == 0
    assert figures["settle_ns"] == pytest.approx(hand, abs=0.2)


def test_settle_time_on_the_coarse_step_of_the_bench(tmp_path):
    patterns = pattern.plan(2, 2)
    body = _rc_lines(pattern.Schedule(patterns), (400, 400))
    figures = _run(tmp_path, patterns, _stand_in(2, 2, body))
    assert figures["settle_ns"] == pytest.approx(20 * math.log(10), abs=1.0)


def test_a_line_that_never_settles_counts_the_whole_read(tmp_path):
    patterns = pattern.plan(2, 2)
    body = [f"vd{column} DOUT{column} VSS 0.6" for column in range(2)]
    figures = _run(tmp_path, patterns, _stand_in(2, 2, body))
    assert figures["settle_ns"] == pytest.approx(pattern.READ)
    assert figures["errors"] == figures["bits_read"]


# ---------------------------------------------------------------------------
# Sample lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("level, shown", [
    (0.9 * SUPPLY + 0.01, "1"), (0.9 * SUPPLY - 0.01, "2"),
    (0.1 * SUPPLY - 0.01, "0"), (0.1 * SUPPLY + 0.01, "2")])
def test_sample_lines_give_each_level(tmp_path, level, shown):
    assert shutil.which("ngspice")
    patterns = pattern.plan(2, 2)
    body = [f"vd{column} DOUT{column} VSS {level:.4f}" for column in range(2)]
    samples = _samples(_ngspice(tmp_path, patterns, _stand_in(2, 2, body)))
    reads = pattern.Schedule(patterns).reads
    assert samples == [[read.pattern, str(read.row), shown, shown] for read in reads]


def test_sample_lines_agree_with_the_error_count(tmp_path):
    assert shutil.which("ngspice")
    patterns = pattern.plan(2, 2)
    body = _rc_lines(pattern.Schedule(patterns), (200, 5000))
    output = _ngspice(tmp_path, patterns, _stand_in(2, 2, body))
    samples = _samples(output)
    reads = pattern.Schedule(patterns).reads
    wrong = sum(level != str(bit) for read, sample in zip(reads, samples)
                for level, bit in zip(sample[2:], read.expected))
    errors = float(re.search(r"^errors\s*=\s*(\S+)", output, re.MULTILINE).group(1))
    assert len(samples) == len(reads)
    assert all(sample[2] == str(read.expected[0]) for read, sample in zip(reads, samples))
    assert 0 < wrong == errors


def test_sample_lines_carry_no_figures():
    text = pattern.deck(pattern.plan())
    echoes = re.findall(r"^echo .*$", text, re.MULTILINE)
    assert len(echoes) == 80
    assert all(line.startswith("echo sample ") and "=" not in line for line in echoes)
