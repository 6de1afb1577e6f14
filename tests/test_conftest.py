# Listed misses in the shared set-up

import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

import helpers

TESTS = Path(__file__).resolve().parent

CASE = """\
import subprocess
import sys
from pathlib import Path

import pytest

import helpers


@pytest.mark.miss("known")
def test_known():
{body}
"""


def run_copy(tmp_path, pending, body, script=None):
    """pytest on a copy of the set-up with its own pending list and one case, and a script for it to run."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending)
    folder = tmp_path / "tests"
    folder.mkdir()
    for name in ("conftest.py", "helpers.py"):
        shutil.copy(TESTS / name, folder / name)
    if script is not None:
        (folder / "figure.py").write_text(script)
    (folder / "test_case.py").write_text(CASE.format(body=textwrap.indent(body, "    ")))
    done = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", str(folder)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    print(f"  exit {done.returncode}: {done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.stderr}")
    return done


@pytest.mark.parametrize("body, code", [("assert 1 == 2", 0), ("raise KeyError('crash')", 1), ("pass", 1)])
def test_listed_miss_fails_only_on_an_assertion(tmp_path, body, code):
    print(f"a listed miss whose case runs {body!r}")
    done = run_copy(tmp_path, "misses:known  the case fails today\n", body)
    assert done.returncode == code


# A listed case that runs figure.py and holds its figure to a limit of 5
RUN_FIGURE = """\
done = subprocess.run([sys.executable, str(Path(__file__).parent / "figure.py")], capture_output=True, text=True)
error = helpers.script_figures(done, ["error_pct"])["error_pct"]
assert error <= 5
"""


@pytest.mark.parametrize("script, code", [
    ("print('error_pct = 9.42')\n", 0),
    ("print('error_pct = 9.42')\nraise SystemExit(1)\n", 1),
    ("raise ValueError('garbled input')\n", 1),
    ("print('done')\n", 1),
    ("print('error_pct = abc')\n", 1),
    ("print('error_pct = 9.42')\nprint('error_pct = 9.42')\n", 1),
])
def test_listed_miss_fails_when_its_script_does(tmp_path, script, code):
    print(f"a listed miss whose script runs {script!r}")
    done = run_copy(tmp_path, "misses:known  the case fails today\n", RUN_FIGURE, script)
    assert done.returncode == code
    if code:
        assert "ScriptFailed" in done.stdout


@pytest.mark.parametrize("stdout, code, words", [
    ("error_pct = 4.5\n", 0, None),
    ("error_pct = 4.5\n", 1, "figure.py exited 1"),
    ("", 0, "error_pct 0 times"),
    ("error_pct = 4.5\nerror_pct = 4.6\n", 0, "error_pct 2 times"),
    ("error_pct = abc\n", 0, "not a number"),
    ("error_pct = nan\n", 0, "not finite"),
    ("error_pct = -inf\n", 0, "not finite"),
])
def test_script_figures(stdout, code, words):
    print(f"figure.py exits {code} after printing {stdout!r}")
    done = subprocess.CompletedProcess([sys.executable, "figure.py"], code, stdout, "")
    if words is None:
        assert helpers.script_figures(done, ["error_pct"]) == {"error_pct": 4.5}
    else:
        with pytest.raises(helpers.ScriptFailed, match=words):
            helpers.script_figures(done, ["error_pct"])


def test_listed_miss_without_a_case_fails(tmp_path):
    print("a pending row misses:ghost that no case names")
    done = run_copy(tmp_path, "misses:known  the case fails today\nmisses:ghost  no case names it\n", "assert 1 == 2")
    assert done.returncode != 0
    assert "ghost" in done.stdout + done.stderr


def test_unlisted_miss_marker_runs_as_a_case(tmp_path):
    print("a case marked as a miss that the pending list does not name must pass")
    done = run_copy(tmp_path, "", "assert 1 == 2")
    assert done.returncode == 1
