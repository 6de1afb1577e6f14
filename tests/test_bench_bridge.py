# Bridge-mode benches run standalone at tt

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pewter import design

ROOT = Path(__file__).resolve().parent.parent

FIGURES = ("pce_pct", "vce_pct", "drift_pct", "vdc_peak_v")


def rectifier_netlist(folder):
    cells = {cell.name: cell for cell in design.front_end()}
    path = Path(folder) / "rectifier.spice"
    tree = []
    for top in ("rectifier", "control"):
        tree += [cell for cell in cells[top].hierarchy() if cell not in tree]
    path.write_text("* rectifier and control rail, schematic from pewter\n" + "".join(cell.netlist() for cell in tree))
    return path


@pytest.mark.parametrize("bench", ["bridge", "heavy"])
def test_bench_against_raw_file(tmp_path, bench, standalone):
    netlist = rectifier_netlist(tmp_path)
    print(f"{bench}: running benches/{bench}.sp at tt on {netlist}", flush=True)
    log, figures, seconds = standalone.run(ROOT / "benches" / f"{bench}.sp", netlist, tmp_path / "run")
    print(f"{bench}: ngspice took {seconds:.1f} s", flush=True)
    for name in FIGURES:
        values = figures.get(name, [])
        print(f"{bench}: {name} = {values}", flush=True)
        assert len(values) == 1 and math.isfinite(values[0]), f"{bench} printed {name} {len(values)} times"
    assert figures["drift_pct"][0] < 0.5, "the figures' window starts before the run has settled"
    assert 0 < figures["pce_pct"][0] < 100 and 0 < figures["vce_pct"][0] < 100
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pce_from_load.py"), str(tmp_path / "run" / "pce.raw"),
                           "--log", str(tmp_path / "run" / "run.log")], capture_output=True, text=True, timeout=120)
    print(f"{bench}: pce_from_load.py: {(done.stdout + done.stderr).strip()}", flush=True)
    assert done.returncode == 0
    raw = float(re.search(r"(?m)^pce_load_pct = (\S+)$", done.stdout)[1])
    assert abs(raw - figures["pce_pct"][0]) <= 0.5, f"the deck's PCE {figures['pce_pct'][0]} and the raw file's {raw} differ"
