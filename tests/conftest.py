import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the post scripts import their shared reader from their own folder, as when signoff runs them
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


@pytest.fixture
def folder(request):
    # Data files stay under build/, as every waveform of the project does. The folder is named by the
    # case's index and not its id, which holds the expected cause and would then be in every message.
    callspec = getattr(request.node, "callspec", None)
    case = "-".join(str(index) for index in callspec.indices.values()) if callspec else "case"
    path = ROOT / "build/tests" / request.node.path.stem / request.node.originalname / case
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


@pytest.fixture
def sizes_text():
    return (ROOT / "sizes/vector_modulator.toml").read_text()


def pytest_configure(config):
    os.environ.setdefault("PDK", "ihp-sg13g2")
