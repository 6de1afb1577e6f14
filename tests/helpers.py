# Running the project's scripts from unit cases

import importlib.util
import re
import subprocess
import sys

FIGURE = re.compile(r"(?m)^\s*[A-Za-z_]\w*\s*=\s*[-+]?[\d.]")


def run_script(script, *args, timeout=120):
    """Run a script with this Python and report what it said."""
    done = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True,
                          timeout=timeout)
    print(f"  {script.name} {' '.join(map(str, args))} -> exit {done.returncode}: "
          f"{(done.stdout + done.stderr).strip()[:200]}", flush=True)
    return done


def assert_refused(done, words, script):
    """The script failed, said why, and printed nothing that reads as a figure."""
    assert done.returncode != 0, f"{script.name} accepted what it must refuse"
    assert not FIGURE.search(done.stdout + done.stderr), f"{script.name} printed something that reads as a figure"
    assert re.search(words, done.stderr, re.I), f"the error does not say {words!r}: {done.stderr}"


def load_module(path):
    """A project script imported by its path, as a module."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
