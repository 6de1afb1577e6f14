# Magic Tcl from templates, and batch runs of Magic

import os
import shutil
import subprocess
from pathlib import Path

import jinja2

from .rules import KITS

TEMPLATES = Path(__file__).parent / "templates"


def _um(value):
    return f"{value / 1000:.3f}um"


def _box_um(box):
    return " ".join(_um(v) for v in (box.x0, box.y0, box.x1, box.y1))


ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
ENV.filters["um"] = _box_um
ENV.filters["um1"] = _um


def render(template, **values):
    return ENV.get_template(template).render(**values)


def kit_root(kit="sky130A"):
    if kit not in KITS:
        raise ValueError(f"kit {kit!r} is not one that pewter draws for (known: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuntimeError(f"kit {kit} not found under {root}")
    return path


def magicrc(kit="sky130A"):
    rc = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"no Magic start-up file at {rc}")
    return rc


def build_script(top, gds_name, drc_report=None):
    """The whole Tcl script that draws a cell and its subcells and writes GDS."""
    cells = [cell.layout() for cell in top.hierarchy()]
    return render("build.tcl.j2", top=top, cells=cells, gds=gds_name, drc_report=drc_report)


def run(top, out_dir, kit="sky130A", drc=False, timeout=600):
    """Draw one top cell in its own run folder; return the GDS path."""
    out_dir = Path(out_dir)
    run_dir = out_dir / "run" / top.name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    report = "drc.txt" if drc else None
    script = build_script(top, f"{top.name}.gds", report)
    (run_dir / "build.tcl").write_text(script)
    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), "build.tcl"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                            timeout=timeout, stdin=subprocess.DEVNULL)
    (run_dir / "magic.out").write_text(result.stdout + result.stderr)
    gds = run_dir / f"{top.name}.gds"
    if result.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"Magic failed on {top.name}; see {run_dir / 'magic.out'}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("Error") or "not found" in line and "Cell" in line:
            raise RuntimeError(f"Magic reported '{line}' on {top.name}")
    gds_dir = out_dir / "gds"
    mag_dir = out_dir / "mag"
    gds_dir.mkdir(parents=True, exist_ok=True)
    mag_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(gds, gds_dir / gds.name)
    for mag in run_dir.glob("*.mag"):
        shutil.copy(mag, mag_dir / mag.name)
    return gds_dir / gds.name
