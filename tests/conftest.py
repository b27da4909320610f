import os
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
def sizes_text():
    return (ROOT / "sizes/vector_modulator.toml").read_text()


def pytest_configure(config):
    os.environ.setdefault("PDK", "ihp-sg13g2")
