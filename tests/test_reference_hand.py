# Hand analysis of the reference's VREF

import dataclasses
import json
import math
from pathlib import Path

import pytest

from pewter import rules
from pewter.analysis.reference import Circuit, Nmos, vref

CASES = Path(__file__).resolve().parent / "cases"

# Device figures from tests/cases/reference_record.py, which runs ngspice for about 10 s, so the cases read its
# record instead of simulating
DEVICE = json.loads((CASES / "reference_nfet.json").read_text())

# The bench point handed over at tt, 27 C and VCTL 3.3 V, and the cell run at -40, 27 and 85 C that
# reference_record.py wrote
HANDED = json.loads((CASES / "reference_bench_tt.json").read_text())
CELL = json.loads((CASES / "reference_cell.json").read_text())
CELL_TT = CELL["temperatures"]["27"]

# A factor of 2 in either part moves VREF by a third or more, far outside this band
BAND = 0.10
SLOPE_FACTOR = 1.5
# The design cancels the two slopes, leaving less than this share of the larger one
LEFTOVER = 0.3


def nmos(**changes):
    return dataclasses.replace(Nmos.from_record(DEVICE), **changes)


def slope_problems(ptat_slope, ctat_slope):
    """What is wrong with the two parts' temperature slopes, if anything."""
    problems = []
    if not ptat_slope > 0:
        problems.append(f"PTAT slope {ptat_slope * 1e3:.3f} mV/K is not positive")
    if not ctat_slope < 0:
        problems.append(f"CTAT slope {ctat_slope * 1e3:.3f} mV/K is not negative")
    total = ptat_slope + ctat_slope
    if not abs(total) < LEFTOVER * max(abs(ptat_slope), abs(ctat_slope)):
        problems.append(f"dVREF/dT {total * 1e3:.3f} mV/K is not small against either part")
    return problems


def within(hand, bench, band):
    return abs(hand - bench) <= band * abs(bench)


def test_the_circuit_from_the_tables():
    circuit = Circuit.from_tables()
    print(f"R0 {circuit.core_ohm / 1e3:.1f} k, RB {circuit.bias_ohm / 1e3:.1f} k, "
          f"RV {circuit.output_ohm / 1e3:.1f} k", flush=True)
    assert circuit.core_ratio == pytest.approx(8)
    assert circuit.small_ratio == pytest.approx(2.4)
    assert circuit.bias_copy == pytest.approx(1)
    assert circuit.core_copy == pytest.approx(0.625)
    assert circuit.output_ohm / circuit.bias_ohm == pytest.approx(17 / 22)
    assert circuit.output_ohm / circuit.core_ohm == pytest.approx(17 / 3)


@pytest.mark.parametrize("bench", [HANDED, CELL_TT], ids=["handed", "recorded"])
def test_vref_against_the_bench(bench):
    point = vref(nmos())
    print(f"VREF hand {point.vref:.4f} V, bench {bench['vref_v']:.4f} V; "
          f"V(g) hand {point.gate:.4f} V, bench {bench['g_v']:.4f} V", flush=True)
    assert within(point.vref, bench["vref_v"], BAND)
    assert within(point.gate, bench["g_v"], BAND)
    assert within(point.vref, rules.REFERENCE_VREF_V, BAND)


def test_a_doubled_part_is_caught():
    point = vref(nmos())
    assert not within(point.vref + point.ptat, HANDED["vref_v"], BAND)
    assert not within(point.vref + point.ctat, HANDED["vref_v"], BAND)


@pytest.mark.parametrize("bench", [HANDED, CELL_TT], ids=["handed", "recorded"])
def test_ptat_voltage_against_s2(bench):
    # n * VT * ln 8 alone reads 0.113 V, 43 % high, because n2's body sits at VSS and not on its source
    point = vref(nmos())
    print(f"V(s2) hand {point.core_voltage * 1e3:.2f} mV, bench {bench['s2_v'] * 1e3:.2f} mV", flush=True)
    assert within(point.core_voltage, bench["s2_v"], BAND)


@pytest.mark.parametrize("bench", [CELL, HANDED], ids=["recorded", "handed"])
def test_temperature_slopes(bench):
    point = vref(nmos())
    circuit = Circuit.from_tables()
    gate_slope = point.ctat_slope * circuit.bias_ohm / (circuit.bias_copy * circuit.output_ohm)
    s2_slope = nmos().core_slope(circuit.core_ratio)
    print(f"dV(s2)/dT hand {s2_slope * 1e3:+.3f}, bench {bench['s2_v_per_k'] * 1e3:+.3f} mV/K; "
          f"dV(g)/dT hand {gate_slope * 1e3:+.3f}, bench {bench['g_v_per_k'] * 1e3:+.3f} mV/K; "
          f"dVREF/dT hand {point.slope * 1e3:+.3f} mV/K", flush=True)

    assert slope_problems(point.ptat_slope, point.ctat_slope) == []
    for hand, simulated in ((s2_slope, bench["s2_v_per_k"]), (gate_slope, bench["g_v_per_k"])):
        assert 1 / SLOPE_FACTOR < hand / simulated < SLOPE_FACTOR


def test_slopes_match_the_loop_differenced():
    before, after = vref(nmos(), 26.5), vref(nmos(), 27.5)
    assert after.ctat - before.ctat == pytest.approx(vref(nmos()).ctat_slope, rel=1e-3)
    assert after.vref - before.vref == pytest.approx(vref(nmos()).slope, rel=1e-3)


def test_a_flipped_ptat_term_is_caught():
    # Stand in for a swapped core with n2 an eighth of n1's width
    flipped = dataclasses.replace(Circuit.from_tables(), core_ratio=1 / 8)
    _, ptat_slope = flipped.ptat_part(nmos(), 27)
    problems = slope_problems(ptat_slope, vref(nmos()).ctat_slope)
    print("flipped core:", "; ".join(problems), flush=True)
    assert ptat_slope < 0
    assert any(problem.startswith("PTAT slope") for problem in problems)
    with pytest.raises(ValueError, match="no operating point"):
        vref(nmos(), circuit=flipped)


@pytest.mark.parametrize("changes", [
    {"slope_factor": math.nan},
    {"body_factor": math.inf},
    {"vgs": -0.7},
    {"current": -1e-6},
    {"current": 0.0},
    {"vgs_slope": math.nan},
    {"slope_factor": 0.8},
    {"vgs": None},
], ids=["nan_n", "infinite_m", "negative_vgs", "negative_current", "zero_current", "nan_slope",
        "n_below_1", "missing_vgs"])
def test_refuses_bad_device_figures(changes):
    with pytest.raises(ValueError):
        nmos(**changes)


def test_refuses_a_record_without_a_figure():
    record = {key: value for key, value in DEVICE.items() if key != "body_factor"}
    with pytest.raises(ValueError, match="body_factor"):
        Nmos.from_record(record)


@pytest.mark.parametrize("celsius", [math.nan, -300.0, None])
def test_refuses_bad_temperatures(celsius):
    with pytest.raises(ValueError):
        vref(nmos(), celsius)


@pytest.mark.parametrize("changes", [{"core_ohm": -85e3}, {"bias_ohm": math.nan}, {"core_copy": None}])
def test_refuses_bad_circuits(changes):
    with pytest.raises(ValueError):
        dataclasses.replace(Circuit.from_tables(), **changes)
