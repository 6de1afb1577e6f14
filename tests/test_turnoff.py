# Turn-off delay measure of the bridge benches

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "turnoff.inc"

# Stand-ins for the AC nodes and gates around a fixed VDC, and for the PMOS
# whose threshold the deck measures (0.9 V). Each AC node falls through VDC
# half a period after its own zero phase, and its gate reaches VDC less the
# threshold exactly "delay" later.
DECK = """Turn-off delay measure on stand-in waveforms
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
Vthr s g 0.9
.ends
.param freq=13.56e6 ncyc=12 tstop={{ncyc/freq}} twin={{4/freq}}
Vvdc vdc 0 3
Bwave1 ac1 0 V=v(vdc)+sin(2*pi*freq*time)
Bwave2 ac2 0 V=v(vdc)-sin(2*pi*freq*time)
Bwave3 g1 0 V=v(vdc)-(v(thr)-v(gthr))-0.5*sin(2*pi*freq*(time-({delay1})))
Bwave4 g2 0 V=v(vdc)-(v(thr)-v(gthr))+0.5*sin(2*pi*freq*(time-({delay2})))
.include "{measure}"
.tran 0.02n {{tstop}} 0 0.02n
.control
set num_threads=1
run
quit
.endc
.end
"""


def run(tmp_path, delay1, delay2):
    deck = tmp_path / "turnoff.sp"
    deck.write_text(DECK.format(measure=MEASURE, delay1=delay1, delay2=delay2))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=os.environ | {"OMP_NUM_THREADS": "1"},
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = dict(re.findall(r"^(toff\d_ns|pmos_vth_v)\s*=\s*(\S+)", log, re.M))
    print(f"delays {delay1}, {delay2}: {figures}")
    assert done.returncode == 0, log[-2000:]
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("delay1, delay2", [("1.5n", "-0.8n"), ("-0.8n", "1.5n")])
def test_delays_known_by_construction(tmp_path, delay1, delay2):
    figures = run(tmp_path, delay1, delay2)
    expected = {"toff1_ns": float(delay1[:-1]), "toff2_ns": float(delay2[:-1])}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.05), f"{name} is not the delay that was built in"


def test_threshold_is_the_stand_in_one(tmp_path):
    figures = run(tmp_path, "1n", "1n")
    assert figures["pmos_vth_v"] == pytest.approx(0.9, abs=1e-6)
