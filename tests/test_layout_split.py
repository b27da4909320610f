import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = "sizes/vector_modulator.toml"


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    assert done.returncode == 0, f"git {' '.join(arguments)} failed: {done.stderr.decode()}"
    return done.stdout


# the last commit of the single-file generator and the commit that split it into stages
BEFORE_SPLIT = "e72e9abe0fcc705d8613e26c02250bcf1f927064"
SPLIT = "ef40edd49dbd22e931519bcc37aaff4140af44d6"


def committed_tree(commit, folder):
    """The tracked files of commit, with a copy of the PCell cache."""
    folder.mkdir()
    subprocess.run(["tar", "-x", "-C", str(folder)], input=git("archive", "--format=tar", commit), check=True)
    # the cache holds the same kit PCells for both trees, and the old one need not draw them again
    cache = ROOT / "build" / "devices"
    if cache.is_dir():
        shutil.copytree(cache, folder / "build" / "devices")
    return folder


def gds_of(tree, gds):
    """Writes the GDS of the committed sizes with the ilisize package of tree."""
    # the venv holds an editable install of the project tree, so the tree's own package is put first and checked
    environment = os.environ | {"PYTHONPATH": str(tree)}
    found = subprocess.run([sys.executable, "-c", "import ilisize; print(ilisize.__file__)"], cwd=tree,
                           env=environment, capture_output=True, text=True)
    assert Path(found.stdout.strip()).resolve().is_relative_to(tree.resolve()), found.stdout + found.stderr
    done = subprocess.run([sys.executable, "-m", "ilisize", "layout", "--sizes", SIZES, "--out", str(gds)], cwd=tree,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert gds.is_file() and gds.stat().st_size > 0, f"{tree} wrote no GDS to {gds}"
    return gds


def test_split_generator_draws_the_shapes_of_the_single_file(tmp_path):
    before = gds_of(committed_tree(BEFORE_SPLIT, tmp_path / "before"), tmp_path / "before.gds")
    after = gds_of(committed_tree(SPLIT, tmp_path / "after"), tmp_path / "after.gds")
    report = tmp_path / "xor.json"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "gds_xor.py"), "-rd", f"before={before}",
                           "-rd", f"after={after}", "-rd", f"report={report}"], capture_output=True, text=True)
    assert done.returncode == 0 and report.is_file(), f"KLayout could not compare the GDS: {done.stdout}{done.stderr}"
    found = json.loads(report.read_text())
    for key in ("before", "after"):
        assert sum(found[key]["polygons"].values()) > 0, f"KLayout read no polygon from {key}.gds"
    assert sorted(found["before"]["polygons"]) == sorted(found["after"]["polygons"]), "the two GDS have other layers"
    assert {name: count for name, count in found["xor"].items() if count} == {}, "the XOR of these layers is not empty"
    assert found["before"]["polygons"] == found["after"]["polygons"]
    assert found["before"]["labels"] == found["after"]["labels"]
