"""Planted fault patches"""

import shutil
import subprocess

import pytest

from tupcml import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_deliberate(patch):
    first = patch.read_text().splitlines()[0]
    print(f"{patch.name}: {first}")
    assert first.startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_tree(patch):
    """Check that each patch still applies, so that an edit near its lines cannot silently disarm it."""
    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    result = subprocess.run([tool, "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
