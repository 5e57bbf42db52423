# ----------------------------------------------------------------------------
# test_faults.py : planted faults and their sign-off entries
# ----------------------------------------------------------------------------

import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
FAULTS  = ROOT / "tests" / "faults"
SIGNOFF = ROOT / "signoff" / "varbank.toml"
PATCHES = sorted(FAULTS.glob("*.patch"))


def tracked():
    run = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    return set(run.stdout.split("\0")) - {""}


def targets(text):
    """The files that a unified diff changes, as paths from the project's root."""
    found = re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.MULTILINE)
    assert found, "the patch changes no file"
    return found


def faults():
    return tomllib.loads(SIGNOFF.read_text()).get("fault", [])


# ----------------------------------------------------------------------------
# Patches
# ----------------------------------------------------------------------------

def test_the_fault_folder_holds_patches():
    assert PATCHES, f"no patch in {FAULTS}"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tracked_files(patch, tmp_path):
    files = tracked()
    for name in targets(patch.read_text()):
        assert name in files, f"{patch.name} changes {name}, which git does not track"
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)

    # No fuzz or offset, so that a patch whose context has drifted is regenerated
    run = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-i", str(patch)],
                         cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "offset" not in run.stdout, run.stdout


# ----------------------------------------------------------------------------
# Sign-off entries
# ----------------------------------------------------------------------------

def test_signoff_lists_faults():
    assert faults(), f"{SIGNOFF} has no [[fault]]"


def command_exists(line):
    """Make targets must be in the Makefile, and every path a command names must exist."""
    words = shlex.split(line)
    if words[0] == "make":
        goals = [word for word in words[1:] if not word.startswith("-") and "=" not in word]
        run = subprocess.run(["make", "-n", *goals], cwd=ROOT, capture_output=True, text=True, timeout=60)
        return run.returncode == 0
    if shutil.which(words[0]) is None and not (ROOT / words[0]).is_file():
        return False
    return all((ROOT / word).exists() for word in words[1:] if "/" in word)


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault.get("name", fault.get("patch", "?")))
def test_fault_names_an_existing_patch_or_build(fault):
    assert "patch" in fault or "build" in fault, fault
    if "patch" in fault:
        assert (ROOT / fault["patch"]).is_file(), fault["patch"]
    for key in ("build", "command"):
        if key in fault:
            assert command_exists(fault[key]), f"{key} = {fault[key]!r}"
