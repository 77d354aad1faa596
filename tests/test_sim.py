# ---------------------------------------------------------------------------
# test_sim.py  Bench runs of candidate sizes
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from alybitsizer import sim, sizes

SIZES = "design/sram10t.sizes.yaml"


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
    found = sim.benches("signoff/sram10t.toml")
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
