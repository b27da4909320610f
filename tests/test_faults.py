import subprocess
import tomllib
from pathlib import Path

import pytest

from planted import copy_tracked

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff/vector_modulator.toml").read_text())["fault"]


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tree")
    copy_tracked(folder)
    return folder


# A patch that applies only with fuzz or at an offset may edit another line than the one it was written for, and one
# that no longer applies leaves the sign-off's fault build without its fault.
@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_each_planted_fault_applies_exactly_to_the_tree(tree, fault):
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-i", str(ROOT / fault["patch"])],
                          cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    assert (ROOT / fault["patch"]).read_text().splitlines()[0].startswith("Deliberate test bug")
