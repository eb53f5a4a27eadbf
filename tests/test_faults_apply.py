import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_says_what_it_is(patch):
    assert patch.read_text().startswith("# deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_applies_to_the_tree(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "offset" not in run.stdout and "fuzz" not in run.stdout, run.stdout


def test_stale_fault_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    text = PATCHES[0].read_text().splitlines(keepends=True)
    context = next(i for i, line in enumerate(text) if line.startswith(" "))
    text[context] = " a line that no file holds\n"
    stale.write_text("".join(text))
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(stale)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
