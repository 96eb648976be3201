"""The planted faults' patches against the tree they are applied to."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch, tmp_path):
    # check a copy, because signoff applies each patch to a copy of the project
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing")
    targets = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ b/")]
    assert targets, f"{patch.name} names no file"
    for target in targets:
        copy = tmp_path / target
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, copy)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_stale_patch_is_refused(tmp_path):
    patch = next(path for path in PATCHES if "vtoi_gain_doubled" in path.name)
    copy = tmp_path / "ip" / "pq_vtoi.sp"
    copy.parent.mkdir(parents=True)
    copy.write_text((ROOT / "ip" / "pq_vtoi.sp").read_text().replace("XR1 tune_force", "XR1 other"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
