import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_tracked(folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        source = ROOT / name
        # a tracked file deleted in the working tree stays out of the copy, as it is out of the tree
        if not source.exists():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)


def run_in_copy(patch, test_id):
    """Runs tests/<test_id> in a copy of the project's tracked files with patch applied, and returns the finished
    process. test_id is what pytest takes after tests/, such as "test_layout.py::test_name"."""
    with tempfile.TemporaryDirectory(prefix="planted_") as name:
        folder = Path(name).resolve()
        copy_tracked(folder)
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i",
                                  str(Path(patch).resolve())], cwd=folder, capture_output=True, text=True)
        if applied.returncode != 0:
            raise RuntimeError(f"patch {patch} does not apply to the copy: {applied.stdout}{applied.stderr}")
        # the venv holds an editable install of the project tree, so the copy's own package is put first and checked
        environment = os.environ | {"PYTHONPATH": str(folder)}
        found = subprocess.run([sys.executable, "-c", "import ilisize; print(ilisize.__file__)"], cwd=folder,
                               env=environment, capture_output=True, text=True)
        if found.returncode != 0 or not Path(found.stdout.strip()).resolve().is_relative_to(folder):
            raise RuntimeError(f"the copy in {folder} does not import its own ilisize: {found.stdout}{found.stderr}")
        return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"tests/{test_id}"],
                              cwd=folder, env=environment, capture_output=True, text=True)
