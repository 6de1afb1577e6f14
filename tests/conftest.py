# Shared set-up of the unit cases

import sys
from pathlib import Path

import pytest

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


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    # A listed miss is expected to fail on an assertion. Any other error is a
    # crash and fails, and a listed miss that passes fails too, so that its row
    # is removed.
    misses = listed_misses()
    marked = set()
    for item in items:
        for marker in item.iter_markers("miss"):
            name = marker.args[0]
            marked.add(name)
            if name in misses:
                item.add_marker(pytest.mark.xfail(reason=f"misses:{name} {misses[name]}", raises=AssertionError,
                                                  strict=True))

    # Check the list only when the whole folder was collected, before any -k or -m
    orphans = sorted(set(misses) - marked)
    if orphans and whole_folder(config):
        raise pytest.UsageError(f"signoff/pending lists misses with no case: {', '.join(orphans)}")


def whole_folder(config):
    """True when pytest was asked for the whole tests folder."""
    paths = [Path(config.invocation_params.dir, arg.split("::")[0]).resolve() for arg in config.args]
    return bool(paths) and all(path in (ROOT, ROOT / "tests") for path in paths)
