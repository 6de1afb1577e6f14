# Hand analysis of the bridge's PCE and its post script

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

import helpers
from pewter.analysis import wiring
from pewter.analysis.pce import Devices, Gate, Operating, SupplyTable, predict

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pce_hand.py"
pce_hand = helpers.load_module(SCRIPT)
CASES = ROOT / "tests" / "cases"
FREQ = 13.56e6


def lossless(ron_n=10.0, ron_p=18.0, **extra):
    values = {"ron_n": ron_n, "ron_p": ron_p, "source": 1.0, "gate_n": Gate(0, 0, 0), "gate_p": Gate(0, 0, 0),
              "quiescent": 0.0, "sink": 0.0}
    values.update(extra)
    return Devices(**values)


# Worked by hand for 4 V peak, 29 Ohm in the path, 1 kOhm and a storage so large that VDC has no ripple.
# Conduction runs from a = asin(V/4) to pi - a, and the charge a half cycle equals the load's:
#   2 * 4 * cos(a) - V * (pi - 2a) = pi * 29 * V / 1000
# which V = 3.51516 V solves (a = 1.07332 rad = 61.50 deg, a conduction angle of 57.01 deg).
# Pout = V^2 / 1000 = 12.3564 mW.
# Pcond = [16 ((pi - 2a)/2 + sin(2a)/2) - 16 V cos(a) + V^2 (pi - 2a)] / (29 pi) = 1.36100 mW.
# With no lost current, PCE = Pout / (Pout + Pcond) = 90.078 %.
HAND_VDC = 3.51516
HAND_PCE = 90.078


def test_operating_point_worked_by_hand():
    prediction = predict(Operating(4, FREQ, 1000, 1e-6), lossless())
    print(f"model {prediction.pce:.4f} % at {prediction.vdc:.5f} V, "
          f"conduction {math.degrees(prediction.conduction):.2f} deg")
    assert prediction.pce == pytest.approx(HAND_PCE, abs=0.1)
    assert prediction.vdc == pytest.approx(HAND_VDC, abs=0.001)
    assert math.degrees(prediction.conduction) == pytest.approx(57.01, abs=0.5)


def test_lost_current_enters_as_the_second_factor():
    # 1 mA lost beside an output of about 3.5 mA takes about a fifth off the PCE
    base = predict(Operating(4, FREQ, 1000, 1e-6), lossless())
    lossy = predict(Operating(4, FREQ, 1000, 1e-6), lossless(quiescent=1e-3))
    ratio = lossy.iout / (lossy.iout + lossy.iloss)
    print(f"{base.pce:.3f} % without, {lossy.pce:.3f} % with 1 mA lost, current factor {ratio:.4f}")
    assert lossy.iloss == pytest.approx(1e-3)
    assert 0.75 < ratio < 0.8
    assert lossy.pce < base.pce * 0.8


def test_conduction_widens_past_half_the_peak():
    operating = lambda load: Operating(4, FREQ, load, 200.5e-12)  # noqa: E731
    devices = lossless()
    half = brentq(lambda load: predict(operating(load), devices).vdc - 2.0, 20, 1000, xtol=0.01)
    above, below = predict(operating(half * 1.02), devices), predict(operating(half * 0.98), devices)
    print(f"VDC falls through half the peak at {half:.2f} Ohm: {above.vdc:.3f} V and "
          f"{math.degrees(above.conduction):.1f} deg at 2 % more, {below.vdc:.3f} V and "
          f"{math.degrees(below.conduction):.1f} deg at 2 % less")
    assert above.vdc > 2.0 > below.vdc
    assert below.conduction > above.conduction


@pytest.mark.parametrize("first, second", [(8.0, 20.0), (20.0, 8.0)])
def test_unequal_switches_in_both_orders(first, second):
    one = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(ron_n=first, ron_p=second))
    other = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(ron_n=second, ron_p=first))
    print(f"{first} and {second} Ohm: {one.pce:.4f} %, swapped {other.pce:.4f} %")
    assert one.pce == pytest.approx(other.pce, abs=1e-6)


@pytest.mark.parametrize("first, second", [(Gate(0.1e-12, 0.3e-12, 0.8), Gate(0.2e-12, 0.5e-12, 1.0)),
                                           (Gate(0.2e-12, 0.5e-12, 1.0), Gate(0.1e-12, 0.3e-12, 0.8))])
def test_unequal_gates_in_both_orders(first, second):
    one = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(gate_n=first, gate_p=second))
    other = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(gate_n=second, gate_p=first))
    assert one.iloss == pytest.approx(other.iloss)
    expected = 2 * FREQ * (first.charge(one.vdc) + second.charge(one.vdc))
    print(f"gate current {one.iloss * 1e6:.3f} uA against {expected * 1e6:.3f} uA by hand")
    assert one.iloss == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("swing, charge", [(0.99, 0.99e-13), (1.01, 1e-13 + 0.01 * 3e-13), (3.0, 1e-13 + 2 * 3e-13)])
def test_gate_charge_either_side_of_the_threshold(swing, charge):
    # 0.1 pF off up to the 1 V threshold, 0.3 pF on above it
    gate = Gate(off=1e-13, on=3e-13, threshold=1.0)
    print(f"{swing} V takes {gate.charge(swing) * 1e12:.4f} pC")
    assert gate.charge(swing) == pytest.approx(charge)


@pytest.mark.parametrize("name, value", [("peak", 0), ("load", -1), ("storage", float("nan")), ("frequency", "x")])
def test_bad_operating_point(name, value):
    values = {"peak": 4, "frequency": FREQ, "load": 1000, "storage": 2e-10} | {name: value}
    with pytest.raises(ValueError, match=name):
        Operating(**values)


@pytest.mark.parametrize("name, value", [("ron_n", -1), ("sink", None), ("gate_p", 0.3e-12), ("quiescent", "x"),
                                         ("wiring_n", -1), ("wiring_p", float("inf"))])
def test_bad_devices(name, value):
    with pytest.raises(ValueError, match=name):
        lossless(**{name: value})


@pytest.mark.parametrize("name, value", [("off", -1e-13), ("on", float("inf")), ("threshold", "one")])
def test_bad_gate(name, value):
    values = {"off": 1e-13, "on": 3e-13, "threshold": 1.0} | {name: value}
    with pytest.raises(ValueError, match=name):
        Gate(**values)


def test_path_without_resistance_is_refused():
    with pytest.raises(ValueError, match="no resistance"):
        lossless(ron_n=0, ron_p=0, source=0)


# Supply current over VDC

def test_supply_interpolated_between_two_points():
    # 3.4 V lies 0.15 / 0.25 = 0.6 of the way from 3.25 V to 3.5 V:
    #   280.10373637 + 0.6 * (340.64392871 - 280.10373637) = 316.42785177 uA
    table = SupplyTable(voltages=(3.0, 3.25, 3.5, 3.75),
                        currents=(224.87983419e-6, 280.10373637e-6, 340.64392871e-6, 408.88007969e-6))
    current = table.at(3.4)
    print(f"supply at 3.4 V: {current * 1e6:.8f} uA, 316.42785177 uA by hand")
    assert current == pytest.approx(316.42785177e-6, abs=1e-12)
    assert table.at(3.0) == pytest.approx(224.87983419e-6, abs=1e-15)
    assert table.at(3.75) == pytest.approx(408.88007969e-6, abs=1e-15)


def four_points():
    return SupplyTable(voltages=(3.0, 3.25, 3.5, 3.75),
                       currents=(224.87983419e-6, 280.10373637e-6, 340.64392871e-6, 408.88007969e-6))


@pytest.mark.parametrize("vdc, current", [(3.0, 224.87983419e-6), (3.75, 408.88007969e-6)])
def test_supply_exactly_at_each_end(vdc, current):
    found = four_points().at(vdc)
    print(f"supply at {vdc} V, an end of the table: {found * 1e6:.8f} uA, {current * 1e6:.8f} uA recorded")
    assert found == pytest.approx(current, abs=1e-15)


@pytest.mark.parametrize("vdc", [2.999, 3.751, float("nan")])
def test_supply_just_past_each_end_is_refused(vdc):
    print(f"supply at {vdc} V, past a table of 3.0 to 3.75 V")
    with pytest.raises(ValueError, match="outside the supply table, which covers 3 to 3.75 V"):
        four_points().at(vdc)


def test_supply_at_the_model_vdc_by_hand_iteration():
    # The hand-worked point above settles at 3.51516 V whatever the lost current, because the storage
    # carries the load alone. Iterating by hand from 3.3 V on a table of 200 uA at 3.25 V and 400 uA at 3.75 V:
    #   3.3 V gives 200 + (0.05 / 0.5) * 200 = 220 uA, and the model then settles at 3.51516 V
    #   3.51516 V gives 200 + (0.26516 / 0.5) * 200 = 306.064 uA, and the model settles at 3.51516 V again
    table = SupplyTable(voltages=(3.25, 3.75), currents=(200e-6, 400e-6))
    prediction = predict(Operating(4, FREQ, 1000, 1e-6), lossless(quiescent=table))
    print(f"settled at {prediction.vdc:.5f} V with {prediction.quiescent * 1e6:.3f} uA, "
          f"306.064 uA at 3.51516 V by hand")
    assert prediction.vdc == pytest.approx(HAND_VDC, abs=0.001)
    assert prediction.quiescent == pytest.approx(306.064e-6, abs=0.5e-6)
    assert prediction.quiescent == pytest.approx(table.at(prediction.vdc), rel=1e-12)
    assert prediction.iloss == pytest.approx(prediction.quiescent, rel=1e-12)


@pytest.mark.parametrize("voltages", [(1.0, 3.0), (3.6, 5.0)])
def test_vdc_outside_the_table_fails(voltages):
    table = SupplyTable(voltages=voltages, currents=(100e-6, 200e-6))
    print(f"the model settles at {HAND_VDC} V, outside a table of {voltages[0]} to {voltages[1]} V")
    with pytest.raises(ValueError, match="outside the supply table"):
        predict(Operating(4, FREQ, 1000, 1e-6), lossless(quiescent=table))


@pytest.mark.parametrize("voltages, currents, words", [
    ((1.0, 2.0, 1.5), (1e-6, 2e-6, 3e-6), "must rise"),
    ((1.0, 2.0, 2.0), (1e-6, 2e-6, 3e-6), "must rise"),
    ((3.3,), (159e-6,), "at least two points"),
    ((1.0, 2.0), (1e-6,), "2 voltages but 1 currents"),
    ((1.0, float("nan")), (1e-6, 2e-6), "voltage 1 must be finite"),
    ((1.0, 2.0), (1e-6, -2e-6), "current 1"),
    ((1.0, 2.0), (1e-6, "2"), "current 1 must be a number"),
])
def test_bad_supply_table(voltages, currents, words):
    print(f"supply table {voltages} V, {currents} A")
    with pytest.raises(ValueError, match=words):
        SupplyTable(voltages=voltages, currents=currents)


# Wiring in the conduction path

def test_wiring_by_hand():
    # 1 Ohm on the NMOS and 2 Ohm on the PMOS take the hand-worked path from 29 Ohm to 32 Ohm. With 32 Ohm
    #   2 * 4 * cos(a) - V * (pi - 2a) = pi * 32 * V / 1000, V = 4 sin(a)
    # gives a = 1.05792 rad and V = 3.48534 V, Pout = V^2 / 1000 = 12.1476 mW and
    #   Pcond = [16 ((pi - 2a)/2 + sin(2a)/2) - 16 V cos(a) + V^2 (pi - 2a)] / (32 pi) = 1.43230 mW,
    # so PCE = 12.1476 / (12.1476 + 1.43230) = 89.453 %, 0.625 points under the 90.078 % without wiring.
    bare = predict(Operating(4, FREQ, 1000, 1e-6), lossless())
    wired = predict(Operating(4, FREQ, 1000, 1e-6), lossless(wiring_n=1.0, wiring_p=2.0))
    print(f"{bare.pce:.4f} % at {bare.vdc:.5f} V without wiring, {wired.pce:.4f} % at {wired.vdc:.5f} V with 3 Ohm")
    assert lossless(wiring_n=1.0, wiring_p=2.0).path == pytest.approx(32.0)
    assert wired.vdc == pytest.approx(3.48534, abs=0.001)
    assert wired.pce == pytest.approx(89.453, abs=0.1)
    assert bare.pce - wired.pce == pytest.approx(90.078 - 89.453, abs=0.02)


# Post script

# Figures that the transient prints; the operating point prints the others
TRANSIENT = ("hand_peak_v", "hand_load_ohm", "hand_freq_hz", "hand_source_ohm", "pce_pct")


def flat_table(case):
    """The recorded runs measured the supply current at 3.3 V only, so this table holds that current at every
    point of the sweep."""
    current = json.loads((CASES / case).read_text())["hand_quiescent_ua"]
    return {pce_hand.supply_name(volt): current for volt in pce_hand.SUPPLY_VOLTAGES}


def log_texts(case="pce_hand_log.json", **changes):
    """The transient's and the operating point's logs of a recorded bridge run, with a flat supply table and
    changes."""
    figures = json.loads((CASES / case).read_text())
    figures.pop("hand_quiescent_ua")
    figures.update(flat_table(case))
    figures.update(changes)
    lines = {True: [], False: []}
    for name, value in figures.items():
        if value is not None and name.startswith(("hand_", "pce_pct")):
            lines[name in TRANSIENT].append(f"{name} = {value}")
    return "\n".join(lines[True]) + "\n", "\n".join(lines[False]) + "\n"


def cli(tmp_path, texts, corner="ff_hot", env=None):
    """Run the post script on two logs. pce_hand_log.json is of a run at ff_hot."""
    paths = tmp_path / "run.log", tmp_path / "op.log"
    for path, text in zip(paths, texts):
        if text is not None:
            path.write_text(text)
    command = [sys.executable, str(SCRIPT), "--log", str(paths[0]), "--op", str(paths[1])]
    if corner is not None:
        command += ["--corner", corner]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120, env=env)
    print(f"  pce_hand.py at {corner} -> exit {done.returncode}: {(done.stdout + done.stderr).strip()[-200:]}")
    return done


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_recorded_log_gives_the_error(tmp_path):
    done = cli(tmp_path, log_texts())
    assert done.returncode == 0
    figures = printed(done)
    simulated = json.loads((CASES / "pce_hand_log.json").read_text())["pce_pct"]
    assert figures["model_error_pct"] == pytest.approx(abs(figures["model_pce_pct"] - simulated), abs=1e-3)


def test_supply_taken_from_the_table_at_the_model_vdc(tmp_path):
    # A table rising 100 uA a volt from 300 uA at 1 V: at the printed VDC the supply is 300 + 100 (VDC - 1) uA
    table = {pce_hand.supply_name(volt): 300 + 100 * (volt - 1) for volt in pce_hand.SUPPLY_VOLTAGES}
    figures = printed(cli(tmp_path, log_texts(**table)))
    expected = 300 + 100 * (figures["model_vdc_v"] - 1)
    print(f"supply {figures['model_quiescent_ua']} uA at {figures['model_vdc_v']} V, {expected:.2f} uA by hand")
    assert figures["model_quiescent_ua"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("corner, wire_n, wire_p", [("tt", 1.692, 2.385), ("ss_cold", 2.553, 3.018),
                                                    ("ff_hot", 1.108, 1.785)])
def test_wiring_at_the_corner(corner, wire_n, wire_p):
    # The hand figures of Wiring at the corners in doc/bridge.md, from the parts in pewter/analysis/switch_wiring.json
    wires = pce_hand.switch_wiring(corner)
    print(f"{corner}: {wires['n']:.4f} and {wires['p']:.4f} Ohm, {wire_n} and {wire_p} Ohm by hand")
    assert wires["n"] == pytest.approx(wire_n, abs=0.001)
    assert wires["p"] == pytest.approx(wire_p, abs=0.001)


@pytest.mark.parametrize("changes, words", [
    ({"hand_ron_n_ohm": None}, "0 values of hand_ron_n_ohm"),
    ({"hand_sink_ua": "abc"}, "not a number"),
    ({"hand_quiescent_ua_v3p50": "nan"}, "not finite"),
    ({"hand_ron_p_ohm": -3}, "ron_p"),
    ({"hand_vth_p_v": None}, "0 values of hand_vth_p_v"),
    ({"hand_quiescent_ua_v2p50": None}, "0 values of hand_quiescent_ua_v2p50"),
    ({"hand_quiescent_ua_v4p00": "1.2.3"}, "not a number"),
    ({"hand_quiescent_ua_v4p00": -5}, "current 12"),
    ({"hand_quiescent_ua_v2p60": 100}, "hand_quiescent_ua_v2p60 is no point of the supply table"),
    ({"hand_quiescent_ua_v5p25": 100}, "hand_quiescent_ua_v5p25 is no point of the supply table"),
])
def test_missing_or_garbled_figures_fail(tmp_path, changes, words):
    done = cli(tmp_path, log_texts(**changes))
    assert done.returncode != 0 and words in done.stderr
    assert "model_error_pct" not in done.stdout


def test_repeated_supply_point_fails(tmp_path):
    texts = list(log_texts())
    texts[1] += "hand_quiescent_ua_v3p25 = 150\n"
    done = cli(tmp_path, texts)
    assert done.returncode != 0 and "2 values of hand_quiescent_ua_v3p25" in done.stderr


def test_vdc_past_the_table_fails(tmp_path):
    # 6 V peak into 1 kOhm settles near 5.3 V, above the table's 5 V
    done = cli(tmp_path, log_texts(hand_peak_v=6.0))
    assert done.returncode != 0 and "outside the supply table" in done.stderr
    assert "model_error_pct" not in done.stdout


def without_corner():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


def test_missing_corner_fails(tmp_path):
    done = cli(tmp_path, log_texts(), corner=None, env=without_corner())
    assert done.returncode != 0 and "corner must be given" in done.stderr
    done = cli(tmp_path, log_texts(), corner=None, env=without_corner() | {"SIGNOFF_TEMP": "27"})
    assert done.returncode != 0 and "corner must be given" in done.stderr
    done = cli(tmp_path, log_texts(), corner="nocorner")
    assert done.returncode != 0 and "no corner 'nocorner'" in done.stderr


@pytest.mark.parametrize("temp, res, words", [("abc", "typ", "not a number"), ("27", "medium", "no resistor corner"),
                                              ("nan", "typ", "finite")])
def test_garbled_corner_from_signoff_fails(tmp_path, temp, res, words):
    env = without_corner() | {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": temp, "SIGNOFF_RES": res}
    done = cli(tmp_path, log_texts(), corner=None, env=env)
    assert done.returncode != 0 and words in done.stderr
    assert "model_error_pct" not in done.stdout


# The wiring depends on the temperature and the resistor corner alone, so each
# crossing of the corners takes the wiring of the locked corner that shares them.
@pytest.mark.parametrize("name, temp, res, wire_n, wire_p", [
    ("ss_hot", "85", "low", 1.108, 1.785),
    ("ff_cold", "-40", "high", 2.553, 3.018),
    ("fs", "27", "typ", 1.692, 2.385),
])
def test_corner_from_signoff(tmp_path, name, temp, res, wire_n, wire_p):
    print(f"signoff runs the bench at {name}, {temp} C with the {res} resistor corner")
    env = without_corner() | {"SIGNOFF_CORNER": name, "SIGNOFF_TEMP": temp, "SIGNOFF_RES": res}
    done = cli(tmp_path, log_texts(), corner=None, env=env)
    assert done.returncode == 0
    figures = printed(done)
    assert figures["model_wire_n_ohm"] == pytest.approx(wire_n, abs=0.001)
    assert figures["model_wire_p_ohm"] == pytest.approx(wire_p, abs=0.001)


def test_missing_kit_fails(tmp_path):
    print("PDK_ROOT names an empty folder, so the wiring's kit parameters cannot be read")
    env = os.environ | {"PDK_ROOT": str(tmp_path)}
    done = cli(tmp_path, log_texts(), env=env)
    assert done.returncode != 0 and "not found under" in done.stderr
    assert "model_wire_n_ohm" not in done.stdout


def test_missing_wiring_record_fails(tmp_path):
    with pytest.raises(wiring.KitError, match="cannot read the switches' wiring parts"):
        pce_hand.switch_wiring("tt", record=tmp_path / "none.json")
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"switches": {"switch_n_w100_l0p5_f10_i25_s": {"parts_ohm": {"met1": 1.0}}}}))
    with pytest.raises(pce_hand.UnknownSwitch, match="no wiring parts for the drawn switch"):
        pce_hand.switch_wiring("tt", record=other)


def test_other_switches_leave_the_model_out(tmp_path, monkeypatch, capsys):
    print("a layout whose switches the wiring record does not hold, as under a planted fault")
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"switches": {"switch_n_w100_l0p5_f10_i25_s": {"parts_ohm": {"met1": 1.0}}}}))
    recorded = pce_hand.switch_wiring
    monkeypatch.setattr(pce_hand, "switch_wiring", lambda corner: recorded(corner, record=other))
    paths = tmp_path / "run.log", tmp_path / "op.log"
    for path, text in zip(paths, log_texts()):
        path.write_text(text)
    code = pce_hand.main(["--log", str(paths[0]), "--op", str(paths[1]), "--corner", "ff_hot"])
    out, err = capsys.readouterr()
    print(f"  exit {code}: {err.strip()}")
    assert code == 0
    assert "model_" not in out
    assert "left out" in err


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_log_fails(tmp_path, missing):
    texts = list(log_texts())
    texts[missing] = None
    done = cli(tmp_path, texts)
    assert done.returncode != 0 and "cannot read" in done.stderr


@pytest.mark.parametrize("repeated", [0, 1])
def test_repeated_figure_fails(tmp_path, repeated):
    print("pce_pct printed a second time in " + ("the transient's log", "the operating point's log")[repeated])
    texts = list(log_texts())
    texts[repeated] += "pce_pct = 80\n"
    done = cli(tmp_path, texts)
    assert done.returncode != 0 and "2 values of pce_pct" in done.stderr


def test_bench_devices_match_the_layout_library():
    from pewter import design
    text = (ROOT / "benches" / "hand_op.sp").read_text()
    for kind, switch in design.bridge_switches().items():
        line = next(line for line in text.split("\n") if line.startswith(f"Xh{kind} "))
        print(line)
        assert f"w={switch.w:g} l={switch.l:g} nf={switch.fingers}" in line


def test_wire_resistance_run_within_the_band(tmp_path):
    # The recorded run holds the rectifier extracted with wire resistance at tt.
    # It measured the supply current at 3.3 V only, so the case feeds that
    # current flat over the table, and the model adds the switches' wiring at tt.
    done = cli(tmp_path, log_texts("pce_hand_wire_log.json"), corner="tt")
    assert done.returncode == 0
    figures = printed(done)
    print(f"model_error_pct {figures['model_error_pct']} points against the 5-point band, "
          f"wiring {figures['model_wire_n_ohm']} and {figures['model_wire_p_ohm']} Ohm")
    assert (figures["model_wire_n_ohm"], figures["model_wire_p_ohm"]) == pytest.approx((1.692, 2.385), abs=1e-4)
    assert figures["model_error_pct"] <= 5


@pytest.mark.miss("pce_hand_model_3v")
@pytest.mark.parametrize("load", ["300", "500"])
def test_heavy_load_at_3v_within_the_band(tmp_path, load):
    # Recorded logs of make characterise at tt, 3 V peak, with the full supply table
    figures = json.loads((CASES / "pce_hand_3v_logs.json").read_text())["runs"][load]
    lines = {True: [], False: []}
    for name, value in figures.items():
        lines[name in TRANSIENT].append(f"{name} = {value}")
    done = cli(tmp_path, ("\n".join(lines[True]) + "\n", "\n".join(lines[False]) + "\n"), corner="tt")

    # Check the run outside any assert, so that only the band can be the listed miss
    error = helpers.script_figures(done, ["model_error_pct"])["model_error_pct"]
    print(f"3 V peak into {load} Ohm: model_error_pct {error} points against the 5-point band")
    assert error <= 5
