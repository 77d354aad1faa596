# ---------------------------------------------------------------------------
# test_characterise.py  Fresh ngspice runs against the committed fits
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from alybitsizer import batch, characterise, fit, spec
from alybitsizer.characterise import INSTANCE, MODEL_PREFIX

ROOT = Path(__file__).resolve().parents[1]
COMMITTED_FITS = ROOT / "design" / "fits.json"

FLAVOUR = "pfet_01v8_lvt"

# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------

# A fresh run of the same kit must give the committed fit back.
REFIT_PCT = 0.5
# Between grid points, on-current and off current of the low-threshold pfet
ON_BETWEEN_PCT = 10.0
OFF_BETWEEN_FACTOR = 1.5
# Direct operating point, tight enough for a factor of 2 or a swapped sign
OP_PCT = 10.0


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in spec.load().corners if corner.name == "tt")


@pytest.fixture(scope="module")
def committed(tt):
    return fit.lookup(fit.load(COMMITTED_FITS), FLAVOUR, tt.name)


# ---------------------------------------------------------------------------
# Fresh characterisation
# ---------------------------------------------------------------------------

def test_fresh_run_matches_committed_fit(tmp_path, tt, committed):
    folder, _ = characterise.run_one(FLAVOUR, tt, tmp_path, "test_characterise.py")
    run = characterise.read_folder(folder)
    fresh = fit.fit_run(run)

    w = np.array([w for w, _ in run.devices])
    l = np.array([l for _, l in run.devices])
    for vgs, vds in ((-1.2, -1.2), (-0.6, -1.2), (-1.2, -0.05)):
        before = fit.predict_current(committed, w, l, vgs, vds)
        after = fit.predict_current(fresh, w, l, vgs, vds)
        assert np.all(np.abs(after / before - 1) < REFIT_PCT / 100), (vgs, vds)
    assert np.all(np.abs(fit.predict_off(fresh, w, l) / fit.predict_off(committed, w, l) - 1)
                  < REFIT_PCT / 100)


# ---------------------------------------------------------------------------
# Between the grid points and at one operating point
# ---------------------------------------------------------------------------

BETWEEN_LENGTHS_UM = (0.38, 0.55, 0.65)
BETWEEN_WIDTH_UM = 0.42
OP_DEVICES = (
    # name  flavour          w     l     vgs   vds   vbs
    ("xop1", "nfet_01v8",     0.84, 0.50,  0.9,  0.6,  0.0),
    ("xop2", "pfet_01v8_lvt", 0.84, 0.45, -0.8, -0.3,  0.2),
)


def _device(name, drain, gate, body, flavour, w, l):
    # The ammeter gives the current into the drain with its sign, where the
    # model's own [id] reports a pfet's current as a positive number.
    return [f"vm{name} {drain} d{name} 0",
            f"{name} d{name} {gate} 0 {body} {MODEL_PREFIX}{flavour} "
            + INSTANCE.format(w=w, l=l)]


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, tt):
    folder = tmp_path_factory.mktemp("between")
    lines = ["* between-grid and operating-point devices",
             "von  non 0 -1.2", "voff noff 0 -1.2"]
    names = []
    for index, l in enumerate(BETWEEN_LENGTHS_UM):
        lines += _device(f"xon{index}", "non", "non", "0", FLAVOUR, BETWEEN_WIDTH_UM, l)
        lines += _device(f"xoff{index}", "noff", "0", "0", FLAVOUR, BETWEEN_WIDTH_UM, l)
        names += [f"xon{index}", f"xoff{index}"]
    for name, flavour, w, l, vgs, vds, vbs in OP_DEVICES:
        lines += [f"vg{name} g{name} 0 {vgs}", f"vd{name} n{name} 0 {vds}",
                  f"vb{name} b{name} 0 {vbs}"]
        lines += _device(name, f"n{name}", f"g{name}", f"b{name}", flavour, w, l)
        names.append(name)
    lines += [".control", "op"]
    lines += [f"let id_{name} = i(vm{name})" for name in names]
    lines += [f"print id_{name}" for name in names] + [".endc", ".end"]
    (folder / "between.sp").write_text("\n".join(lines) + "\n")

    log = batch.run(folder / "between.sp", [], tt, folder)
    values = {}
    for name in names:
        found = re.search(rf"^id_{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert found, f"id_{name} missing from {folder / 'run.log'}"
        values[name] = float(found.group(1))
    return values


@pytest.mark.parametrize("index", range(len(BETWEEN_LENGTHS_UM)))
def test_between_grid_points(operating_points, committed, index):
    l = BETWEEN_LENGTHS_UM[index]
    on = operating_points[f"xon{index}"]
    off = operating_points[f"xoff{index}"]

    predicted_on = fit.predict_current(committed, BETWEEN_WIDTH_UM, l, -1.2, -1.2)
    assert predicted_on == pytest.approx(on, rel=ON_BETWEEN_PCT / 100)

    assert off < 0
    ratio = fit.predict_off(committed, BETWEEN_WIDTH_UM, l) / -off
    assert 1 / OFF_BETWEEN_FACTOR < ratio < OFF_BETWEEN_FACTOR, (l, off)


@pytest.mark.parametrize("device", OP_DEVICES, ids=[device[0] for device in OP_DEVICES])
def test_operating_point(operating_points, tt, device):
    name, flavour, w, l, vgs, vds, vbs = device
    model = fit.lookup(fit.load(COMMITTED_FITS), flavour, tt.name)
    measured = operating_points[name]
    assert fit.predict_current(model, w, l, vgs, vds, vbs) == pytest.approx(
        measured, rel=OP_PCT / 100)


# ---------------------------------------------------------------------------
# Past the longest grid length
# ---------------------------------------------------------------------------

# The sizer searches L up to size.L_MAX_UM, past the grid's 1.4 um, because
# a read-stable cell wants a long read nfet. Sweeps at 2.0 and 3.0 um put the
# committed nfet_01v8 fits within 11% of the on-current there.
BEYOND_PCT = 15.0
BEYOND_DEVICES = (
    # flavour      corner     w     l     vgs  vds
    ("nfet_01v8", "tt",      0.42, 2.50, 1.2, 1.2),
    ("nfet_01v8", "sf_cold", 0.42, 2.50, 1.2, 1.2),
    ("nfet_01v8", "ss_cold", 0.42, 3.00, 1.2, 0.6),
)


@pytest.mark.parametrize("device", BEYOND_DEVICES, ids=[f"{d[1]}_{d[3]}" for d in BEYOND_DEVICES])
def test_past_the_grid(tmp_path, device):
    flavour, corner_name, w, l, vgs, vds = device
    corner = next(corner for corner in spec.load().corners if corner.name == corner_name)
    lines = ["* read nfet past the grid", f"vg g 0 {vgs}", f"vd n 0 {vds}"]
    lines += _device("xlong", "n", "g", "0", flavour, w, l)
    lines += [".control", "op", "let id_xlong = i(vmxlong)", "print id_xlong", ".endc", ".end"]
    (tmp_path / "beyond.sp").write_text("\n".join(lines) + "\n")

    log = batch.run(tmp_path / "beyond.sp", [], corner, tmp_path)
    found = re.search(r"^id_xlong\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"id_xlong missing from {tmp_path / 'run.log'}"
    model = fit.lookup(fit.load(COMMITTED_FITS), flavour, corner_name)
    assert fit.predict_current(model, w, l, vgs, vds) == pytest.approx(
        float(found.group(1)), rel=BEYOND_PCT / 100)
