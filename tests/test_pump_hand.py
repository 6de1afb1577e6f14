# Hand analysis of the control rail's charge pump

import json
import math
from pathlib import Path

import pytest

import helpers
from pewter.analysis.pump import Stroke

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "pump_stroke.sp"
FREQ = 13.56e6
FLYING = 29.2e-12


def stroke(**changes):
    values = {"vdc": 1.3, "low": 0.0, "high": 1.5, "vctl": 2.3, "capacitance": FLYING, "charge_ohm": 600.0,
              "deliver_ohm": 650.0, "frequency": FREQ}
    values.update(changes)
    return Stroke(**values)


def recorded(**changes):
    """The stroke at the recorded tt point of the pump study."""
    case = json.loads((CASES / "pump_iv_tt.json").read_text())
    values = {"vdc": case["vdc_mean"], "low": case["ac1_lo"], "high": case["ac1_hi"], "vctl": case["vctl"],
              "capacitance": case["flying_pf"] * 1e-12, "charge_ohm": case["charge_ohm"],
              "deliver_ohm": case["deliver_ohm"], "frequency": case["freq"]}
    values.update(changes)
    return Stroke(**values)


def test_against_the_recorded_study():
    # A sanity check of the model against the transistor-level pump, whose current also feeds the rail's own
    # detectors. The model reads 1.25 to 1.9 times that simulation over the corners, since it takes each
    # switch's gate drive at the stroke's peak, so a band of 1.5 cannot catch a factor of 2 or doubled
    # resistances (68.5 uA). test_against_a_second_simulation does.
    hand = recorded().current() * 1e6
    case = json.loads((CASES / "pump_iv_tt.json").read_text())
    simulated = case["ipump_ua"] + case["own_ua"]
    print(f"hand {hand:.1f} uA against {simulated:.1f} uA at transistor level", flush=True)
    assert simulated / 1.5 < hand < simulated * 1.5


# Second simulation of the same stroke

FIGURES = ("ivctl_ua", "ivdc_ua", "across_v", "across_before_v")

# The model and the deck integrate the same ideal stroke, the model with the AC node held for 1/2000 of a
# cycle a step and ngspice with steps of at most 1/2000 of a cycle. They agree within 0.01 % at the tt point.
# A band of 2 % leaves room for ngspice's step control and is far inside a factor of 2 (50 %) and the 48 %
# that doubled resistances take off.
CURRENT_BAND = 0.02

# The settled voltages agree within 0.1 mV, and swapping 300 and 1200 Ohm moves them 0.2 V
VOLTAGE_BAND = 0.01


def within(hand, simulated):
    return simulated > 0 and abs(hand / simulated - 1) <= CURRENT_BAND


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The deck's figures at a stroke's point, run once a point."""
    runs = {}

    def run(point):
        if point not in runs:
            runs[point] = simulate(point, tmp_path_factory.mktemp("stroke"))
        return runs[point]

    return run


def simulate(point, folder, deck=DECK):
    """Run the stand-in deck of the stroke at a point, and check that it settled."""
    print(f"stroke deck at {point.charge_ohm:g} Ohm charging, {point.deliver_ohm:g} Ohm delivering", flush=True)

    # Give the point ahead of the deck, where a bench takes its stand-in cells
    parameters = (f".param vdc={point.vdc!r} low={point.low!r} high={point.high!r} vctl={point.vctl!r} "
                  f"flying={point.capacitance!r} rcharge={point.charge_ohm!r} rdeliver={point.deliver_ohm!r} "
                  f"freq={point.frequency!r}\n")
    log, found = helpers.run_stand_in(deck, parameters, folder)
    figures = helpers.one_each(found, FIGURES, deck.name)

    # Refuse a run that has not reached the periodic steady state
    moved = abs(figures["across_v"] - figures["across_before_v"])
    unbalanced = abs(figures["ivdc_ua"] - figures["ivctl_ua"])
    if moved > 1e-4 or unbalanced > 1e-3 * abs(figures["ivctl_ua"]):
        raise helpers.ScriptFailed(f"{deck.name} has not settled: the capacitor moved {moved:.2e} V in 10 cycles "
                                   f"and VDC and VCTL differ by {unbalanced:.3f} uA")
    return figures


def test_against_a_second_simulation(second):
    # The current hardly depends on the flying capacitance or the frequency here (either doubled gives
    # 136.9 uA against 131.1 uA), and the model is symmetric in the two resistances, so a swap of the paths
    # cannot show in the current. test_settled_voltage_in_both_orders catches a swap.
    hand = recorded().current() * 1e6
    simulated = second(recorded())["ivctl_ua"]
    print(f"hand {hand:.2f} uA against {simulated:.2f} uA from the deck (within {CURRENT_BAND:.0%})", flush=True)
    assert within(hand, simulated)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_band_catches_a_current_off_by_a_factor(second, factor):
    hand = recorded().current() * 1e6 * factor
    simulated = second(recorded())["ivctl_ua"]
    print(f"hand times {factor}: {hand:.2f} uA against {simulated:.2f} uA must lie outside the band", flush=True)
    assert not within(hand, simulated)


def test_band_catches_doubled_resistances(second):
    point = recorded()
    doubled = recorded(charge_ohm=2 * point.charge_ohm, deliver_ohm=2 * point.deliver_ohm)
    simulated = second(doubled)["ivctl_ua"]
    nominal, hand = point.current() * 1e6, doubled.current() * 1e6
    print(f"deck at doubled resistances {simulated:.2f} uA, model {hand:.2f} uA there and {nominal:.2f} uA "
          f"at the recorded ones", flush=True)
    assert within(hand, simulated)
    assert not within(nominal, simulated)


@pytest.mark.parametrize("charge_ohm, deliver_ohm", [(300.0, 1200.0), (1200.0, 300.0)])
def test_settled_voltage_in_both_orders(second, charge_ohm, deliver_ohm):
    point = recorded(charge_ohm=charge_ohm, deliver_ohm=deliver_ohm)
    swapped = recorded(charge_ohm=deliver_ohm, deliver_ohm=charge_ohm)
    figures = second(point)
    hand, other = point.settled(), swapped.settled()
    print(f"{charge_ohm:g} Ohm charging, {deliver_ohm:g} Ohm delivering: capacitor at the start of a cycle "
          f"{hand:.4f} V against {figures['across_v']:.4f} V from the deck, {other:.4f} V with the paths swapped; "
          f"current {point.current() * 1e6:.2f} against {figures['ivctl_ua']:.2f} uA", flush=True)
    assert abs(hand - figures["across_v"]) <= VOLTAGE_BAND
    assert abs(other - figures["across_v"]) > VOLTAGE_BAND
    assert within(point.current() * 1e6, figures["ivctl_ua"])


def test_deck_without_a_parameter_fails(tmp_path):
    print("the point leaves out rdeliver", flush=True)
    point = recorded()
    parameters = (f".param vdc={point.vdc} low={point.low} high={point.high} vctl={point.vctl} "
                  f"flying={point.capacitance} rcharge={point.charge_ohm} freq={point.frequency}\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        helpers.run_stand_in(DECK, parameters, tmp_path)


def test_deck_without_a_figure_fails(tmp_path):
    print("a copy of the deck that does not measure across_v", flush=True)
    deck = tmp_path / "pump_stroke.sp"
    lines = DECK.read_text().split("\n")
    deck.write_text("\n".join(line for line in lines if not line.startswith(".meas tran across_v ")))
    with pytest.raises(helpers.ScriptFailed, match="across_v 0 times"):
        simulate(recorded(), tmp_path / "run", deck=deck)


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
