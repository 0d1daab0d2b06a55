"""Each planted fault named in signoff/*.toml still applies to the tree.

A patch whose context has drifted from the sources no longer plants its
fault, and sign-off would then stop on it rather than on the fault.
"""
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fault_patches():
    patches = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            patches.add(fault["patch"])
    return sorted(patches)


def test_faults_are_listed():
    # the configurations name at least the ladder's planted fault
    assert "tests/faults/ladder_bits_swapped.patch" in fault_patches()


@pytest.mark.parametrize("patch", fault_patches())
def test_patch_applies(patch):
    path = ROOT / patch
    assert path.is_file(), f"{patch} is named in signoff/ but is not in the tree"
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug"), \
        f"{patch} does not open by saying it is a deliberate test bug"
    run = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"{patch} no longer applies:\n{run.stdout}{run.stderr}"


def test_stale_patch_is_refused(tmp_path):
    # a hunk whose context is not in the tree must fail the dry run
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/cells/kadro_res.spice\n+++ b/cells/kadro_res.spice\n"
                     "@@ -1,1 +1,1 @@\n-no such line in the ladder\n+another\n")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(stale)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
