# ---------------------------------------------------------------------------
# test_fit.py  Fit recovery, sweep reader refusals, fit command
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from alybitsizer import characterise, cli, fit
from alybitsizer.batch import Corner
from alybitsizer.characterise import CharacteriseError

CASES = Path(__file__).resolve().parent / "cases" / "fit"
KNOWN = json.loads((CASES / "known.json").read_text())


def write_run(out_dir, known, flavour=None, corner=None):
    """Sweep folder in the characterise layout, from the currents of known."""
    flavour = flavour or known["flavour"]
    corner = corner or Corner(**known["corner"])
    model = dict(known, flavour=flavour, corner=corner.__dict__)
    grid = characterise.devices()
    plan = characterise.sweeps()
    folder = Path(out_dir) / characterise.run_name(flavour, corner.name)
    folder.mkdir(parents=True)
    sign = characterise.polarity(flavour)

    for sweep in plan:
        scale = sweep.scale()
        columns = [scale]
        for w, l in grid:
            if sweep.swept == "none":
                current = fit.predict_off(model, w, l) * np.ones(1)
            else:
                vgs = scale if sweep.swept == "vgs" else np.full(scale.size, sweep.vgs)
                vds = scale if sweep.swept == "vds" else np.full(scale.size, sweep.vds)
                current = sign * fit.predict_current(model, w, l, sign * vgs, sign * vds,
                                                     -sign * sweep.vsb)
            columns.append(current)
        rows = np.column_stack(columns)
        (folder / sweep.file).write_text(
            "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")

    data = characterise.manifest(flavour, corner, grid, plan, "test_fit.py")
    (folder / characterise.MANIFEST).write_text(json.dumps(data, indent=1))
    return folder


@pytest.fixture
def known_run(tmp_path):
    return write_run(tmp_path / "sweeps", KNOWN)


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------

def test_fit_recovers_known_parameters(known_run):
    result = fit.fit_run(characterise.read_folder(known_run))

    for name, value in KNOWN["on"].items():
        assert result["on"][name] == pytest.approx(value, abs=2e-3), name
    for name, value in KNOWN["off"].items():
        assert result["off"][name] == pytest.approx(value, abs=1e-3), name
    assert result["errors"]["saturation"]["worst_pct"] < 0.1
    assert result["errors"]["linear"]["worst_pct"] < 0.1
    assert result["errors"]["off"]["worst_factor"] < 1.001


def test_pfet_signs(known_run):
    model = dict(KNOWN)
    on = fit.predict_current(model, 0.84, 0.5, -1.2, -1.2)
    assert on < 0
    assert fit.predict_current(model, 0.84, 0.5, -1.2, 1.2) > 0
    assert fit.predict_current(model, 0.84, 0.5, -1.2, -1.2, vbs=0.4) > on
    assert fit.predict_off(model, 0.42, 0.35) > 50 * fit.predict_off(model, 0.42, 0.7)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_garbled_file_is_refused(known_run):
    path = known_run / "idvd_vgs0800.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match=str(path)):
        characterise.read_folder(known_run)


def test_truncated_file_is_refused(known_run):
    path = known_run / "idvg_vds0600_vsb0200.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(CharacteriseError, match=str(path)):
        characterise.read_folder(known_run)


def test_manifest_that_does_not_match_is_refused(known_run):
    path = known_run / characterise.MANIFEST
    data = json.loads(path.read_text())
    data["devices"].pop()
    data["columns"].pop()
    path.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match="columns"):
        characterise.read_folder(known_run)


def test_missing_flavour_and_corner_are_refused(tmp_path):
    tt = Corner("tt", "tt", 27.0, 1.2)
    cold = Corner("ss_cold", "ss", -40.0, 1.2)
    write_run(tmp_path, KNOWN, corner=tt)
    write_run(tmp_path, KNOWN, corner=cold)

    with pytest.raises(CharacteriseError, match="nfet_01v8_lvt_tt"):
        characterise.read_all(tmp_path, ["pfet_01v8_lvt", "nfet_01v8_lvt"], ["tt"])
    with pytest.raises(CharacteriseError, match="pfet_01v8_lvt_ff_hot"):
        characterise.read_all(tmp_path, ["pfet_01v8_lvt"], ["tt", "ss_cold", "ff_hot"])


def test_fit_command_writes_nothing_on_missing_corner(tmp_path, capsys):
    sweeps = tmp_path / "sweeps"
    for flavour in characterise.FLAVOURS:
        write_run(sweeps, KNOWN, flavour=flavour, corner=Corner("tt", "tt", 27.0, 1.2))
    out = tmp_path / "design" / "fits.json"
    doc = tmp_path / "doc" / "fits.md"

    status = cli.main(["fit", "--in", str(sweeps), "--out", str(out), "--doc", str(doc)])
    assert status == cli.EXIT_BAD_INPUT
    assert "nfet_01v8_ss_cold" in capsys.readouterr().err
    assert not out.parent.exists() and not doc.parent.exists()
