"""The planted faults still apply to a copy of the package as it is now."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_applies_to_a_copy(tmp_path, patch):
    shutil.copytree(ROOT / "apcorner", tmp_path / "apcorner")
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [path.name for path in (tmp_path / "apcorner").rglob("*.py")
               if path.read_text() != (ROOT / path.relative_to(tmp_path)).read_text()]
    assert changed
    assert not list(tmp_path.rglob("*.rej"))


def test_every_fault_is_there():
    assert [path.stem for path in PATCHES] == ["invert_min_max", "supply_scaled_up", "swap_rise_fall"]
