import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from apcorner import trial
from apcorner.errors import ApcornerError

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"
RELEASE = '''include = "signoff/apcorner.limits.toml"

[[corner]]
name = "tt"
lib = ["build/release/asap7_tt.lib"]

[[corner]]
name = "kit_ff"
lib = ["build/release/asap7_kit_ff.lib"]

[library]
cells = ["DFFHQNx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"]

[spice]
options = "klu rshunt=1e12 itl1=1000"
'''


@pytest.fixture
def release(tmp_path):
    path = tmp_path / "apcorner.toml"
    path.write_text(RELEASE)
    return path


def test_trial_names_one_corner_one_cell_and_the_release_options(release, tmp_path):
    text = trial.configuration(trial.read_release(release), release, "kit_ff", CELL, Path("build/trial/kit_ff"))
    assert text.splitlines()[0] == f"# written by python -m apcorner.trial from {release}; do not edit"
    written = tomllib.loads(text)
    assert written == {"include": "signoff/apcorner.limits.toml", "name": "trial-kit_ff",
                       "corner": [{"name": "kit_ff", "lib": [f"build/trial/kit_ff/{CELL}.lib"]}],
                       "library": {"cells": [CELL]}, "spice": {"options": "klu rshunt=1e12 itl1=1000"}}


def test_unknown_corner_fails_with_the_release_corners(release, tmp_path, capsys):
    target = tmp_path / "trial.toml"
    assert trial.main(["nokit_corner", CELL, str(release), "-o", str(target)]) == 2
    assert "corner 'nokit_corner' is not in" in capsys.readouterr().err
    assert not target.exists()
    with pytest.raises(ApcornerError, match="its corners are tt, kit_ff$"):
        trial.configuration(trial.read_release(release), release, "nokit_corner", CELL, tmp_path)


def test_cell_outside_the_release_fails(release, tmp_path):
    with pytest.raises(ApcornerError, match="DHLx2_ASAP7_75t_R is not in the cells"):
        trial.configuration(trial.read_release(release), release, "tt", "DHLx2_ASAP7_75t_R", tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "no such configuration"),
    (lambda text: text.replace("[spice]", "[spice"), "not readable TOML"),
    (lambda text: text.split("[spice]")[0], "no spice"),
    (lambda text: text.replace('options = "klu rshunt=1e12 itl1=1000"', "options = 3"), "has no options"),
    (lambda text: text.replace('name = "tt"\n', ""), "a corner has no name"),
])
def test_missing_or_garbled_release_fails(tmp_path, change, message):
    path = tmp_path / "apcorner.toml"
    changed = change(RELEASE)
    if changed is not None:
        path.write_text(changed)
    with pytest.raises(ApcornerError, match=message):
        trial.read_release(path)


def test_trial_of_the_release_configuration_is_valid(tmp_path):
    assert shutil.which("signoff"), "signoff, the trial's reader, is not on PATH"
    target = tmp_path / "trial.toml"
    assert trial.main(["bcf", CELL, str(ROOT / "signoff" / "apcorner.toml"), "-o", str(target)]) == 0
    done = subprocess.run(["signoff", "validate", str(target)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
