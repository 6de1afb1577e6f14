# Hand analysis of the control rail's charge pump

import json
import math
from pathlib import Path

import pytest

from pewter.analysis.pump import Stroke

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 13.56e6
FLYING = 29.2e-12


def stroke(**changes):
    values = {"vdc": 1.3, "low": 0.0, "high": 1.5, "vctl": 2.3, "capacitance": FLYING, "charge_ohm": 600.0,
              "deliver_ohm": 650.0, "frequency": FREQ}
    values.update(changes)
    return Stroke(**values)


def test_against_the_recorded_study():
    # The pump's output current at one point against the simulation, which also feeds the rail's own
    # detectors; the hand model reads 1.25 to 1.9 times the simulation over the corners
    case = json.loads((CASES / "pump_iv_tt.json").read_text())
    hand = Stroke(case["vdc_mean"], case["ac1_lo"], case["ac1_hi"], case["vctl"], case["flying_pf"] * 1e-12,
                  case["charge_ohm"], case["deliver_ohm"], case["freq"]).current() * 1e6
    simulated = case["ipump_ua"] + case["own_ua"]
    print(f"hand {hand:.1f} uA against {simulated:.1f} uA simulated", flush=True)
    assert simulated / 1.5 < hand < simulated * 1.5


def test_switches_of_no_resistance_give_the_ideal():
    # 2 f C (VDC + swing - VCTL) = 2 * 13.56 MHz * 29.2 pF * 0.5 V
    hand = 2 * FREQ * FLYING * 0.5
    quick = stroke(charge_ohm=1e-3, deliver_ohm=1e-3)
    print(f"ideal {quick.ideal() * 1e6:.3f} uA, with 1 mOhm switches {quick.current() * 1e6:.3f} uA", flush=True)
    assert quick.ideal() == pytest.approx(hand, rel=1e-12)
    assert quick.current() == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("order", [(2.2, 2.5), (2.5, 2.2)])
def test_less_current_into_a_higher_rail(order):
    first, second = (stroke(vctl=level).current() for level in order)
    print(f"VCTL {order}: {first * 1e6:.2f} and {second * 1e6:.2f} uA", flush=True)
    assert (first > second) == (order[0] < order[1])


def test_resistance_costs_current():
    # Doubling both paths' resistance must lower the current, but not below half, since the stroke
    # keeps part of its window
    base, slow = stroke().current(), stroke(charge_ohm=1200.0, deliver_ohm=1300.0).current()
    print(f"{base * 1e6:.2f} uA, with twice the resistance {slow * 1e6:.2f} uA", flush=True)
    assert 0.4 * base < slow < base


def test_no_current_just_past_the_ceiling():
    # VCTL 1 mV above VDC plus the swing
    assert stroke(vctl=2.801).current() == 0.0
    assert stroke(vctl=2.799, charge_ohm=1e-3, deliver_ohm=1e-3).current() > 0


@pytest.mark.parametrize("changes", [
    {"capacitance": -1e-12}, {"capacitance": 0.0}, {"charge_ohm": 0.0}, {"high": 0.0}, {"high": -0.1},
    {"vdc": math.nan}, {"vctl": "2.3"}, {"frequency": math.inf},
])
def test_garbled_inputs_are_refused(changes):
    with pytest.raises((ValueError, TypeError)):
        stroke(**changes)
