# ---------------------------------------------------------------------------
# test_sim.py  Bench runs of candidate sizes
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from alybitsizer import sim, sizes
from conftest import COMMITTED_SIZES, ROOT

SIZES = COMMITTED_SIZES
CONFIG = ROOT / "signoff" / "sram10t.toml"
FULL = ROOT / "signoff" / "sram10t_full.toml"


@pytest.fixture(scope="module")
def devices():
    return sizes.load(SIZES).devices


def test_sizes_text_reads_back(devices):
    changed = dict(devices)
    changed["MNR"] = dataclasses.replace(changed["MNR"], w=1.23, l=0.77)
    text = sim.render_sizes(changed, ["a header line"])
    back = sizes.parse(text)
    assert back["MNR"].w == 1.23 and back["MNR"].l == 0.77
    assert all(back[name] == changed[name] for name in sizes.DEVICE_NAMES)
    assert "# a header line" in text


def test_off_grid_size_is_refused(devices):
    changed = dict(devices)
    changed["MN1"] = dataclasses.replace(changed["MN1"], w=0.425)
    with pytest.raises((sim.SimError, sizes.SizesError)):
        sim.render_sizes(changed, [])


def test_figures_are_parsed():
    text = "snm_mv = 401.5\n* lobes 401.5 420.0\nt90_ns = 4.2e-01\nflips = nan\nsome text\n"
    assert sim.parse_figures(text) == {"snm_mv": 401.5, "t90_ns": 0.42}


def test_benches_of_the_configuration():
    found = sim.benches(CONFIG, ROOT)
    assert [bench.name for bench in found][0] == "hold"
    assert found[0].post and found[0].deck.is_file()


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(sim.SimError, match="not found"):
        sim.benches(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[bench]\nname = ")
    with pytest.raises(sim.SimError, match="does not parse"):
        sim.benches(path)


def test_bench_with_missing_deck_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('[[bench]]\nname = "read"\ndeck = "benches/none.sp"\n')
    with pytest.raises(sim.SimError, match="not found"):
        sim.benches(path)


# ---------------------------------------------------------------------------
# Batch runs
# ---------------------------------------------------------------------------

def test_missing_vector_fails_the_run(tmp_path):
    from alybitsizer import batch

    deck = tmp_path / "deck.sp"
    deck.write_text("* missing vector\nvvdd vdd 0 {vdd}\nrload vdd 0 1k\n"
                    ".control\nop\nlet twice = 2 * nothing\nprint twice\n.endc\n.end\n")
    corner = batch.Corner("tt", "tt", 27, 1.2)
    with pytest.raises(batch.BatchError):
        batch.run(deck, [], corner, tmp_path / "run")


def test_params_are_placed_ahead_of_the_deck(tmp_path):
    from alybitsizer import batch

    deck = tmp_path / "deck.sp"
    deck.write_text("* params\nvvdd vdd 0 {vdd}\nrload vdd 0 {load}\n"
                    ".control\nop\nlet current = -i(vvdd) * 1e6\nprint current\n.endc\n.end\n")
    corner = batch.Corner("tt", "tt", 27, 1.2)
    log = batch.run(deck, [], corner, tmp_path / "run", {"load": "2k"})
    assert sim.parse_figures(log)["current"] == pytest.approx(600.0)


def test_unknown_process_fails(tmp_path):
    from alybitsizer import batch

    with pytest.raises(batch.BatchError, match="no such process"):
        batch.run(tmp_path / "deck.sp", [], batch.Corner("x", "nokit", 27, 1.2), tmp_path)


def test_full_configuration_repeats_the_benches_and_rows():
    ci = sim.benches(CONFIG, ROOT)
    full = sim.benches(FULL, ROOT)
    assert ci == full
    assert [row.name for row in sim.config_rows(CONFIG)] == \
        [row.name for row in sim.config_rows(FULL)]


def test_project_rows_are_read():
    rows = {row.name: row for row in sim.config_rows(CONFIG)}
    assert rows["read_after_write"].max == 0
    assert rows["read_no_flip_mc"].samples == 40


def _failing_measure_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* failing measure\nvvdd vdd 0 pwl(0 0 1n {vdd})\nrload vdd 0 1k\n"
                    ".control\ntran 10p 2n\nmeas tran never when v(vdd)=5 rise=1\n"
                    "let twice = 2 * never\nprint twice\nlet fine = 1\nprint fine\n.endc\n.end\n")
    return deck


def test_measure_listed_in_may_fail_leaves_the_figure_missing(tmp_path):
    from alybitsizer import batch

    corner = batch.Corner("tt", "tt", 27, 1.2)
    log = batch.run(_failing_measure_deck(tmp_path), [], corner, tmp_path / "run", may_fail=("never",))
    figures = sim.parse_figures(log)
    assert "twice" not in figures and figures["fine"] == 1


def test_measure_not_listed_fails_the_run(tmp_path):
    from alybitsizer import batch

    corner = batch.Corner("tt", "tt", 27, 1.2)
    with pytest.raises(batch.BatchError):
        batch.run(_failing_measure_deck(tmp_path), [], corner, tmp_path / "run", may_fail=("other",))
