# ---------------------------------------------------------------------------
# test_retention.py  Retention voltage from a supply sweep
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from alybitsizer import retention

POINTS = 121


def step_inverter(vin, vdd, switch):
    return np.where(vin < switch, vdd, 0.0)


def write_pair(folder, index, vdd, switch_one, switch_two):
    # Ideal step inverters give two lobes, and inverters of gain 0.5 cross
    # once at vdd/2 with no lobe beside it
    vin = np.linspace(0.0, vdd, POINTS)
    for name, switch in (("forward", switch_one), ("backward", switch_two)):
        if switch is None:
            vout = 0.5 * vdd + 0.5 * (0.5 * vdd - vin)
        else:
            vout = step_inverter(vin, vdd, switch)
        lines = [f" {a:.8e}  {b:.8e} " for a, b in zip(vin, vout)]
        (folder / f"retention_{index}_{name}.txt").write_text("\n".join(lines) + "\n")


def sweep(folder, supplies, collapse_below):
    for index, vdd in enumerate(supplies):
        if vdd < collapse_below:
            write_pair(folder, index, vdd, None, None)
        else:
            write_pair(folder, index, vdd, 0.4 * vdd, 0.6 * vdd)


def test_lowest_supply_with_two_lobes(tmp_path):
    supplies = [round(1.2 - 0.01 * k, 2) for k in range(100)]
    sweep(tmp_path, supplies, 0.305)
    assert retention.retention(retention.butterflies(tmp_path)) == pytest.approx((0.31, 0.30))


def test_collapse_just_below_the_top(tmp_path):
    sweep(tmp_path, [1.2, 1.19, 1.18], 1.195)
    assert retention.retention(retention.butterflies(tmp_path)) == pytest.approx((1.2, 1.19))


def test_sweep_that_never_collapses_fails(tmp_path):
    sweep(tmp_path, [1.2, 1.19, 1.18], 0.0)
    with pytest.raises(retention.RetentionError, match="never collapses"):
        retention.retention(retention.butterflies(tmp_path))


def test_sweep_that_never_shows_two_lobes_fails(tmp_path):
    sweep(tmp_path, [1.2, 1.19, 1.18], 2.0)
    with pytest.raises(retention.RetentionError, match="never shows two"):
        retention.retention(retention.butterflies(tmp_path))


@pytest.mark.parametrize("order", [1, -1])
def test_order_of_the_steps_does_not_matter(tmp_path, order):
    supplies = [round(1.2 - 0.01 * k, 2) for k in range(10)]
    sweep(tmp_path, supplies, 1.145)
    steps = retention.butterflies(tmp_path)[::order]
    assert retention.retention(steps) == pytest.approx((1.15, 1.14))


def test_missing_files_fail(tmp_path):
    with pytest.raises(retention.RetentionError, match="no retention_0_forward"):
        retention.butterflies(tmp_path)


def test_garbled_file_fails(tmp_path):
    sweep(tmp_path, [1.2, 1.19], 1.195)
    (tmp_path / "retention_1_backward.txt").write_text("not a number\n")
    with pytest.raises(retention.RetentionError, match="supply step 1"):
        retention.butterflies(tmp_path)


def test_missing_half_of_a_pair_fails(tmp_path):
    sweep(tmp_path, [1.2, 1.19], 1.195)
    (tmp_path / "retention_1_backward.txt").unlink()
    with pytest.raises(retention.RetentionError):
        retention.butterflies(tmp_path)


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    sweep(tmp_path, [round(1.2 - 0.01 * k, 2) for k in range(5)], 1.165)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main(["drv_mv"]) == 0
    assert "drv_mv = 1170.0" in capsys.readouterr().out
