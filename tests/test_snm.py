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
from alybitsizer.snm import SnmError, kept_lobes, read_wrdata, snm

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
# Lobe kept by a monostable butterfly
# ---------------------------------------------------------------------------

# With A = ramp(0.45, 4) and B = ramp(t, 4), the square of the Q = 1 lobe
# runs from A's slope to B's vertical at Q = VDD under QB = t, so its side
# is (1.8 + t) / 5 whether or not the lobe of Q = 0 is still open.
@pytest.mark.parametrize("trip, expected", [
    (1.00, (0.010, 0.560)),
    (1.02, (0.0,   0.564)),
])
def test_kept_lobe_beside_the_stable_point(trip, expected):
    forward, backward = ramp(0.45, 4.0), ramp(trip, 4.0)
    cases = [
        ((forward, backward),                 expected),
        ((backward, forward),                 expected[::-1]),
        ((mirror(forward), mirror(backward)), expected[::-1]),
    ]
    for curves, lobes in cases:
        assert kept_lobes(*curves) == pytest.approx(lobes, abs=1e-3)


# Two low-gain lines cross once, at the stable point (Q, QB). The lobe
# beside it counts only while Q and QB lie at least VDD / 2 apart.
def crossing_at(q, qb):
    return ((SWEEP, np.clip(qb + 0.5 * q - 0.5 * SWEEP, 0.0, VDD)),
            (SWEEP, np.clip(q + 0.5 * qb - 0.5 * SWEEP, 0.0, VDD)))


@pytest.mark.parametrize("q, qb, kept", [
    (0.295, 0.905, (True,  False)),
    (0.305, 0.895, (False, False)),
    (0.905, 0.295, (False, True)),
    (0.895, 0.305, (False, False)),
    (0.600, 0.600, (False, False)),
])
def test_kept_lobe_needs_a_held_bit(q, qb, kept):
    forward, backward = crossing_at(q, qb)
    assert snm(forward, backward).monostable
    for side, held in zip(kept_lobes(forward, backward), kept):
        assert side > 0.1 if held else side == 0.0


def test_kept_lobes_of_a_bistable_butterfly():
    forward, backward = step(0.4), step(0.7)
    assert kept_lobes(forward, backward) == snm(forward, backward).lobes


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


def figure_lines(stdout):
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in stdout.splitlines())]


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "hold_forward.txt", step(0.4))
    write_wrdata(tmp_path / "hold_backward.txt", step(0.7))
    done = run_snm(tmp_path, "snm_mv", "hold_forward.txt", "hold_backward.txt")
    assert done.returncode == 0, done.stderr
    lines = figure_lines(done.stdout)
    assert [name for name, _ in lines] == ["hold_lobe0_mv", "hold_lobe1_mv", "snm_mv", "monostable"]
    assert [value for _, value in lines] == pytest.approx([400, 700, 400, 0], abs=2)


@pytest.mark.parametrize("second, lobes, figure, monostable", [
    ((step(0.3), step(0.3)),             (300.0, 300.0), 300.0, 0),
    (((SWEEP, 0.9 - 0.5 * SWEEP),) * 2,  (0.0, 0.0),     0.0,   1),
])
def test_command_line_two_pairs(tmp_path, second, lobes, figure, monostable):
    curves = [step(0.4), step(0.7), *second]
    names = ["high_forward.txt", "high_backward.txt", "low_forward.txt", "low_backward.txt"]
    for name, curve in zip(names, curves):
        write_wrdata(tmp_path / name, curve)
    done = run_snm(tmp_path, "snm_mv", *names)
    assert done.returncode == 0, done.stderr
    lines = figure_lines(done.stdout)
    assert [name for name, _ in lines] == ["high_lobe0_mv", "high_lobe1_mv", "low_lobe0_mv",
                                           "low_lobe1_mv", "snm_mv", "monostable"]
    values = [value for _, value in lines]
    assert values[:4] == pytest.approx([400, 700, *lobes], abs=2)
    assert values[4] == pytest.approx(figure, abs=2)
    assert values[5] == monostable


# The read butterfly with Data_Out at 0 V loses the lobe of Q = 1 and keeps
# the lobe of Q = 0, so it prints that lobe, a 0 and the measured SNM of 0.
def test_command_line_monostable(tmp_path):
    forward, backward = ramp(0.45, 4.0), ramp(1.02, 4.0)
    write_wrdata(tmp_path / "read_low_forward.txt", mirror(forward))
    write_wrdata(tmp_path / "read_low_backward.txt", mirror(backward))
    done = run_snm(tmp_path, "snm_mv", "read_low_forward.txt", "read_low_backward.txt")
    assert done.returncode == 0, done.stderr
    lines = dict(figure_lines(done.stdout))
    assert lines["read_low_lobe0_mv"] == pytest.approx(564.0, abs=2)
    assert lines["read_low_lobe1_mv"] == 0.0
    assert lines["snm_mv"] == 0.0
    assert lines["monostable"] == 1


@pytest.mark.parametrize("names, message", [
    (["2nd_forward.txt", "2nd_backward.txt"],                      "cannot name a figure"),
    (["read-high_forward.txt", "read-high_backward.txt"],          "cannot name a figure"),
    (["a_forward.txt", "a_backward.txt", "a_forward.txt", "b.txt"], "given twice"),
])
def test_command_line_bad_butterfly_name(tmp_path, names, message):
    for name in set(names):
        write_wrdata(tmp_path / name, step(0.5))
    done = run_snm(tmp_path, "snm_mv", *names)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


def test_command_line_missing_file(tmp_path):
    write_wrdata(tmp_path / "forward.txt", step(0.4))
    done = run_snm(tmp_path, "snm_mv", "forward.txt", "backward.txt")
    assert done.returncode != 0
    assert "backward.txt" in done.stderr
    assert "snm_mv" not in done.stdout
