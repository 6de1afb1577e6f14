# Primitive benches run standalone at tt

import math
from pathlib import Path

import pytest

from pewter import design

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench, figure, count", [("switch", "metal_share_pct", 2), ("mim", "cap_error_pct", 1)])
def test_schematic_gives_zero(tmp_path, bench, figure, count, standalone):
    netlist = tmp_path / "primitives.spice"
    netlist.write_text("".join(cell.netlist() for cell in design.primitives()))
    print(f"{bench}: running benches/{bench}.sp at tt on the primitives' schematic", flush=True)
    log, figures, seconds = standalone.run(ROOT / "benches" / f"{bench}.sp", netlist, tmp_path / "run")
    values = figures.get(figure, [])
    print(f"{bench}: {figure} = {values} after {seconds:.1f} s; also {figures}", flush=True)
    assert len(values) == count and all(math.isfinite(value) for value in values)
    # The schematic has no wiring, so the cell and the bare kit device are the same circuit
    assert all(abs(value) < 1e-3 for value in values)
