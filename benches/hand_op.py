# Operating point of the hand analysis in the bridge bench's folder

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "hand_op.sp"

# At DC the extracted capacitances play no part, so the schematic netlists serve
NETLISTS = ("build/xschem/drivers.spice", "build/xschem/control.spice")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no convergence|=\s*failed\s*$", re.I | re.M)
TIMEOUT_S = 300
FIGURE = re.compile(r"^(hand_\w+)\s*=\s*(\S+)\s*$", re.M)


class OpError(Exception):
    """The operating point could not be run or gave no figures."""


def header_lines(run_deck):
    """Models, corner and parameters that signoff wrote above the cells in the transient's deck."""
    try:
        lines = Path(run_deck).read_text().split("\n")
    except OSError as error:
        raise OpError(f"cannot read the transient's deck {run_deck}: {error.strerror}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1].strip("'\"")).name == "cells.spice":
            header = lines[1:number]
            if not any(re.match(r"\.(lib|include)\s", entry, re.I) for entry in header):
                raise OpError(f"{run_deck} names no models above its cells")
            return header
    raise OpError(f"{run_deck} has no line that includes its cells")


def deck_text(header, netlists, deck=DECK):
    """The deck with the header and the cells after its title line."""
    for path in (*netlists, deck):
        if not Path(path).is_file():
            raise OpError(f"{path} is missing")
    title, _, body = Path(deck).read_text().partition("\n")
    includes = [f'.include "{Path(path).resolve()}"' for path in netlists]
    return "\n".join([title, *header, *includes, body])


def run(folder, netlists=NETLISTS):
    """Run the operating point in folder, beside the transient's run.sp, and return its log."""
    folder = Path(folder)
    path = folder / "op.sp"
    path.write_text(deck_text(header_lines(folder / "run.sp"), [ROOT / name for name in netlists]))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise OpError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OpError(f"ngspice took longer than {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "op.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise OpError(f"ngspice failed on {path} (exit {done.returncode}): {log[-400:]}")
    if "hand_quiescent_ua" not in log:
        raise OpError(f"{path} printed no figures")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hand analysis's operating point in a bench folder.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise OpError("the run folder must be given, or set by signoff")
        print(f"hand_op: operating point at {os.environ.get('SIGNOFF_CORNER', 'the run deck corner')} in {args.dir}")
        log = run(args.dir)
    except OpError as error:
        print(f"hand_op: error: {error}", file=sys.stderr)
        return 1

    # Report the operating point with the bench's figures
    for name, value in FIGURE.findall(log):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
