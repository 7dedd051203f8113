import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_entry_names_a_patch():
    faults = tomllib.loads((ROOT / "signoff" / "sample.toml").read_text())["fault"]
    assert sorted(ROOT / fault["patch"] for fault in faults) == PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_what_it_is(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz(patch, tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "recoverfit", copy / "recoverfit", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
