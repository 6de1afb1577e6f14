# make wire-study against a stand-in signoff

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

STAND_IN = """\
#!/bin/sh
echo "$*" >> {calls}
case "$*" in *"{failing}"*) echo "stand-in: {failing} failed" >&2; exit 1;; esac
exit 0
"""


def wire_study(tmp_path, failing):
    """make wire-study with a stand-in signoff that fails on one bench, and the calls it got."""
    calls = tmp_path / "calls.txt"
    script = tmp_path / "signoff"
    script.write_text(STAND_IN.format(calls=calls, failing=failing))
    script.chmod(0o755)
    print(f"make wire-study with a stand-in signoff that fails on {failing!r}", flush=True)
    done = subprocess.run(["make", "-o", "all", "wire-study", f"SIGNOFF={script}", f"BUILD={tmp_path / 'build'}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"  exit {done.returncode}: {done.stderr.strip()[-200:]}", flush=True)
    return done, calls.read_text().splitlines() if calls.exists() else []


@pytest.mark.parametrize("failing", ["bridge", "heavy"])
def test_a_failed_bench_fails_the_target(tmp_path, failing):
    done, calls = wire_study(tmp_path, failing)
    assert done.returncode != 0
    assert failing in done.stderr
    assert [call.split()[2] for call in calls] == ["bridge", "heavy"], "every bench runs even after a failure"


def test_passing_benches_pass_the_target(tmp_path):
    done, calls = wire_study(tmp_path, "no bench")
    assert done.returncode == 0
    assert len(calls) == 2
    config = (tmp_path / "build" / "study" / "frontend_rc.toml").read_text()
    assert 'name = "rectifier"\nparasitics = "rc"' in config
