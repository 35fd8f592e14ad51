import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "designs" / "reference.toml"


@pytest.fixture
def reference_text():
    return REFERENCE.read_text()


def require(tool):
    # a missing tool fails the test rather than skipping it
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path
