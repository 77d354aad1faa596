# ---------------------------------------------------------------------------
# test_snm.py  Butterfly SNM extractor, hand cases and refusals
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alybitsizer import snm as snm_module
from alybitsizer.snm import SnmError, read_wrdata, snm

VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 1201)


def step(trip):
    return SWEEP, np.where(SWEEP < trip, VDD, 0.0)


def ramp(trip, gain):
    return SWEEP, np.clip(VDD - gain * (SWEEP - trip), 0.0, VDD)


def mirror(curve):
    vin, vout = curve
    return VDD - vin, VDD - vout


def write_wrdata(path, curve):
    lines = (f" {x:.8e}  {y:.8e} " for x, y in zip(*curve))
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Hand cases
# ---------------------------------------------------------------------------

# Identical steps at trip t leave a t by VDD - t rectangle in each lobe,
# so the square side is min(t, VDD - t).
@pytest.mark.parametrize("trip, expected", [(0.4, 0.400), (0.7, 0.500)])
def test_identical_steps(trip, expected):
    result = snm(step(trip), step(trip))
    assert result.snm_v == pytest.approx(expected, abs=2e-3)
    assert result.lobes == pytest.approx((expected, expected), abs=2e-3)
    assert not result.monostable
    assert result.crossings == 3


# The square runs from B's knee (0, 0.6) to A's slope QB = 1.2 - 4 (Q - 0.3),
# so 0.6 + s = 1.2 - 4 (s - 0.3) and s = 0.36 V in both lobes.
def test_identical_ramps():
    result = snm(ramp(0.3, 4.0), ramp(0.3, 4.0))
    assert result.snm_v == pytest.approx(0.360, abs=1e-3)
    assert result.lobes == pytest.approx((0.360, 0.360), abs=1e-3)


# Steps at 0.4 V and 0.7 V leave lobes of 0.4 V and 0.7 V. Swapping the
# curves or mirroring both about VDD / 2 exchanges the lobes.
def test_smaller_lobe_in_either_order():
    forward, backward = step(0.4), step(0.7)
    cases = [
        ((forward, backward), (0.4, 0.7)),
        ((backward, forward), (0.7, 0.4)),
        ((mirror(forward), mirror(backward)), (0.7, 0.4)),
    ]
    for curves, lobes in cases:
        result = snm(*curves)
        assert result.lobes == pytest.approx(lobes, abs=2e-3)
        assert result.snm_v == pytest.approx(0.4, abs=2e-3)


# Inverter 2 reaches only 4 t - 3.6 V, so curve B starts on the top rail at
# that Q. The lobe of Q = 0 has side (0.45 - (4 t - 3.6)) / 5 and closes
# when B's start passes A's knee at Q = 0.45 V (t = 1.0125 V).
@pytest.mark.parametrize("trip, expected, monostable", [
    (1.00, 0.010, False),
    (1.02, 0.0,   True),
])
def test_lobe_at_the_limit(trip, expected, monostable):
    result = snm(ramp(0.45, 4.0), ramp(trip, 4.0))
    assert result.snm_v == pytest.approx(expected, abs=1e-3)
    assert result.monostable is monostable
    assert result.crossings == (1 if monostable else 3)


def test_one_central_crossing_is_monostable():
    low_gain = SWEEP, VDD / 2 - 0.5 * (SWEEP - VDD / 2)
    result = snm(low_gain, low_gain)
    assert result.snm_v == 0.0
    assert result.lobes == (0.0, 0.0)
    assert result.monostable
    assert result.crossings == 1


# ---------------------------------------------------------------------------
# Refused curves
# ---------------------------------------------------------------------------

def short_sweep():
    vin = np.linspace(0.0, 1.0, 1001)
    return vin, np.where(vin < 0.5, VDD, 0.0)


def with_nan():
    vin, vout = step(0.5)
    vout = vout.copy()
    vout[300] = np.nan
    return vin, vout


def shuffled():
    vin, vout = step(0.5)
    order = np.r_[np.arange(100, 200), np.arange(100), np.arange(200, vin.size)]
    return vin[order], vout[order]


@pytest.mark.parametrize("curve, message", [
    (short_sweep(),                        "not 0 V to 1.2 V"),
    ((SWEEP[::200], step(0.5)[1][::200]),  "at least 10"),
    (with_nan(),                           "not finite"),
    (shuffled(),                           "not monotonic"),
    ((SWEEP, SWEEP),                       "not an inverter"),
])
def test_bad_curve_fails(curve, message):
    with pytest.raises(SnmError, match=message):
        snm(step(0.5), curve)
    assert issubclass(SnmError, ValueError)


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def test_first_vector_is_read(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0.0  1.2  0.0  5.0\n 0.6  0.6  0.6  6.0\n 1.2  0.0  1.2  7.0\n")
    vin, vout = read_wrdata(path)
    assert vin.tolist() == [0.0, 0.6, 1.2]
    assert vout.tolist() == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("text, message", [
    (None,                      "not found"),
    ("",                        "empty"),
    ("0.0 1.2\n0.1 abc\n",      "line 2"),
    ("0.0 1.2\n0.1 1.2 0.1\n",  "line 2"),
])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SnmError, match=message) as caught:
        read_wrdata(path)
    assert str(path) in str(caught.value)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_snm(folder, *args):
    # The child imports the same source tree as this test, also in a copy
    env = dict(os.environ, SIGNOFF_DIR=str(folder),
               PYTHONPATH=str(Path(snm_module.__file__).parents[1]))
    return subprocess.run([sys.executable, "-m", "alybitsizer.snm", *args],
                          env=env, cwd="/", capture_output=True, text=True)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "forward.txt", step(0.4))
    write_wrdata(tmp_path / "backward.txt", step(0.7))
    done = run_snm(tmp_path, "snm_mv", "forward.txt", "backward.txt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("* lobes ")
    assert [float(side) for side in lines[0].split()[2:]] == pytest.approx([400, 700], abs=2)
    name, value = lines[1].split(" = ")
    assert name == "snm_mv" and float(value) == pytest.approx(400, abs=2)
    assert lines[2] == "monostable = 0"


@pytest.mark.parametrize("second, figure, monostable", [
    ((step(0.3), step(0.3)),             300.0, "0"),
    (((SWEEP, 0.9 - 0.5 * SWEEP),) * 2,  0.0,   "1"),
])
def test_command_line_two_pairs(tmp_path, second, figure, monostable):
    curves = [step(0.4), step(0.7), *second]
    names = [write_wrdata(tmp_path / f"curve{index}.txt", curve).name
             for index, curve in enumerate(curves)]
    done = run_snm(tmp_path, "snm_mv", *names)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line[:8] for line in lines[:2]] == ["* lobes "] * 2
    name, value = lines[2].split(" = ")
    assert name == "snm_mv" and float(value) == pytest.approx(figure, abs=2)
    assert lines[3:] == [f"monostable = {monostable}"]


def test_command_line_missing_file(tmp_path):
    write_wrdata(tmp_path / "forward.txt", step(0.4))
    done = run_snm(tmp_path, "snm_mv", "forward.txt", "backward.txt")
    assert done.returncode != 0
    assert "backward.txt" in done.stderr
    assert "snm_mv" not in done.stdout
