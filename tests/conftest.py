# Shared set-up of the unit cases

import sys
from pathlib import Path

import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
PENDING = ROOT / "signoff" / "pending"


def listed_misses():
    """Names of the failing cases that signoff/pending lists as misses:NAME."""
    names = {}
    for line in PENDING.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("misses:") and key != "misses:*":
            names[key.removeprefix("misses:")] = reason.strip()
    return names


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(name): a case that signoff/pending lists as misses:NAME")


def pytest_collection_modifyitems(config, items):
    # A listed miss is expected to fail. It fails CI again once it passes, so
    # that its row is removed.
    misses = listed_misses()
    for item in items:
        for marker in item.iter_markers("miss"):
            name = marker.args[0]
            if name in misses:
                item.add_marker(pytest.mark.xfail(reason=f"misses:{name} {misses[name]}", strict=True))


@pytest.fixture(scope="session")
def standalone():
    """benches/standalone.py, which runs a bench deck outside signoff."""
    return helpers.load_module(ROOT / "benches" / "standalone.py")
