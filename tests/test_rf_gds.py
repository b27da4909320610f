import json
import os
import subprocess
from pathlib import Path

import pytest

from ilisize import CELL, layout, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vector_modulator.toml"
SCRIPT = ROOT / "tests" / "gds_resistance.py"
PATHS = [("port INIP", "qi_pair_p.b"), ("port OUTP", "qi_quad_3.c")]
# a via layer that each path climbs through
CUT_LAYERS = {"port INIP": "Via2", "port OUTP": "Via3"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("rf_gds") / f"{CELL}.gds"
    layout.write(SIZES, gds)
    *_, rf = layout.build(sizes.load(SIZES))
    return gds, {(path.start, path.end): path for path in rf.paths}


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so no Python with the klayout module can measure the GDS"
    done = subprocess.run([python, "-c", "import klayout.pex"], capture_output=True, text=True)
    assert done.returncode == 0, f"{python} has no klayout.pex (KLayout 0.30.2 or later): {done.stderr}"
    return python


def terminal(box):
    (layer, datatype), corners = box
    return [f"{layer}/{datatype}", *(f"{value:.3f}" for value in corners)]


def measure(gds, path, folder, without=()):
    report = folder / "resistance.json"
    command = [klayout_python(), str(SCRIPT), str(gds), str(report), "--start", *terminal(path.start_box),
               "--end", *terminal(path.end_box)]
    for layer in without:
        command += ["--without", layer]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0 and report.is_file(), f"KLayout could not measure the GDS: {done.stdout}{done.stderr}"
    found = json.loads(report.read_text())
    assert found["start_covered"] == pytest.approx(1.0), f"the GDS does not cover the terminal of {path.start}"
    return found


@pytest.mark.parametrize("ends", PATHS, ids=[end for _, end in PATHS])
def test_gds_resistance_of_rf_path_is_the_generator_estimate_within_5_percent(drawn, tmp_path, ends):
    gds, paths = drawn
    path = paths[ends]
    found = measure(gds, path, tmp_path)
    assert found["end_covered"] == pytest.approx(1.0), f"the net of {path.start} does not cover {path.end}"
    assert not found["open"], f"the GDS shows no connection from {path.start} to {path.end}"
    layers = ", ".join(f"{name} {value:.4f}" for name, value in sorted(found["layers"].items()))
    pieces = ", ".join(f"{piece.label()} {piece.resistance():.4f}" for piece in path.pieces)
    assert found["resistance"] == pytest.approx(path.resistance(), rel=0.05), (
        f"{path.start} to {path.end}: the GDS reads {found['resistance']:.4f} Ohm ({layers}), the generator "
        f"estimates {path.resistance():.4f} Ohm ({pieces})")


@pytest.mark.parametrize("ends", PATHS, ids=[end for _, end in PATHS])
def test_gds_resistance_without_one_via_layer_reads_open_or_much_higher(drawn, tmp_path, ends):
    gds, paths = drawn
    path = paths[ends]
    found = measure(gds, path, tmp_path, without=[CUT_LAYERS[path.start]])
    assert found["open"] or found["resistance"] > 2 * path.resistance(), (
        f"without {CUT_LAYERS[path.start]} the GDS still reads {found['resistance']:.4f} Ohm from {path.start} to "
        f"{path.end}")
