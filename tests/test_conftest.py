# Listed misses in the shared set-up

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent

CASE = """\
import pytest


@pytest.mark.miss("known")
def test_known():
    {body}
"""


def run_copy(tmp_path, pending, body):
    """pytest on a copy of the set-up with its own pending list and one case."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending)
    folder = tmp_path / "tests"
    folder.mkdir()
    for name in ("conftest.py", "helpers.py"):
        shutil.copy(TESTS / name, folder / name)
    (folder / "test_case.py").write_text(CASE.format(body=body))
    done = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", str(folder)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    print(f"  exit {done.returncode}: {done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.stderr}")
    return done


@pytest.mark.parametrize("body, code", [("assert 1 == 2", 0), ("raise KeyError('crash')", 1), ("pass", 1)])
def test_listed_miss_fails_only_on_an_assertion(tmp_path, body, code):
    print(f"a listed miss whose case runs {body!r}")
    done = run_copy(tmp_path, "misses:known  the case fails today\n", body)
    assert done.returncode == code


def test_listed_miss_without_a_case_fails(tmp_path):
    print("a pending row misses:ghost that no case names")
    done = run_copy(tmp_path, "misses:known  the case fails today\nmisses:ghost  no case names it\n", "assert 1 == 2")
    assert done.returncode != 0
    assert "ghost" in done.stdout + done.stderr


def test_unlisted_miss_marker_runs_as_a_case(tmp_path):
    print("a case marked as a miss that the pending list does not name must pass")
    done = run_copy(tmp_path, "", "assert 1 == 2")
    assert done.returncode == 1
