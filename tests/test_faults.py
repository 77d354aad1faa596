# ---------------------------------------------------------------------------
# test_faults.py  Planted faults apply to the tree as it stands
# ---------------------------------------------------------------------------

import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert len(PATCHES) >= 7


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_without_fuzz(path):
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    result = subprocess.run(["patch", "--dry-run", "--forward", "-p1", "-F", "0", "-s", "-i", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
