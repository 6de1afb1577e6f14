# Bench figures at two maximum steps against the run table's rule

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|from|at|targ)", re.M)
LOGS = ("run.log", "post.log")

# Largest difference allowed for each kind of figure, by the end of its name
TOLERANCES = (
    ("_pct", 0.2, "points"),
    ("_v", 0.005, "V"),
    ("_mv", 5.0, "mV"),
    ("_ns", 0.2, "ns"),
    ("_us", 0.0002, "us"),
)


class CompareError(Exception):
    """A run folder is missing or its figures cannot be paired."""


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


def figures(folder):
    """Each figure that the folder's logs print exactly once."""
    found = {}
    for name in LOGS:
        path = folder / name
        if name == "run.log" and not path.is_file():
            raise CompareError(f"{path} is missing")
        if path.is_file():
            for figure, value in FIGURE.findall(path.read_text(errors="replace")):
                found.setdefault(figure, []).append(float(value))
    return {name: values[0] for name, values in found.items() if len(values) == 1}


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
    """Rows of (run, figure, fine, coarse, difference, allowed, unit, agrees) for every covered figure."""
    fine, coarse = runs(fine_out), runs(coarse_out)
    if set(fine) != set(coarse):
        raise CompareError(f"the runs differ: {sorted(set(fine) ^ set(coarse))}")
    rows = []
    for key in sorted(fine):
        first, second = figures(fine[key]), figures(coarse[key])
        covered = [name for name in sorted(first) if tolerance(name)]
        if not covered:
            raise CompareError(f"{key} prints no figure that the rule covers")
        for name in covered:
            if name not in second:
                raise CompareError(f"{key}: {name} is printed at one step only")
            allowed, unit = tolerance(name)
            difference = abs(second[name] - first[name])
            if not math.isfinite(difference):
                raise CompareError(f"{key}: {name} is not finite")
            rows.append((key, name, first[name], second[name], difference, allowed, unit, difference <= allowed))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the figures of two signoff sim runs at different steps.")
    parser.add_argument("fine", help="output folder of the run at the fine step (signoff sim --out)")
    parser.add_argument("coarse", help="output folder of the run at the coarse step")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.fine, args.coarse)
    except CompareError as error:
        print(f"compare_step: error: {error}", file=sys.stderr)
        return 1
    for key, name, first, second, difference, allowed, unit, agrees in rows:
        verdict = "agrees" if agrees else "DIFFERS"
        print(f"{key:32} {name:20} {first:12.6g} {second:12.6g} {difference:10.4g} {unit:6} {verdict}")
    missed = sum(not row[-1] for row in rows)
    print(f"compare_step: {len(rows) - missed} of {len(rows)} figures agree")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
