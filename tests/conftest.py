# Shared set-up of the unit cases

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def standalone():
    """benches/standalone.py, which runs a bench deck outside signoff."""
    spec = importlib.util.spec_from_file_location("standalone", ROOT / "benches" / "standalone.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
