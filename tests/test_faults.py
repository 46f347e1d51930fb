import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_present():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_it_is_deliberate(patch):
    assert patch.read_text().startswith("Deliberate test bug")


def test_dry_run_catches_a_stale_hunk(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/spice/hulvar_core.spice\n+++ b/spice/hulvar_core.spice\n@@ -1,1 +1,1 @@\n"
                     "-no such line\n+another line\n")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(stale)], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
