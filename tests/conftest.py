# Shared test paths

import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "comparator.toml"


@pytest.fixture
def kit_environment(monkeypatch):
    """Run with the kit that the Makefile sets."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return os.environ
