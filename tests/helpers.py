# Running the project's scripts from unit cases

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^\s*[A-Za-z_]\w*\s*=\s*[-+]?[\d.]")


def run_script(script, *args, timeout=120):
    """Run a script with this Python and report what it said."""
    done = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True,
                          timeout=timeout)
    print(f"  {script.name} {' '.join(map(str, args))} -> exit {done.returncode}: "
          f"{(done.stdout + done.stderr).strip()[:200]}", flush=True)
    return done


class ScriptFailed(RuntimeError):
    """A script or deck that a case runs crashed or left out a figure.

    It is no AssertionError, so a listed miss cannot hide it.
    """


def one_each(found, names, source):
    """Each named figure from lists of what was found, exactly once and finite."""
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise ScriptFailed(f"{source} gives {name} {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except (TypeError, ValueError):
            raise ScriptFailed(f"{source} gives {name} = {values[0]!r}, which is not a number") from None
        if not math.isfinite(figures[name]):
            raise ScriptFailed(f"{source} gives {name} = {values[0]}, which is not finite")
    return figures


def script_figures(done, names):
    """The named figures that a finished script printed as NAME = VALUE lines.

    The script must have exited 0 and printed each exactly once and finite.
    """
    command = [done.args] if isinstance(done.args, str) else [str(arg) for arg in done.args]
    script = Path(command[1] if len(command) > 1 else command[0]).name
    if done.returncode != 0:
        raise ScriptFailed(f"{script} exited {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", done.stdout):
        found.setdefault(name, []).append(value)
    return one_each(found, names, script)


def printed(done):
    """Every figure that a post script printed, after it exited cleanly."""
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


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


STAND_IN_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|from|at)", re.M)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|=\s*failed\s*$",
                           re.I | re.M)


def deck_with_includes(path, seen=()):
    """The lines of a deck with its project includes read in."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            other = (Path(path).parent / match[1]).resolve()
            if not other.is_file() or other in seen:
                raise RuntimeError(f"{path} includes {match[1]}, which is missing or includes itself")
            lines += deck_with_includes(other, (*seen, Path(path).resolve()))
        else:
            lines.append(line)
    return lines


def run_stand_in(deck, cells, folder, timeout=300):
    """Run a bench deck on stand-in cells with bare ngspice, and return its log and figures.

    The stand-ins hold no kit device, so no models are loaded.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.spice").write_text(cells)
    title, *body = deck_with_includes(deck)
    path = folder / Path(deck).name
    path.write_text("\n".join([title, f'.include "{folder / "stand_in.spice"}"', *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    print(f"  ngspice on {path.name} with stand-ins -> exit {done.returncode}", flush=True)
    if done.returncode != 0 or NGSPICE_ERROR.search(log):
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}): {log[-600:]}")
    figures = {}
    for name, value in STAND_IN_FIGURE.findall(log):
        figures.setdefault(name.lower(), []).append(float(value))
    return log, figures
