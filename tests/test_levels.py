# Levels bench on a stand-in control rail with known levels

from pathlib import Path

import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "levels.sp"

# Each detector output steps within a few mV of its level. The VDC trip is
# trip_low with VCTL 0.3 V above VDC and trip_high with VCTL at 5 V. The
# ready detector's output is high below its level unless given another gate.
CONTROL = """\
* stand-in control rail: ready at {ready} V, VDC trip at {trip_low} or {trip_high} V, regulation at {regulation} V
.func step(x) {{0.5*(1+tanh(x/0.002))}}
.subckt stand_row vdc vctl vss
Bds ds vss V=v(vctl)*({ready_gate})
Boff off vss V=v(vctl)*step(v(vctl)-{regulation})
Bvs vs vss V=v(vctl)*step((v(vctl) > 4.9 ? {trip_high} : {trip_low})-v(vdc))
Rds ds vss 1meg
Roff off vss 1meg
Rvs vs vss 1meg
.ends stand_row
.subckt control ac1 ac2 vdc vctl vss en rdy mode
Xr vdc vctl vss stand_row
Rrdy rdy vss 1meg
.ends control
"""


def levels(tmp_path, ready=2.0, trip_low=2.3, trip_high=2.5, regulation=4.6, ready_gate=None):
    gate = ready_gate or f"step({ready}-v(vctl))"
    cells = CONTROL.format(ready=ready, trip_low=trip_low, trip_high=trip_high, regulation=regulation, ready_gate=gate)
    _, figures = helpers.run_stand_in(DECK, cells, tmp_path)
    found = {name: figures[name][-1] for name in ("ready_v", "reg_trip_v", "vdc_trip_v", "trip_margin_v")}
    print("  " + ", ".join(f"{name} {value:.4f}" for name, value in found.items()), flush=True)
    return found


def test_levels_read_as_drawn(tmp_path):
    print("levels deck: ready 2.0 V, trips 2.3 and 2.5 V, regulation 4.6 V", flush=True)
    found = levels(tmp_path)
    assert found["ready_v"] == pytest.approx(2.0, abs=0.005)
    assert found["reg_trip_v"] == pytest.approx(4.6, abs=0.005)
    assert found["vdc_trip_v"] == pytest.approx(2.3, abs=0.005)
    assert found["trip_margin_v"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("low, high", [(2.3, 2.6), (2.6, 2.3)], ids=["low_sweep_lower", "high_sweep_lower"])
def test_lower_trip_in_either_order(tmp_path, low, high):
    print(f"levels deck: trips {low} V with VCTL near VDC and {high} V with VCTL at 5 V", flush=True)
    found = levels(tmp_path, trip_low=low, trip_high=high)
    assert found["vdc_trip_v"] == pytest.approx(min(low, high), abs=0.005)


@pytest.mark.parametrize("trip, above", [(2.11, True), (2.09, False)], ids=["just_above", "just_below"])
def test_margin_either_side_of_the_row(tmp_path, trip, above):
    print(f"levels deck: ready 2.0 V, trip {trip} V", flush=True)
    found = levels(tmp_path, ready=2.0, trip_low=trip, trip_high=trip + 0.2)
    assert found["trip_margin_v"] == pytest.approx(trip - 2.0, abs=0.005)
    assert (found["trip_margin_v"] >= 0.1) is above


def test_trip_below_ready_reads_negative(tmp_path):
    print("levels deck: trip 1.8 V under a ready level of 2.0 V", flush=True)
    found = levels(tmp_path, ready=2.0, trip_low=1.8, trip_high=1.9)
    assert found["trip_margin_v"] == pytest.approx(-0.2, abs=0.005)


def test_detector_that_never_trips_fails(tmp_path):
    print("levels deck: a VDC detector that never trips in the sweep", flush=True)
    with pytest.raises(RuntimeError):
        levels(tmp_path, trip_low=7, trip_high=7)


@pytest.mark.parametrize("falls", [(2.0, 2.3, 2.6), (1.5, 1.7, 2.0)], ids=["rebound_after", "glitch_before"])
def test_ready_detector_that_falls_twice_reads_its_last_fall(tmp_path, falls):
    # High below the first level, low up to the second, high again up to the third and low above it.
    # The ready level is where the detector stays ready, so an early fall cannot flatter the margin.
    first, back, last = falls
    print(f"levels deck: ready detector falls at {first} V, rises at {back} V and falls again at {last} V", flush=True)
    gate = f"step({first}-v(vctl))+step(v(vctl)-{back})*step({last}-v(vctl))"
    found = levels(tmp_path, ready=first, trip_low=2.8, trip_high=3.0, ready_gate=gate)
    assert found["ready_v"] == pytest.approx(last, abs=0.005)
    assert found["trip_margin_v"] == pytest.approx(2.8 - last, abs=0.005)


@pytest.mark.parametrize("gate", ["1", "step(2.0-v(vctl)", "step(2.0-v(vctl))*unknown_level"],
                         ids=["never_falls", "unbalanced", "unknown_name"])
def test_broken_ready_detector_fails(tmp_path, gate):
    print(f"levels deck: ready gate {gate!r}", flush=True)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        levels(tmp_path, ready_gate=gate)
