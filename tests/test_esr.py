# ESR of the power path against hand calculations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import helpers
from pewter import design, rules
from pewter.cells import Bridge

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "esr.sp"

STAND_IN = """\
* power_path stand-in with a known series resistance
.subckt power_path AC1 AC2 VDC VSS G1 G2 GN1 GN2
R1 VDC TOP {ohm}
C1 TOP VSS 200p
.ends power_path
"""
ESR = re.compile(r"esr tt: vdc_esr_ohm=(\S+?),")


@pytest.mark.parametrize("ohm", [0.25, 1.0])
def test_bench_reads_a_known_series_resistance(tmp_path, ohm):
    print(f"esr bench on a 200 pF stand-in with {ohm} Ohm in series", flush=True)
    log, figures = helpers.run_stand_in(DECK, STAND_IN.format(ohm=ohm), tmp_path)
    esr, storage = figures["vdc_esr_ohm"], figures["storage_pf"]
    print(f"  vdc_esr_ohm = {esr}, storage_pf = {storage}", flush=True)
    assert len(esr) == 1 and abs(esr[0] - ohm) <= 0.01 * ohm
    assert storage == [pytest.approx(200, rel=1e-3)]


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    print("esr bench on a garbled stand-in", flush=True)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        helpers.run_stand_in(DECK, ".subckt power_path AC1 AC2 VDC\nR1 VDC\n.ends power_path\n", tmp_path)


def hand_esr():
    """ESR of the drawn power path from squares and sheet resistance.

    The sheet resistances are those of the kit's technology LEF (RESISTANCE
    RPERSQ of each LAYER section). A plate fed along one edge and drained
    evenly over its area adds a third of its squares. The spreading from a
    feed narrower than its plate is left out, so the layout must read a
    little higher than this.
    """
    _, storage, power_path, *_ = design.front_end()
    drawing = power_path.drawing()
    feed = drawing.anchors["vdc_feed"][0]
    tie = drawing.anchors["vss_tie"][0]
    vss = drawing.ports["VSS"][0]
    plane = storage.drawing().ports["VDC"][0]
    plate = storage.drawing().anchors["plate"][0]
    sheet = rules.SHEET_OHM
    top_sheet = 1 / (1 / sheet["met5"] + 1 / sheet["met4"])
    via4 = sum(1 for shape in storage.array.drawing().shapes if shape.layer == "via4")
    parts = {
        "VDC feed, met5": sheet["met5"] * feed.height / feed.width,
        "top plates, met5 over met4": top_sheet * plane.height / (3 * plane.width),
        "via4 to the top plates": 0.38 / via4,
        "bottom plate, met3": sheet["met3"] * plate.height / (3 * plate.width),
        "VSS pin to the bottom plate, met3": sheet["met3"] * (vss.cy - tie.y0) / tie.width,
    }
    for name, ohm in parts.items():
        print(f"  {name}: {1000 * ohm:.1f} mOhm")
    return sum(parts.values())


def test_extracted_power_path_against_hand_calculation(tmp_path):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH, so the power path cannot be extracted"
    assert (ROOT / "build" / "gds" / "power_path.gds").is_file(), "build/gds/power_path.gds is missing; run make"
    print("esr bench at tt on power_path extracted with wire resistance", flush=True)
    done = subprocess.run([signoff, "sim", "signoff/frontend.toml", "esr", "--corner", "tt", "--out",
                           str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr, flush=True)
    assert done.returncode == 0
    found = ESR.findall(done.stdout)
    assert len(found) == 1, "signoff sim printed no single vdc_esr_ohm at tt"
    simulated = float(found[0])
    hand = hand_esr()
    print(f"esr at tt: {1000 * simulated:.1f} mOhm extracted, {1000 * hand:.1f} mOhm by hand", flush=True)
    assert 0.8 * hand <= simulated <= 1.6 * hand


def test_bridge_refuses_a_current_its_ac_bus_cannot_carry():
    print("an AC bus wider than the gap between the rows is refused")
    with pytest.raises(ValueError, match="AC bus"):
        Bridge(**design.bridge_switches(), current=75)
