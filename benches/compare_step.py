# Bench figures at two maximum steps against the run table's rule

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Any line that reads 'name = ...' is taken as a figure, so that a garbled one fails rather than drops out
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
VALUE = re.compile(rf"\s*({NUMBER})(?:\s+[A-Za-z]\w*\s*=.*)?\s*")
# ngspice reports a failed measure in its own error lines, and a measure that rests on it as 'name = failed'
FAILED = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!)", re.I)
LOGS = ("run.log", "post.log")

# Largest difference allowed for each kind of figure, by the end of its name.
# Counts such as RDY's rises must be equal at both steps, because a rise more
# or less is a real difference rather than step noise. Currents, resistances
# and figures without a unit have no tolerance in the rule and are only listed.
TOLERANCES = (
    ("_pct", 0.2, "points"),
    ("_v", 0.005, "V"),
    ("_mv", 5.0, "mV"),
    ("_ns", 0.2, "ns"),
    ("_us", 0.0002, "us"),
    ("_rises", 0, "count"),
)
UNCOVERED = "not covered by the rule"


class CompareError(Exception):
    """The two output folders cannot be paired run by run."""


class Row(NamedTuple):
    """One figure at both steps. agrees is None for a figure that the rule does not cover."""

    run: str
    figure: str
    fine: float
    coarse: float
    difference: float
    allowed: float
    unit: str
    agrees: bool | None


def tolerance(name):
    """The allowed difference and unit of a figure, or None for a figure that the rule does not cover."""
    for ending, allowed, unit in TOLERANCES:
        if name.endswith(ending):
            return allowed, unit
    return None


def run_key(folder):
    """Bench and corner of a run folder, without its step."""
    corner = re.sub(r"_tmax_[^_]+$", "", folder.name)
    return f"{folder.parent.name}/{corner}"


def printed(folder):
    """Every text printed after 'name =' in the folder's logs, by name, and the names of failed measures."""
    texts, failed = {}, set()
    for log in LOGS:
        path = folder / log
        if log != "run.log" and not path.exists():
            continue
        try:
            lines = path.read_text(errors="replace").split("\n")
        except OSError as error:
            raise CompareError(f"cannot read {path}: {error.strerror}") from None
        for line in lines:
            failure = FAILED.match(line)
            assignment = ASSIGNMENT.match(line)
            if failure:
                failed.add((failure[1] or failure[2]).lower())
            elif assignment:
                texts.setdefault(assignment[1].lower(), []).append(assignment[2].strip())
    return texts, failed


def reading(logs, name):
    """The value of one figure in a folder's logs, or None and what is wrong with it."""
    texts, failed = logs
    found = texts.get(name, [])
    if name in failed or any(text.lower() == "failed" for text in found):
        return None, "is printed as failed"
    if not found:
        return None, "is missing"
    if len(found) > 1:
        return None, f"is printed {len(found)} times ({', '.join(found)})"
    match = VALUE.fullmatch(found[0])
    if not match:
        return None, f"reads {found[0]!r}, which is not a number"
    value = float(match[1])
    if not math.isfinite(value):
        return None, f"reads {found[0]!r}, which is not finite"
    return value, None


def runs(out):
    """Run folders of a signoff sim output folder, by bench and corner."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise CompareError(f"{spec} is missing")
    folders = {run_key(folder): folder for folder in sorted(spec.glob("*/*")) if folder.is_dir()}
    if not folders:
        raise CompareError(f"{spec} holds no run folders")
    return folders


def compare(fine_out, coarse_out):
    """Rows for every figure that either step prints, and the problems that stop a figure being compared."""
    fine, coarse = runs(fine_out), runs(coarse_out)
    if set(fine) != set(coarse):
        raise CompareError(f"the runs differ: {sorted(set(fine) ^ set(coarse))}")
    rows, problems = [], []
    for key in sorted(fine):
        folders = fine[key], coarse[key]
        try:
            logs = [printed(folder) for folder in folders]
        except CompareError as error:
            problems.append(f"{key}: {error}")
            continue

        # A folder that prints nothing, such as an unfinished run, is reported once rather than for each figure
        empty = [folder for folder, (texts, failed) in zip(folders, logs) if not texts and not failed]
        if empty:
            problems.extend(f"{key}: {folder} prints no figure" for folder in empty)
            continue

        # Every name from either step, failed ones included
        names = sorted(set().union(*(set(texts) | failed for texts, failed in logs)))
        for name in names:
            readings = [reading(one, name) for one in logs]
            troubles = [f"{name} {trouble} ({folder})" for (_, trouble), folder in zip(readings, folders) if trouble]
            if troubles:
                problems.extend(f"{key}: {trouble}" for trouble in troubles)
                continue
            first, second = (value for value, _ in readings)
            difference = abs(second - first)
            limit = tolerance(name)
            if limit is None:
                rows.append(Row(key, name, first, second, difference, math.nan, "", None))
            else:
                rows.append(Row(key, name, first, second, difference, *limit, difference <= limit[0]))
    if not any(row.agrees is not None for row in rows):
        problems.append("no run prints a figure that the rule covers at both steps")
    return rows, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the figures of two signoff sim runs at different steps.")
    parser.add_argument("fine", help="output folder of the run at the fine step (signoff sim --out)")
    parser.add_argument("coarse", help="output folder of the run at the coarse step")
    args = parser.parse_args(argv)
    try:
        rows, problems = compare(args.fine, args.coarse)
    except CompareError as error:
        print(f"compare_step: error: {error}", file=sys.stderr)
        return 1

    # One line a figure, then the problems and the count
    for row in rows:
        verdict = UNCOVERED if row.agrees is None else "agrees" if row.agrees else "DIFFERS"
        print(f"{row.run:32} {row.figure:20} {row.fine:12.6g} {row.coarse:12.6g} {row.difference:10.4g} "
              f"{row.unit:6} {verdict}")
    for problem in problems:
        print(f"compare_step: error: {problem}", file=sys.stderr)
    covered = [row for row in rows if row.agrees is not None]
    agree = sum(row.agrees for row in covered)
    errors = f"{len(problems)} error" + ("" if len(problems) == 1 else "s")
    print(f"compare_step: {agree} of {len(covered)} figures agree, {len(rows) - len(covered)} more are {UNCOVERED}, "
          f"{errors}")
    return 1 if problems or agree < len(covered) else 0


if __name__ == "__main__":
    sys.exit(main())
