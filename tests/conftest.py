import os

import pytest

from unsure import kit


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, so that no run reads the project's cache."""
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    return tmp_path / "build"


@pytest.fixture
def workers():
    return max(1, min(4, os.cpu_count() or 1))
